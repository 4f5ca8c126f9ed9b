stimcal steer_hold: integrator droop over 32 S_R/S_I hand-overs at code 0

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/level_up.spice
.include ../spice/dvdd_good.spice
.include ../spice/steer.spice
.include ../spice/integrator.spice
.param vddl=1.2 gap=0
.option method=gear reltol=1e-4

* SUPPLIES AND MID-RAIL
* The supplies ramp up over 2 us from zero (uic), so the level-shifter latches take the state of
* their inputs as a real power-up gives them; a DC operating point with the latches and the
* integrator open has no single solution.
VAVDD AVDD 0 pwl(0 0 2u {vdd})
VDVDD DVDD 0 pwl(0 0 2u {vddl})
VMIDSRC VMIDS 0 pwl(0 0 2u {vdd/2})
RMID VMIDS VMID 10
CMID VMID 0 10p

* SELECT LINES
* S_R is closed through power-up and the first half of every 2 us period from 4 us on, and S_I for
* the second half, both edges at the same DVDD instant. The second run opens a gap of 20 ns at DVDD
* on each side of S_I, so that its hand-overs share charge with OUT exactly as the first run's do
* but can never overlap.
VSR DSR 0 PULSE({vddl} 0 5u 1n 1n 1u 2u)
VSI DSI 0 PULSE(0 {vddl} {5u+gap} 1n 1n {1u-2*gap} 2u)
XBSR LSR DSR DVDD 0 sg13g2_buf_1
XBSI LSI DSI DVDD 0 sg13g2_buf_1
XBSE LSE 0 DVDD 0 sg13g2_buf_1
XBSD LSD 0 DVDD 0 sg13g2_buf_1
XBRS LRS 0 DVDD 0 sg13g2_buf_1
XGOOD DVDD HOLD HOLDB AVDD 0 dvdd_good
XUSR LSR SR SRB 0 HOLD HOLDB AVDD DVDD 0 level_up
XUSI LSI SI SIB HOLD 0 HOLDB AVDD DVDD 0 level_up
XUSE LSE SE SEB HOLD 0 HOLDB AVDD DVDD 0 level_up
XUSD LSD SD SDB 0 HOLD HOLDB AVDD DVDD 0 level_up
XURS LRS RST RSTB 0 HOLD HOLDB AVDD DVDD 0 level_up

* CCCS OUTPUT AT CODE 0
* The current source output is stood in for by its capacitance and a 100 Meg output
* resistance to VMID, with no current of its own, so the offset of a real CCCS at code 0
* does not mask the hand-overs.
COUT OUT 0 1p
ROUT OUT VMID 100Meg

* ELECTRODE
RELEC ELEC ELECC 10k
CELEC ELECC VMID 100n

XSTEER AVDD 0 OUT ELEC VMID INT SE SR SI SD steer
XINT INT VMID RST AVDD 0 integrator

* INTEGRATOR PRESET
* The bench holds INT at 0.67 V below VMID through an ideal switch until 3 us, after power-up, and
* then lets it float; the switch's 1e15 ohm off state leaks under 2 fA at 1.5 V.
VPRE PRE 0 pwl(0 0 2u {vdd/2-0.67})
VPREC PREC 0 pwl(0 1 3u 1 3.01u 0)
SPRE INT PRE PREC 0 preset_sw
.model preset_sw sw(vt=0.5 vh=0.1 ron=10 roff=1e15)

.save v(INT) v(VMID)
.tran 1n 37u 0 10n uic

.control
run
meas tran start_touched FIND v(INT) AT=4.9u
meas tran end_touched FIND v(INT) AT=36.9u
let change_touched = end_touched - start_touched
set touched = "$&change_touched"

alterparam gap = 20n
reset
run
meas tran start_gapped FIND v(INT) AT=4.9u
meas tran end_gapped FIND v(INT) AT=36.9u
let change_gapped = end_gapped - start_gapped

let droop_mv = 1e3*abs($touched - change_gapped)
let sharing_mv = 1e3*abs(change_gapped)
echo "droop_mv = $&droop_mv"
echo "sharing_mv = $&sharing_mv"
.endc

.end
