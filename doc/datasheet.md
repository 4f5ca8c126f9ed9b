# stimcal datasheet

stimcal is one biphasic constant-current stimulator channel for wearable nerve and muscle
stimulators on IHP SG13G2. It drives up to ±100 uA into an electrode of 10 kohm in series with
100 nF, in phases of up to 100 us, and balances the charge of its two phases by a calibration at
power-up. A 6-bit sign-magnitude current DAC (±25 uA) drives a MOS translinear class-AB
current-controlled current source with a current gain of 4. The sourcing half of the output mirror
is built 4% weak and is trimmed up by five binary legs of 0.25% of full scale a step. A SAR search
decides each trim bit from eight full-scale biphasic pairs integrated on 150 pF and compared with
VMID by a StrongARM comparator, and a half-step rounding leg is added once the search is done. The
analog blocks are sg13_hv devices on AVDD; the control logic is sg13g2_stdcell on DVDD and reaches
the switches through level shifters.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | | 1.2 | | V |
| Temperature | -20 | 27 | 85 | C |
| IBIAS, drawn out of the pin | | 25 | | uA |
| VMID, electrode return | | AVDD/2 | | V |
| VMID source resistance | | | 5 | ohm |
| CLK | | 1 | | MHz |
| Electrode | | 10 kohm + 100 nF | | |
| Phase length | | | 100 | us |

The process corners are tt at 3.3 V and 27 C, slow_cold (ss) at 3.0 V and -20 C, and fast_hot (ff)
at 3.6 V and 85 C.

