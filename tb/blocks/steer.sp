steer block bench

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/level_up.spice
.include ../../spice/dvdd_good.spice
.include ../../spice/steer.spice
.param vdd=3.3 dvdd=1.2 probe=0.1
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES AND MID-RAIL
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VMIDSRC VM 0 {vdd/2}

* ON-RESISTANCE, ONE STATIC INSTANCE PER SWITCH
* Each switch sees 10 mV from OUT (or ELEC for S_D) to its far terminal. VOE steps the level
* in the transient because a separate operating point fails to converge at slow_cold.
VOE OE 0 PWL(0 0.4 240n 0.4 250n {vdd/2} 490n {vdd/2} 500n {vdd-0.4})
VFE FE OE 10m
XRE AVDD 0 OE FE VM VM AVDD 0 0 0 steer
EOR OR 0 OE 0 1
VFR FR OR 10m
XRR AVDD 0 OR VM FR VM 0 AVDD 0 0 steer
EOI OI 0 OE 0 1
VFI FI OI 10m
XRI AVDD 0 OI VM VM FI 0 0 AVDD 0 steer
EOD OD 0 OE 0 1
VFD FD OD 10m
XRD AVDD 0 VM OD FD VM 0 0 0 AVDD steer

* OUT CAPACITANCE, ALL SWITCHES OPEN
VCO CO 0 PWL(0 {vdd/2-0.1} 800n {vdd/2+0.1})
VCA CO COA 0
XCAP AVDD 0 COA VM VM VM 0 0 0 0 steer

* SELECT LINES FROM DVDD THROUGH KIT BUFFERS AND LEVEL SHIFTERS
* Hand-overs at 100 and 200 ns are simultaneous at DVDD, those at 600 and 700 ns have the
* incoming line 3 ns early, and 300 and 400 ns move between S_R and S_E.
VSR DSR 0 PWL(0 {dvdd} 100n {dvdd} 101n 0 200n 0 201n {dvdd} 300n {dvdd} 301n 0 400n 0 401n {dvdd} 600n {dvdd} 601n 0 697n 0 698n {dvdd})
VSI DSI 0 PWL(0 0 100n 0 101n {dvdd} 200n {dvdd} 201n 0 597n 0 598n {dvdd} 700n {dvdd} 701n 0)
VSE DSE 0 PWL(0 0 300n 0 301n {dvdd} 400n {dvdd} 401n 0)
VSD DSD 0 PWL(0 0 450n 0 451n {dvdd} 550n {dvdd} 551n 0)
XBSR LSR DSR DVDD 0 sg13g2_buf_1
XBSI LSI DSI DVDD 0 sg13g2_buf_1
XBSE LSE DSE DVDD 0 sg13g2_buf_1
XBSD LSD DSD DVDD 0 sg13g2_buf_1
XGOOD DVDD HOLD HOLDB AVDD 0 dvdd_good
XUSR LSR SR SRB 0 HOLD HOLDB AVDD DVDD 0 level_up
XUSI LSI SI SIB HOLD 0 HOLDB AVDD DVDD 0 level_up
XUSE LSE SE SEB HOLD 0 HOLDB AVDD DVDD 0 level_up
XUSD LSD SD SDB 0 HOLD HOLDB AVDD DVDD 0 level_up

* DYNAMIC INSTANCE
* OUT is held PROBE above mid-rail and each far terminal returns to mid-rail through its own
* ammeter. Two runs with opposite PROBE separate the switch conductance from gate feedthrough.
VOUT DOUT 0 {vdd/2+probe}
VAE VM DE 0
VAR VM DR 0
VAI VM DI 0
XDYN AVDD 0 DOUT DE DR DI SE SR SI SD steer

.save v(AVDD) v(OE) i(VCA) i(VAE) i(VAR) i(VAI) v(SR) v(SI) v(SE) v(SD) i(VFE) i(VFR) i(VFI) i(VFD)
.save v(XDYN.GNR) v(XDYN.GNI) v(XDYN.GNE) v(XDYN.GPR) v(XDYN.GPI) v(XDYN.GPE)

.control
* HAND-OVER RUNS
tran 20p 800n

