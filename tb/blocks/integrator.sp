integrator block bench

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../spice/level_up.spice
.include ../../spice/dvdd_good.spice
.include ../../spice/integrator.spice
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* SUPPLIES AND MID-RAIL
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VMIDSRC VMIDS 0 {vdd/2}
RMID VMIDS VMID 10

* RESET LINE THROUGH A LEVEL SHIFTER
VRST SRC 0 PULSE(0 {dvdd} 100n 2n 2n 1.01u 3u)
XBUF RSTL SRC DVDD 0 sg13g2_buf_1
XGOOD DVDD HOLD HOLDB AVDD 0 dvdd_good
XLU RSTL RST RSTB_UNUSED 0 HOLD HOLDB AVDD DVDD 0 level_up

* INT STARTS 0.67 V BELOW VMID
XDUT INT VMID RST AVDD 0 integrator
.ic v(INT)={vdd/2-0.67}

.save v(INT) v(VMID) v(RST) v(AVDD)
.tran 1n 1.3u

.control
run
let rst_half = 0.5*v(AVDD)[0]
meas tran v_int_start FIND v(INT) AT=50n
let start_offset_mv = 1e3*(v_int_start - v(VMID)[0])
echo "start_offset_mv = $&start_offset_mv"

* ERROR ONE CLOCK AFTER RESET
meas tran t_reset WHEN v(RST)=$&rst_half RISE=1
let t_end = t_reset + 1u
meas tran v_int FIND v(INT) AT=$&t_end
meas tran v_mid FIND v(VMID) AT=$&t_end
let reset_error_mv = 1e3*abs(v_int - v_mid)
echo "reset_error_mv = $&reset_error_mv"

* TIME TO 0.1 MV
let v_target = v_mid - 1e-4
meas tran t_settle WHEN v(INT)=$&v_target RISE=1
let settle_ns = 1e9*(t_settle - t_reset)
echo "settle_ns = $&settle_ns"

* CHARGE INJECTION AT RELEASE
let t_open = t_end + 0.1u
meas tran v_int_open FIND v(INT) AT=$&t_open
meas tran v_mid_open FIND v(VMID) AT=$&t_open
let release_step_mv = 1e3*(v_int_open - v_mid_open)
echo "release_step_mv = $&release_step_mv"
.endc

.end