VMID must come from a low-impedance source. The benches drive it through 5 ohm with 100 pF. The
integrator is reset to VMID while the output's full-scale sink current flows into VMID through S_R,
so the source resistance offsets every comparison of the search by that current times the
resistance, and a divider of two 1 kohm resistors fails the charge-balance limit. With VMID behind
500 ohm, the channel bench at tt settled at trim 20 with a charge mismatch of 1.25% of full scale
(extracted core, DAC and comparator, schematic blocks, run outside CI at commit df0f7a4 with only the
bench's VMID resistance changed from 5 to 500 ohm).

## Pins

| Pin | Level | Function |
|---|---|---|
| AVDD, DVDD, VSS | 3.3 V, 1.2 V, 0 V | supplies |
| IBIAS | current | 25 uA drawn out of the pin by the host |
| VMID | AVDD/2 | electrode return, integrator reset level, comparator and loop reference, from a low-impedance source (see Operating conditions) |
| ELEC | 0.4 V to AVDD − 0.4 V | electrode drive |
| CLK | DVDD | 1 MHz clock |
| RST_N | DVDD | asynchronous reset; calibration starts on its synchronised release |
| RECAL | DVDD | a high level sampled on CLK drops READY and restarts calibration once released |
| BYPASS, TRIM_IN[4:0] | DVDD | high at release or RECAL: TRIM_IN is loaded and READY rises without a search |
| EN | DVDD | brackets a pulse, which only an EN rise seen while READY is high arms; while low, ELEC is shorted to VMID through S_D |
| SIGN, MAG[5:0] | DVDD | code, SIGN = 1 sources into ELEC, MAG 63 is full scale, registered on every rising edge of CLK while a pulse runs (see Operation); ignored while PROG is high |
| READY, TRIM[4:0] | DVDD | trim code set, trim code in use |
| PROG | DVDD | 0 host mode, 1 program mode |
| CSN, SCK, SDI | DVDD | serial write port of the program registers |
| ERR | DVDD | high after a COMMIT whose program was refused, until a COMMIT is accepted |

## Operation

After RST_N is released the logic runs its search for 249 clocks and raises READY. Each of the five
trial bits takes 49 clocks: 16 settle-and-integrate phases of three clocks, alternating the order of
sourcing and sinking from pair to pair, and one clock for the compare. A bit is kept while the
sourcing half is still weaker than the sinking half. With BYPASS high at release or at RECAL, the
logic loads TRIM_IN instead and raises READY at once.

A host pulse is bracketed by EN. The code on SIGN and MAG is taken one clock after EN is seen high
and S_E connects the output to ELEC. While a pulse runs, SIGN and MAG are registered on every rising
edge of CLK, so each phase lasts as long as the host holds its code. The benches raise EN, apply the
code one clock later, flip SIGN 20 clocks after that and set MAG to 0 20 clocks later. A host that
changes SIGN 20 clocks after raising EN gets a first phase one clock short. When EN falls, the code
goes to 0 one clock later, S_E stays closed for a tail of four clocks so that the output's settling
charge reaches the electrode, and S_D closes only after S_E has opened. RECAL during a pulse ends it
in the same way before the search starts. An EN that was already high when READY rose arms nothing
until it falls and rises again.

In program mode the channel runs a stimulation program of its own, described below.

While DVDD is missing, a DVDD-good detector on AVDD holds every level shifter at its safe level:
S_R, S_D and the integrator reset closed, S_E, S_I, the DAC lines, the trim lines and the rounding
leg open.

## Program mode

With PROG high the host writes a program over the serial port and starts and stops it with EN.
SIGN and MAG are ignored. Every pulse is balanced by construction: two phases at the same code and
width, each followed by the four-clock tail.

### Serial port

CSN, SCK and SDI are sampled on CLK through two-flop synchronisers, so the port runs in the clock's
own domain. CSN low frames one word of 24 bits, taken MSB first on SCK rising. A frame with fewer or
more than 24 SCK rises is dropped whole when CSN rises.

| Word bits | Field |
|---|---|
| 23:19 | register address |
| 18:16 | reserved, written as 0 |
| 15:0 | data; bits above the register's width are ignored |

| Timing, in CLK periods | Min |
|---|---|
| SCK high, SCK low | 2 |
| SCK period (250 kHz at a 1 MHz clock) | 4 |
| SDI stable before and after SCK rising | 2 |
| CSN falling to the first SCK rising | 2 |
| last SCK rising to CSN rising | 2 |
| CSN high between words | 2 |

### Registers

| Address | Register | Bits | Range | Reset | Meaning |
|---|---|---|---|---|---|
| 0 | AMPLITUDE | 6 | 1 to 63 | 0 | code of the plateau |
| 1 | PHASE | 7 | 1 to 100 | 0 | width of each phase in clocks |
| 2 | GAP | 6 | 0 to 63 | 0 | clocks on S_R between the first tail and the second phase |
| 3 | PERIOD | 16 | 2 PHASE + GAP + 12 to 65535 | 0 | pulse period in clocks |
| 4 | POLARITY | 1 | | 0 | 0 cathodic (sinking) phase first, 1 anodic first |
| 5 | RAMP | 8 | 0 to 255 | 0 | pulses at each code of the rising and falling ramps, 0 for none |
| 6 | ON | 16 | 0 to 65535 | 0 | pulses of a burst at the plateau |
| 7 | OFF | 16 | 0 to 65535 | 0 | silent periods between bursts, 0 for a plateau without end |
| 8 | COMMIT | 0 | | | a write hands the staged set to the engine |

Writes go to a staged set. A write to COMMIT checks the staged set at once. It is refused, ERR rises
and nothing else changes when PHASE is 0 or above 100, AMPLITUDE is 0, or PERIOD is shorter than
2 PHASE + GAP + 12. Otherwise ERR falls and the set is copied to a committed set, which the engine
takes at the next pulse boundary, or at once while no program runs. Words written after a COMMIT
stay staged until the next one, so a change of several registers never reaches the electrode half
applied. Reset clears every register, so a program must be written and committed after each reset.

### Pulses and bursts

A period of PERIOD clocks starts at a rising edge of CLK. With P = PHASE and G = GAP, counted in
clocks from the period's start:

| Clock | S_D | S_E | Code |
|---|---|---|---|
| 0 | closed | open | 0 |
| 1 | open | open | 0 |
| 2 to P + 1 | open | closed | first phase |
| P + 2 to P + 5 | open | closed | 0, tail |
| P + 6 to P + G + 5 | open | open (S_R closed) | 0, gap |
| P + G + 6 to 2P + G + 5 | open | closed | second phase, other sign |
| 2P + G + 6 to 2P + G + 9 | open | closed | 0, tail |
| 2P + G + 10 | open | open | 0 |
| 2P + G + 11 to PERIOD − 1 | closed | open | 0 |

Through the gap OUT runs into VMID through S_R, as between host phases, so the output's code-0
current does not reach the electrode. At the shortest PERIOD, S_D shorts ELEC to VMID for 2 clocks
between pulses.

The codes follow a burst. With RAMP above 0 and AMPLITUDE above 1, the first RAMP pulses run at code
1, the next RAMP at code 2, and so on up to AMPLITUDE − 1. ON pulses at AMPLITUDE follow, then the
ramp down from AMPLITUDE − 1 to 1, then OFF silent periods with S_D closed, and the burst starts
again. RAMP 0 leaves out both ramps. OFF 0 runs the plateau without end.

### EN, PROG, RECAL and COMMIT

| Event | Effect |
|---|---|
| EN rises with PROG and READY high | the program starts from its first pulse at the next rising edge, once S_D has been closed for 2 clocks and a program is committed |
| EN or PROG falls | the period under way runs to its end, then the program stops with S_D closed; a later EN rise starts it again from its first pulse |
| RECAL | READY falls at once, the period under way runs to its end, the search runs, and after READY the program goes on with the pulse after the last one if EN and PROG stayed high |
| COMMIT accepted | the period under way runs to its end, and the new program starts from its first pulse in the next period; a COMMIT whose word ends on a period's last clock waits for the end of the period after it |
| COMMIT refused | ERR rises, the program under way runs on |
| RST_N low, DVDD lost | everything stops at once, S_D closed |

A pulse whose first phase has started always completes with its balancing phase and both tails.
EN already high when PROG rises, or when READY rises, starts nothing until it falls and rises again.
A host pulse in progress when PROG rises ends as for EN falling.

![Programmed ramp from the model](program_ramp.png)

## Electrical characteristics

Every figure below is from one clean-clone run of the project's CI (`make test`, `signoff run` on
signoff/stimcal.toml). The From column says what was simulated. "Extracted core, DAC and
comparator, schematic blocks" means that those drawn blocks are Magic's extraction of their layouts
and every other block is its schematic with estimated wire loads. "Model" means the real-number
model with parameters measured by its parameter sessions at the same corner and mismatch draw,
which draw the same devices as the channel deck.

