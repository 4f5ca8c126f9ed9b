# stimcal

stimcal is one self-calibrating biphasic constant-current stimulator channel on IHP SG13G2, for
wearable nerve and muscle stimulators. It drives up to ±100 uA into an electrode of 10 kohm in
series with 100 nF. A 6-bit sign-magnitude current DAC drives a MOS translinear class-AB
current-controlled current source (CCCS) with a current gain of 4. The sourcing half of the output
is built 4% weak and is trimmed up at power-up by a 5-bit SAR calibration, which compares source
and sink charge on a 150 pF integrator. The analog blocks are sg13_hv devices on AVDD (3.0 to
3.6 V). The calibration logic is SystemVerilog on sg13g2_stdcell at DVDD (1.2 V) and reaches the
switches through level shifters.

```
  SIGN,MAG[5:0] ─┐                                  AVDD 3.3 V domain
  EN, RECAL ─────┤  ┌──────────┐  level   ┌─────┐ X ┌──────────────────────┐ OUT ┌───────┐ S_E
  BYPASS ────────┤  │  ctrl    ├─ up ────►│ dac ├──►│ cccs                 ├────►│ steer ├────► ELEC ── 10k ── 100n ── VMID
  TRIM_IN[4:0] ──┤  │ (1.2 V)  ├─ up ─ TRIM[4:0], ROUND ►│ input cell, loop amp │ │       ├─S_R─► VMID   (S_D: ELEC to VMID)
  CLK, RST_N ────┤  │ SAR FSM  ├─ up ───────────────────────────────────────────►│       ├─S_I─┐
  READY, TRIM ◄──┘  └──────────┘◄─ CMP ──┌────────────┐◄── INT ─────────────────────────────────┤ integrator
                                         │ comparator │◄── VMID                    150 pF ──────┘ reset to VMID
  IBIAS 25 uA out of the pin ──► bias (PMOS reference) ──► dac banks, cccs, comparator
```

## Results

All figures below are from one run of `.ci/run` (`make test`, which runs `signoff run` on each
configuration in signoff/) in a clean clone at commit b6be232 on 2026-12-25, taken from its
table build/signoff/stimcal/spec/table.md and values.csv. In that run every bench that holds the
cccs simulates its extracted netlist (build/extracted/cccs_merged.spice, the core drawn by
layout/cccs.py and extracted by Magic through `signoff extract`); the other blocks are their
schematics with estimated wire loads. The Source column says which. signoff's own table says "met
on the schematic" for every transistor row, because it counts a row as extracted only when all its
cells are; the figures with samples are over the 30 fixed-seed mismatch samples of each corner.

