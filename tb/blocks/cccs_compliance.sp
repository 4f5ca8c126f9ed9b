cccs compliance bench: full-scale output current against OUT voltage, trim 16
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

* CORE, OUT SWEPT
Xcore avdd 0 x vmid out amp y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Vloop amp y 0
Vout out 0 {vdd/2}

.control
op
let vtopsweep = v(avdd) - 0.3
set vend = "$&vtopsweep"
set tag = source
foreach ixv -24.8u 24.8u
  alterparam ix = $ixv
  reset
  dc vout 0.3 $vend 0.01
  let iout = i(vout)
  let vm = v(vmid)[0]
  let vlo = vm - 1.02
  let vhi = vm + 1.02
  let vtop = v(avdd)[0] - 0.4
  meas dc imid find iout at=$&vm
  meas dc imax max iout from=0.5 to=2.5
  meas dc imin min iout from=0.5 to=2.5
  meas dc imaxw max iout from=0.35 to=2.65
  meas dc iminw min iout from=0.35 to=2.65
  meas dc ibot find iout at=0.4
  meas dc itop find iout at=$&vtop
  meas dc ilo find iout at=$&vlo
  meas dc ihi find iout at=$&vhi
  let var = 100*(imax - imin)/abs(imid)
  let varw = 100*(imaxw - iminw)/abs(imid)
  let ebot = 100*(ibot - imid)/abs(imid)
  let etop = 100*(itop - imid)/abs(imid)
  let rlo = 1.02e-6/abs(ilo - imid)
  let rhi = 1.02e-6/abs(ihi - imid)
  let imidu = imid*1e6
  echo "iout_vmid_{$tag}_ua = $&imidu"
  echo "variation_pct_{$tag} = $&var"
  echo "variation_wide_pct_{$tag} = $&varw"
  echo "error_at_0p4_pct_{$tag} = $&ebot"
  echo "error_at_avdd_minus_0p4_pct_{$tag} = $&etop"
  echo "rout_chord_mohm_vmid_minus_1p02_{$tag} = $&rlo"
  echo "rout_chord_mohm_vmid_plus_1p02_{$tag} = $&rhi"
  set tag = sink
end
.endc
.end