<!-- characteristics: generated by scripts/datasheet_table.py, do not edit by hand -->

From the clean-clone run of .ci/run at commit 07caf8f. Least and greatest over the three corners and every draw; typical is the
median at tt.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | From |
|---|---|---|---|---|---|---|---|
| Charge mismatch, calibrated | full-scale biphasic pulse, 20 us a phase, into the electrode, trim code of the channel's own calibration | 0.1012 | 0.163 | 0.2172 | % of full scale | at most 0.5 | extracted core, DAC and comparator, schematic blocks |
| Charge mismatch, untrimmed | the same pulse in bypass at trim 0 | 4.125 | 4.205 | 4.275 | % of full scale | printed | extracted core, DAC and comparator, schematic blocks |
| Charge mismatch over mismatch draws | full-scale pulses of 20 us and 100 us phases, 30 draws a corner | 0.009844 | 0.06258 | 0.1956 | % of full scale | at most 0.5 | model |
| Charge mismatch at lower codes over draws | codes 32, 16, 8 and 1, 20 us and 100 us phases, 30 draws a corner | 0.01979 | 0.119 | 0.3816 | % of full scale | at most 0.5 | model |
| Charge mismatch, lower codes | codes 32, 16, 8 and 1, worst pulse | 0.1592 | 0.1592 | 0.1592 | % of full scale | at most 0.5 | extracted core, DAC and comparator, schematic blocks |
| Charge mismatch, programmed pulses | first two pulses of a rising ramp in program mode, codes 1 and 2, 20 us a phase, shortest PERIOD | 0.1681 | 0.1681 | 0.1681 | % of full scale | at most 0.5 | extracted core, DAC and comparator, schematic blocks |
| Programmed pulse balance, design values | worst of 1782 pulses of six programs, ramps and bursts, GAP 0 and 63, shortest PERIOD | 0.1259 | 0.1259 | 0.1259 | % of full scale | at most 0.5 | model |
| Programmed pulse balance, corners | the same programs, parameters of each corner without mismatch | 0.04022 | 0.1046 | 0.186 | % of full scale | at most 0.5 | model |
| Programmed pulse balance over draws | the same programs, 2 draws a corner | 0.1131 | 0.1967 | 0.3506 | % of full scale | at most 0.5 | model |
| Electrode voltage after a program | against VMID as S_D closes after a program's last pulse, 2 draws a corner | 2.214 | 5.974 | 9.29 | mV | at most 50 | model |
| Phase current error | code 63, either phase, against 100 uA | 0.7991 | 0.8169 | 0.8378 | % of full scale | at most 2 | extracted core, DAC and comparator, schematic blocks |
| Sinking full scale | code -63, trim 0, OUT at VMID, 30 draws a corner | 99.43 | 99.88 | 100.6 | uA | at least 98 and at most 102 | extracted core and DAC, schematic blocks |
| Sourcing full scale | code +63, searched trim with rounding leg, 30 draws a corner | 98.88 | 99.23 | 99.72 | uA | at least 98 and at most 102 | extracted core and DAC, schematic blocks |
| Searched trim code | five-trial search at OUT = VMID, 30 draws a corner | 12 | 15.5 | 19 | code | at least 1 and at most 30 | extracted core and DAC, schematic blocks |
| Trim step | mean of codes 0 to 31, in balance terms | 0.2498 | 0.251 | 0.2515 | % of full scale | at least 0.225 and at most 0.275 | extracted core and DAC, schematic blocks |
| Untrimmed source shortfall | trim 0, in balance terms | 3.948 | 4.001 | 4.048 | % of full scale | at least 3 and at most 5 | extracted core and DAC, schematic blocks |
| Trim carry step | code 15 to 16 | 0.2334 | 0.2382 | 0.2423 | % of full scale | printed | extracted core and DAC, schematic blocks |
| Static transfer error | all 127 codes, against the line through code 0 and the full-scale code of the same sign (the gain error is in the phase current error row), 30 draws a corner | 0.01469 | 0.05005 | 0.07921 | % of full scale | at most 1.5 | extracted core and DAC, schematic blocks |
| Output current change | ELEC forced through S_E from 0.5 to 2.5 V at +-63, slow_cold | 0.06608 |  | 0.06608 | % | at most 2 | extracted core, DAC and comparator, schematic blocks |
| Output current change, supply ends | ELEC forced through S_E from 0.5 to 2.5 V at +-63, slow_cold at 3.0 V and fast_hot at 3.6 V | 0.05023 |  | 0.06608 | % | printed | extracted core, DAC and comparator, schematic blocks |
| Output current change, wide swing | ELEC forced through S_E from 0.35 to 2.65 V at +-63, slow_cold at 3.0 V and fast_hot at 3.6 V | 1.671 |  | 2.542 | % | printed | extracted core, DAC and comparator, schematic blocks |
| Settling error at 1 us | code 0 to +-63 into the electrode | 0.0562 | 0.06865 | 0.1002 | % of final value | at most 2 | extracted core, DAC and comparator, schematic blocks |
| Settling error at 2 us | code 0 to +-63 into the electrode | 0.001486 | 0.001586 | 0.002273 | % of final value | at most 0.1 | extracted core, DAC and comparator, schematic blocks |
| Loop phase margin | codes -63, 0 and +63 | 70.81 | 72.58 | 74.38 | degrees | at least 45 | extracted core and DAC, schematic blocks |
| Balance shift, 100 us phases | against 20 us phases, trim 16 | 0.001189 | 0.005869 | 0.005869 | % of full scale | at most 0.2 | extracted core, DAC and comparator, schematic blocks |
| Electrode charge at idle | 50 us at code 0 with EN high | 0.0013 | 0.00591 | 0.00591 | pC | at most 1 | extracted core, DAC and comparator, schematic blocks |
| Calibration time | reset release to READY, 1 MHz clock | 249 | 249 | 249 | clock cycles | at most 260 | extracted core, DAC and comparator, schematic blocks |
| Quiescent supply current | code 0, EN high, clock running | 228.5 | 228.5 | 228.5 | uA | at most 300 | extracted core, DAC and comparator, schematic blocks |
| Bias start-up time | AVDD ramp of 1 us and of 1 ms | 0 | 2.402 | 5.009 | us | at most 20 | extracted core and DAC, schematic blocks |
| Electrode charge at power-up | AVDD first, DVDD 100 us later | 0.7302 | 0.8176 | 0.8927 | pC | at most 1 | extracted core, DAC and comparator, schematic blocks |
| Electrode charge as DVDD falls | 1 V/ms during a full-scale phase | 0.0297 | 0.05512 | 0.05512 | pC | at most 10 | extracted core, DAC and comparator, schematic blocks |
| DVDD-good release level | DVDD rising at 1 V/ms | 0.8789 | 0.9466 | 1.002 | V | at most 1.08 | schematic |
| Model trim code error | model against the transistor channel | 0 | 1 | 1 | LSB | at most 1 | model against extracted core, DAC and comparator, schematic blocks |
| Model sessions' draw against the channel's | largest difference of a chain transistor's threshold shift, 3 draws at tt | 0 | 0 | 0 | mV | at most 0.001 | extracted core, DAC and comparator, schematic blocks |
| Comparator offset over draws | threshold against VMID, magnitude, 30 draws a corner | 0.025 | 0.575 | 2.025 | mV | at most 4.5 | comparator session, extracted comparator |
| Comparator offset spread | standard deviation over 30 draws, each corner | 0.8856 | 0.8856 | 0.8956 | mV | at most 1.2 | comparator session, extracted comparator |
| Logic setup slack | routed, slow and fast corners, 5% derate | 19.63 | 19.63 | 19.63 | ns | at least 0 | routed logic |
| Logic hold slack | routed, slow and fast corners, 5% derate | 0.1011 | 0.1011 | 0.1011 | ns | at least 0 | routed logic |

