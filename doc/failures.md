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
run past its 45 minutes. The bench then ran at reltol 1e-3 (3e-4 since the DVDD-good detector went
in, below): on one full-scale pulse the net charge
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
and the transfer error within 0.002% of full scale. That fix held until the trim benches were
rewritten to drive the switch gates at the AVDD rails through 500 ohm without the kit buffers (see
"Trim searches as one process a trial"); since then they run with gear, as the other decks do.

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

## Core layout: latch-up distance on tall PMOS fingers

The first drawing put the source cascodes (30 um fingers) and the trim switches in one row over
ten Metal2 lanes, so the tops of the cascode fingers lay more than 20 um inside their n-well from
its tie, and the kit's deck reported LU.a. Fix: the cascodes are drawn with 20 um fingers, the
PMOS bias moved to the row of the PMOS input pair, and rows on the supply well carry their n-well
on into the next row, whose tie then serves the tops of the row below.

## Core layout: nBuLay notch between stacked wells

Supply-well rows of different widths (a leg row over a mirror row) merged into one n-well with a
step. The deck derives nBuLay from the n-well shrunk by 1 um, and at the step that derived layer
came within 1.26 um of the drawn nBuLay of the ntap1 above it (NBL.b, 1.5 um). Fix: every row on
the supply well alone spans one common width, so the stacked wells have straight sides.

## Core layout: port nets split across one row

ISRC and ISNK each had a lane under their row (drains) and a lane over it (gates), with nothing
joining the two, and the match reported both ports open. Fix: a net with lanes on both sides of
one row gets a Metal3 trunk, as a net shared between rows does.

## Trim step of 1.76 times its size

The first channel's legs of 0.25 unit on a 96-unit source mirror moved the full-scale balance by
0.44% of full scale a code, and the untrimmed half sat 7.1% low (trim_step at tt, 0.442% and
7.07%). A change of the source gain also scales the standing current of the starved side, so one
unit of source mirror moves the balance by 1.77% of full scale, not the 1% of its ratio. Fix: the
legs and the shortfall are sized in balance terms, from that measured factor. The main device is
97.74 units (97 units and a 5.2u/5u device), each LSB of leg is two 1.9u/5u devices in series
(0.14 unit, 19 um2 of gate) and the rounding leg is half of one. trim_step gives a mean step of
0.249 to 0.250% and an untrimmed shortfall of 3.94 to 4.03% at the three corners, on the schematic.

## Trim searches as one process a trial

The full-scale and transfer benches ran each of the five trials of a search as its own ngspice
process, each solving its operating point again (about 2 s of gmin stepping), and stepped all 18
gate lines through a level shifter each. The shifters took three quarters of the CPU time of the
staircase. A DC sweep over the codes was tried first and needed gmin stepping at 94 of its 256
points. The benches now run one transient per bench, decide each trial bit at a stop of that
transient and resume it, and hold the switch gates at the AVDD rails through 500 ohm, as a
shifter's output holds them. At tt the full-scale bench fell from 32 s to 4 s and the transfer
bench to 13 s, with the same trim code and full scales within 0.01 uA.

## Trim lines altered at a stop

The first single-session benches set each trim line by altering a DC source at the stop. The line
then steps with no breakpoint, and 3 of 30 sampled runs at slow_cold and at fast_hot stopped with a
time step too small on VMID just after a stop. Fix: the control script rewrites the line's PWL
with a 2 ns edge 10 ns after the stop, so ngspice sees the edge coming; all 60 sampled runs at
slow_cold and fast_hot then ran.

## Extracted core five times slower than its schematic

Magic extracts every finger of the drawn unit arrays as its own device, 526 PSP instances against
about 50 in the schematic, and the transfer bench took 80 s at tt instead of 13 s. The benches now
simulate the extraction with its parallel units merged into one instance each (make extract,
scripts/merge_parallel.py), which keeps every net and capacitance of the extraction. The transfer
error at tt moved from 0.005878% to 0.005893% of full scale, in 18 s.

## Compliance deck stopping in the supply ramp at ff and -20 C

