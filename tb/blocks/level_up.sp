level_up block bench

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/level_up.spice
.include ../../spice/dvdd_good.spice
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* SUPPLIES
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}

* STIMULUS THROUGH A KIT BUFFER
VIN SRC 0 PULSE(0 {dvdd} 20n 1n 1n 200n 400n)
XBUF IN SRC DVDD 0 sg13g2_buf_1

* DEVICE AND LOAD
* The detector has its own AVDD source, so the static current below is the shifter's alone.
VAGOOD AGOOD 0 {vdd}
XGOOD DVDD HOLD HOLDB AGOOD 0 dvdd_good
XDUT IN OUT OUTB HOLD 0 HOLDB AVDD DVDD 0 level_up
COUT OUT 0 1p
COUTB OUTB 0 1p

.save v(IN) v(OUT) v(OUTB) v(AVDD) v(DVDD) i(VAVDD)
.tran 20p 800n

.control
run
let dvdd_half = 0.5*v(DVDD)[0]
let avdd = v(AVDD)[0]
let avdd_half = 0.5*avdd
let avdd_low = 0.1*avdd
let avdd_high = 0.9*avdd

* DELAYS AT HALF SUPPLY
meas tran tplh TRIG v(IN) VAL=$&dvdd_half RISE=2 TARG v(OUT) VAL=$&avdd_half RISE=2
meas tran tphl TRIG v(IN) VAL=$&dvdd_half FALL=2 TARG v(OUT) VAL=$&avdd_half FALL=2
meas tran tplh_outb TRIG v(IN) VAL=$&dvdd_half FALL=2 TARG v(OUTB) VAL=$&avdd_half RISE=2
meas tran tphl_outb TRIG v(IN) VAL=$&dvdd_half RISE=2 TARG v(OUTB) VAL=$&avdd_half FALL=2

* EDGES AT THE LOAD, 10 TO 90 PERCENT
meas tran trise TRIG v(OUT) VAL=$&avdd_low RISE=2 TARG v(OUT) VAL=$&avdd_high RISE=2
meas tran tfall TRIG v(OUT) VAL=$&avdd_high FALL=2 TARG v(OUT) VAL=$&avdd_low FALL=2

* STATIC CURRENT, BOTH STATES
meas tran iavdd_high AVG i(VAVDD) FROM=600n TO=610n
meas tran iavdd_low AVG i(VAVDD) FROM=790n TO=800n

let tplh_ns = tplh*1e9
let tphl_ns = tphl*1e9
let tplh_outb_ns = tplh_outb*1e9
let tphl_outb_ns = tphl_outb*1e9
let rise_ns = trise*1e9
let fall_ns = tfall*1e9
let iavdd_static_na = 1e9*max(abs(iavdd_high), abs(iavdd_low))
echo "tplh_ns = $&tplh_ns"
echo "tphl_ns = $&tphl_ns"
echo "tplh_outb_ns = $&tplh_outb_ns"
echo "tphl_outb_ns = $&tphl_outb_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "iavdd_static_na = $&iavdd_static_na"
.endc

.end
