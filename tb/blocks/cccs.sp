cccs block bench: gain, trim step, code-0 current, quiescent current
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../spice/cccs.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4
.param ix=0 b0=0 b1=0 b2=0 b3=0 b4=0 rnd=0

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
Vloop amp y 0
Vout out 0 {vdd/2}

.control
let fs = 24.8e-6

* trim 0, rounding off
dc idac -24.8u 24.8u 24.8u
let g = i(vout)[2]/fs
echo "gain_sink_t0 = $&g"
let g = -i(vout)[0]/fs
echo "gain_source_t0 = $&g"
let g = i(vout)[0]
set isrc_t0 = "$&g"

* trim 0, rounding on
alterparam rnd=1
reset
dc idac -24.8u 24.8u 24.8u
let g = i(vout)[2]/fs
echo "gain_sink_t0_rnd = $&g"
let g = -i(vout)[0]/fs
echo "gain_source_t0_rnd = $&g"

* trim 16, rounding on
alterparam b4=1
reset
dc idac -24.8u 24.8u 24.8u
let g = i(vout)[2]/fs
echo "gain_sink_t16_rnd = $&g"
let g = -i(vout)[0]/fs
echo "gain_source_t16_rnd = $&g"
let g = i(vout)[1]*1e6
echo "iout_zero_rnd_ua = $&g"

* trim 16, rounding off
alterparam rnd=0
reset
dc idac -24.8u 24.8u 24.8u
let g = i(vout)[2]/fs
echo "gain_sink_t16 = $&g"
let g = -i(vout)[0]/fs
echo "gain_source_t16 = $&g"
let g = i(vout)[1]*1e6
echo "iout_zero_ua = $&g"
let g = i(vout)[0]
set isrc_t16 = "$&g"
let g = v(x)[1] - v(vmid)[1]
echo "x_offset_zero_v = $&g"
let g = v(x)[0] - v(vmid)[0]
echo "x_offset_fs_source_v = $&g"
let g = v(x)[2] - v(vmid)[2]
echo "x_offset_fs_sink_v = $&g"
let g = v(avdd)[0] - v(xcore.pin)[0]
echo "pin_from_avdd_fs_v = $&g"
let g = v(xcore.nin)[2]
echo "nin_from_vss_fs_v = $&g"
let g = v(y)[1] - v(x)[1]
echo "y_minus_x_zero_v = $&g"

* trim 17 for the step
alterparam b0=1
reset
dc idac -24.8u 24.8u 24.8u
let g = 100*(i(vout)[0] - $isrc_t16)/$isrc_t16
echo "trim_step_pct = $&g"
let g = 100*($isrc_t16 - $isrc_t0)/$isrc_t16
echo "trim_range_half_pct = $&g"

* quiescent at code 0, trim 16
alterparam b0=0
reset
op
let g = -i(vavdd)*1e6
echo "iq_cell_ua = $&g"
let g = @n.xcore.xmn1.nsg13_hv_nmos[ids]*1e6
echo "ids_mn1_zero_ua = $&g"
let g = -@n.xcore.xmp1.nsg13_hv_pmos[ids]*1e6
echo "ids_mp1_zero_ua = $&g"
.endc
.end