At ff, -20 C and AVDD 3.6 V the compliance deck stopped 0.72 us into its supply ramp (sourcing run;
the sinking run stopped at 6.72 us) with a time step too small on VMID
(`signoff sim signoff/stimcal.toml compliance --corner fast_hot --at temp=-20`). With `set ngdebug`
ngspice shows the whole solution turning NaN in the first Newton solve of a 200 ns step, and every
shorter step from the same point failing again, so the node named is only the first free node of
the matrix. Run with 5 ns steps the same interval is smooth. The same deck at commit b0a3979 also
stopped at tt (1.76 us) and at slow_cold with AVDD 3.6 V (3.08 us); it passed at slow_cold 3.0 V,
the only corner where the row is judged. Two faults shared the stop:

- The bench ramped DVDD together with AVDD. With DVDD under the logic threshold every level
  shifter sat balanced at its trip point through the AVDD ramp (the two outputs of each within 7 mV at 0.72 us),
  which is where the solver failed. The deck now brings DVDD and the logic pins up over the first
  2 us and ramps AVDD, VMID and the bias from 2 to 7 us, so the shifters are driven as AVDD rises.
- The start-up pull-up XMSP was drawn at l = 50 um, past the kit's 10 um. As AVDD crossed its
  threshold its 25 um² channel pulled su to -0.37 V, the start-up then fired abruptly near AVDD =
  1.1 V, and at ff and -20 C it drew 1.36 uA, so in the sinking run PC was still held at ground
  1.7 us after the ramp. With DVDD first and this XMSP the deck stopped at that kick (3.5 to 8.7 us)
  at all six settings tried. XMSP is now one finger of the reference (1u/6u, gate on PG), which
  carries 0.2 uA at every corner and is fully on while the pin sink holds PG low.

With both fixes the deck completes at fast_hot -20 C (0.076%), at slow_cold (0.0665%, as before)
and at ten other corner, supply and temperature settings, in the same 39 s of CPU at slow_cold.
The power-up of the whole channel stays sensitive to the time step. The long-phase deck, built the
same way, stopped at slow_cold at 3.55 us with a 50 ns step limit, as XMSS pulled PC down; it runs
with the 20 ns limit of the settling deck.

## ISRC copy out of saturation at slow_cold

The start-up bench at slow_cold with a 1 ms AVDD ramp gives 27.9 us against 20 us: ISRC is last to
come within 1%, at AVDD = 2.78 V. At slow_cold and 3.0 V the input cell holds ISRC at 2.71 V (the
body effect raises the Vgs of MN3, whose source sits on Y at 1.5 V), which leaves 0.29 V for the
mirror and cascode of the copy. The cascode is in triode and the mirror at the edge of saturation,
so ISRC follows AVDD (19.45 uA at 2.7 V, 19.86 uA at 2.79 V, 20.04 uA at 3.0 V). The bias alone
cannot give the copy more room, because its overdrive is set by the reference density. The fix
belongs in the input cell and is not made yet; the row stands in signoff/pending.

## Input-cell source in triode while AVDD ramps

bias_startup missed at slow_cold with a 1 ms ramp (27.9 us). ISRC sits one Vgs of MN1, raised by
its body effect, above VMID, which leaves 0.29 V to AVDD at slow_cold and 3.0 V, and less while AVDD
is still rising: the cascoded copy of the reference was in triode and its current followed AVDD
(19.45 uA at 2.7 V, 20.04 uA at 3.0 V). Fix: ISRC comes from a plain PMOS copy at about 0.1 V of
overdrive, mirrored 2 : 1 from a diode of its own that a 10 uA NMOS copy feeds. The NMOS diode
feed was raised from 1 uA to 4 uA at the same density, since the gates on NB (about 470 fingers of
10 um2) slewed from 1 uA and had taken the start-up with a 1 us ramp to 17 to 18 us. The deck now
gives 3.8 to 4.1 us with the 1 us ramp and 0 with the 1 ms ramp at the three corners (all currents
within 1% before AVDD reaches 90%), and the quiescent current at tt rises from 215 to 228 uA
(`signoff sim signoff/stimcal.toml startup --corner C`, schematic bias).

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

## Detector's release stack floating at ff and -20 C

