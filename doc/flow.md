# The test controller through the OpenROAD flow

The controller (rtl/test_ctrl.sv) is taken through the kit's stock OpenROAD-flow-scripts, platform
ihp-sg13g2, to a routed layout, and timed there at the slow and fast corners. Its gate netlist, made
apart by Yosys, stands in the power-down bench as the kit's standard cells in transistors.

## The flow bench

`bash flow/run.sh` is the bench `flow` of signoff/nipmatchlna.toml (rows flow_violations,
flow_setup_slack, flow_hold_slack; it runs once, with `no_corners`). It runs `make finish` of the
stock flow in `$FLOW_HOME` with flow/config.mk as the design's configuration, two threads, and the
run folder's `orfs/` as WORK_HOME: logs, results and reports all land there, nothing in the project
or in `$FLOW_HOME`. Then `python3 -m meas.post flow` (meas/flow.py) reads the flow's own reports:

- `route_violations`: the detailed router's count after its last iteration (5_2_route.log, the
  last DRT-0199 count before its DRT-0198 completion note);
- `setup_slack_ns`, `hold_slack_ns`: the least over the slow and fast corners of the worst setup
  (with recovery) and hold (with removal) slack of every path group, with the SDC's 5% derates, on
  the final step's extracted parasitics (OpenRCX). flow/corner_report.tcl, run by the flow's final
  step (POST_FINAL_REPORT_TCL), writes them one corner at a time into 6_corners.rpt, which the bench
  copies to the run folder as timing_corners.rpt;
- `f4_setup_slack_ns`, `f4_hold_slack_ns`: the same on the paths into the registers clocked on CSN's
  rising edge (the state register, which is the output register: data and reset pins, the design review's
  F4), followed in that report by those paths in full from each of opened, seen, count, match and the
  state register, min and max, at each corner; and each corner's own figure (`*_slow_ns`,
  `*_fast_ns`).

