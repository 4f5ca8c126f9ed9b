stimcal bias start-up into the dac and cccs, AVDD ramped from 0 V in ramp_us with IBIAS drawn throughout
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include ../spice/bias.spice
.include ../spice/dac.spice
.include ../spice/cccs.spice
.param vdd=3.3
.param ramp_us=1

* SUPPLIES AND MID-RAIL
* The DAC takes AVDD and VSS through ammeters of its own. The first reads the PMOS reference, its
* replica and the PMOS bank, the second the NMOS reference and bank.
Vavdd avdd 0 pwl(0 0 {ramp_us*1u} {vdd})
Vdac_supply avdd avdd_dac 0
Vdac_ground vss_dac 0 0
Evmid vmid_src 0 avdd 0 0.5
Rvmid vmid_src vmid 5
Cvmid vmid 0 100p

* IBIAS PIN
* The sink draws its 25 uA from t = 0, before AVDD is up, so the pad's own ESD diode to VSS holds the
* pin about a diode below ground until the reference takes the current.
Ibias ibias 0 25u
Cibias ibias 0 2p
XPADVSS avdd ibias 0 diodevss_2kv
XPADVDD avdd ibias 0 diodevdd_2kv

* BIAS AND AMMETERS
Xbias avdd 0 pg pc isrc_out isnk_out itail_out icasn_out icasp_out bias
Visrc isrc_out isrc 0
Visnk isnk_out isnk 0
Vitail itail_out itail 0
Vicasn icasn_out icasn 0
Vicasp icasp_out icasp 0

* DAC AT CODE 0
* Switch gates as ctrl's reset state leaves them: every bit of both banks steered to VMID. Each line
* sits at a rail through 1 kohm, about the on-resistance of a level shifter's output driver.
Xdac avdd_dac vss_dac ibias pg pc x vmid p0 p1 p2 p3 p4 p5 pb0 pb1 pb2 pb3 pb4 pb5 n0 n1 n2 n3 n4 n5 nb0 nb1 nb2 nb3 nb4 nb5 dac
Rp0 p0 0 1k
Rp1 p1 0 1k
Rp2 p2 0 1k
Rp3 p3 0 1k
Rp4 p4 0 1k
Rp5 p5 0 1k
Rpb0 pb0 avdd 1k
Rpb1 pb1 avdd 1k
Rpb2 pb2 avdd 1k
Rpb3 pb3 avdd 1k
Rpb4 pb4 avdd 1k
Rpb5 pb5 avdd 1k
Rn0 n0 0 1k
Rn1 n1 0 1k
Rn2 n2 0 1k
Rn3 n3 0 1k
Rn4 n4 0 1k
Rn5 n5 0 1k
Rnb0 nb0 avdd 1k
Rnb1 nb1 avdd 1k
Rnb2 nb2 avdd 1k
Rnb3 nb3 avdd 1k
Rnb4 nb4 avdd 1k
Rnb5 nb5 avdd 1k

* CCCS WITH TRIM LEGS OFF
* OUT is held at VMID, and AMP and Y are one net as at the top level.
Xcccs avdd 0 x vmid out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Vout out vmid 0
Rt0 t0 0 1k
Rt1 t1 0 1k
Rt2 t2 0 1k
Rt3 t3 0 1k
Rt4 t4 0 1k
Rrnd rnd 0 1k
Rtb0 tb0 avdd 1k
Rtb1 tb1 avdd 1k
Rtb2 tb2 avdd 1k
Rtb3 tb3 avdd 1k
Rtb4 tb4 avdd 1k
Rrndb rndb avdd 1k

* WIRE LOADS
Cw_x x 0 30f
Cw_y y 0 20f
Cw_out out 0 150f
Cw_pg pg 0 50f
Cw_pc pc 0 50f
Cw_isrc isrc 0 30f
Cw_isnk isnk 0 30f
Cw_itail itail 0 30f
Cw_icasn icasn 0 30f
Cw_icasp icasp 0 30f

* RUN
* The run goes on 60 us past the end of the ramp, three times the limit, and the final value of
* each current is its mean over the last 10 us. No operating point: everything starts from 0 V.
.option method=gear reltol=1e-4
.save v(avdd) i(Visrc) i(Visnk) i(Vitail) i(Vicasn) i(Vicasp) i(Vdac_supply) i(Vdac_ground)
.tran 10n {ramp_us*1u + 60u} 0 50n uic

* SETTLING TIME
* A current is outside from the first point on which it lies more than 1% from its final value to
* the next point, so the last such interval ends at the point after it. Currents settled before
* AVDD reaches 90% give 0: nothing is left to wait for.
.control
run
let points = length(time)
let end_time = time[points - 1]
let tail_time = end_time - 10u
let failed = 0
let avdd_final = 0
meas tran avdd_final avg v(avdd) from=$&tail_time to=$&end_time
let level = 0.9*avdd_final
let t90 = -1
meas tran t90 when v(avdd)=$&level rise=1
if avdd_final <= 0
  echo "startup: no final AVDD"
  let failed = 1
end
if t90 < 0
  echo "startup: AVDD never reaches 90% of its final value"
  let failed = 1
end
let latest = 0
foreach ammeter visrc visnk vitail vicasn vicasp vdac_supply vdac_ground
  let final = 0
  meas tran final avg i($ammeter) from=$&tail_time to=$&end_time
  if abs(final) < 1n
    echo "startup: no final current through $ammeter"
    let failed = 1
  else
    let outside = abs(i($ammeter) - final) gt 0.01*abs(final)
    let leaves = vecmax(time[1, points - 1]*outside[0, points - 2])
    let leaves_us = leaves*1e6
    echo "$ammeter settles at $&leaves_us us"
    if leaves > latest
      let latest = leaves
    end
  end
end
if failed = 0
  let settle_us = (latest - t90)*1e6
  if settle_us < 0
    let settle_us = 0
  end
  let t90_us = t90*1e6
  echo "avdd_90pct_us = $&t90_us"
  echo "settle_us = $&settle_us"
end
.endc
.end