<!-- characteristics: end -->

## Model

model/stimcal_model.sv is a real-number SystemVerilog model of the channel around the same control
logic. It takes the output current of each half at eleven codes and two trim codes, each trim leg and
the rounding leg in full-scale balance terms, the output conductance, the settling time constants,
the integrator and the comparator offset from block benches at the corner and mismatch draw that it
models. The values without mismatch are these:

<!-- model parameters: generated by scripts/datasheet_table.py, do not edit by hand -->

From the clean-clone run of .ci/run at commit 07caf8f, the model_mc bench at each corner without mismatch.

| Parameter | Unit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Full scale at trim 0, +63 and -63 | uA | 95.97, -99.97 | 96.01, -99.96 | 95.94, -99.99 |
| Full scale at trim 31, +63 and -63 | uA | 102.3, -98.53 | 102.3, -98.52 | 102.3, -98.54 |
| Code-0 current at trim 0 and 31 | uA | -1.805, 1.705 | -1.776, 1.71 | -1.831, 1.694 |
| Trim legs, full-scale balance | uA | 0.2648, 0.5022, 1.004, 2.006, 4.011 | 0.267, 0.4992, 0.9981, 1.996, 3.99 | 0.263, 0.5044, 1.006, 2.012, 4.021 |
| Rounding leg | uA | 0.1421 | 0.154 | 0.1391 |
| Output conductance at +63 and -63 | nS | 16.64, 41.99 | 13.46, 33.56 | 22.71, 57.51 |
| Settling time constant, +63 and -63 | us | 0.1413, 0.1087 | 0.1391, 0.09849 | 0.1511, 0.1241 |
| Integrator capacitance | pF | 150.7 | 165.7 | 135.8 |
| Charge into INT a window at code 0 | fC | -0.1009 | -0.07885 | -0.04223 |
| Comparator offset | mV | -0.175 | -0.125 | -0.175 |