With the first DVDD-good detector, the level_up, comparator and integrator block benches and the
loop-stability deck failed their operating point at ff, -20 C and 3.6 V (make crossings), and gmin
and source stepping both gave up. The release replica's enable sat at the top of its PMOS stack,
so with the hold off every node of the stack floated near SENSEB. Fix: the enable sits at the foot
of the stack, and the stack's nodes rest at AVDD. The loop-stability deck now drives the switch
gates at the AVDD rails through 500 ohm with no shifters, as the trim benches do, since a static
code needs no latch, and its operating point has one solution at every corner.

## Channel power-up stopping at the detector's trip

After the detector and the shifters' hold went in, the channel bench stopped at slow_cold with a
time step too small, in the nominal run and in five sampled runs, within 2 us with both supplies
ramped together or DVDD first, and at 6.3 to 6.9 us with AVDD first, as DVDD passed the detector's
trip and release. With the detector replaced by fixed hold levels the same run went through, so
the fault sits in the detector's fast latch edges, not in the shifters' footers (a run with the
footers held on stopped as well). The bench now powers AVDD up first, as the detector expects,
and runs at reltol 3e-4, at which the nominal and the first five sampled runs at slow_cold passed.
The settling deck brings DVDD up first and runs at trtol 1, and passes at the three corners and at
every crossing. That left 3 of the 10 draws at slow_cold in make channel-mc at commit 97661c1
(samples 7, 8 and 10) stopping in the power-up, at 1.95 to 2.03 us as AVDD passes about 1.2 V and
at 6.4 us as DVDD rises. Since the channel bench takes its power-up in steps of at most 10 ns (see
"Channel bench the critical path of CI" below), all 20 draws of make channel-mc at commit b6be232
run through and meet the row.

## Long-phase deck stopping at fast_hot

With the detector in the channel, the long-phase deck stopped at fast_hot 41 us in, where its
pulse starts, with a time step too small on VMID, at ngspice's default trtol of 7 (make test in a
clean clone at commit add7bc7). Fix: trtol 1, as in the settling and power-sequence decks; the three
corners then run, with shifts of 0.001 to 0.006% of full scale.

## Channel bench the critical path of CI

A clean-clone run of `.ci/run` at commit 0d6095a took 28.1 minutes of wall time on 8 cores and 2.58
CPU-hours, over the 2.5 allowed; the channel bench alone took 72.6 CPU-minutes and, at tt, 26.5
minutes of wall time, the whole critical path. Two thirds of its time points fall in 185 of the
search's clocks, at the S_R/S_I hand-overs, where a chain of seven gates (kit buffer, shifter,
interlock, switch) each takes about 40 points at the trtol of 1 that XSPICE sets for a deck with
'A' devices. Attempts, each the channel bench at one corner from `signoff sim`:

