## Logic implementation

ctrl (rtl/stimcal_ctrl.sv) is synthesised and laid out on sg13g2_stdcell by the stock ORFS flow of
the ihp-sg13g2 platform. scripts/flow.py runs it with flow/config.mk and flow/constraint.sdc and
keeps the whole run (the flow's work tree, logs, results and reports) in its run folder: the
folder that signoff gives the bench, or build/flow for `make flow`. Yosys reads the RTL through
its slang front end.

- Floorplan: a 100 by 100 um core 20 um inside a 140 by 140 um die, as the platform's power ring
  needs, with the routing tracks on the cells' grid (0.48 um across, 0.42 um up, Metal1 to Metal5)
  and a global-routing layer adjustment of 0.3.
- Corners: the flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
  together, with a hold margin of 0.1 ns. The clock tree keeps to Liberty's fanout limit of 8
  (clusters of 8 at most, buffers every 100 um).
- Constraints: CLK at 1 MHz (1000 ns). The host inputs arrive 0 to 200 ns after the rising edge,
  cmp 0 to 600 ns because it moves only after the strobe on the falling edge, and every output is
  budgeted 0 to 200 ns into 10 fF. Inputs are driven by sg13g2_buf_4. RST_N is asynchronous: it
  clears only the reset synchroniser, so it has a 20 ns bound and no hold check.
- Derate: set_timing_derate -early 0.95 -late 1.05 is in the SDC, so the flow repairs with it, and
  is set again in the bench's own timing sessions.

The netlist after synthesis holds 278 cells (4,699 um2), 49 of them sg13g2_dfrbpq_1 registers.
After routing the logic holds 49 registers, 196 multi-input gates, 21 inverters, 9 clock buffers,
8 clock inverters and 88 buffers from the repair steps (the logs list port buffers on 17 inputs
and 25 outputs, 22 buffers for the fanout limit and 29 hold buffers), 5,637 um2 in all, which the
flow reports as 60% of the core. Fill cells without decaps complete the rows.

The bench times the routed design (6_final.odb with the flow's OpenRCX parasitics) in one OpenROAD
session per Liberty corner, with the clock propagated and the derate set. Both timing corners use
the same extracted parasitics, from the platform's single set of extraction rules. Route DRC
violations are read from the route log's last count and checked against the markers in its DRC
report. Antenna violations are the nets that the route stage's last check_antennas reports.

### Results

From `signoff sim signoff/stimcal.toml flow --corner tt` in a clean clone at commit 7051b39, with
an empty HOME. The figures come from the routed layout with extracted parasitics.

| Figure | slow | fast | Bench figure | Row |
|---|---|---|---|---|
| worst setup slack (ns) | 19.6425 | 19.8539 | setup_slack_ns = 19.6425 | flow_setup_slack, at least 0, met |
| worst hold slack (ns) | 0.3699 | 0.1239 | hold_slack_ns = 0.1239 | flow_hold_slack, at least 0, met |
| route DRC and antenna violations | | | violations = 0 (0 and 0) | flow_violations, at most 0, met |

The worst setup slack at both corners is that of the 20 ns bound on RST_N. The worst clocked setup
path is cmp_clk, launched on the falling edge, into its output budget, with 298.97 ns (slow) and
299.45 ns (fast). The worst hold path is EN into the register `armed`.

The bench's power report at the typical Liberty (1.2 V, 25 C) gives 4.975 uW, that is a DVDD
current of 4.146 uA at 1.2 V, with CLK at 1 MHz and OpenSTA's default switching activity on the
inputs. The registers take 63% of it and the clock tree 16%. The same report at the slow and fast
corners gives 4.208 and 6.233 uW.

| Supply | Block | Current | Conditions | Source |
|---|---|---|---|---|
| DVDD | ctrl logic | 4.146 uA | 1.2 V, typical Liberty, 1 MHz | routed layout, flow bench (`dvdd_current_ua`) |

The bench took 2 min 20 s of wall time and 166.8 s of CPU (146.4 s user, 20.4 s system, from
`/usr/bin/time -v`) with NUM_CORES = 2. `make flow` runs the same script into build/flow.