The script exits non-zero when the flow fails (the log's tail goes to stderr) or any figure can't be
read (a missing, empty, unfinished or garbled report; tests/test_meas_flow.py holds the reading to
small made-up reports in tests/cases).

Settings (flow/config.mk), each for a trap of the kit met before on this machine: CORNERS = slow
fast with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, so the flow repairs both,
and a hold margin of 50 ps; the Liberty fanout limit of 8 binds the tree too, so CTS_CLUSTER_SIZE 8
and CTS_BUF_DISTANCE 100; routing tracks on the cells' grid, 0.48 um in x and 0.42 um in y on
Metal1 to Metal5 (flow/make_tracks.tcl), with a global-routing layer adjustment of 0.3
(flow/fastroute.tcl); fillers without decap cells, placed before detailed routing as well
(flow/fill_before_route.tcl). Core at 10% utilisation (Design failures, item 47) inside the
platform's power ring; synthesis through read_slang.

## Constraints (flow/test_ctrl.sdc) and why

| constraint | value | why |
|---|---|---|
| SCLK | 100 ns, rising at 0 | SCLK at most 10 MHz |
| CSN, as a clock | period 1600 ns (16 SCLK periods), rises at 1520, falls at 1580 | a frame at its tightest: CSN falls 20 ns before the first SCLK rising edge and rises 20 ns after the 16th |
| derates | 0.95 early, 1.05 late | the row's 5% derate, at both corners |
| SDI | input delay 50 ns max, 0 min, on SCLK | set up 50 ns before SCLK's rising edge by the host; its hold after the edge taken as zero |
| RSTN, PD | input delay 0 min, 40 ns max, on CSN's rising edge | released while CSN is high and at least 20 ns before CSN falls; timed as recovery and removal against the clocks that they release |
| outputs | 30 fF, output delay 0 on CSN's falling edge | the test mux's selects settle before the next frame can start |
| inputs' drive | sg13g2_buf_2 | the die's digital pad receivers |

With CSN a clock, the frame's three timings are the timer's own paths: opened (CSN falling) into the
receiver within CSN's 20 ns lead; seen, count and match (SCLK) into the state register within CSN's 20 ns
lag; opened into the state register within the 1540 ns that CSN is low. A reset released right at
CSN's rising edge is the state register's removal check; one released 40 ns after it meets opened's
recovery on CSN's falling edge 20 ns later, and SCLK's flops 20 ns after that. On the die the
controller's reset input is RSTI from the power-on reset, a few gates behind RSTN and PD, which
only adds to removal and takes a fraction of a ns from the 20 ns of recovery. Port delays count from
the clock at the pins, where the host's timing holds. The hold of opened into the state register is
the time CSN stays high between frames (60 ns in this model; with its 0.3 ns of path the check
holds for any high time).

## Figures

Run: `signoff sim signoff/nipmatchlna.toml flow` on 2026-12-24, 05:32:41 to 05:33:31 UTC (the flow's
own steps, 50 s wall with two threads). Routed layout, timing on the extracted parasitics (OpenRCX),
the kit's slow and fast Liberty.

| figure | slow | fast | printed (worst) | row |
|---|---|---|---|---|
| route violations | | | 0 | at most 0: met |
| setup slack, ns | 18.45 | 19.39 | 18.45 | at least 0: met |
| hold slack, ns | 0.434 | 0.176 | 0.176 | at least 0: met |

The worst setup path runs from SCLK's 16th edge through count to the state register at CSN's rise
(the 20 ns lag); the worst holds are the state register into itself at CSN's rise, and the reset's
removal there. 66 cells: 11 registers, 7 clock buffers and 2 clock inverters, 9 buffers of timing
repair; 1092 um^2 in a core of 9027 um^2 (10% utilisation: the core's width is set by the power
grid's straps, Design failures, item 47).

F4, the paths into the state register, which is the output register (worst over their endpoints,
ns; from timing_corners.rpt of the same run):

| from | setup, slow | setup, fast | hold, slow | hold, fast |
|---|---|---|---|---|
| opened (CSN falling) | 1538.56 | 1539.43 | 60.77 | 60.31 |
| seen (SCLK) | 18.50 | 19.41 | 80.79 | 80.32 |
| count (SCLK) | 18.45 | 19.39 | 80.64 | 80.26 |
| match (SCLK) | 18.91 | 19.57 | 80.49 | 80.20 |
| the state register itself (CSN rising) | 1599.23 | 1599.69 | 0.43 | 0.18 |

The reset pins' recovery and removal at the state register are in the same report's f4 sections
(worst hold there 0.434 ns slow, 0.176 ns fast).

Not run here: DRC and LVS of the flow's GDS (the flow's `make lvs` fails as installed), and a
sign-off of the layout as a block of its own; the GDS is not committed.

## The gate netlist in the power-down bench

`make gates` runs flow/gates.tcl in Yosys: read_slang, `synth -top test_ctrl`, dfflibmap and abc
against the kit's typical Liberty, tie cells for constants, then `write_spice` with the cells' pins
declared in the order of the kit's SPICE subcircuits and each cell's VDD and VSS wired to two ports
of the controller. The result, build/gates/test_ctrl.spice (46 cells, 11 of them registers; not
committed), is the subcircuit `test_ctrl sclk sdi csn rstn pd sel_mon sel_det det_en det_zero VDD
VSS`. `make signoff` builds it before the sign-off; tests/test_gates.py builds it and checks that it
calls only cells of the kit's SPICE, with their pin count. This netlist is synthesis alone: the
routed one has 66 cells, with its clock tree and repair buffers.

benches/pdown.cir holds it on VDDD in both copies of the die: its reset input on RSTI from the
power-on reset, PD on PD, CSN held high and SCLK and SDI low by the host through 1 kohm, its outputs
on SELM, SELD, DETEN and DETZ in place of the former 1 kohm drivers; on die B it has its own ammeter
(share_ctrl_na, included in blocks_ua).

Run: `signoff sim signoff/nipmatchlna.toml pdown --corner fast_hot` on 2026-12-24, 05:30:48 to
05:30:59 UTC; the drawn blocks as their extractions, testmux, por and the controller's cells as
schematics. supply_ua = 0.678 uA (row pd_current, at most 2 uA: met), of which the controller
339 nA; blocks_ua = dieb_ua = 0.678 uA; the controller's outputs at 5 uV; no "Transient op" in the
log. The controller's share is 1.7 times the architecture's 200 nA (Design failures, item 46: the
first cut's 30 registers leaked 823 nA; the bit-serial key comparison and the state held in the
output register leave 11). Run again at 06:05 UTC, after the power-on reset gained its brown-out
detector (Design failures, item 32): supply_ua = 0.687 uA, the reset's share 31 nA, the
controller's 339 nA.