| Row | Limit | Figure | Where | Source |
|---|---|---|---|---|
| charge_mismatch | at most 0.5% of full scale (stretch 0.3%) | 0.163 / 0.036 / 0.103% | tt / slow_cold / fast_hot | extracted core in the whole channel, after its own calibration (trim code 16 / 15 / 16) |
| charge_mismatch_untrimmed | printed | 4.20 / 4.13 / 4.27% | tt / slow_cold / fast_hot | extracted core in the whole channel, bypass at trim 0 |
| ready_cycles | at most 260 clocks | 249 | each corner | extracted core in the whole channel, reset released with BYPASS low |
| function_amplitude | at most 2% of full scale | 0.817 / 0.827 / 0.799% | tt / slow_cold / fast_hot | extracted core in the whole channel |
| function_train | at most 0.5% of full scale | 0.163% (worst at code 63) | tt | extracted core in the whole channel, codes 63, 32, 16, 8, 1 |
| idle_electrode_charge (project row) | at most 1 pC | 0.0059 / 0.0011 / 0.0036 pC | tt / slow_cold / fast_hot | extracted core in the whole channel, 50 us at code 0 with EN high |
| sink_full_scale | 98 to 102 uA | 99.46 to 100.43 / 99.41 to 100.46 / 99.50 to 100.42 uA | 30 samples at tt / slow_cold / fast_hot | extracted core, schematic DAC and bias |
| source_full_scale | 98 to 102 uA | 98.76 to 99.65 / 98.73 to 99.65 / 98.79 to 99.64 uA | 30 samples at tt / slow_cold / fast_hot | extracted core, schematic DAC and bias |
| transfer_error | at most 1.5% of full scale | 0.055 to 0.182 / 0.058 to 0.199 / 0.047 to 0.163% | 30 samples at tt / slow_cold / fast_hot | extracted core, schematic DAC and bias |
| fullscale_trim_code (project row) | 1 to 30 | 12 to 19 / 11 to 19 / 12 to 19 | 30 samples at tt / slow_cold / fast_hot | extracted core, schematic DAC and bias |
| trim_mean_step (project row) | 0.225 to 0.275% of full scale | 0.2510 / 0.2498 / 0.2515% | tt / slow_cold / fast_hot | extracted core |
| trim_untrimmed_balance (project row) | 3 to 5% low | 4.00 / 3.95 / 4.05% | tt / slow_cold / fast_hot | extracted core |
| trim_carry_step (printed) | no limit | 0.238 / 0.233 / 0.243% | tt / slow_cold / fast_hot | extracted core |
| compliance | at most 2% | 0.066% (0.5 to 2.5 V) | slow_cold, 3.0 V, -20 C | extracted core |
| settling_2pct | at most 2% of final value | 0.068 / 0.056 / 0.100% | tt / slow_cold / fast_hot | extracted core |
| settling_0p1pct | at most 0.1% of final value | 0.0016 / 0.0014 / 0.0023% | tt / slow_cold / fast_hot | extracted core |
| quiescent_current | at most 300 uA | 228.5 uA | tt | extracted core in the whole channel |
| loop_phase_margin | at least 45 degrees | 73.0 to 73.2 / 74.7 to 74.8 / 71.5 to 71.7 degrees over codes -63, 0, 63 | tt / slow_cold / fast_hot | extracted core |
| bias_startup | at most 20 us | 3.98 / 3.83 / 4.14 us (1 us ramp), 0 (1 ms ramp) | tt / slow_cold / fast_hot | schematic bias, extracted core |
| long_phase_shift (project row) | at most 0.2% of full scale | 0.0061 / 0.0011 / 0.0021% | tt / slow_cold / fast_hot | extracted core in the whole channel |
| steer_hold (project row) | at most 0.3 mV | 0.023 / 0.021 / 0.026 mV | tt / slow_cold / fast_hot | schematic |
| power_up_charge (project row) | at most 1 pC | 0.82 / 0.89 / 0.73 pC | tt / slow_cold / fast_hot | extracted core in the whole channel |
| dvdd_fall_charge (project row) | at most 10 pC | 0.052 / 0.042 / 0.027 pC | tt / slow_cold / fast_hot | extracted core in the whole channel |
| dvdd_good release, trip margin, current, held errors (project rows) | at most 1.08 V, at least 0, at most 1 uA, 0 | 0.947 / 1.002 / 0.879 V; 100 / 83 / 130 mV; 0.35 / 0.30 / 0.38 uA; 0 | tt / slow_cold / fast_hot | schematic |
| kit rules LU.b, wide-metal gaps (project rows) | 0 | 0, 0, 0, 0 | drawn core | layout, scripts/kit_rules.py |
| en_fall_sequence, mode_change_sequence (project rows) | 0 errors | 0, 0 | RTL | Icarus |
| model_charge_mismatch, model_agreement | at most 0.5%, at most 1 LSB | not built | | open in signoff/pending |
| logic_bench, logic_reset, flow_setup_slack, flow_hold_slack, flow_violations | | not built | | open in signoff/pending |

signoff/cccs.toml passes whole in the same run (SIGNOFF PASS): DRC in the kit's KLayout deck with
zero errors, LVS in netgen, extraction, and the core's sink gain. Both planted faults are caught:
the Via4 array from the core capacitor's bottom plate to the VSS trunk left out
(tests/faults/layout_cap_plate_via.patch, caught by LVS) and
the trim legs drawn at twice their width (tests/faults/trim_legs_double_width.patch, caught by
trim_mean_step at 0.48 to 0.49% a step). The whole list of open rows and parts is signoff/pending,
which `make test` prints at its end.

That run of `.ci/run` took 21.5 minutes of wall time on 8 cores and 2.37 CPU-hours (8,461 s user and
53 s system, from `/usr/bin/time -v`). Each channel bench is one ngspice thread and took 20.3, 16.3
and 18.0 minutes at tt, slow_cold and fast_hot beside the other runs; the tt run is the critical
path. Summed from the run folders' file times, the 90 transfer runs took 28.9 minutes, power_sequence
14.2, steer_hold 12.2 and long_phase 12.0. The same command at commit 0d6095a, before the channel's power-up was paced and
its trtol raised to 4, took 28.1 minutes and 2.58 CPU-hours, and the other benches there ran about
10% faster than in the run above, so the machine's own speed moves these times by about that much.
The same command in a clean clone at commit 3aa04c7, which changed only documents, gave the same
figures in 16.6 minutes and 1.88 CPU-hours, the channel bench taking 15.7, 13.0 and 13.6 minutes.

