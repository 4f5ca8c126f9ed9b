# stimcal

stimcal is one self-calibrating biphasic constant-current stimulator channel on IHP SG13G2, for
wearable nerve and muscle stimulators. It drives up to ±100 uA into an electrode of 10 kohm in
series with 100 nF. A 6-bit sign-magnitude current DAC drives a MOS translinear class-AB
current-controlled current source (CCCS) with a current gain of 4. The sourcing half of the output
is built 4% weak and is trimmed up at power-up by a 5-bit SAR calibration, which compares source
and sink charge on a 150 pF integrator. The analog blocks are sg13_hv devices on AVDD (3.0 to
3.6 V). The calibration logic is SystemVerilog on sg13g2_stdcell at DVDD (1.2 V) and reaches the
switches through level shifters. In host mode the host times every phase through EN, SIGN and MAG.
In program mode it writes a stimulation program over a serial port, and the channel runs balanced
biphasic pulses, amplitude ramps and bursts by itself (doc/datasheet.md, "Program mode").

```
  CSN,SCK,SDI ───┐
  PROG ──────────┤
  SIGN,MAG[5:0] ─┤                                  AVDD 3.3 V domain
  EN, RECAL ─────┤  ┌──────────┐  level   ┌─────┐ X ┌──────────────────────┐ OUT ┌───────┐ S_E
  BYPASS ────────┤  │  ctrl    ├─ up ────►│ dac ├──►│ cccs                 ├────►│ steer ├────► ELEC ── 10k ── 100n ── VMID
  TRIM_IN[4:0] ──┤  │ (1.2 V)  ├─ up ─ TRIM[4:0], ROUND ►│ input cell, loop amp │ │       ├─S_R─► VMID   (S_D: ELEC to VMID)
  CLK, RST_N ────┤  │ SAR FSM  ├─ up ───────────────────────────────────────────►│       ├─S_I─┐
  READY,TRIM,ERR◄┘  └──────────┘◄─ CMP ──┌────────────┐◄── INT ─────────────────────────────────┤ integrator
                                         │ comparator │◄── VMID                    150 pF ──────┘ reset to VMID
  IBIAS 25 uA out of the pin ──► dac (PMOS reference, banks) ──► PG ──► bias copies ──► cccs, comparator
```

## Results

Every figure of the channel is in its datasheet, doc/datasheet.md, with its least, typical and
greatest value over the corners and draws and what was simulated for it. They come from one run of
`.ci/run` (`make test`, which runs `signoff run` on each configuration in signoff/) in a clean clone
at commit 07caf8f on 2026-12-26, with an empty HOME. All four configurations (cccs, comparator,
dac and stimcal) end SIGNOFF PASS, and signoff/pending is empty. In that run every bench that holds
the CCCS core, the DAC or the comparator simulates its extracted netlist (Magic's extraction through
`signoff extract`, the core's and the DAC's parallel units merged), and the other blocks are their
schematics with estimated wire loads.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| charge_mismatch | at most 0.5% of full scale (stretch 0.3%) | 0.163 / 0.217 / 0.101% | tt / slow_cold / fast_hot | whole channel after its own calibration |
| charge_mismatch_untrimmed | printed | 4.20 / 4.13 / 4.28% | tt / slow_cold / fast_hot | whole channel, bypass at trim 0 |
| model_charge_mismatch | at most 0.5% (stretch 0.3%) | 0.010 to 0.196% | 90 draws | model with this draw's parameter sessions; the stretch is met in every draw |
| model_train_balance (project row) | at most 0.5% | 0.020 to 0.382% | 90 draws | model, codes 32 to 1 |
| model_cmp_offset, model_cmp_offset_sigma (project rows) | at most 4.5 mV, at most 1.2 mV | at most 2.02 mV, sigma 0.89 to 0.90 mV | 90 draws | comparator session on the channel's draw |
| model_same_draw (project row) | at most 0.001 mV | 0 mV | 3 draws at tt | threshold shifts of the chain's transistors, sessions against the channel deck |
| model_agreement | at most 1 LSB | 1 / 1 / 0 | tt / slow_cold / fast_hot | model against the whole channel |
| programmed_charge, programmed_codes (project rows) | at most 0.5%, 0 pulses | 0.168%, 0 | tt | whole channel in program mode: two pulses of a rising ramp, codes 1 and 2, after the train |
| program_design_charge, program_design_end_voltage (project rows) | at most 0.5%, 50 mV | 0.126%, 4.95 mV | design values | model over six programs of 1782 pulses through the serial port |
| program_long_charge, program_long_end_voltage and their nominal rows (project rows) | at most 0.5%, 50 mV | 0.040 to 0.351%, 1.21 to 9.29 mV | 2 draws and the nominal at each corner | model with this draw's parameter sessions, the same programs |
| sink_full_scale | 98 to 102 uA | 99.43 to 100.63 uA | 90 draws | extracted core and DAC, schematic bias |
| source_full_scale | 98 to 102 uA | 98.88 to 99.72 uA | 90 draws | extracted core and DAC, schematic bias |
| transfer_error | at most 1.5% of full scale | 0.015 to 0.079% | all 127 codes, against the line through code 0 and the full-scale code of the same sign (the gain error is in the phase current error row, function_amplitude), 30 draws a corner | extracted core and DAC, schematic bias |
| compliance | at most 2% | 0.066% | slow_cold, 3.0 V, -20 C | whole channel, ELEC forced through S_E |
| settling_2pct, settling_0p1pct | at most 2%, 0.1% | 0.056 to 0.100%, 0.0015 to 0.0023% | three corners | extracted core |
| ready_cycles | at most 260 clocks | 249 | three corners | whole channel |
| quiescent_current | at most 300 uA | 228.5 uA | tt | whole channel |
| function_amplitude, function_train | at most 2%, 0.5% | 0.80 to 0.84%, 0.163% at tt | | whole channel |
| loop_phase_margin, bias_startup | at least 45 degrees, at most 20 us | 70.8 to 74.4 degrees, at most 5.01 us | three corners | extracted core; schematic bias, extracted DAC |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknown outputs | RTL | logic bench around the model, host and program cases |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0, at least 0, 0 | 19.63 ns, 0.101 ns, 0 | slow and fast Liberty, 5% derate | routed logic |

