comparator block bench

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../spice/level_up.spice
.include ../../spice/dvdd_good.spice
.include ../../spice/comparator.spice
.param vdd=3.3 dvdd=1.2
.option method=gear reltol=1e-4

* SUPPLIES AND MID-RAIL
VAVDD AVDD 0 {vdd}
VDVDD DVDD 0 {dvdd}
VMIDSRC VMIDS 0 {vdd/2}
RMID VMIDS VMID 10

* CLOCK, RISING AT 0.5 US IN EVERY 1 US PERIOD
VCK DCK 0 PULSE(0 {dvdd} 500n 2n 2n 500n 1u)
XBCK LCK DCK DVDD 0 sg13g2_buf_1
* The detector has its own AVDD source, so the idle current is the comparator's and shifter's.
VAGOOD AGOOD 0 {vdd}
XGOOD DVDD HOLD HOLDB AGOOD 0 dvdd_good
XUCK LCK CLK CLKB HOLD 0 HOLDB AVDD DVDD 0 level_up

* INPUTS
* One case per period: +1 mV and -1 mV at VMID, then at VMID - 0.6 V and VMID + 0.6 V.
* Each source settles through 100 ohm into the integrator's 150 pF well before its clock edge.
VCM CM VMID PWL(0 0 2.05u 0 2.1u -0.6 4.05u -0.6 4.1u 0.6)
VD DP CM PWL(0 1m 1.05u 1m 1.1u -1m 2.05u -1m 2.1u 1m 3.05u 1m 3.1u -1m 4.05u -1m 4.1u 1m 5.05u 1m 5.1u -1m)
RP DP INP 100
CP INP 0 150p
RN CM INN 100
CN INN 0 150p

XDUT INP INN CLK OUT AVDD DVDD 0 comparator
COUT OUT 0 10f

.save v(CLK) v(OUT) v(INP) v(INN) v(AVDD) v(DVDD) i(VAVDD)
.tran 100p 6.2u

.control
run
let clk_half = 0.5*v(AVDD)[0]
let out_half = 0.5*v(DVDD)[0]

* DECISIONS AND DELAY
let worst_ns = 0
let wrong = 0
let vdiff = v(INP) - v(INN)
foreach k 0 1 2 3 4 5
  let t_edge_min = $k*1u + 0.45u
  let t_edge_max = $k*1u + 0.55u
  let t_read = $k*1u + 0.95u
  meas tran t_clk WHEN v(CLK)=$&clk_half RISE=1 FROM=$&t_edge_min TO=$&t_edge_max
  meas tran out_level FIND v(OUT) AT=$&t_read
  meas tran d_applied FIND vdiff AT=$&t_read
  let decision = out_level gt out_half
  let expected = d_applied gt 0
  let wrong = wrong + abs(decision - expected)

* A failed measure keeps its old value, so clear it first. OUT does not move when the latch
* already held the same decision, which can happen in the first period only.
  let t_out = 0
  meas tran t_out WHEN v(OUT)=$&out_half CROSS=1 FROM=$&t_clk TO=$&t_read
  let decision_ns = 0
  if t_out gt 0
    let decision_ns = 1e9*(t_out - t_clk)
  end
  if decision_ns gt worst_ns
    let worst_ns = decision_ns
  end
  echo "case $k: d $&d_applied V, decision $&decision, delay $&decision_ns ns"
end
echo "decision_errors = $&wrong"
echo "decision_ns = $&worst_ns"

* IDLE CURRENT, CLOCK LOW AND HIGH
meas tran i_low AVG i(VAVDD) FROM=5.3u TO=5.45u
meas tran i_high AVG i(VAVDD) FROM=5.8u TO=5.95u
let iavdd_idle_na = 1e9*max(abs(i_low), abs(i_high))
echo "iavdd_idle_na = $&iavdd_idle_na"
.endc

.end
