# Design failures

Each failure below was met in simulation on the way to the first whole channel. The fix is in the
sources named.

## Logic pins shorted to the level-shifter outputs

The first quiescent run drew 8.3 mA. ngspice names are case-insensitive, so the level-shifted nets
`t0`, `p0`, `se` and so on inside spice/stimcal.spice were the same nets as the logic ports `T0`,
`P0`, `SE`. Every shifter drove its AVDD-level output into the bench's 1.2 V logic line. The
shifted nets now carry an `h` prefix (`ht0`, `ht0b`).

## Bias sink in triode under the translinear cell

At tt the loop gain of the loop amplifier was 5.6 dB instead of 44 dB in the whole chain, while the
cccs block bench, fed from ideal bias currents, showed 44 dB. MP1 and MP3 had their bulk on AVDD
with their sources at VMID, so body effect raised their Vsg to 1.47 V and put ISNK at 0.20 V. The
bias block's NMOS stack sinking ISNK was in triode, its output resistance fell to the order of 1/gm
of MP3, and Y could no longer move the gates of the input cell. MP1 and MP3 now sit in their own
wells tied to X and Y. This lifts ISNK by about 0.5 V and gives 42 to 44 dB and 74 to 75 degrees
at tt.

## Bias with a zero-current state

The cascode gate PC of the bias is set by a diode fed from NB, and NB is fed through a cascode that
PC controls. With no current anywhere PC sits at AVDD, every cascode is off, and the bench current
source pulls IBIAS towards minus kilovolts, which ngspice reports as a time step too small on node
`ibias`. A start-up branch (XMSP, XMSN, XMSS in spice/bias.spice) pulls PC down until NB rises and
then turns itself off.

## Operating point with open nodes and latches

The d_cosim outputs are all low at the operating point, so S_R, S_D and the integrator reset are
open, and OUT, INT and ELEC have no DC path. The StrongARM's SR latch and the shifters are
bistable. The operating point either failed or depended on the start-up file. The channel,
quiescent, settling and compliance decks now start from zero with the supplies and IBIAS ramped
over 5 us (`uic`), so ctrl is in reset and drives its safe state before the analog blocks wake. The
compliance sweep is a slow ramp of ELEC in the same transient.

## VMID source without decoupling

The steer_hold and quiescent decks stopped with a time step too small on the VMID source branch
at switch edges. The bench's VMID source now has 100 pF at the pin (10 pF in the steer_hold deck),
as a real return source with its decoupling has.

## Loop broken without the load of Y

The first loop_stability deck broke the loop with an inductor between AMP and Y and drove Y through
a large capacitor. That removes the load of Y and its 3 pF from the amplifier output, and gave 90 to
117 MHz of unity gain with negative margin, which is not the loop. The deck now uses Middlebrook's
double injection at the amplifier output.

## Integrator droop as planned is charge sharing

With INT preset 0.67 V below VMID, every S_R to S_I hand-over shares INT with the capacitance of OUT,
which was at VMID. With 1 pF on OUT the integrator moves 72 mV over the 16 connections of the run,
whatever the break-before-make timing, so a limit of 0.3 mV on the total change cannot hold for
any real OUT. In calibration the sharing is the same in both phase orders and cancels between the
alternating pairs. The steer_hold row now compares the hand-overs with both edges at the same
DVDD instant against the same hand-overs with a 20 ns gap at DVDD, which isolates an overlap of
S_R and S_I; the sharing is printed beside it.

## Trim search on unsettled currents

With 1 us steps the swing from full sink to full source had settled only to 0.2% when it was
averaged, and the search settled on trim 15 instead of 16. The search and the full-scale settings
now hold 2.5 us and average from 2 us; only the transfer staircase, whose steps are one code each,
keeps 1 us.

## DC sweeps through the level shifters

A DC sweep over the trim and code settings needed gmin stepping at every point, about 6 s a point,
because each level shifter latch flips between points. The trim benches use a transient staircase.

## Logic counting a clock edge twice in co-simulation

In the first channel run the trial bit moved on after 24 clocks instead of 49, and ctrl alone in
ngspice, with no transistors, moved on after 40. The bridge into the logic had two thresholds, at
35% and 65% of DVDD, and the band between them reaches Icarus as X. When an output of the logic
changes, d_cosim cuts the time step back, and the clock's crossing is delivered again: the logic,
already at 1, sees 1, X, 1, which Verilog counts as a second rising edge. The bridge now has one
threshold at half DVDD. tests/test_cosim_clocking.py runs ctrl alone through the bench's own
bridge models and holds the strobe to 49 clocks a bit step and READY to the 249th edge after
release, as the RTL alone gives.

## Channel bench over its time-out

At reltol 1e-4 the channel bench spent 14 ms of CPU a time point and took 415 points a clock in
calibration, mostly just after each rising edge; 60 us took 313 s, so the whole record would have
run past its 45 minutes. The bench now runs at reltol 1e-3: on one full-scale pulse the net charge
moved by 0.0007% of full scale against reltol 1e-4, in 2.3 times less CPU time. Raising trtol above
the 1 that XSPICE sets for code models was faster still, but trtol 5 and 7 stopped the supply ramp
at slow_cold at 2.17 us, and trtol 3 stopped fast_hot at 70.5 us, each with a time step too small,
on VMID and on a level-shifter output; trtol stays at 1.

