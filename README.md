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

Every figure below is from the transistor schematic with estimated wire loads; nothing is drawn or
extracted yet, so the rows that the specification judges on the extracted core are still open in
signoff/pending. The run named is the CI run of `make test` (`signoff run` on signoff/stimcal.toml)
unless another is named. Mismatch figures are over the 30 fixed-seed samples of that run.

RESULTS_TABLE

The whole list of open rows and parts is signoff/pending, which `make test` prints at its end.

## Blocks

| File | Block |
|---|---|
| spice/bias.spice | IBIAS PMOS reference of 63.5 DAC units, current copies, start-up branch |
| spice/dac.spice | two 6-bit binary-weighted banks of cascoded unit cells, steered to X or VMID (typed out by scripts/gen_dac.py) |
| spice/cccs.spice | translinear input cell, high-swing cascode mirrors 25 : 100 and 25 : 96, trim and rounding legs, loop amplifier |
| spice/steer.spice | transmission gates S_E, S_R, S_I, S_D and the break-before-make interlock |
| spice/integrator.spice | 150 pF cap_cmim with its reset gate to VMID |
| spice/comparator.spice | StrongARM latch, SR latch and DVDD output stage |
| spice/level_up.spice | DVDD to AVDD level shifter |
| spice/stimcal.spice | top level with estimated wire loads and a kit sg13g2_buf_1 on every ctrl output |
| rtl/stimcal_ctrl.sv | calibration and stimulation control |
| rtl/stimcal_ctrl_cosim.sv | one-vector wrapper for d_cosim |

## Pins

| Pin | Level | Function |
|---|---|---|
| AVDD, DVDD, VSS | 3.3 V, 1.2 V, 0 V | supplies |
| IBIAS | current | 25 uA drawn out of the pin by the bench |
| VMID | AVDD/2 | electrode return, integrator reset level, comparator and loop reference |
| ELEC | 0.4 V to AVDD − 0.4 V | electrode drive |
| CLK | DVDD | 1 MHz clock |
| RST_N | DVDD | asynchronous reset; calibration starts on its synchronised release |
| RECAL | DVDD | a high level sampled on CLK restarts calibration |
| BYPASS, TRIM_IN[4:0] | DVDD | high at release or RECAL: TRIM_IN is loaded and READY rises without a search |
| EN | DVDD | brackets a pulse; while low, ELEC is shorted to VMID through S_D |
| SIGN, MAG[5:0] | DVDD | registered code, SIGN = 1 sources into ELEC, MAG 63 is full scale |
| READY, TRIM[4:0] | DVDD | trim code set, trim code in use |

When EN falls, ctrl forces the code to 0, keeps S_E closed for the 4-clock tail of the phase, opens
S_E and only then closes S_D. A code is taken one clock after EN is seen high.

## Building and testing

The project needs these tools on PATH: ngspice (45, with the IHP OSDI models of the PDK under
$PDK_ROOT), Icarus Verilog, Python 3 with NumPy and pytest, and `signoff`, the sign-off command of
this machine. `signoff` runs every bench at the corners and mismatch samples of the configuration
and holds each figure to its row. Its last line is the verdict, and only SIGNOFF PASS is signed
off. While rows stand in signoff/pending, the verdict is SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make test` | builds the RTL, runs the project's own tests, runs `signoff run` whole on every configuration in signoff/, prints signoff/pending |
| `make channel` | runs the channel bench at tt and prints its figures |
| `make unit` | the project's own tests of its measurement code |

The test command is `make test`, and `.ci/run` installs what it needs and runs it.