Two records are made outside CI and name their own runs: doc/crossings.md (`make crossings`, each
block's shortest bench at the crossings of the specification's ranges, every cell met) and
doc/channel_mc.md (`make channel-mc` at commit b6be232, the whole channel over ten fixed-seed
mismatch draws at slow_cold and fast_hot, with the extracted core: all 20 draws settle, at trim
codes 13 to 17, with charge mismatch 0.009 to 0.156% and untrimmed figures 3.63 to 4.72%).

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | IBIAS PMOS reference of 63.5 DAC units, current copies, a low-overdrive source for the input cell, start-up branch |
| spice/dac.spice | two 6-bit binary-weighted banks of cascoded unit cells, steered to X or VMID (typed out by scripts/gen_dac.py) |
| spice/cccs.spice | translinear input cell, high-swing cascode mirrors 25 : 100 and 25 : 97.74, trim legs of 0.25% of full-scale balance a step and a half-step rounding leg, loop amplifier (drawn, layout/cccs.py) |
| spice/steer.spice | transmission gates S_E, S_R, S_I, S_D and the break-before-make interlock |
| spice/integrator.spice | 150 pF cap_cmim with its reset gate to VMID |
| spice/comparator.spice | StrongARM latch, SR latch and DVDD output stage |
| spice/level_up.spice | DVDD to AVDD level shifter with a hold footer and hold inputs that set its safe level |
| spice/dvdd_good.spice | DVDD-good detector on AVDD: scaled replicas of the shifter pull-down for the trip and the release, hold latch and drivers |
| spice/stimcal.spice | top level with estimated wire loads and a kit sg13g2_buf_1 on every ctrl output |
| rtl/stimcal_ctrl.sv | calibration and stimulation control |
| rtl/stimcal_ctrl_cosim.sv | one-vector wrapper for d_cosim |

## Layout

The CCCS core is drawn by layout/cccs.py, a KLayout script that places the kit's PCells in rows
and joins them with straight Metal1 and Metal2 lanes and Metal3 trunks. Both mirrors with the trim
legs, the translinear pairs and the amplifier's input pair are common-centroid arrays with shorted
dummies at their ends. signoff/cccs.toml checks its DRC in the kit's KLayout deck, its match against
spice/cccs.spice and its extraction, and holds the core's sink gain (tb/cccs_core.sp) to a row.
The picture doc/cccs_layout.png is generated by `make layout`.

![CCCS core layout](doc/cccs_layout.png)

The core measures 236.7 by 332.5 um (78,692 um2) with the capacitor over the sink mirror. The
extracted netlist holds 526 devices, the dummies included, and the wiring adds 1.25 pF to NIN and
0.77 pF to PIN; scripts/merge_parallel.py merges its parallel units into 56 instances for the
benches. Figures at tt without mismatch, from `signoff sim signoff/stimcal.toml loop_stability
settling fullscale --corner tt --samples 0`, on the extracted core and again with `--schematic`, at
commit 0d6095a:

| Bench | Figure | Extracted core | Schematic |
|---|---|---|---|
| loop_stability | phase margin over codes -63, 0, 63 | 73.0 to 73.2 degrees | 74.6 to 74.8 degrees |
| loop_stability | unity-gain frequency | 2.89 to 2.91 MHz | 3.02 to 3.04 MHz |
| settling | error 1 us after the step | 0.068% | 0.030% |
| settling | error 2 us after the step | 0.0016% | 0.0016% |
| fullscale | sink, source after trim (code) | 99.944, 99.165 uA (15) | 99.948, 99.142 uA (15) |

## Benches