## Trim benches stopping at logic edges

The first whole run lost 17 of 180 sampled full-scale and transfer runs, most at fast_hot, to a
time step too small 0.6 to 6 ns into an edge of the logic lines. The same decks ran with the kit
buffers replaced by wires, so the failure sits in the step where the kit's low-voltage buffers
switch; more tolerance (abstol, gmin, rshunt, itl4), slower edges, wire capacitance on the buffer
outputs and decoupling on VMID each left several of the 17 failing. Trapezoidal integration ran
all 17, but plain it rings by 3.5 uA peak to peak on the output held by a voltage source and moved
the source full scale by 0.025 uA. The trim benches now integrate by the trapezoidal rule damped
with xmu 0.49: all 17 run, and on two samples the full-scale currents stay within 0.001 uA of gear
and the transfer error within 0.002% of full scale.

## Steer-hold deck with an operating point found by source stepping

The steer_hold deck started from a DC operating point with DC supplies and the integrator preset
by `.ic`. Gmin stepping failed on the bistable level shifters and ngspice fell back to source
stepping, so the latch states at the start were whatever that fallback left (noted by `signoff
run` at commit 0fc2924). Fix: the supplies ramp from zero over 2 us (`uic`), as in the other
decks, and the bench holds INT at 0.67 V below VMID through an ideal switch until 3 us. At tt the
droop is 0.023 mV (0.024 mV before) and the charge shared with OUT 72.3 mV, as before
(`signoff sim signoff/stimcal.toml steer_hold --corner tt`).
In the CI run at commit bab93c9 the three corners give 0.023, 0.021 and 0.028 mV (tt, slow_cold,
fast_hot) against 0.024, 0.048 and 0.027 mV from the old start: at slow_cold the source-stepping
start had left the deck in a different state.

## DVDD-good detector drawing the trip current of a shifter

A replica of the shifter's pull-down at full size against two of its PMOS draws 116 to 161 uA
from AVDD with DVDD up, since the PMOS has its gate at VSS. The replica in spice/dvdd_good.spice
keeps the pull-down's device, length and DVDD gate drive but runs at about 1/400 of the current:
eleven 0.35 um pull-downs in series against ten PMOS units of 10 um. A copy of the shifter with
its PMOS doubled, put through the same search as the block bench, stops switching at 0.963,
0.887 and 0.780 V (slow_cold, tt, fast_hot). The replica trips at 0.957, 0.893 and 0.815 V and
draws 0.30 to 0.38 uA.

## Time step too small with the DVDD-good detector

The first detector took its hysteresis from the hold itself: the hold shorted three of the ten load
units, so the sense node fed back on itself through the first inverter. With a 55 fF MIM
capacitor from the sense node to AVDD (to carry it up in an AVDD ramp) the power-sequence deck
stopped with a time step too small on VMID as the hold released. The kit's cap_cmim has a 55 mohm
series resistor, and the same deck ran through the release once the MIM was replaced by an ideal
capacitor. A PMOS gate capacitor in its place stopped the detector's block bench at the trip, and
a capacitor on the latch nodes of the next version did the same.

The detector now has two replicas, one with ten load units for the trip and one with seven,
switched on only while the hold is on, for the release. They set and reset a NAND latch, and no
capacitor sits on the sense nodes or the latch. Early in an AVDD ramp the sense node lags AVDD, and
a skewed first inverter sets the latch from about 1 V of AVDD. A version of the block bench with
AVDD ramps of 0.1 to 20 us and maximum steps of 0.1 and 1 us runs at the three corners.

The decks of the whole channel still stopped at ngspice's default trtol of 7 with a time step too
small on VMID: settling at tt at 1.36 us and compliance at slow_cold at 1.79 us, with AVDD near
1 V and DVDD rising with it, while the sense chain sat between its rails, and the power-sequence
deck at 457 us as the detector tripped. With the hold tied to the rails in place of the detector,
settling and compliance ran, and so did a detector with its latch held set, but not one with the
latch replaced by an inverter. At trtol 1 all three decks run. Settling, compliance and
power_sequence now run at trtol 1, the value the channel and quiescent decks already run at under
XSPICE. Settling at tt gives 0.0206% at 1 us and 0.0039% at 2 us, and compliance at slow_cold
0.066% (1.61% over 0.35 to 2.65 V), as before.

## Electrode charge after the trip counts S_D's discharge

Taken literally, the net charge on the 100 nF from the trip to the end of the power-sequence run is
9.4, 20.1 and 28.9 nC at slow_cold, tt and fast_hot: the safe state closes S_D, which returns the
charge that the phase had already delivered through the 10 kohm over the remaining 0.9 to 1.3 ms.
No design that closes S_D can hold this to 10 pC. The deck therefore runs a second pass in which
DVDD stays up and the logic pins return to their reset levels at the moment found in the first
pass; the row holds the difference of the two windows, and the literal figure is printed as
fall_total_charge_pc.

## Control vector named as a node

In the dvdd_good block bench `let avdd = ...` replaced the node vector avdd with a scalar, so a
later `v(AVDD)` read 3.3 V at every time point and the hold appeared 2 V short of AVDD during the
ramp. ngspice vectors and node voltages share one name space; the bench's scalars now carry other
names (avdd_top).
