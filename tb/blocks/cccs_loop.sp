cccs loop stability bench: loop broken between AMP and Y, double injection
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/cccs.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4
.param va=1 ia=0 ix=0 b0=0 b1=0 b2=0 b3=0 b4=1 rnd=0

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
Idac vmid x {ix}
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

* CORE, OUT HELD AT VMID
Xcore avdd 0 x vmid out amp y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
* Voltage and current injection at the break give the loop gain with both port impedances in place.
Vinj y amp dc 0 ac {va}
Iinj 0 amp dc 0 ac {ia}
Vout out 0 {vdd/2}

.save v(amp) v(y) i(vinj)
.control
foreach ixv -24.8u 0 24.8u
  alterparam ix = $ixv
  alterparam va = 1
  alterparam ia = 0
  reset
  ac dec 40 1k 1g
  let tv = -v(amp)/v(y)
  set pv = $curplot
  let tvre = real(tv)
  let tvim = imag(tv)
  alterparam va = 0
  alterparam ia = 1
  reset
  ac dec 40 1k 1g
  let ti = -(i(vinj) + 1)/i(vinj)
  let tvc = {$pv}.tvre + j({$pv}.tvim)
  let t = (tvc*ti - 1)/(tvc + ti + 2)
  let tmag = db(t)
  let tph = 180/pi*cph(t)
  meas ac ugf when tmag=0 fall=1
  meas ac phu find tph at=ugf
  let pm = 180 + phu
  let a0 = tmag[0]
  let ugfm = ugf/1e6
  let ixu = $ixv*1e6
  set tag = code_0
  if ixu < -1
    set tag = code_p63
  end
  if ixu > 1
    set tag = code_m63
  end
  echo "loop_gain_db_{$tag} = $&a0"
  echo "loop_ugf_mhz_{$tag} = $&ugfm"
  echo "loop_pm_deg_{$tag} = $&pm"
end
.endc
.end
