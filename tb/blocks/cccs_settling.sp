cccs settling bench: DAC step 0 to full scale into the electrode, trim 16
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/cccs.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4
.param ix=0 b0=0 b1=0 b2=0 b3=0 b4=1 rnd=0

* SUPPLIES
* The bench current sources run from their own supply so that AVDD carries the cell current only.
Vavdd avdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid vmids 0 {vdd/2}
Rmid vmids vmid 5

* BIAS CURRENTS
Isrc vbench isrc 20u
Rsrc vbench isrc 10Meg
Isnk isnk 0 20u
Rsnk isnk 0 10Meg
Itail itail 0 10u
Rtail itail 0 10Meg
Icasn vbench icasn 5u
Rcasn vbench icasn 10Meg
Icasp icasp 0 5u
Rcasp icasp 0 10Meg

* DAC STAND-IN
Idac vmid x pulse(0 {ix} 1u 10n 10n 1 2)
Rdac x vmid 10Meg
Cdac x vmid 2p

* TRIM LINES
Vt0 t0s 0 {b0*vdd}
Vt1 t1s 0 {b1*vdd}
Vt2 t2s 0 {b2*vdd}
Vt3 t3s 0 {b3*vdd}
Vt4 t4s 0 {b4*vdd}
Vtb0 tb0s 0 {(1-b0)*vdd}
Vtb1 tb1s 0 {(1-b1)*vdd}
Vtb2 tb2s 0 {(1-b2)*vdd}
Vtb3 tb3s 0 {(1-b3)*vdd}
Vtb4 tb4s 0 {(1-b4)*vdd}
Vrnd rnds 0 {rnd*vdd}
Vrndb rndbs 0 {(1-rnd)*vdd}
Rt0 t0s t0 1k
Rt1 t1s t1 1k
Rt2 t2s t2 1k
Rt3 t3s t3 1k
Rt4 t4s t4 1k
Rtb0 tb0s tb0 1k
Rtb1 tb1s tb1 1k
Rtb2 tb2s tb2 1k
Rtb3 tb3s tb3 1k
Rtb4 tb4s tb4 1k
Rrnd rnds rnd 1k
Rrndb rndbs rndb 1k

* CORE INTO THE ELECTRODE
Xcore avdd 0 x vmid out amp y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Vloop amp y 0
Rswitch out elec 100
Relec elec eload 10k
Celec eload vmid 100n
* The electrode starts discharged, as after S_D; without this the code-0 residue parks OUT at a rail in the operating point.
.ic v(eload)={vdd/2}

.save v(out) v(elec) v(x) v(y)
.control
set tag = source
foreach ixv -24.8u 24.8u
  alterparam ix = $ixv
  reset
  tran 2n 8u 0 5n
  let iout = (v(out) - v(elec))/100
  meas tran ifinal avg iout from=6.9u to=7u
  meas tran i1 find iout at=2u
  meas tran i2 find iout at=3u
  meas tran xdev max v(x) from=1u to=3u
  meas tran xdevmin min v(x) from=1u to=3u
  let e1 = 100*(i1 - ifinal)/ifinal
  let e2 = 100*(i2 - ifinal)/ifinal
  let ifu = ifinal*1e6
  let xswing = (xdev - xdevmin)*1e3
  echo "settle_final_{$tag}_ua = $&ifu"
  echo "settle_error_1us_pct_{$tag} = $&e1"
  echo "settle_error_2us_pct_{$tag} = $&e2"
  echo "settle_x_excursion_mv_{$tag} = $&xswing"
  set tag = sink
end
.endc
.end
