Design review
=============

The design review of the plan found ten faults (1 to 10), each worked as a concrete case by
reading and hand calculation. A second reading of the plan added three cases (11 to 13), and a
reading of the first transistor channel's netlists and of its landed run added six more (14 to 19).
The model's runs over the mismatch draws added two (20 and 21), and a reading of the built
channel with one run of a draw outside the project's seeds added three (22 to 24), a reading of
the program mode's plan added four (25 to 28), and a reading of the datasheet added one (37). It is
numbered after the fourth round's cases 29 to 36, which are not built yet.
We keep each with its failing case, its severity, the fix and the test or run that covers it. The
status is that of the channel with the CCCS core, the DAC and the comparator drawn and extracted:
every bench that holds one of them simulates its extracted netlist, and every other block is its
schematic with estimated wire loads. The figures come from the clean-clone run of `.ci/run` at
commit 07caf8f, the run that the README's results and the datasheet quote, unless a row names a
record of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 24 22 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - S_I closing before S_R opens ties INT, up to 0.67 V from VMID, to VMID through 1 to 2 kohm.
       A 2 ns overlap moves the settled balance by 0.1 to 0.45%.
     - blocks the design
     - Break-before-make interlock in steer on the AVDD side, each switch waiting for the gates of
       the other two
     - steer_hold deck, row steer_hold (hand-overs at one DVDD instant against a 20 ns gap)
     - met at the three corners (0.021 to 0.026 mV)
   * - 2
     - The SAR keeps the largest code whose source is weak, so the residual is 0 to 1 step, and a
       step moves the balance 0.31 to 0.35% of full scale.
     - breaks charge_mismatch
     - Rounding leg of half a step, off while searching and on otherwise
     - channel bench (charge_mismatch_pct, trim_code); model_mc bench over 30 draws a corner
     - met: 0.101 to 0.217% at the three corners; the model 0.010 to
       0.196% over 90 draws
   * - 3
     - At code 0 the residual current charges the electrode between pulses and nothing returns it
       to VMID.
     - blocks ordinary use
     - S_E opens 4 clocks after MAG returns to 0 and S_R takes OUT; S_D shorts ELEC to VMID while EN
       is low
     - channel bench, 50 us at code 0 with EN high, project row idle_electrode_charge
     - met: at most 0.0059 pC at the three corners
   * - 4
     - At slow_cold a 20 us full-scale phase takes OUT to 0.46 and 2.54 V, close to where the
       output stacks leave saturation.
     - breaks charge_mismatch margin at slow_cold
     - Stacks hold to 0.4 V from the rails, S_E under 100 ohm, VMID source 5 ohm
     - compliance deck prints 0.5 to 2.5 V and 0.35 to 2.65 V; long_phase deck, 100 us against 20 us
       phases, row long_phase_shift
     - met: compliance 0.066% at slow_cold (0.050% at fast_hot, 1.67
       and 2.54% over 0.35 to 2.65 V, printed); long-phase shift 0.001 to 0.006%
   * - 5
     - The untrimmed pulse run under reset sees S_E open and a cleared code.
     - breaks the untrimmed figure
     - BYPASS and TRIM_IN pins load a trim and raise READY without a search
     - channel bench runs the untrimmed pulse in bypass at trim 0; logic bench, bypass case (TRIM_IN
       loaded at release and at RECAL, READY in 3 clocks, a full-scale pulse's charge at trim 5)
     - done (4.13 to 4.28% untrimmed at the three corners); row logic_bench met (0 failures, around
       the model with design values)
   * - 6
     - Charge counted per phase between code edges includes C times the swing of OUT and the pad,
       and drops the falling tail.
     - breaks charge_mismatch if measured so
     - Net charge on the 100 nF from 1 us before the pulse until S_E opens after its tail
     - tests/test_measure.py: capacitor-only pulse of known charge, both signs, a missing trace
     - done
   * - 7
     - With AVDD up and DVDD at 0 V the shifters keep their power-up state, and S_E with MAG[5]
       high would drive the electrode.
     - safety gap
     - One safe state for reset and for missing DVDD, forced from the AVDD side by a DVDD-good
       detector
     - power_sequence deck, rows power_up_charge and dvdd_fall_charge; dvdd_good_block bench, rows
       for the release, the trip margin over the shifters, the static current and the held outputs
     - met at the three corners (power-up 0.73 to 0.89 pC, after the fall 0.030 to 0.055 pC)
   * - 8
     - Calibration equalises full-scale charge, so a PMOS to NMOS bank mismatch leaves low codes
       out of balance.
     - breaks function_train if the mismatch exceeds 0.3%
     - The PMOS bank mirrors the IBIAS reference directly and the NMOS bank reference is one
       cascoded copy beside it
     - function_train row (codes 63, 32, 16, 8, 1) on the channel bench at tt; model_mc long train at
       codes 63 to 1 over 30 draws a corner, project rows model_train_balance and its nominal row
     - met: 0.163% at tt, codes 32 to 1 alone 0.159%; the model's draws are case 20
   * - 9
     - Small sink-mirror units give 2.8% at 3 sigma on the sink full scale, while large units slow
       the starved input pole.
     - breaks sink_full_scale or settling_0p1pct
     - I_Q = 20 uA, units of 68 um2 (sink) and 35 um2 (source), PMOS reference mirrored by the bank
       directly
     - fullscale bench, 30 samples at three corners; settling deck at three corners
     - met on the extracted core and DAC (sink 99.43 to 100.63 uA over 90 samples, settling
       0.0015 to 0.0023% at 2 us)
   * - 10
     - The CPU budget left out fault re-runs and the channel bench's time-out.
     - degrades margin
     - minutes = 45 on the channel bench; faults aimed at short benches
     - CI wall time and channel CPU time recorded with each landing
     - recorded: the run at commit 07caf8f took 22.5 minutes of wall time on 8 cores and
       2.37 CPU-hours; the channel bench 20.2, 16.5 and 16.7 minutes at tt, slow_cold and fast_hot;
       the model's fault reruns only its nominal row at three corners
   * - 11
     - EN falling while MAG is still non-zero keeps S_E and S_D closed together, driving direct
       current through S_D, or loses the tail of the last phase.
     - breaks charge balance in ordinary use
     - When EN falls, ctrl forces the code to 0, keeps S_E closed for the 4-clock tail, opens S_E
       and only then closes S_D; a new code is applied one clock after EN is seen
     - tb/ctrl_en_fall.sv, a directed Icarus bench of the logic (EN falling with MAG held and with
       MAG dropped on the same edge), project row en_fall_sequence; tests/test_ctrl_sequences.py
       plants two bugs in a copy and sees the bench count them; the logic bench repeats the case
       around the model and checks that the current has run down as S_E opens
     - fixed in the logic, rows en_fall_sequence and logic_bench met (0 errors, 0 failures)
   * - 12
     - With 63 units against a 63-unit reference, the sinking full scale sits about 1.5% high
       before trim, and the sink mirror carries 138 uA, so its mismatch is larger than budgeted.
     - breaks sink_full_scale at 3 sigma
     - The IBIAS reference is 63.5 units (127 half-unit fingers) against the 63-unit banks; the
       sink mirror's mismatch is taken at the current it carries
     - fullscale bench, 30 samples at three corners
     - met on the extracted core and DAC (sink 99.43 to 100.63 uA over 90 samples)
   * - 13
     - A channel bench that releases reset in bypass times READY as 3 clocks, so a power-up search
       that never starts still passes ready_cycles.
     - hides a calibration fault
     - The channel bench releases reset with BYPASS low, times READY, runs the calibrated pulses,
       and only then pulses RECAL with BYPASS high and TRIM_IN at 0 for the untrimmed pulse
     - scripts/channel.py, row ready_cycles; tests/test_cosim_clocking.py holds the logic's clock
       count through the bench's bridges
     - done: 249 clocks at the three corners
   * - 14
     - Legs of 0.25 unit on a 96-unit source mirror move the full-scale balance by 0.44% of full
       scale a code, because the source mirror also carries the starved side's standing current, and
       the untrimmed half sits 7.1% low.
     - breaks the stretch row, erodes charge_mismatch
     - Legs and shortfall sized in full-scale balance from the measured factor of 1.77% a unit: main
       device 97.74 units, each LSB two 1.9u/5u devices in series, rounding leg half of one
     - trim_step bench, rows trim_mean_step and trim_untrimmed_balance at the three corners; channel
       bench residual; doc/channel_mc.md
     - met on the extracted core and DAC: mean step 0.250 to 0.251% and untrimmed shortfall
       3.95 to 4.05% at the three corners; trim codes 12 to 19 over 90 draws;
       make channel-mc at commit 5e74925: charge mismatch 0.001 to 0.150% over 20 draws
   * - 15
     - RECAL seen during a pulse opens S_E and closes S_D on the same clock with the code still up,
       so the phase loses its tail.
     - breaks charge balance at a mode change
     - RECAL drops READY at once; a pulse in progress ends as for EN falling, and the search starts
       after the tail
     - tb/ctrl_mode_change.sv, row mode_change_sequence; tests/test_ctrl_sequences.py plants four
       bugs in a copy and sees the bench count each; the logic bench's case of RECAL during a phase
     - fixed in the logic, rows mode_change_sequence and logic_bench met (0 errors, 0 failures)
   * - 16
     - With 5 um2 per LSB of leg the carry from 15 to 16 has a 3 sigma error of a third of a step.
     - degrades margin
     - 19 um2 of gate per LSB of leg; the step row takes the mean step (B31 - B0)/31 and prints the
       carry step
     - trim_step (carry printed at each corner, no mismatch); row fullscale_trim_code over 30 draws at
       three corners
     - carry step 0.233 to 0.243% at the three corners without mismatch; the carry over
       mismatch draws is not measured, only the code that each draw keeps
   * - 17
     - READY rising in the middle of a host's pulse with EN high and MAG at 63 closes S_E for the rest
       of the phase.
     - breaks charge balance at a mode change
     - A pulse is armed only by an EN rise seen while READY is high
     - tb/ctrl_mode_change.sv, row mode_change_sequence; tests/test_channel_schedule.py plays the
       channel bench's own schedule into the logic; the logic bench's cases of READY rising with EN
       high after RECAL and after reset in bypass
     - fixed in the logic, rows mode_change_sequence and logic_bench met (0 errors, 0 failures)
   * - 18
     - A DVDD-good detector releasing near 0.8 V leaves the shifters with stale states between its
       release and the level where their pull-downs win at slow_cold.
     - safety gap
     - Detector from scaled replicas of the shifter pull-down, trip above the shifters' lowest
       working DVDD and release under 1.08 V, with hysteresis; a footer and hold devices in every
       shifter
     - dvdd_good_block rows; power_sequence deck, rows power_up_charge and dvdd_fall_charge; make
       crossings
     - met at the three corners (release 0.88 to 1.00 V, trip margin over the shifters 83 to
       130 mV, power-up 0.73 to 0.89 pC)
   * - 19
     - fullscale and transfer cost 104 s a draw of both, and the CI run 34 minutes before any
       extraction, model or flow.
     - misses the 30-minute aim
     - Each trim bench is one ngspice session that decides the search at stops of its transient, with
       the switch gates at the rails and no shifters; the extracted core is simulated with its
       parallel units merged; the channel bench takes its power-up in steps of at most 10 ns; the
       model's parameter sessions expand only the first blocks of the analog chain that they need
     - CI wall and CPU time in the README
     - met in the run at commit 07caf8f, with the DAC and the comparator drawn and extracted and
       the program mode in: 22.5 minutes of wall time on 8 cores and 2.37 CPU-hours, the channel
       bench with KLU at XSPICE trtol 1
   * - 20
     - Over 30 fixed-seed draws a corner, the model's pulses at code 1 missed 0.5% in draws 8 and
       14 of every corner (up to 0.75%): the code-0 current left at the searched trim, which follows
       one DAC bank's full-scale mismatch against the other's, unbalances both phases alike.
     - breaks the balance of the lower codes in a few draws in a hundred
     - DAC units, the PMOS reference, its replica for the NMOS bank and the NMOS reference at four
       times the gate area, at the same overdrive
     - model_mc bench, project rows model_train_balance (30 draws a corner) and
       model_train_balance_nominal; doc/failures.md, "Lower codes out of balance over mismatch draws"
     - met: lower codes 0.020 to 0.382% over 90 draws, 0.032 to
       0.119% at nominal; full-scale pulses 0.010 to 0.196%. With the DAC extracted the
       merged units first drew one width for a whole bank bit and missed 0.5% in 5 draws
       (doc/failures.md); the merge now adds widths and fingers
   * - 21
     - The comparator's offset over the draws has a standard deviation of 2.4 to 3.4 mV, not the
       1.5 mV that the budget's 4.5 mV at 3 sigma assumes, so its share of the residual is about
       0.2% of full scale at 3 sigma rather than 0.09%.
     - erodes the stretch margin
     - the comparator enlarged, case 22
     - model_mc bench, cmp_offset of each draw; model_charge_mismatch and its stretch row
     - closed with case 22: the stretch row met in all 90 draws (at most 0.196%)
   * - 22
     - The StrongARM latch devices (0.9 um2 each) set the offset rather than the 24 um2 pair: sigma
       2.4 to 3.4 mV over the model's draws, and at slow_cold a step is 12.1 mV on INT, so 3 sigma
       is 0.84 step.
     - costs yield on charge_mismatch
     - Input pair 128 um2 a side on a weak tail (1/2 um), so the pair runs at low overdrive and the
       latch's share falls to 0.2 mV; latch and precharge devices 9 um2 each; the comparator drawn
       with the pair as a cross-coupled quad and mirrored latch and wiring
     - model_mc, project rows model_cmp_offset (every draw within 4.5 mV) and model_cmp_offset_sigma
       (at most 1.2 mV a corner) on the channel's own draws; signoff/comparator.toml, systematic
       offset, decision time and a noise estimate of the extracted comparator
     - met: offset at most 2.02 mV over 90 draws, sigma 0.89 to 0.90 mV; the stretch row of
       the model met in every draw (doc/balance_budget.md)
   * - 23
     - The core's 45 by 45 um capacitor covers about 10 of the 100 sink output units and none of the
       25 input units, so the common centroid does not hold for a shift under the plate.
     - erodes margin
     - Capacitor moved beside the cascode and amplifier rows, over no device
     - layout picture (doc/cccs_layout.png); signoff/cccs.toml DRC, LVS and core rows;
       sink_full_scale over 90 draws
     - done: the sink full scale over 30 draws at tt moved by under 1 nA with the move (README);
       the simulation has no gradient, so what the move gains does not show
   * - 24
     - The model's block sessions expanded fewer devices, in another order, than the channel deck, so
       the same seed drew other mismatch for them: seed 9191, first draw at tt, transistors at trim
       16 with 0.32%, the model of that draw at 18.
     - the model's mismatch figures are unvalidated
     - The analog chain leads the top level; each session copies the chain's lines up to the last
       block that it needs, ahead of every bench element
     - same_draw bench, project row model_same_draw, and the planted fault
       session_clock_ahead_of_chain.patch; make channel-mc tables the model's code beside each
       draw's transistor code (doc/channel_mc.md)
     - met: 0 mV difference over the 223 chain transistors in every session; make channel-mc at
       commit 5e74925: the model's code equals the transistors' in all 20 draws; model_agreement
       0 to 1 LSB at the three corners
   * - 25
     - A programmed pulse with S_E closed at code 0 through the whole interphase gap feeds the
       code-0 current (about 0.2 uA in the worst draw) into the electrode: GAP 63 at code 1 adds
       13.4 pC, 1.1% of full scale with the phases' own 9 pC.
     - breaks the programmed-pulse balance
     - Each phase is followed by the 4-clock tail at code 0 with S_E closed; the GAP clocks after it
       run OUT into VMID through S_R with S_E and S_D open, as in host mode
     - logic bench: GAP 63 at codes 1 and 63 with the model's code-0 current set to 0.2 uA, each
       pulse within 0.02% of full scale of its phases and two tails; planted case
       ctrl_se_through_gap.patch; long programs with GAP 63 (program_design, program_long)
     - met: logic bench 0 failures at 07caf8f, each GAP 63 pulse within its
       tolerance with 0.2 uA of code-0 current; ctrl_se_through_gap caught (224 failures); the
       long programs' worst pulse 0.351% over the draws, 0.126% on design values
   * - 26
     - A change of AMPLITUDE 20, PHASE 60 to AMPLITUDE 60, PHASE 20 (both 1.9 nC a phase) needs two
       serial words about 100 us apart; a pulse boundary between them runs one pulse at
       AMPLITUDE 60, PHASE 60, 5.7 nC a phase.
     - electrode safety in ordinary use
     - Writes go to a staged set; a write to COMMIT checks it, copies it to a committed set, and the
       engine takes that at the next pulse boundary. Words after a COMMIT stay staged.
     - logic bench: the two-word change with a boundary between the words, then COMMIT, no pulse
       at a mixture; COMMIT at every clock of a period; planted cases registers_copy_on_write.patch
       and registers_commit_mid_pulse.patch
     - met: logic bench 0 failures, no pulse at a mixture;
       registers_copy_on_write and registers_commit_mid_pulse caught (314 and 57 failures)
   * - 27
     - At the plan's shortest PERIOD (2 PHASE + GAP + 10) S_D is closed for no clock between
       pulses, so nothing discharges the electrode at high rates: about 0.8 V after 1 s at PHASE 1
       and 83 kHz with 0.1 uA of code-0 current.
     - electrode safety at a legal limit
     - Shortest PERIOD 2 PHASE + GAP + 12, which leaves S_D closed for at least 2 clocks between
       pulses; a shorter PERIOD is refused with ERR
     - logic bench at exactly the shortest PERIOD and one clock below it; planted case
       registers_refusal_short.patch; long programs at the shortest PERIOD, end voltage rows
     - met: logic bench 0 failures, S_D closed at least 2 clocks before every
       programmed pulse; registers_refusal_short caught (317 failures); every long program at its
       shortest PERIOD ends within 9.29 mV of VMID over the draws, 4.95 mV on design values
   * - 28
     - A separate transistor bench for programmed pulses needs the channel's trim code (its own
       249-clock search, about 13 CPU-minutes, or waiting on the 20-minute channel run) and about
       384 us of serial words: 2.53 CPU-hours or a 29-minute critical path.
     - breaks the CI budget
     - The tt channel run shifts five words in from its reset release through the search and the
       train, and runs two programmed pulses of a rising ramp after its idle window, at the
       searched trim, 108 us more of that run
     - channel bench at tt, project rows programmed_charge and programmed_codes; CI wall and CPU
       time
     - met: programmed pulses 0.168% of full scale, codes 1 then 2, at the
       search's trim 16; the tt channel run took 20.2 minutes, the whole clean-clone run at commit
       07caf8f 22.5 minutes and 2.37 CPU-hours
   * - 37
     - The datasheet left out that SIGN and MAG register every clock, VMID's source impedance and the
       transfer error's reference.
     - misleads integrators
     - stated in the datasheet and README
     - RTL host pulse; tt channel bench with VMID at 500 ohm
     - documented
