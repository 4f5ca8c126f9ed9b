steer hold bench

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/level_up.spice
.include ../spice/steer.spice
.include ../spice/integrator.spice
.param vdd=3.3 dvdd=1.2 resets=1
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES AND MID-RAIL
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VMIDSRC VMIDS 0 {vdd/2}
RMID VMIDS VMID 10

* SELECT LINES
* S_I closes for the second half of every 2 us period and S_R for the first, both edges at the
* same DVDD instant. RESETS = 0 keeps S_R open throughout for the comparison run.
VSR DSR 0 PULSE({dvdd*resets} 0 1u 1n 1n 1u 2u)
VSI DSI 0 PULSE(0 {dvdd} 1u 1n 1n 1u 2u)
XBSR LSR DSR DVDD 0 sg13g2_buf_1
XBSI LSI DSI DVDD 0 sg13g2_buf_1
XBSE LSE 0 DVDD 0 sg13g2_buf_1
XBSD LSD 0 DVDD 0 sg13g2_buf_1
XBRS LRS 0 DVDD 0 sg13g2_buf_1
XUSR LSR SR SRB AVDD DVDD 0 level_up
XUSI LSI SI SIB AVDD DVDD 0 level_up
XUSE LSE SE SEB AVDD DVDD 0 level_up
XUSD LSD SD SDB AVDD DVDD 0 level_up
XURS LRS RST RSTB AVDD DVDD 0 level_up

* CCCS OUTPUT AT CODE 0
* The current source output is stood in for by its capacitance (2 pF) and a 100 Meg output
* resistance to VMID, with no current of its own.
COUT OUT 0 2p
ROUT OUT VMID 100Meg

* ELECTRODE
RELEC ELEC ELECC 10k
CELEC ELECC VMID 100n

XSTEER AVDD 0 OUT ELEC VMID INT SE SR SI SD steer
XINT INT VMID RST AVDD 0 integrator
.ic v(INT)={vdd/2-0.67}

.save v(INT) v(VMID) v(OUT)
.tran 1n 65u

.control
run
meas tran int_start FIND v(INT) AT=0.9u
meas tran int_end FIND v(INT) AT=64.9u
let droop_mv = 1e3*abs(int_end - int_start)
echo "droop_mv = $&droop_mv"

* COMPARISON WITHOUT S_R
alterparam resets = 0
reset
run
meas tran int_start_open FIND v(INT) AT=0.9u
meas tran int_end_open FIND v(INT) AT=64.9u
let droop_no_reset_mv = 1e3*abs(int_end_open - int_start_open)
echo "droop_no_reset_mv = $&droop_no_reset_mv"
.endc

.end