| Bench | Files | What it runs |
|---|---|---|
| channel | scripts/channel.py around tb/channel.sp | whole channel with ctrl co-simulated (d_cosim, Icarus): reset release with BYPASS low, calibration, the pulse train, 50 us idle at code 0, then RECAL in bypass at trim 0 for the untrimmed pulse |
| fullscale, transfer, trim_step | scripts/trim_bench.py | DAC and CCCS with OUT held at mid-rail and the switch gates at the AVDD rails through 500 ohm, in one ngspice session each: the channel's 5-step trim search decided at stops of the transient, then the full scales or the 127-code staircase; trim_step takes the full-scale balance at trims 0, 15, 16 and 31 |
| compliance, settling, quiescent, loop_stability, steer_hold, startup, long_phase | tb/*.sp | plain ngspice decks; settling adds scripts/settling_post.py, long_phase scripts/long_phase_post.py |
| power_sequence | tb/power_sequence.sp | AVDD, VMID and IBIAS from 0 V with the logic pins at reset levels, DVDD 100 us later, then a sourcing full-scale phase while DVDD falls at 1 V/ms; a second pass with DVDD up and the pins returned to reset at the trip |
| dvdd_good_block | tb/blocks/dvdd_good.sp | detector with a held-low and a held-high shifter, DVDD up and down at 1 V/ms; trip, release, static current, held outputs, and the lowest DVDD at which a free shifter switches |
| en_fall | scripts/logic_case.py with tb/ctrl_en_fall.sv | directed Icarus bench of EN falling during a phase |
| mode_change | scripts/logic_case.py with tb/ctrl_mode_change.sv | directed Icarus bench of RECAL during a phase, held high and during the search, and of READY rising while EN is high |
| kit_rules | scripts/kit_rules.py on build/layout/cccs.gds | our own count on the drawn CCCS core of two kit rules beside the kit's deck: N+ active in PWell farther than 20 um from a contacted substrate tie (LU.b), and gaps beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR) |

Measurement code lives in scripts/ (measure.py, trim_bench.py, kit_rules.py, merge_parallel.py and
the record tables); tests/ holds its tests, with planted-bug patches in tests/cases/ and the planted
faults of the sign-off in tests/faults/.

## Pins

| Pin | Level | Function |
|---|---|---|
| AVDD, DVDD, VSS | 3.3 V, 1.2 V, 0 V | supplies |
| IBIAS | current | 25 uA drawn out of the pin by the bench |
| VMID | AVDD/2 | electrode return, integrator reset level, comparator and loop reference |
| ELEC | 0.4 V to AVDD − 0.4 V | electrode drive |
| CLK | DVDD | 1 MHz clock |
| RST_N | DVDD | asynchronous reset; calibration starts on its synchronised release |
| RECAL | DVDD | a high level sampled on CLK drops READY and restarts calibration once released |
| BYPASS, TRIM_IN[4:0] | DVDD | high at release or RECAL: TRIM_IN is loaded and READY rises without a search |
| EN | DVDD | brackets a pulse, which only an EN rise seen while READY is high arms; while low, ELEC is shorted to VMID through S_D |
| SIGN, MAG[5:0] | DVDD | registered code, SIGN = 1 sources into ELEC, MAG 63 is full scale |
| READY, TRIM[4:0] | DVDD | trim code set, trim code in use |

When EN falls, ctrl forces the code to 0, keeps S_E closed for the 4-clock tail of the phase, opens
S_E and only then closes S_D. A code is taken one clock after EN is seen high. RECAL ends a pulse
in progress in the same way before the search or the bypass load starts. An EN that was already high
when READY rose arms nothing, and S_D stays closed until EN has fallen and risen again.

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

## Building and testing

The project needs these tools on PATH: ngspice (45, with the IHP OSDI models of the PDK under
$PDK_ROOT), KLayout (with the PDK's PCells under $PDK_ROOT), Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of
this machine. `signoff` runs every bench at the corners and mismatch samples of the configuration
and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | builds the RTL, runs the project's own tests, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending |
| `make layout` | draws the CCCS core into build/layout/cccs.gds and renews doc/cccs_layout.png |
| `make extract` | Magic's extraction of the core through `signoff extract`, with its parallel units merged for the benches |
| `make crossings` | records, outside CI: each block's shortest bench once at every crossing of the ranges, tabled into doc/crossings.md |
| `make channel-mc` | records, outside CI: the whole channel over ten fixed-seed mismatch draws at slow_cold and fast_hot, tabled into doc/channel_mc.md |
| `make channel` | runs the channel bench at tt and prints its figures |
| `make unit` | the project's own tests of its measurement code |

The test command is `make test`, and `.ci/run` installs what it needs and runs it.
