comparator threshold by successive approximation, then its decision time 1 mV either side

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../spice/level_up.spice
.include ../spice/comparator.spice
.param vdd=3.3 vddl=1.2
.option reltol=1e-4 gmin=1e-11

* SUPPLIES AND MID-RAIL
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {vddl}
Vvmid vmid_src 0 {vdd/2}
Rvmid vmid_src vmid 10
Cvmid vmid 0 100p

* CLOCK, RISING AT 0.5 US IN EVERY 1 US PERIOD
* The shifter's hold lines sit where the DVDD-good detector holds them with DVDD up.
Vck dck 0 pulse(0 {vddl} 500n 2n 2n 500n 1u)
Xbck lck dck dvdd 0 sg13g2_buf_1
Vhold hold_src 0 0
Rhold hold_src hold 500
Vholdb holdb_src 0 {vdd}
Rholdb holdb_src holdb 500
Xuck lck clk clkb hold 0 holdb avdd dvdd 0 level_up

* INPUTS
* INN sits at VMID. The control script moves INP after each decision, 10 ns after the stop.
Vd inp_src vmid pwl(0 0)
Rp inp_src inp 100
Cp inp 0 150p
Rn vmid inn 100
Cn inn 0 150p

Xdut inp inn clk out avdd dvdd 0 comparator
Cout out 0 10f

.save v(clk) v(inp) v(inn) v(out) v(avdd) v(dvdd)

.control
* SEARCH AND CHECK PLAN
* Ten decisions halve 16 mV down to 31 uV. Three more periods sit at the threshold less, more
* and less 1 mV, so that OUT moves at least twice.
let decisions = 10
let periods = decisions + 3
let stops = periods - 1
let range = 8m
let overdrive = 1m
let period = 1u
let stop_at = 1.05u
let read_at = 1.04u
let k = 0
repeat $&stops
  let t_stop = k*period + stop_at
  stop when time = $&t_stop
  let k = k + 1
end
let t_end = periods*period + 0.1u
tran 1n $&t_end 0 10n

* SUCCESSIVE APPROXIMATION
* OUT is read at each stop. A 1 puts the threshold below the trial.
let out_half = 0.5*v(dvdd)[0]
let floor_v = -range
let ceiling_v = range
let trial_v = 0
let k = 0
repeat $&stops
  let last = length(time) - 1
  let now = time[last]
  if k lt decisions
    if v(out)[last] gt out_half
      let ceiling_v = trial_v
    else
      let floor_v = trial_v
    end
    let next_v = (floor_v + ceiling_v)/2
  end
  let middle_v = (floor_v + ceiling_v)/2
  if k eq decisions - 1
    let next_v = middle_v - overdrive
  end
  if k eq decisions
    let next_v = middle_v + overdrive
  end
  if k eq decisions + 1
    let next_v = middle_v - overdrive
  end
  let edge_from = now + 10n
  let edge_to = edge_from + 2n
  alter @vd[pwl] = [ 0 $&trial_v $&edge_from $&trial_v $&edge_to $&next_v ]
  let trial_v = next_v
  let k = k + 1
  resume
end

* THRESHOLD FROM THE APPLIED INPUTS
* Each decision is set against the input across the pair 10 ns before its clock edge, as applied.
let clk_half = 0.5*v(avdd)[0]
let across = v(inp) - v(inn)
let zero_top = -1
let one_bottom = 1
let k = 0
repeat $&decisions
  let t_edge = k*period + 0.49u
  let t_read = k*period + read_at
  meas tran applied FIND across AT=$&t_edge
  meas tran out_level FIND v(out) AT=$&t_read
  if out_level gt out_half
    if applied lt one_bottom
      let one_bottom = applied
    end
  else
    if applied gt zero_top
      let zero_top = applied
    end
  end
  let k = k + 1
end
let offset_mv = 1e3*(zero_top + one_bottom)/2
let bracket_mv = 1e3*(one_bottom - zero_top)
echo "threshold bracket $&bracket_mv mV wide"
if bracket_mv gt 0.1
  echo "no threshold within 0.1 mV, bracket $&bracket_mv mV"
  quit 1
end
if bracket_mv lt 0
  echo "decisions do not follow the input, bracket $&bracket_mv mV"
  quit 1
end
echo "offset_mv = $&offset_mv"

* DECISION TIME 1 MV EITHER SIDE OF THE THRESHOLD
* The first check period may find OUT already at its level, so only the last two are timed.
let worst_ns = 0
let wrong = 0
let k = decisions + 1
repeat 2
  let t_from = k*period + 0.45u
  let t_to = k*period + 0.55u
  let t_read = k*period + read_at
  meas tran t_clk WHEN v(clk)=$&clk_half RISE=1 FROM=$&t_from TO=$&t_to
  meas tran applied FIND across AT=$&t_from
  meas tran out_level FIND v(out) AT=$&t_read
  let decided = out_level gt out_half
  let expected = applied gt 1e-3*offset_mv
  if decided ne expected
    let wrong = wrong + 1
  end
  let t_out = 0
  meas tran t_out WHEN v(out)=$&out_half CROSS=1 FROM=$&t_clk TO=$&t_read
  if t_out le t_clk
    echo "OUT did not move in period $&k"
    quit 1
  end
  let delay_ns = 1e9*(t_out - t_clk)
  echo "period $&k: input $&applied V, decision $&decided, $&delay_ns ns"
  if delay_ns gt worst_ns
    let worst_ns = delay_ns
  end
  let k = k + 1
end
if wrong gt 0
  echo "$&wrong decisions 1 mV from the threshold were wrong"
  quit 1
end
echo "decision_ns = $&worst_ns"
.endc

.end