* ON-RESISTANCE AT 0.4 V, MID-RAIL AND AVDD - 0.4 V
foreach at 230n 480n 790n
  meas tran level FIND v(OE) AT=$at
  meas tran i_se FIND i(VFE) AT=$at
  meas tran i_sr FIND i(VFR) AT=$at
  meas tran i_si FIND i(VFI) AT=$at
  meas tran i_sd FIND i(VFD) AT=$at
  let r_se_ohm = 10m/abs(i_se)
  let r_sr_ohm = 10m/abs(i_sr)
  let r_si_ohm = 10m/abs(i_si)
  let r_sd_ohm = 10m/abs(i_sd)
  echo "at OUT $&level V"
  echo "r_se_ohm = $&r_se_ohm"
  echo "r_sr_ohm = $&r_sr_ohm"
  echo "r_si_ohm = $&r_si_ohm"
  echo "r_sd_ohm = $&r_sd_ohm"
end

meas tran i_out_cap AVG i(VCA) FROM=300n TO=500n
let c_out_pf = 1e12*abs(i_out_cap)*800n/0.2
echo "c_out_pf = $&c_out_pf"

linearize
set plus = $curplot
alterparam probe = -0.1
reset
tran 20p 800n
linearize
set minus = $curplot
let g_e = -({$plus}.i(VAE) - {$minus}.i(VAE))/0.2
let g_r = -({$plus}.i(VAR) - {$minus}.i(VAR))/0.2
let g_i = -({$plus}.i(VAI) - {$minus}.i(VAI))/0.2

* DEAD TIMES AT 100 KOHM
* Negative values are overlaps.
let g_th = 10u
meas tran r_off_1 WHEN g_r=$&g_th FALL=1 FROM=95n TO=130n
meas tran i_on_1 WHEN g_i=$&g_th RISE=1 FROM=95n TO=130n
meas tran i_off_1 WHEN g_i=$&g_th FALL=1 FROM=195n TO=230n
meas tran r_on_1 WHEN g_r=$&g_th RISE=1 FROM=195n TO=230n
meas tran r_off_2 WHEN g_r=$&g_th FALL=1 FROM=295n TO=330n
meas tran e_on_1 WHEN g_e=$&g_th RISE=1 FROM=295n TO=330n
meas tran e_off_1 WHEN g_e=$&g_th FALL=1 FROM=395n TO=430n
meas tran r_on_2 WHEN g_r=$&g_th RISE=1 FROM=395n TO=430n
meas tran r_off_3 WHEN g_r=$&g_th FALL=1 FROM=595n TO=630n
meas tran i_on_2 WHEN g_i=$&g_th RISE=1 FROM=590n TO=630n
meas tran i_off_2 WHEN g_i=$&g_th FALL=1 FROM=695n TO=730n
meas tran r_on_3 WHEN g_r=$&g_th RISE=1 FROM=690n TO=730n
let dead_ri_ns = 1e9*(i_on_1 - r_off_1)
let dead_ir_ns = 1e9*(r_on_1 - i_off_1)
let dead_re_ns = 1e9*(e_on_1 - r_off_2)
let dead_er_ns = 1e9*(r_on_2 - e_off_1)
let dead_ri_skew_ns = 1e9*(i_on_2 - r_off_3)
let dead_ir_skew_ns = 1e9*(r_on_3 - i_off_2)
echo "dead_ri_ns = $&dead_ri_ns"
echo "dead_ir_ns = $&dead_ir_ns"
echo "dead_re_ns = $&dead_re_ns"
echo "dead_er_ns = $&dead_er_ns"
echo "dead_ri_skew_ns = $&dead_ri_skew_ns"
echo "dead_ir_skew_ns = $&dead_ir_skew_ns"

* OVERLAP CONDUCTANCE
let g_ri = (g_r + g_i - abs(g_r - g_i))/2
let g_re = (g_r + g_e - abs(g_r - g_e))/2
let g_ie = (g_i + g_e - abs(g_i - g_e))/2
let overlap_ri_us = 1e6*vecmax(g_ri)
let overlap_re_us = 1e6*vecmax(g_re)
let overlap_ie_us = 1e6*vecmax(g_ie)
echo "overlap_ri_us = $&overlap_ri_us"
echo "overlap_re_us = $&overlap_re_us"
echo "overlap_ie_us = $&overlap_ie_us"
.endc

.end
