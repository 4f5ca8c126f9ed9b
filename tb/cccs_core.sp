cccs core alone: current gain of each half at trim code 0, output held at mid-rail
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../spice/cccs.spice
.param vdd=3.3

* SUPPLIES
* The bench current sources run from their own supply so that AVDD carries the cell current only.
Vavdd avdd 0 {vdd}
Vbench vbench 0 {vdd}
Vmid vmids 0 {vdd/2}
Rmid vmids vmid 5

* BIAS CURRENTS, EACH WITH ITS SOURCE RESISTANCE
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

* DAC STAND-IN AT FULL SCALE
Idac vmid x 0
Rdac x vmid 10Meg
Cdac x vmid 2p

* TRIM LINES AT CODE 0, ROUNDING LEG OFF
Vhigh high 0 {vdd}
Rt0 0 t0 1k
Rt1 0 t1 1k
Rt2 0 t2 1k
Rt3 0 t3 1k
Rt4 0 t4 1k
Rtb0 high tb0 1k
Rtb1 high tb1 1k
Rtb2 high tb2 1k
Rtb3 high tb3 1k
Rtb4 high tb4 1k
Rrnd 0 rnd 1k
Rrndb high rndb 1k

* CORE, AMPLIFIER CLOSED ON Y, OUT HELD AT MID-RAIL
Xcore avdd 0 x vmid out y y isrc isnk itail icasn icasp t0 t1 t2 t3 t4 tb0 tb1 tb2 tb3 tb4 rnd rndb cccs
Rout out outs 100
Vout outs 0 {vdd/2}

.control
dc idac -24.8u 24.8u 24.8u
let sink_gain = -i(vout)[2]/24.8e-6
let source_gain = i(vout)[0]/24.8e-6
echo "sink_gain = $&sink_gain"
echo "source_gain = $&source_gain"
.endc
.end