<!-- model parameters: end -->

## Comparator

The comparator is a StrongARM latch with an input pair of 128 um2 a side on a weak tail, drawn as a
cross-coupled quad. Its offset over mismatch draws is in the table above (the comparator session of
each model_mc draw, on the extracted comparator in the channel's own draw). Its own configuration,
signoff/comparator.toml, gives the following figures of the extracted comparator without mismatch,
from the same run.

| Parameter | Conditions | tt | slow_cold | fast_hot | Unit | Limit |
|---|---|---|---|---|---|---|
| Systematic offset | no mismatch, threshold by ten decisions to 16 uV | -0.164 | -0.133 | -0.180 | mV | within ±0.6 |
| Decision time | 1 mV either side of the threshold, clock edge to OUT at half DVDD | 9.88 | 10.49 | 9.77 | ns | at most 500 (the half clock) |
| Input-referred noise, estimate | .noise of the input pair, weighted for the integration time | 69.5 | 60.1 | 78.2 | uV rms | printed |

The noise figure is an estimate from .noise of the input pair at its bias just after the clock edge,
weighted for the latch's integration time, and not a simulation of the clocked comparator.

## Power

| Supply | Condition | Typ | Unit | From |
|---|---|---|---|---|
| AVDD plus DVDD | code 0, EN high, clock running, tt, 3.3 V, 27 C | 228.5 | uA | extracted core, DAC and comparator, schematic blocks, logic co-simulated as RTL |
| DVDD, logic | 1 MHz clock, typical library, 1.2 V, 25 C | 39.83 | uA | routed logic, OpenSTA's default switching activity |

Both are from the run named above: the quiescent bench, and the flow bench's power report of the
routed logic. The logic's current is not part of the quiescent figure, because the RTL in the
co-simulation draws nothing from DVDD. Its 385 registers, 228 of them the three program register
sets, and their clock tree take 92% of it, since every register is clocked at 1 MHz whether it is
written or not.

## Curves

The curves are drawn by scripts/plots.py from the run folders of the same run (`make plots`).

![Transfer and its error](plot_transfer.png)

![Charge mismatch over mismatch draws](plot_charge_mismatch.png)

![Calibrated biphasic pulse](plot_pulse.png)

The programmed ramp is in the program-mode section.

![Compliance](plot_compliance.png)

![CCCS core layout](cccs_layout.png)

![DAC layout](dac_layout.png)

![Comparator layout](comparator_layout.png)

## Limits of this datasheet

- The comparator's noise is an estimate, not a simulation of the clocked comparator: ngspice has no
  periodic noise analysis, and its devices are silent in a transient. No noise figure of the output
  current is given.
- The DVDD current comes from OpenSTA's default switching activity, not from a simulation of the
  logic's activity.
- Program mode runs on transistors at tt alone, for the first two pulses of a rising ramp (codes 1
  and 2). Longer programs, the other codes and the other corners come from the model.
- The output's compliance is held to its row at slow_cold, where the headroom is least, and printed
  at fast_hot (3.6 V) and over the wider swing of 100 us phases. ELEC is forced through S_E in every
  case, so the figure includes the switch.
