bias block bench: copy currents over their node ranges
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../../spice/bias.spice
.include ../../spice/dac.spice
.param vdd=3.3
.temp 27
.option method=gear reltol=1e-4

* SUPPLY AND PIN
VDD avdd 0 dc {vdd} pwl(0 0 10u {vdd})
IB ibias 0 25u
RB ibias 0 10Meg
DPIN 0 ibias dpin $ pin protection diode; it keeps the sink from pulling the pin far below VSS at power-up
.model dpin d is=1e-15

* BLOCK AND LOADS
* The reference and the bank gates are in the dac, held at code 0 with both banks dumped to VMID.
XB avdd 0 pg pc isrc isnk itail icasn icasp bias
XD avdd 0 ibias pg pc vmid vmid 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd 0 0 0 0 0 0 avdd avdd avdd avdd avdd avdd dac
VM vmid 0 {vdd/2}
VSRC isrc 0 {vdd-0.9}
VSNK isnk 0 0.9
VTAIL itail 0 0.75
VCASN icasn 0 1.25
VCASP icasp 0 {vdd-1.25}

.save v(avdd) v(ibias) v(pg) v(pc) v(xd.ref_mid) v(xb.isrc_mid) v(xb.nb)
.save i(vdd) i(vsrc) i(vcasn) i(vsnk) i(vtail) i(vcasp)

.control
op
let vd = v(avdd)
set vdv = $&vd
let r = (-i(vdd)*1e6)
echo "iavdd_ua = $&r"
let r = ((v(ibias)/10e6 + 25e-6)*1e6)
echo "iref_ua = $&r"
let r = v(pg)
echo "vpg_v = $&r"
let r = v(pc)
echo "vpc_v = $&r"
let r = v(avdd) - v(xd.ref_mid)
echo "vsd_ref_v = $&r"
let r = v(avdd) - v(xb.isrc_mid)
echo "vsd_src_v = $&r"
let r = v(xb.nb)
echo "vgs_nb_v = $&r"

* PMOS COPIES
let lo = $vdv - 1.2
alter vsrc dc = $&lo
op
let r = (i(vsrc)*1e6)
echo "isrc_ua_lo = $&r"
let hi = $vdv - 0.6
alter vsrc dc = $&hi
op
let r = (i(vsrc)*1e6)
echo "isrc_ua_hi = $&r"

alter vcasn dc = 1.0
op
let r = (i(vcasn)*1e6)
echo "icasn_ua_lo = $&r"
alter vcasn dc = 1.5
op
let r = (i(vcasn)*1e6)
echo "icasn_ua_hi = $&r"

* NMOS COPIES
alter vsnk dc = 0.6
op
let r = (-i(vsnk)*1e6)
echo "isnk_ua_lo = $&r"
alter vsnk dc = 1.2
op
let r = (-i(vsnk)*1e6)
echo "isnk_ua_hi = $&r"

alter vtail dc = 0.3
op
let r = (-i(vtail)*1e6)
echo "itail_ua_lo = $&r"
alter vtail dc = 1.2
op
let r = (-i(vtail)*1e6)
echo "itail_ua_hi = $&r"

let lo = $vdv - 1.5
alter vcasp dc = $&lo
op
let r = (-i(vcasp)*1e6)
echo "icasp_ua_lo = $&r"
let hi = $vdv - 1.0
alter vcasp dc = $&hi
op
let r = (-i(vcasp)*1e6)
echo "icasp_ua_hi = $&r"

* START-UP
* The cascode gate loop has a zero-current state, so the supply ramps from 0 V with the sink on.
tran 20n 40u
meas tran ibias_min_v min v(ibias)
meas tran isrc_final find i(vsrc) at=40u
let isrc_ua_startup = isrc_final*1e6
echo "isrc_ua_startup = $&isrc_ua_startup"
let level = 0.99*isrc_final
meas tran t99 when i(vsrc)=$&level cross=1
let startup_us = t99*1e6
echo "startup_us = $&startup_us"
.endc
.end