1. xtrtol 7, 3 and 2 without other change: 7 and 3 stopped in the power-up at tt and slow_cold
   with a time step too small, 6.3 to 6.7 us in as DVDD rises in the three logs kept (vmid, then a
   trim line's buffer); 2 ran at tt and slow_cold with 20 and 22% fewer points, but stopped at fast_hot at 6.4 us, and settled code 16 at tt
   where trtol 1 settles 15.
2. `option trtol=7` issued at a stop after the power-up, then resume: the run kept its trtol of 1
   (the same 7732 points over 40 us).
3. chgtol 1e-13 and KLU in place of Sparse: the first stopped at 6.6 us, the second took as long.
4. A bench source with a corner every 10 ns up to 7.5 us, so that the power-up goes in steps of at
   most 10 ns, with xtrtol 7: the three corners ran with 39 to 40% fewer points, and so did slow_cold
   draws 7, 8 and 10, which stop at trtol 1; but slow_cold settled code 16 (0.216%) where trtol 1
   settles 15 (0.037%), its last decision lying about 0.09% of full scale from its threshold. At
   reltol 1e-4 with xtrtol 7 slow_cold settled 15 again, but with 57,238 points against 72,043 at
   trtol 1 and reltol 3e-4.
5. The same with xtrtol 4: slow_cold settles code 15 (0.0363% against 0.0373% at trtol 1) with 32%
   fewer points, fast_hot 16 as at trtol 1 (0.1027%) with 29% fewer, and tt 16 (0.163%) with 29%
   fewer, where trtol 1 and 7 settle 15 (0.095%): there the last trial's balance lies within about
   0.03% of full scale of the comparator's threshold, and either code meets the stretch limit.
   Slow_cold draws 7, 8 and 10 run through, settling codes 16, 15 and 17 (0.071, 0.015 and
   0.037%). This was the setting until the DAC was enlarged (see "Channel search stopping at
   fast_hot after the DAC was enlarged"); the bench now runs at trtol 2.

## Step limits of the longer decks

With the model's bench added, CI's CPU time would have passed 2.5 hours, so we looked for benches
whose time goes into steps that measure nothing. The steer-hold deck had no step limit on `.tran 1n
37u`, so ngspice limited it to its 1 ns print step, 37,000 points a run and two runs a corner. A
limit of 20 ns stopped the run at tt with a time step too small on vmid 1.37 us into the supply ramp;
10 ns runs through at the three corners with the same droop (0.023, 0.0212 and 0.026 mV) in 85 s
at tt against about 200 s. The long-phase deck went from 20 to 50 ns (shift 0.0061, 0.0011 and
0.0021%, as before), the power-sequence deck from 200 to 500 ns (power-up charge unchanged, the
charge after the trip 0.055 against 0.052 pC at tt), and the trim benches from 50 to 200 ns (transfer
error within 0.008% of full scale of the old figure on the draws tried, full scale and trim step
unchanged). Each was run with `signoff sim` at its corners against the clean-clone values of commit
e959625.

## Flow writing into HOME

A trial run of the logic's ORFS flow with HOME set to an empty folder left KLayout's settings
folder (.klayout) there after the GDS merge step, outside the run folder. scripts/flow.py now
points HOME at a folder inside the run folder, and a clean-clone run with an empty HOME leaves
that HOME empty.

## Reset input without an input delay

check_setup on the first routed logic warned that rst_n had no input delay, because it carried
only its set_max_delay bound. flow/constraint.sdc now gives rst_n an input delay of 0 against clk
beside its 20 ns bound and its false hold path, and check_setup is clean. The figures did not
change.

## Model parameters read before the output had settled

The first DC session of scripts/model_params.py held each setting for 1 us, as the transfer
staircase does. Against the same session with three times the holds and a 20 ns step limit, at tt
on the extracted core, the settings after a 1 V step of OUT read 13 to 34 nA off and the sinking
full scale after a trim change 5 to 21 nA off. A trim change at -63 kicks the starved source mirror
by about 4 uA, and a step of OUT disturbs both mirrors for more than 1 us. Fix: a setting after a
step of OUT holds 2 us and one after a trim change 1.5 us. Every current now lies within 3.5 nA of
the long-hold session at tt and 1.9 nA at slow_cold.

## Comparator threshold lost under the tolerance

The DC session runs at reltol 1e-3, where every current stays within 1 nA of 1e-4 for two thirds of
the CPU time. The comparator session at 1e-3 ended its search at -6.4 mV at tt, where 1e-4 finds
-0.025 mV: the input pair's difference current lies under the tolerance. The comparator session
runs at 1e-4.

## DVDD-good detector in the comparator session

With the detector holding the clock's level shifter, as in the comparator block bench, the nine
decisions took 6.9 s of CPU at tt, and the detector, static while DVDD is up, took more than half of
it (2.9 s without it, with the same threshold). A model draw must stay near 15 s. The session drives
the shifter's hold lines at the detector's released levels through 500 ohm.

## Comparator session stopping at a decision

Over 30 draws at each corner of the model_mc bench, the comparator session of tt draw 10 stopped
with a time step too small on VMID 0.6 ns after the third clock edge. Its VMID source had 10 ohm and
no decoupling, as in the comparator block bench. Fix: 100 pF at VMID, as the channel bench's source
has; the same draw then reads -3.075 mV. A second run of the 90 draws stopped tt draw 23 the same way
0.6 ns after the second clock edge. A step limit of 10 ns, a 0.1 ns print step or 5 ns clock edges
each ran that draw, but the 0.1 ns print step stopped fast_hot draw 25 instead. With gmin raised from
1e-12 to 1e-11 all 90 comparator sessions run, and the 89 that ran before read the same thresholds
for the same CPU time.

## Lower codes out of balance over mismatch draws

The model over 30 fixed-seed draws at each corner (`signoff sim signoff/stimcal.toml model_mc
--corner tt,slow_cold,fast_hot --samples 30`) met 0.5% on every full-scale pulse (at most 0.37%),
but the pulses at codes 32 to 1 missed it in draws 8 and 14 of every corner, up to 0.75% at tt draw
8, all at code 1. The balance of a low-code pulse is about twice the output current at code 0 that
is left at the trim code the full-scale search keeps (0.12 uA standard deviation over the draws).
That residue comes from the full-scale mismatch of the PMOS bank against the NMOS bank, which
the search makes up by trim while code 0 carries no DAC current, as the design review's bank-mismatch case has it. With
DAC units of 12 um2 (PMOS) and 40 um2 (NMOS) and a reference of the same density, one bank's full
scale against the other's had a standard deviation of about 0.25%.

Attempt 1: every DAC unit, the PMOS reference, its replica for the NMOS bank and the NMOS reference
at four times the gate area (twice W and twice L, so the same overdrive), the copies from PG at the
new length and the cascodes at the same density. Over the same 30 draws at tt the worst low-code
pulse went from 0.75% to 0.45% with no draw above 0.5%, and over slow_cold and fast_hot it is at most
0.39%; the full-scale worst is 0.37% and 0.33%. At tt the bias start-up takes 4.69 us against 3.98,
settling, phase margin, quiescent current and the trim step are unchanged. This is the design now.

## Channel search stopping at fast_hot after the DAC was enlarged

The first clean-clone CI run with the DAC at four times its gate area (commit 96ca2c7) stopped the
channel bench at fast_hot 82.5 us into the search with a time step too small on vmid; tt and
slow_cold ran through at trim 16 and 15 as before. The same deck, run on its own, went through with
XSPICE trtol 1 (1288 s of CPU), with reltol 1e-4 at trtol 4 (1198 s) and with trtol 2 (1114 s), each
settling trim 16 with a charge mismatch of 0.102%. The bench now runs at trtol 2.

## Bias copies 5% off with the DAC's PMOS reference drawn at 2 um fingers

The first drawing of the DAC gave every PMOS mirror finger 2 um, half a DAC unit, where the
netlist has 1 um fingers. The banks still matched their reference (the DAC's own bench gave
0.99213 at every corner), but the bias block's copies, which count 1 um fingers of the reference,
moved by about 5% (ISNK from 20.06 to 21.01 uA in the start-up bench), and with them the core's
standing currents: at tt the trim step went from 0.251% to 0.260% and the untrimmed shortfall from
4.00% to 4.15% (`signoff sim signoff/stimcal.toml trim_step --corner tt --samples 0` on the
extracted DAC). Fix: the PMOS mirror and its cascodes are drawn at the netlist's 1 um fingers. The
NMOS bank and its reference only mirror each other, so they keep 2 um fingers.

## Comparator offset from its latch

With the input pair enlarged to 96 um2 a side and the latch and precharge devices to 9 um2, the
threshold's spread over 30 draws was still 1.37 mV at tt and 1.25 mV at slow_cold
(tb/comparator_threshold.sp on the schematic). With the pair's mismatch switched off it was 0.92 mV,
so the latch's spread, about 3 mV across a pair, reached the input divided by only 3 to 4. The tail
(4 um by 0.45 um) let the pair run at a high overdrive, and a StrongARM pair's gain ahead of the latch
is about twice its threshold over its overdrive. Fix: a weak tail of 1 um by 2 um, which left the
latch's share at 0.2 mV with the decision still within 7.4 ns at slow_cold, and the pair at 128 um2 a
side, so that the pair's own 0.87 mV leaves room for the spread of a 30-draw estimate.

## Comparator threshold deck stopping at a clock edge

The first runs of tb/comparator_threshold.sp stopped with a time step too small exactly at a clock
edge of the bench's pulse source (2.5, 3.5 or 8.5 us) in 1 to 4 of 30 draws, on VMID, LCK or HOLD,
with a 20 ns step limit. The same draws stopped with the stops and the input changes removed, so
the search was not the cause. Fix: a step limit of 10 ns, with which all 90 draws ran; 5 ns clock
edges or a clock 10 ns earlier also ran the four failing fast_hot draws.

## Comparator's systematic offset from its wiring

The first extraction of layout/comparator.py had a threshold of 0.38 to 0.74 mV without mismatch,
where the schematic has 0.008 mV. The weak tail leaves DP and DN about 24 fF each, so a fraction of
a femtofarad on one side moves the threshold by about 1 mV. Removing the wiring capacitance of
single nets from the extracted netlist pointed at the clock. Its only trunk ran on the side of ON,
and the lanes of each twin had different neighbours (a tap strap on one side, a column on the
other). Fix: twins whose lanes run to opposite sides share one level, VSS shield lanes close each
group, the supply straps reach as far right as left, and the clock and the tail have a trunk on
each side. OP and ON now carry 33.9 fF each, DP and DN 23.6 and 23.8 fF, and the clock couples
0.65 fF into each of OP and ON. The threshold is -0.13 to -0.18 mV.

## Parameter sessions on the whole channel netlist

The model's parameter sessions were first made to expand the whole top level, as the channel deck
does, with the logic pins driven in place of ctrl. The operating point of the whole channel failed
with the default solver (gmin and source stepping both gave up), and the 24 level shifters, the kit
buffers and the DVDD-good detector made every time point several times dearer: with KLU the DC
session alone took 41 s of CPU for 54 us, against 3.7 s on bias, DAC and CCCS, and then stopped at a
trim change on a buffer's inner node. The 93 model_mc runs of a CI run could not carry that. Fix: the analog chain leads the top level (comparator, integrator, steer, bias, DAC, CCCS), and
each session expands the chain's first blocks up to the last one it needs, with the shifted lines
driven at the AVDD rails as before. The draws of those blocks are then the channel's own, which the
same_draw bench reads device by device (0 mV of difference over 223 transistors), and a draw costs
about 20 s.

## Chain DC session without an operating point at ff, -20 C and 3.6 V

With the comparator, integrator and steer expanded ahead of the bias, DAC and CCCS, the DC session's
operating point failed at the fast_cold_high crossing (ff, -20 C, 3.6 V, bcs passives), both gmin
and source stepping. KLU converged there and took 5.6 s against 7.3 s, but failed on the tests'
stand-in blocks, whose bias outputs were open. The chain sessions run with KLU and 1 Tohm from every
node to ground, which converged on both (5.5 s), and the stand-in bias now defines its outputs.

## Comparator session stopping on VMID

With the comparator's INN on VMID straight from the 5 ohm return and its 100 pF, one fast_hot draw
stopped with a time step too small on VMID as the latch fired. The session feeds INT and INN each
through 100 ohm into 150 pF from a mid-rail of 10 ohm and 100 pF again, as the first session did.

## Lower codes out of balance on the merged DAC extraction

The first model_mc run with the DAC extracted missed the lower codes' 0.5% in 5 of 90 draws (up to
0.78% at fast_hot), against 0.45% at most on the schematic DAC. scripts/merge_parallel.py gave each
group of parallel units one instance with m = their count. The kit draws a device's width with an
absolute spread of 3 nm, not divided by m, so a bank bit of 1 um fingers drew one width error of
0.3% for all of them, where the schematic's single device of 128 um draws 0.002%, and the units
drawn apart average theirs. The bank mismatch then reached the code-1 balance through the code-0 current
left at the searched trim. Fix: the merge adds the widths and fingers of its units into one instance (w and
ng), as a schematic writes an array. Without mismatch every figure stayed the same (sink 99.943 uA,
source 99.165 uA at trim 15, mean trim step 0.251%).

## Model pulses 0.2% off the transistors at the same trim code

Without mismatch, the transistor channel's full-scale pulse at slow_cold settled at trim 15 with
0.034% of charge mismatch, the size of the static balance of that code with the rounding leg
(-0.034% from the model's own tables), while the model at the same code gave -0.222%. At tt the transistors' 0.163%
at trim 16 is again the static balance there (0.153%). The model chose the output's time constant by
the sign of the code, so the change from -63 to +63 drained the sinking current at the sourcing
half's rate (tau_p63 142 ns against tau_n63 109 ns at tt), and every pulse kept (tau_n - tau_p)
times the full scale, -0.13 to -0.21% over the corners. The model's balance budget had this as its
largest term in every one of the worst draws. Fix: the time constant is that of the half carrying
the current, switched where the current crosses zero inside a step. A first-order channel with
unequal halves then leaves no charge on a pulse (tests/test_model_run.py), as a linear channel
whose tail reaches the electrode must not. With the switch taken at the start of the crossing step
instead, 10 ns steps left 0.08% with one half three times slower than the other.

## Channel stopping on vmid with the DAC and comparator extracted

With the DAC's dummy rows drawn and the merged extractions written as widths and fingers, the
channel bench at XSPICE trtol 2 stopped with a time step too small on vmid at a clock edge: the
fast_hot run without mismatch at 12.5 us (make channel-mc at commit 5e74925, whose 20 draws all ran
through) and the run at ff, -20 C, 3.6 V with bcs passives at 174.5 us, in the search. The same
decks with 1 nF on VMID in place of 100 pF stopped at 21.5 us. With XSPICE's own trtol of 1 both
ran through (1126 s and 1195 s of CPU), and so did the crossing with reltol 1e-4 at trtol 2
(1333 s). The channel bench now runs at trtol 1.

## Fault builds taking each other's PCell files

In the first clean-clone run with the DAC drawn, the planted fault trim_legs_double_width failed to
build: KLayout stopped with no file /tmp/rfpmosHV_code_pre.py. The kit's PCell library writes each
device's preprocessed code into the temporary folder and deletes it after loading, and two faults
(that one and dac_msb_short_unit) built their copies' layouts at the same time. Fix: the Makefile
gives each drawing its own TMPDIR under build/layout, and two `make layout` in two copies at once
both completed.

## RECAL during a program leaving READY low for good

The logic bench's program cases raised RECAL while a program ran. The period ran out and the
program stopped, but the search never started: the logic stayed in RUN with READY low until the
next RECAL. At the period's end the engine cleared its RECAL flag and only then tested it to send
the logic to START. Fix: the test comes before the flag is cleared. The bench now raises RECAL at
every clock of a period and checks that READY returns and the program goes on where it was.

## Programmed pulses stopped by the host pulses' EN events

The first channel schedule with programmed pulses also wrote the host pulses' EN, SIGN and MAG
events for them. EN fell 48 us after the first programmed pulse started, which stopped the program
at the end of its period, and the next EN rise started it afresh, so the second pulse ran at code 1
again, a clock late. The RTL run of the schedule in tests/test_channel_schedule.py showed it before
any transistor run. Fix: the schedule writes host events for host pulses alone.

## The logic's floorplan after the program registers

The program mode holds three register sets (staged, committed and running) and its serial port and
engine, 367 registers and 40,228 um2 of cells after synthesis against 49 and 4,699 um2 before. The
flow's global placement stopped at once on the 100 by 100 um core, at 466% utilization. Fix: a 300
by 300 um core in a 340 by 340 um die. A 250 um core routed as well but took more CPU (one more
pass of the detailed router).

## Program engine read through tasks in always_comb

The first program engine compared a 16-bit clock count of the period against bounds computed from
PHASE and GAP, and stepped the burst through tasks. Its logic took about 1,100 generic cells of
Yosys beside 110 registers, and the flow's detailed router about 270 s of CPU. A rewrite with a
segment counter and a period counter down to zero, and the burst's entry computed once, first
failed 264 checks of the logic bench: the period after a COMMIT at rest ran with the old PERIOD.
Icarus does not make always_comb sensitive to signals read inside a task, so the block did not run
again when the running set changed alone. Fix: the block reads the set directly, and the one
remaining function takes the set's values as arguments. Against the first engine, on 411,672
clocks of random programs, commits, EN, PROG and RECAL changes and resets (5,623 pulses), the new
one gave the same outputs at every clock, with about 380 fewer cells.