The project rows (trim step, DVDD-good detection, power sequencing, idle charge, long phases, steer
hold, the lower codes alone, the kit-rule counts of the core and the DAC and the directed logic
benches) are all met and are in the datasheet or in the run's table. The planted faults are caught
in the same run (five of five): the Via4 array from the core capacitor's bottom plate left out
(tests/faults/layout_cap_plate_via.patch, LVS in signoff/cccs.toml), the trim legs drawn at twice
their width (tests/faults/trim_legs_double_width.patch, trim_mean_step), one unit dropped from the
NMOS bank's MSB in netlist and layout (tests/faults/dac_msb_short_unit.patch,
model_train_balance_nominal through the model's parameter sessions), the rounding leg left on
through the search (tests/faults/ctrl_round_leg_in_search.patch, logic_bench), and the comparator
session's clock buffer placed ahead of the analog chain (tests/faults/session_clock_ahead_of_chain.patch,
model_same_draw).

That run took 22.5 minutes of wall time on 8 cores and 2.37 CPU-hours (8,454 s user and 80 s
system, from `/usr/bin/time -v`). The channel bench, one ngspice thread a corner with KLU at XSPICE
trtol 1, took 20.2, 16.5 and 16.7 minutes at tt, slow_cold and fast_hot, and the tt run, which now
carries the programmed pulses, is the critical path. `make test` starts stimcal's configuration
first and runs the project's 317 tests and the three drawn blocks' configurations beside it at a
lower priority. Summed from the run folders' file times, the 93 model_mc runs took 27.2 minutes,
the 90 transfer runs 17.8, the 9 program_long runs 3.4 and the flow bench 3.4. The margin to
2.5 CPU-hours is about 5%, and earlier clean-clone runs of the same benches moved by 10 to 25%
with the machine's load; on a 2-core machine the run needs about 75 to 90 minutes by scaling.

Records made outside CI name their own runs:

- doc/crossings.md: `make crossings` at commit 667dc20, each block's shortest bench and the model's
  parameter sessions at the crossings of the specification's ranges, with the whole channel at ff,
  -20 C, 3.6 V with bcs passives from commit bc4f72a (0.062%, the model's code equal to the
  transistors'). Every cell is met.
- doc/channel_mc.md: `make channel-mc` at commit 5e74925, the whole channel over ten fixed-seed
  mismatch draws at slow_cold and at fast_hot with the model of each draw. All 20 draws settle at
  trim codes 11 to 17 with charge mismatch 0.001 to 0.150%, the model's code equals the transistors'
  in every draw, and the sessions drew the same devices as the channel deck (0 mV) in every draw.
  The same make's fast_hot run without mismatch, outside the table, stopped with a time step too
  small at XSPICE trtol 2, which led to trtol 1 (doc/failures.md).
- doc/balance_budget.md: `make balance-budget` on the 90 model_mc draws at commit 40c6ada, which
  splits the charge mismatch of the five worst draws of each corner into its terms by running the
  model of each draw again with one term at a time at its design value. All 90 draws meet the
  stretch figure of 0.3%.

None of these was run again after the program mode. Since then the channel bench solves with KLU
and its logic has four more input bridges. Its slow_cold search settles at trim 16 in the run
above, where a trial run with KLU alone settled at 15 (0.035%); the search's balance point there
lies near 15.1.

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | copies of the DAC's PMOS reference from PG, the cascode gate PC, a low-overdrive source for the input cell, start-up branch |
| spice/dac.spice | IBIAS PMOS reference of 63.5 DAC units with its replica for the NMOS bank's reference, and two 6-bit binary-weighted banks of cascoded unit cells (48 um2 PMOS, 160 um2 NMOS a unit), steered to X or VMID (typed out by scripts/gen_dac.py; drawn, layout/dac.py) |
| spice/cccs.spice | translinear input cell, high-swing cascode mirrors 25 : 100 and 25 : 97.74, trim legs of 0.25% of full-scale balance a step and a half-step rounding leg, loop amplifier (drawn, layout/cccs.py) |
| spice/steer.spice | transmission gates S_E, S_R, S_I, S_D and the break-before-make interlock |
| spice/integrator.spice | 150 pF cap_cmim with its reset gate to VMID |
| spice/comparator.spice | StrongARM latch (input pair 128 um2 a side on a weak tail, latch and precharge 9 um2 a device), SR latch and DVDD output stage (drawn, layout/comparator.py) |
| spice/level_up.spice | DVDD to AVDD level shifter with a hold footer and hold inputs that set its safe level |
| spice/dvdd_good.spice | DVDD-good detector on AVDD: scaled replicas of the shifter pull-down for the trip and the release, hold latch and drivers |
| spice/stimcal.spice | top level: the analog chain first, in the order the model's parameter sessions expand it, a kit sg13g2_buf_1 on every ctrl output, the level shifters, the DVDD-good detector and estimated wire loads of the nets between blocks |
| rtl/stimcal_ctrl.sv | calibration, host-mode stimulation and the program engine |
| rtl/stimcal_registers.sv | serial write port and the staged, committed and running program sets |
| rtl/stimcal_ctrl_cosim.sv | one-vector wrapper for d_cosim |
| model/stimcal_model.sv | real-number model of the channel around rtl/stimcal_ctrl.sv and rtl/stimcal_registers.sv |

## Layout

The CCCS core is drawn by layout/cccs.py, a KLayout script that places the kit's PCells in rows
and joins them with straight Metal1 and Metal2 lanes and Metal3 trunks. The rows, lanes, taps and
devices of all three drawn blocks come from the helpers in layout/rows.py. Both mirrors with the trim
legs, the translinear pairs and the amplifier's input pair are common-centroid arrays with shorted
dummies at their ends. signoff/cccs.toml checks its DRC in the kit's KLayout deck, its match against
spice/cccs.spice and its extraction, and holds the core's sink gain (tb/cccs_core.sp) to a row.
The picture doc/cccs_layout.png is generated by `make layout`.

![CCCS core layout](doc/cccs_layout.png)

The core measures 236.7 by 332.5 um (78,692 um2). The compensation capacitor XCC (45 by 45 um)
lies right of the sink cascode, input cell and amplifier rows, between the two mirror arrays and
over no device, so it covers no unit of either mirror. Its bottom plate drops through a Metal4 pad
onto the amplifier row's VSS tap strap, and a TopMetal1 tab carries its top plate to the Y trunk.
The extracted netlist holds 526 devices, the dummies included, and the wiring adds 1.24 pF to
NIN, 0.77 pF to PIN and 79 fF to Y, 4.68 pF in all. scripts/merge_parallel.py merges its parallel
units into 56 instances for the benches. Figures at tt without mismatch, from `signoff sim
signoff/stimcal.toml loop_stability settling fullscale --corner tt --samples 0`, on the extracted
core and again with `--schematic`, at commit 8853d75:

| Bench | Figure | Extracted core | Schematic |
|---|---|---|---|
| loop_stability | phase margin over codes -63, 0, 63 | 72.85 to 73.16 degrees | 74.44 to 74.78 degrees |
| loop_stability | unity-gain frequency | 2.89 to 2.91 MHz | 3.02 to 3.04 MHz |
| settling | error 1 us after the step | 0.067% | 0.028% |
| settling | error 2 us after the step | 0.0016% | 0.0016% |
| fullscale | sink, source after trim (code) | 99.943, 99.165 uA (15) | 99.948, 99.142 uA (15) |

Up to commit 82230be the capacitor lay over the sink mirror, where it covered about 10 of the 100
output units and none of the 25 input units. That layout's extraction had 1.25 pF on NIN, 73 fF
on Y and 4.68 pF in all, and on it the same benches agreed with every figure above to 0.003
degrees, 3 kHz, 0.0002% and 1 nA. Over 30 draws at tt (`signoff sim signoff/stimcal.toml
fullscale --corner tt --samples 30 -j 2`), the sink full scale spans 99.481 to 100.34 uA on both
layouts, with no draw moving by more than 1 nA. The source full scale moves by 9 nA at most, and
the trim codes (11 to 18) are the same. The simulation has no gradient or stress across the core,
so what the move gains, a common centroid that holds whatever shifts the units under the plate,
does not show in these figures.

The DAC is drawn by layout/dac.py on the same row and trunk helpers. It holds the
PMOS reference and its replica for the NMOS bank's reference beside the PMOS bank, and the NMOS
reference beside the NMOS bank. Each bank and its reference form one array of unit slots, in which
rows of the references alternate with bank rows. The bank rows are point symmetric about the array's
centre, so every bit shares the centroid of the array, and the references' centroids lie within 1.9
um (PMOS) and 0.6 um (NMOS) of the bank's. Each row ends on a shorted dummy at either side, and a
row of shorted dummies of the units' own device, finger and length, on its own well and tap, lies
below and above each array. The rows of an array are filled out with dummies at their right end to
the length of its longest row, the one that holds a reference's half slot. Every unit of either
array thus has a neighbour of its own kind on all four sides. The cascodes and the switches are the
rows next to their array's dummies, and the gate resistor XRG stands above the rows. The PMOS mirror
and its cascodes keep the netlist's 1 um fingers, which the bias block's copies count
(doc/failures.md). The picture doc/dac_layout.png is generated by `make layout`.

![DAC layout](doc/dac_layout.png)

The DAC measures 608.5 by 440.5 um (267,998 um2). The dummy rows and the filled-out row ends added
23 um of height and 214 devices. Its extraction holds 2,476 devices with the dummies, merged into 65 instances
for the benches, and 14.5 pF of wiring, of which 2.2 pF is on PG, 1.25 pF on IBIAS, 5.3 pF on the
NMOS gate line and 0.14 pF on X. signoff/dac.toml checks its DRC, its match against spice/dac.spice
and its extraction, and holds each bank's full scale at code 63 against the 25 uA reference
(tb/dac_core.sp) to 0.982 to 1.002, half of the channel's 2% full-scale tolerance. `signoff run -j 1
signoff/dac.toml` at commit a4b3435 ends SIGNOFF PASS:

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| dac_pmos_full_scale | 0.982 to 1.002 | 0.992128 | 0.992128 | 0.992132 |
| dac_nmos_full_scale | 0.982 to 1.002 | 0.992127 | 0.992115 | 0.992140 |
| dac_bank_balance | printed | 0.00007% | 0.0013% | -0.0008% |
| dac_area | at most 280,000 um2 | 267,998 um2 | | |

The ideal ratio is 63 / 63.5 = 0.992126. Before the dummy rows (commit a85ab3c) the same run gave
the same full scales to six digits and an area of 254,004 um2. The kit-rule counts of the drawn
DAC (kit_rules_dac in signoff/stimcal.toml, `python3 scripts/kit_rules.py build/layout/dac.gds
dac`) are all 0. Figures at tt from `signoff sim signoff/stimcal.toml fullscale trim_step
transfer --corner tt --samples 0` (and `--samples 2`) and `signoff sim signoff/stimcal.toml
startup --corner tt`: before the reference moved (commit 82230be), with the reference moved into
the schematic DAC (commit 323aa00), and on the extracted DAC. The draws of the three columns are
not the same draws, since the netlists expand their devices in another order.

| Bench | Figure | Before | Moved, schematic | Extracted DAC |
|---|---|---|---|---|
| fullscale | sink, source (trim code) | 99.943, 99.165 uA (15) | 99.943, 99.165 uA (15) | 99.943, 99.165 uA (15) |
| transfer | error | 0.00383% | 0.00383% | 0.00328% |
| trim_step | mean step, carry step, untrimmed | 0.2510, 0.2382, 4.001% | 0.2510, 0.2382, 4.001% | 0.2510, 0.2382, 4.001% |
| fullscale, 2 draws | sink | 99.747 to 99.976 uA | 99.84 to 100.08 uA | 99.739 to 99.984 uA |
| fullscale, 2 draws | source (trim codes) | 99.176 to 99.182 uA (14, 15) | 99.29 to 99.30 uA (14, 15) | 99.150 to 99.268 uA (15, 16) |
| transfer, 2 draws | error | 0.0537 to 0.0679% | 0.0538 to 0.0680% | 0.0812 to 0.1044% |
| startup | bias settling | 4.688 us | 4.688 us | 4.796 us |

The extracted-DAC column predates the dummy rows. With them (commit a4b3435), `signoff sim
signoff/stimcal.toml fullscale trim_step --corner tt --samples 0` on the extracted DAC gives the
same figures as at commit a85ab3c: sink and source 99.943 and 99.165 uA at trim code 15, a mean
step of 0.2510%, a carry step of 0.2382% and an untrimmed shortfall of 4.001% of full scale.

One ngspice run of a draw takes the same CPU time on the extracted DAC as on its schematic
(fullscale 2.54 and 2.55 s, transfer 10.8 and 10.4 s, the sample-1 decks run again alone). Each
`signoff sim` command that holds the DAC spends about 19 s more before its first run, checking the
extraction: the fullscale command at `--samples 0` took 6.1 s of CPU before and 25.0 s after,
transfer 13.8 and 32.7 s, and at `--samples 2` 8.7 and 27.4 s, 23.9 and 46.4 s.

The comparator is drawn by layout/comparator.py in the same manner, with every row centred on one
vertical line. The input pair is a cross-coupled quad: XM1 and XM2 are each split into two halves of
four 8 um fingers, XM1 on the left of the lower row and on the right of the upper one, with a shorted
dummy at each end of both rows. The latch NMOS, the latch PMOS and the precharge devices are mirrored
about the centre line. Each twin net (DP and DN, OP and ON, INP and INN) has its trunk at the mirrored
place of the other's, twins whose lanes run out to opposite sides share one lane level, and VSS
shield lanes close each group, so that OP and ON, and DP and DN, see mirror images of one wiring.
The clock and the tail have a trunk on each side. A VSS band in Metal2 runs across the whole block
between the input pair's rows and everything that carries the clock. signoff/comparator.toml checks
its DRC, its match against spice/comparator.spice and its extraction, and holds the comparator
alone to its rows. `make layout` draws it and renews doc/comparator_layout.png.

![Comparator layout](doc/comparator_layout.png)

The comparator measures 63.7 by 115.2 um (7,333 um2). The extraction holds 54 devices and 329 fF
of wiring. OP and ON carry 33.9 fF each, DP and DN 23.6 and 23.8 fF, and the clock couples 0.65 fF
into each of OP and ON. Figures of the extracted comparator from `signoff run -j 2
signoff/comparator.toml` (SIGNOFF PASS) at commit 8b5c2f2, when that configuration also ran 30
draws a corner and the block bench:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| threshold without mismatch (mV), row systematic_offset, within ±0.6 | -0.164 | -0.133 | -0.180 |
| decision time at 1 mV from the threshold (ns), row decision_time, at most 500 | 9.88 | 10.49 | 9.77 |
| threshold's standard deviation over 30 draws (mV) | 0.796 | 0.801 | 0.800 |
| input-referred noise, estimate (uV rms), printed | 69.5 | 60.1 | 78.2 |
| block bench: wrong decisions at ±1 mV, common mode at VMID and VMID ±0.6 V | 0 | 0 | 0 |
| block bench: idle AVDD current with the clock's level shifter (nA) | 14.2 | 12.5 | 17.2 |

signoff/comparator.toml now holds the systematic offset, the decision time and the noise estimate.
The spread over draws is held in the channel's configuration instead, on this comparator in the
channel's own draws (model_cmp_offset and model_cmp_offset_sigma), and the block bench runs at the
crossings, which keeps both out of the CI run's CPU time.

tb/comparator_threshold.sp finds the threshold in one ngspice session: ten decisions of a successive
approximation over ±8 mV, each input set after the previous decision through 100 ohm into 150 pF,
with the clock through a kit buffer and the level shifter. Three more periods at the threshold less,
more and less 1 mV time the decision from the clock edge at the comparator to OUT at half DVDD. On
the schematic the spread over the same draws is 0.84, 0.83 and 0.85 mV. The noise figure is an
estimate, since ngspice has no periodic noise and its devices are silent in a transient.
tb/comparator_noise.sp holds DP, DN, OP and ON at AVDD with the tail on, as they stand just after
the clock edge, and takes the input-referred spectrum of the pair's difference current from .noise
(about 7.5 nV/rtHz white at tt). It weights that spectrum by the square of sinc(pi f T), for an
integration time T of 5.4 to 7.0 ns from a transient of a free comparator (clock edge until OP and
ON have fallen 0.7 V), and integrates it from 1 kHz to 10 GHz. The block bench,
tb/blocks/comparator.sp, decides within 19.5 ns at tt, the slowest at VMID less 0.6 V.

## Benches

| Bench | Files | What it runs |
|---|---|---|
| channel | scripts/channel.py around tb/channel.sp | whole channel with ctrl co-simulated (d_cosim, Icarus): reset release with BYPASS low, calibration, the pulse train, 50 us idle at code 0, at tt two programmed pulses of a rising ramp (codes 1 and 2, PHASE 20, GAP 0, the shortest PERIOD of 52 clocks) whose five words are shifted in from the reset release through the search and the train, then RECAL in bypass at trim 0 for the untrimmed pulse; then the model on block parameters of the same corner, for the trim code agreement |
| fullscale, transfer, trim_step | scripts/trim_bench.py | DAC and CCCS with OUT held at mid-rail and the switch gates at the AVDD rails through 500 ohm, in one ngspice session each: the channel's 5-step trim search decided at stops of the transient, then the full scales or the 127-code staircase; trim_step takes the full-scale balance at trims 0, 15, 16 and 31 |
| compliance, settling, quiescent, loop_stability, steer_hold, startup, long_phase | tb/*.sp | plain ngspice decks; settling adds scripts/settling_post.py, long_phase scripts/long_phase_post.py |
| power_sequence | tb/power_sequence.sp | AVDD, VMID and IBIAS from 0 V with the logic pins at reset levels, DVDD 100 us later, then a sourcing full-scale phase while DVDD falls at 1 V/ms; a second pass with DVDD up and the pins returned to reset at the trip |
| dvdd_good_block | tb/blocks/dvdd_good.sp | detector with a held-low and a held-high shifter, DVDD up and down at 1 V/ms; trip, release, static current, held outputs, and the lowest DVDD at which a free shifter switches |
| en_fall | scripts/logic_case.py with tb/ctrl_en_fall.sv | directed Icarus bench of EN falling during a phase |
| mode_change | scripts/logic_case.py with tb/ctrl_mode_change.sv | directed Icarus bench of RECAL during a phase, held high and during the search, and of READY rising while EN is high |
| model_mc | scripts/model_mc.py with scripts/model_params.py and scripts/model_run.py | the model's parameters from sessions on the channel's analog chain at this corner and mismatch draw, then the model over its calibration and the train of codes 63, 32, 16, 8 and 1 with 20 us and 100 us phases; the comparator offset of the draw |
| program_design, program_long | scripts/program_long.py with scripts/program.py | the model over six programs written through the serial port, 1782 pulses at a model step of 100 ns, on the design values or on this corner's and draw's parameter sessions: the worst pulse's net charge and the electrode's voltage at the end of each program |
| same_draw | scripts/same_draw.py | the threshold shift that ngspice draws for every transistor of the analog chain, read in the channel deck and in each parameter session of the same corner and seed |
| flow | scripts/flow.py with flow/ | the logic through the kit's stock ORFS flow, timed at the slow and fast Liberty corners with a 5% derate |
| logic | scripts/logic_bench.py with tb/logic_bench.sv and tb/logic_reset.sv | self-checking Icarus bench of the logic around the channel model, and the reset test |
| kit_rules, kit_rules_dac | scripts/kit_rules.py on build/layout/cccs.gds and build/layout/dac.gds | our own count on the drawn CCCS core and DAC of two kit rules beside the kit's deck: N+ active in PWell farther than 20 um from a contacted substrate tie (LU.b), and gaps beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) |

Measurement code lives in scripts/ (measure.py, trim_bench.py, kit_rules.py, merge_parallel.py,
model_params.py, model_run.py, program_long.py, balance_budget.py and the record tables); tests/ holds its tests, with planted-bug patches in tests/cases/ and the planted
faults of the sign-off in tests/faults/.

## Pins

The pins, their levels and the pulse sequencing are in the datasheet, doc/datasheet.md.

## DVDD-good detection

While DVDD is missing, dvdd_good holds every level shifter in the safe state from the AVDD side:
S_R, S_D and the integrator reset high, S_E, S_I, the comparator clock, every DAC line, the trim
lines and the rounding leg low. Each shifter has a footer under its two pull-downs, opened by HOLDB,
and two hold devices, one on each latch node. Each instance ties the hold device of the other level
to VSS. The trip is a replica of the shifter's pull-down (same device and length, gate on DVDD)
against a PMOS load with its gate at VSS, both scaled by stacks to about 0.3 uA, so that it trips
where a shifter with twice its PMOS strength stops switching. A second replica with a stronger
load, on only while the hold is on, sets the release, and the two drive a latch.

The hold does not reach ctrl. ctrl is reset by its own RST_N, which the host holds low while DVDD
comes up, so READY and the search restart on its release. Once the hold releases, the shifters pass
whatever ctrl drives.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| trip, DVDD falling (V) | 0.893 | 0.957 | 0.815 |
| release, DVDD rising (V) | 0.946 | 1.001 | 0.878 |
| lowest DVDD at which a free shifter switches both ways within 1 us (V) | 0.793 | 0.874 | 0.685 |
| detector's AVDD current with DVDD up (uA, at most 1) | 0.346 | 0.298 | 0.378 |
| detector's AVDD current with DVDD at 0 (pA) | 3.7 | 0.27 | 320 |
| power_up_charge, electrode charge until DVDD has been up 20 us (pC, at most 1) | 0.818 | 0.893 | 0.730 |
| dvdd_fall_charge, electrode charge after the trip less the reference pass (pC, at most 10) | 0.035 | 0.038 | 0.023 |
| literal net charge after the trip, S_D's discharge included (nC, printed) | 20.1 | 9.4 | 28.9 |

All figures are from the schematic, by `signoff sim signoff/stimcal.toml dvdd_good_block --corner
CORNER` and `signoff sim signoff/stimcal.toml power_sequence --corner CORNER`, not from a whole
`make test` run. The power-up charge is almost all taken in the first 5 us, while VMID ramps with
AVDD and the 1 pF wire and pad estimate on ELEC follows it through the electrode before S_D
conducts. It is not a wake-up of S_E or of the code.

## Model

model/stimcal_model.sv is a real-number model of the channel with the logic pins as its ports and
rtl/stimcal_ctrl.sv inside it, unchanged. The switches, the integrator reset and the comparator
strobe come from the RTL's outputs. The output current, the electrode capacitor and INT advance in
steps of 10 ns, placed 5 ns away from every clock edge and input change, so each step sees settled
switches. The equations are these:

- The static output current at code c, trim t and rounding leg r is read from two tables of DC
  current at trim 0 and trim 31, linear in c between the tables' codes, and mixed by the trim
  fraction f(t, r), the sum of the set legs and the rounding leg over the full-scale balance at
  trim 31 less that at trim 0.
- OUT's voltage away from VMID lowers the current through the output conductance, which scales
  with |c|.
- The output current follows its target with one time constant for sourcing and one for sinking,
  integrated exactly over each step. The time constant is that of the half carrying the current,
  and a step in which the current crosses zero switches at the crossing, so unequal halves leave
  no charge on a pulse.
- S_E carries the current into the electrode (10 kohm and 100 nF to VMID), S_D shorts the
  electrode to VMID through its 10 kohm, S_I carries the current into INT (c_int), S_R returns it
  to VMID, and the integrator reset holds INT at VMID. Each window adds q_int_window to INT as S_I
  opens, and the comparator reads 1 on its strobe when INT stands more than cmp_offset above VMID.

The parameters come from a plain text file, one `name value` pair a line in SI units, given as
`+params=FILE`. The model stops with an error that names the parameter when one is missing,
repeated, unknown or not a number. Benches reach the model's state by hierarchical names:
q_electrode (charge into the 100 nF), i_out, v_int, v_cap, the switches s_e, s_r, s_i and s_d,
int_reset, cmp_strobe, round_on, dac_p, dac_n, and beyond_rail, which is set once OUT has left
0 to AVDD, where the equations no longer hold.

scripts/model_run.py builds the model in Icarus with a small bench for a schedule, runs it and
reads the settled trim code and each pulse's net charge, counted on the 100 nF from one clock
before S_E closes to half a clock after it opens, as the channel bench counts it. Schedule
`channel` is the channel bench's power-up and one full-scale pulse of 20 us phases; schedule
`train` adds codes 63, 32, 16, 8 and 1 with 20 us and with 100 us phases. charge_mismatch_pct is the
worst full-scale pulse, the figure of the locked rows model_charge_mismatch and its stretch row,
pulse, and train_balance_pct the worst pulse at codes 32 to 1, the figure of the project rows
model_train_balance (30 draws a corner) and model_train_balance_nominal.

tests/cases/model_nominal.params holds design values typed from the plan, not figures of a run:
sink full scale 100 uA, the sourcing half 4% low at trim 0 in balance terms, legs of 0.25% of full
scale a step doubling, a rounding leg of half a step, 20 Mohm output resistance at full scale,
0.16 us time constants, 150 pF, and no window charge or comparator offset. With these values the
search balances exactly at trim 16. The comparator input at that trial is 2e-8 V below VMID, left
by the output conductance, so 15 and 16 are both correct codes and either leaves the rounding
leg's half step. The benches measure the parameters of each corner and draw (below).

| Schedule | Trim code | Charge mismatch | Worst pulse | CPU time |
|---|---|---|---|---|
| channel | 16 | 0.126% | code 63, 20 us phases | 0.3 s |
| train | 16 | 0.130% | code 63, 100 us phases | 1.0 s |

These come from the model on design values, by `python3 scripts/model_run.py
tests/cases/model_nominal.params FOLDER --schedule channel` (and `train`) at commit 0e0e702. The
CPU time is that of the whole command, Icarus's build included.

### Parameters from the block benches

scripts/model_params.py measures every parameter of the file at the corner and mismatch draw of
its run, in four ngspice sessions, and writes the file. Each session is one transient. DC settings
are steps of it, as in the trim benches, and the comparator's search is decided at stops.

ngspice draws each device's mismatch as it expands the netlist, in order, from the seed, so a
session that expanded fewer devices than the channel deck, or the same ones in another order, would
describe another chip than the channel of the same draw. The analog chain therefore leads the top
level, in the order comparator, integrator, steer, bias, DAC, CCCS, and each session copies the
chain's lines from spice/stimcal.spice, with their wire loads, up to the last block it needs, ahead
of every bench element. The code, trim and switch lines that the shifters drive in the channel are
driven at the AVDD rails through 500 ohm. The level shifters, kit buffers and DVDD-good detector
come after the chain in the channel and are left out of the sessions: expanding the whole channel
cost about ten times the CPU time of a session and would not fit the CI run (doc/failures.md).

| Session | Chain blocks and bench | Parameters |
|---|---|---|
| dc | the whole chain, OUT held by a source | the eleven table codes at trims 0 and 31, the full-scale balance at trims 1, 2, 4, 8 and 16 and with the rounding leg, and ±63 at trim 16 with the rounding leg and OUT 1 V either side of VMID: 38 settings of 1 to 2 us |
| settling | the whole chain, S_E closed into 10 kohm and 100 nF at ELEC | tau_p63, tau_n63 at trim 16 with the rounding leg, by a straight line through the logarithm of the remaining step where 20% to 0.2% of it remains |
| integrator | comparator, integrator and steer, a bench current into OUT | c_int, the charge of two windows at ±100 uA over the change of INT, and q_int_window, the change over one window at code 0 |
| comparator | the comparator, clocked through a kit buffer and a level shifter that follow it | cmp_offset, by nine decisions of a successive approximation over ±12.8 mV, to 0.05 mV |

The same_draw bench (scripts/same_draw.py) reads the threshold shift that ngspice drew for every
transistor of the chain, 223 of them, in the channel deck and in each session of the same corner and
seed, and the project row model_same_draw holds the largest difference to 1 uV over three draws at
tt. In `signoff sim signoff/stimcal.toml same_draw --corner tt --samples 2` the difference is 0 in
every session, against a spread of 5.3 to 5.5 mV rms of the shifts themselves. The planted fault
tests/faults/session_clock_ahead_of_chain.patch, which puts the comparator session's clock buffer
and level shifter ahead of the chain, gives 36 mV.

The model_mc bench runs the sessions and then the model over the train schedule in model/ of its
run folder (scripts/model_mc.py, run_model), and prints the comparator offset of the draw. The
channel bench does the same after its transistor run, with the channel schedule, and prints
model_code_error_lsb, the magnitude of the difference between the two settled trim codes, with
model_trim_code. make channel-mc tables both beside each draw's transistor code (doc/channel_mc.md).

The parameters without mismatch at each corner, from the same run as the figures, are tabled in
the datasheet (doc/datasheet.md, generated by scripts/datasheet_table.py from the model_mc run
folders). A model_mc draw takes about 20 s of CPU, of which the DC session takes 5.5 s.

doc/balance_budget.md (`make balance-budget`, scripts/balance_budget.py) splits the charge mismatch
of the five worst draws of each corner into its terms by running the model of the draw again with
one term at its design value, and counts the draws that meet the stretch figure of 0.3%. Over the
90 draws at commit 40c6ada every draw meets it (worst 0.196%, at slow_cold), and the largest share
is the trim quantisation that the rounding leg holds within half a step.

### Long programs

The benches program_design and program_long (scripts/program_long.py) run the model over six
programs written through the serial port, 1782 pulses in 92,500 clocks: a ramp of 63 steps (RAMP 1)
with ON and OFF, ramps and bursts with GAP 0 and GAP 63, plateaus that never end, phases of 10 to 20
clocks, both polarities, each at the shortest PERIOD. The next program's words go into the staged set
while the present one runs, and its COMMIT follows the stop. The bench checks every pulse's code and
polarity against the program's sequence, counts its net charge on the 100 nF while S_D is open, and
reads the 100 nF's voltage against VMID as S_D closes after each program's last pulse. program_design
runs on the design values and writes the first burst of the ramp to program_ramp.csv in its run
folder, which `make plots` draws as doc/program_ramp.png. program_long measures the parameters of each
corner and draw first, as model_mc does.

The model's step is its parameter STEP_NS, 10 ns unless a bench sets it, and these benches run at
100 ns, which keeps every step 50 ns away from the clock's edges. A short program of 33 pulses at both
steps (tests/test_program_long.py) moves no pulse's charge by more than 0.00011% of full scale, with
unequal halves, time constants and output conductances, and 0.00009% with the parameters of
slow_cold draw 1. Each pulse's tails hold code 0 on the electrode for 8 clocks, so the code-0 current
at the searched trim adds its charge in proportion to 8 over PHASE. It is 0.014 to 0.130 uA in
magnitude over the nine runs below, up to 0.10% of full scale at PHASE 10 and half that at 20. The
same current also runs through both phases of a low-code pulse, since the trim balances it against
the gain error at full scale only. At tt without mismatch, -0.037 uA over the 28 clocks of a code-1
pulse at PHASE 10 is 0.104% of full scale, and code 1 is that run's worst pulse (0.105%).

| Run | Worst pulse (% of full scale) | End voltage (mV) | Code-0 current (uA) |
|---|---|---|---|
| design values | 0.126 (code 63) | 4.95 | 0 |
| tt, slow_cold, fast_hot without mismatch | 0.105 / 0.040 / 0.186 | 3.83 / 1.21 / 7.79 | -0.037 / -0.014 / 0.049 |
| tt, slow_cold, fast_hot, draws 1 and 2 | 0.160 to 0.233 / 0.186 to 0.351 / 0.113 to 0.159 | 5.56 to 6.39 / 7.50 to 9.29 / 2.21 to 6.30 | 0.023 to 0.130 in magnitude |

Every row is met (at most 0.5% and 50 mV). The worst, 0.351% at slow_cold draw 1, is a code-8 pulse
of 10-clock phases, the imbalance of the lower codes that model_train_balance also holds. The figures come from
`signoff sim signoff/stimcal.toml program_design program_long --corner CORNER --samples 2 -j 2` at
commit dabced7, one command a corner, and the clean-clone run at commit 07caf8f, with the program
engine rewritten, gave the same figures to the digits shown. A program_long run takes about 22 CPU-s, 16 s of parameter
sessions and 6 s of model, so both benches cost about 210 CPU-s in a whole run on this machine
under load. Fewer clocks of program are the lever if CI needs it. The picture below, from the model on
design values, was drawn from the tt command's run folder by `python3 scripts/plots.py SPEC doc RUN
program_ramp`, which draws only the plots that it names.

![Programmed ramp](doc/program_ramp.png)

## Logic bench

tb/logic_bench.sv runs the logic around the model with the design values of
tests/cases/model_nominal.params. It computes the trim code from the parameters as the largest
code whose source is still weak, and the charge of each pulse from the tables. At every clock it
checks that S_E and S_D are never closed together, that S_I and S_R are never closed together,
that OUT is on exactly one of S_E, S_R and S_I, that every integration is taken with the rounding
leg off and that READY is low after RECAL is sampled high. Its cases are these:

- power-up search: READY at 249 clocks of 260, five strobes, the trim code of the parameters, and
  the net charge of the following full-scale pulse within 0.02% of full scale of the tables' value
- bypass: TRIM_IN loaded at release, at RECAL and at a RECAL held for 8 clocks, not otherwise, READY
  in 3 clocks, and the charge of a full-scale pulse at trim 5
- RECAL at rest, during a phase (the tail kept and the current run down before S_E opens, no pulse
  while the host goes on) and during the search (a restart from the first bit)
- READY rising while EN is high, after RECAL and after reset in bypass: nothing until EN falls and
  rises again
- EN falling during a phase with MAG held and with MAG dropped
- code changes between phases: gaps at code 0 shorter and longer than the tail, and a pulse of
  40 us at -32, 20 us at +16 and 20 us at +63 against its charge from the tables
- reset asserted during each of these, with every switch and code in its safe state at once

The program cases follow, in bypass at the trim found and with a host code set that program mode
must ignore. They shift each word as the channel bench does and keep the sets that the registers
should hold (staged, committed and running) beside the logic. Each clock of a period is checked
against the running set and the code of its burst, S_E, S_D and both banks, and a committed set is
expected from the first boundary after the clock that wrote it. S_D must also have been closed for
at least 2 clocks before each programmed pulse.

- PERIOD one short of 2 PHASE + GAP + 12 with no program: ERR high and nothing on an EN rise
- a ramp and burst (AMPLITUDE 3, RAMP 2, ON 2, OFF 2) at the shortest PERIOD, period by period,
  with the pulses at each code, their polarity and their phase length counted against the burst
- GAP 63 at codes 1 and 63, with the model's code-0 entries set to 0.2 uA for this case alone:
  each pulse's net charge within 0.02% of full scale of the phases' charge from the tables plus
  the code-0 current over the two tails, not over the gap
- AMPLITUDE 20 with PHASE 60 running, AMPLITUDE 60 and PHASE 20 written a word apart with a
  boundary between them, then COMMIT: no pulse of a mixture, and the new set from a boundary
- AMPLITUDE 0, PHASE 0 and PHASE 101 refused while that program runs on, then accepted with ERR low
- EN falling, PROG falling, RECAL and a COMMIT of the same set at each of the 15 clocks of a period
  of PHASE 1 and GAP 1: the period runs out with both tails, then the program stops, goes on where
  it was after READY (the search once, the bypass load at the other clocks), or starts afresh
- frames of 23 and 25 bits dropped
- reset in a programmed pulse and in the middle of a word: every switch safe and ERR low at once,
  and a COMMIT without new words refused

tb/logic_reset.sv starts with every input and the clock unknown, asserts RST_N and starts the
clock, defines the other inputs, releases reset and runs a search, a pulse and a short program.
At each clock it counts the bits of stimcal_ctrl's outputs and of the model's READY, ERR and TRIM
that are X or Z. A bench that stops at its clock limit or prints no count fails the command.

`signoff sim signoff/stimcal.toml logic --corner tt` at commit 0dd4ef4 gave 0 failures and 0
unknown outputs, rows logic_bench and logic_reset met. The logic bench runs the model at its
100 ns step over 13,100 clocks in 1.7 s; at the model's own 10 ns it took 6.9 s and gave the same
counts for every planted case below. The planted logic fault
tests/faults/ctrl_round_leg_in_search.patch leaves the rounding leg on through the search. The
logic bench counts 647 failures with it, every one from the check on integrations. The code stays
within the tie of the design values (15 or 16), so no code or charge check sees it. The planted
cases in tests/cases/, each applied to a copy by tests/test_logic_bench.py, are all caught:

| Patch | Slip | Caught by |
|---|---|---|
| ctrl_sd_with_se_opening | S_D closes on the edge that opens S_E | S_D as S_E opens (3) |
| ctrl_bit_kept_when_strong | comparator read with the wrong polarity | trim 0 after the search (1) |
| ctrl_make_before_break | S_R decoded from the registered S_I | S_I and S_R together, OUT on no switch, trim 31 (1941) |
| ctrl_sign_swapped | SIGN selects the banks the wrong way round | codes on the wrong bank, charge of the mixed-code pulse (203) |
| ctrl_bypass_keeps_trim | BYPASS does not load TRIM_IN | trim after each load (8) |
| ctrl_round_unreset | rounding leg's register not reset | reset test, 8 unknown outputs; logic bench (2) |
| ctrl_tail_3_clocks, ctrl_sd_on_en_low, ctrl_recal_cuts_tail, ctrl_en_level_arms, ctrl_recal_start_unheld, ctrl_restart_stale_trial | the directed benches' cases | 13, 32, 98, 731, 2 and 1 failures |
| registers_copy_on_write | every word copies the staged set into the running set | a refused set running, every case after it (314) |
| ctrl_se_through_gap | S_E closed through the gap | periods, charge of the GAP 63 pulses (224) |
| registers_refusal_short | PERIOD refused only below 2 PHASE + GAP + 10 | ERR, pulses after a refused COMMIT, S_D closed 1 clock; the period that the short PERIOD cannot hold runs on past its end (317) |
| ctrl_pulse_cut_on_en_fall | EN or PROG falling ends the period at once | EN and PROG at each clock (26) |
| registers_short_word | a frame of 23 bits written | periods after the short frame (4) |
| registers_commit_mid_pulse | a committed set taken on the next clock | COMMIT at each clock, the two-word change, refusals (57) |
| ctrl_recal_flag_cleared | RECAL flag cleared before its test at a period's end | READY never back, the ramp not going on (177) |

## Logic implementation

ctrl (rtl/stimcal_ctrl.sv with rtl/stimcal_registers.sv) is synthesised and laid out on sg13g2_stdcell by the stock ORFS flow of
the ihp-sg13g2 platform. scripts/flow.py runs it with flow/config.mk and flow/constraint.sdc and
keeps the whole run (the flow's work tree, logs, results and reports) in its run folder: the
folder that signoff gives the bench, or build/flow for `make flow`. Yosys reads the RTL through
its slang front end.

- Floorplan: a 300 by 300 um core 20 um inside a 340 by 340 um die, as the platform's power ring
  needs, with the routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5)
  and a global-routing layer adjustment of 0.3.
- Corners: the flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
  together, with a hold margin of 0.1 ns. The clock tree keeps to Liberty's fanout limit of 8
  (clusters of 8 at most, buffers every 100 um).
- Constraints: CLK at 1 MHz (1000 ns). The host inputs, PROG and the serial pins (which enter
  two-flop synchronisers) arrive 0 to 200 ns after the rising edge,
  cmp 0 to 600 ns because it moves only after the strobe on the falling edge, and every output is
  budgeted 0 to 200 ns into 10 fF. Inputs are driven by sg13g2_buf_4. RST_N is asynchronous: it
  clears only the reset synchroniser, so it has a 20 ns bound and no hold check.
- Derate: set_timing_derate -early 0.95 -late 1.05 is in the SDC, so the flow repairs with it, and
  is set again in the bench's own timing sessions.

The netlist after synthesis holds 1,964 cells (35,693 um2), 53% of that area in its 385
sg13g2_dfrbpq_1 registers: 228 of them are the three program sets (staged, committed and running),
37 the serial port and its synchronisers, the rest the search, host-mode and program engine
state. After routing the design takes 41,225 um2, which the flow reports as 47% of the core. The
clock tree has 96 buffers and 48 dummy loads, and the hold repair inserted 62 buffers. Fill cells
without decaps complete the rows. The program engine first compared a 16-bit clock count of the
period against bounds computed from PHASE and GAP; counting each segment and the period down to
zero took about 380 fewer cells and cut the detailed router's CPU from 271 s to 165 s
(doc/failures.md).

The bench times the routed design (6_final.odb with the flow's OpenRCX parasitics) in one OpenROAD
session per Liberty corner, with the clock propagated and the derate set. Both timing corners use
the same extracted parasitics, from the platform's single set of extraction rules. Route DRC
violations are read from the route log's last count and checked against the markers in its DRC
report. Antenna violations are the nets that the route stage's last check_antennas reports.

### Results

From the flow bench of the clean-clone run of `.ci/run` at commit 07caf8f, with an empty HOME. The
figures come from the routed layout with extracted parasitics.

| Figure | slow | fast | Bench figure | Row |
|---|---|---|---|---|
| worst setup slack (ns) | 19.6258 | 19.8487 | setup_slack_ns = 19.6258 | flow_setup_slack, at least 0, met |
| worst hold slack (ns) | 0.3172 | 0.1011 | hold_slack_ns = 0.1011 | flow_hold_slack, at least 0, met |
| route DRC and antenna violations | | | violations = 0 (0 and 0) | flow_violations, at most 0, met |

The worst setup slack at both corners is that of the 20 ns bound on RST_N. The worst clocked setup
path is cmp_clk, launched on the falling edge, into its output budget, with 298.60 ns (slow) and
299.27 ns (fast). The worst hold path at the fast corner is the CSN synchroniser's second flop into
its third.

The bench's power report at the typical Liberty (1.2 V, 25 C) gives 47.80 uW, that is a DVDD
current of 39.83 uA at 1.2 V, with CLK at 1 MHz and OpenSTA's default switching activity on the
inputs. The registers take 47% of it and the clock tree 45%: every one of the 385 registers is
clocked on every edge, written or not. Gating the clock of the three program sets, which change
only on a write or a commit, would remove most of it; the design does not do that yet. The same
report at the slow and fast corners gives 39.96 and 59.91 uW.

| Supply | Block | Current | Conditions | Source |
|---|---|---|---|---|
| DVDD | ctrl logic | 39.83 uA | 1.2 V, typical Liberty, 1 MHz | routed layout, flow bench (`dvdd_current_ua`) |

The bench took 3 min 23 s of wall time in that run, beside the other benches, with NUM_CORES = 2;
run alone it took 4 min 23 s of user and 19 s of system CPU. With the first program engine it took
6 min 26 s of user CPU, and with NUM_CORES = 1 the new one took 4 min 21 s, so the flow keeps 2.
`make flow` runs the same script into build/flow.

## Building and testing

The project needs these tools on PATH: ngspice (45, with the IHP OSDI models of the PDK under
$PDK_ROOT), KLayout (with the PDK's PCells under $PDK_ROOT), Icarus Verilog, OpenROAD and Yosys with
the ORFS flow under $FLOW_HOME, Python 3 with NumPy and pytest (and matplotlib for `make plots`), and
`signoff`, the sign-off command of this machine. `signoff` runs every bench at the corners and mismatch samples of the configuration
and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | builds the RTL, the layouts and the extractions, starts `signoff run` whole on signoff/stimcal.toml, runs the project's own tests and `signoff run` on the other configurations beside it at a lower priority, prints stimcal's report once it ends, then signoff/pending |
| `make layout` | draws the CCCS core, the DAC and the comparator into build/layout/ and renews doc/cccs_layout.png, doc/dac_layout.png and doc/comparator_layout.png |
| `make extract` | Magic's extraction of the core, the DAC and the comparator through `signoff extract`, the core's and the DAC's parallel units merged for the benches |
| `make crossings` | records, outside CI: each block's shortest bench once at every crossing of the ranges, tabled into doc/crossings.md |
| `make channel-mc` | records, outside CI: the whole channel over ten fixed-seed mismatch draws at slow_cold and fast_hot, tabled into doc/channel_mc.md |
| `make channel` | runs the channel bench at tt and prints its figures |
| `make flow` | the logic through the ORFS flow into build/flow, with the flow bench's figures |
| `make datasheet RUN="..."` | renews the generated tables of doc/datasheet.md from build/signoff/stimcal; RUN names the run |
| `make plots RUN="..."` | installs matplotlib and redraws the datasheet's curves from the same run folders |
| `make balance-budget` | records, outside CI: the charge mismatch of the five worst model_mc draws of each corner split into its terms, into doc/balance_budget.md (runs the 90 draws into build/signoff/mc first if they are not there) |
| `make unit` | the project's own tests of its measurement code |

The test command is `make test`, and `.ci/run` installs what it needs and runs it.
