# The test controller through the OpenROAD flow

The controller (rtl/test_ctrl.sv) is taken through the kit's stock OpenROAD-flow-scripts, platform
ihp-sg13g2, to a routed layout, timed there at the slow and fast corners and checked by the
platform's DRC deck. Its routed netlist stands in the power-down bench as the kit's standard cells in
transistors, behind the controller's supply switch (ip/ctrlpwr.cir).

## The flow bench

`bash flow/run.sh` is the bench `flow` of signoff/nipmatchlna.toml (rows flow_violations,
flow_setup_slack, flow_hold_slack, flow_drc; it runs once, with `no_corners`). It runs flow/orfs.sh:
`make finish` of the stock flow in `$FLOW_HOME` with flow/config.mk as the design's configuration, two
threads, and the run folder's `orfs/` as WORK_HOME (logs, results and reports all land there, nothing
in the project or in `$FLOW_HOME`), then flow/fill_activ.py, which draws Activ filler into the routed
GDS (below). `make gates` runs the same script. The bench then runs the platform's DRC deck
(platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc) on that GDS with the command line of the flow's `make
drc`, into the flow's report database 6_drc.lyrdb (copied to the run folder as drc.lyrdb); `make drc`
itself is not used, because it first draws the GDS again from the DEF, without the Activ filler.
Then `python3 -m meas.post flow` (meas/flow.py) reads the flow's own reports:

- `route_violations`: the detailed router's count after its last iteration (5_2_route.log, the
  last DRT-0199 count before its DRT-0198 completion note);
- `drc_violations`: the DRC's markers summed over the report database's items (each counted by its
  multiplicity), with each rule's count on stderr; a report that is not whole XML, lacks its
  categories or items, or names an undeclared rule fails, and an empty items section reads 0;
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
(flow/fastroute.tcl); fillers placed before detailed routing as well (flow/fill_before_route.tcl).
Core at 10% utilisation (Design failures, item 47) inside the platform's power ring; synthesis
through read_slang.

Densities, for the platform's DRC deck (the kit's global densities: Activ 35 to 55%, GatPoly at
least 15%, Metal1 to Metal5 35 to 60%, the top metals 25 to 70%). The first run of the deck on the
routed GDS found 15 violations, all of them densities: Activ 12.7%, GatPoly 11.8%, Metal1 10.0%,
Metal2 to Metal5 0.5 to 1.5%, the top metals 19% (the core is 10% cells and fillers, and the margin
around it, which carries only the power ring on the top metals, is 48% of the block). Mended in the
configuration: decap cells among the fillers (sg13g2_decap_8 and _4 first: their leakage is gated
off under PD with the controller's rail; GatPoly to 19%); the flow's metal fill (USE_FILL) with the
project's rules (flow/fill.json: the platform's top-metal fill, Metal1 filled densely with 5 um down
to 1 um shapes 0.6 um apart and 0.42 um from other metal, Metal2 to Metal5 with 4 um squares 1.8 um
apart) over the whole die (flow/fill_die.tcl, before the flow's own fill of the core). Activ is no
layer of the flow's LEF, so its fill cannot place Activ: flow/fill_activ.py draws Activ:filler
squares in the kit's filler pattern (3.4 um on a 5 um pitch) wherever they keep the kit's filler
spacings, into the margin, taking Activ from 22.0% to 37.1%. The deck then reports 0. Not met: the
kit's full DRC (its run_drc.py, run once by hand on the filled GDS) flags the fill shapes
themselves: MnFil.a2 and MnFil.b on Metal2 to Metal5 (the die's fill and the core's fill of the two
passes meet), TM1Fil.a1 and TM2Fil.a1 (the platform's own top-metal fill); the platform's deck does
not hold those rules.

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

On the die PD's release reaches the controller as a power-up of its rail (ip/ctrlpwr.cir): the reset
is held 223 ns (fast_hot) to 675 ns (slow_cold) after PD falls (the pd_release bench below), so the
20 ns of recovery above holds for RSTN alone, and the host waits 1 us from PD falling to its first
frame (the modes bench's last case sends one at exactly 1 us).

## Figures

Run: `signoff sim signoff/nipmatchlna.toml flow` on 2026-12-24, about 09:33 UTC (the flow's own
steps, about a minute with two threads). Routed layout, timing on the extracted parasitics (OpenRCX),
the kit's slow and fast Liberty. The fill and the decap fillers left the routed netlist and every
slack as they were before them (the same 6_final.v, compared).

| figure | slow | fast | printed (worst) | row |
|---|---|---|---|---|
| route violations | | | 0 | at most 0: met |
| DRC violations (platform's deck) | | | 0 | at most 0: met |
| setup slack, ns | 18.45 | 19.39 | 18.45 | at least 0: met |
| hold slack, ns | 0.434 | 0.176 | 0.176 | at least 0: met |

The worst setup path runs from SCLK's 16th edge through count to the state register at CSN's rise
(the 20 ns lag). The worst hold, at both corners, is the state register feeding itself at CSN's rise:
from sel_det (clocked by CSN through clkbuf_0_csn and clkbuf_1_1__f_csn) through the NOR3 _57_ into
sel_mon's D, 0.176 ns at the fast corner (arrival 1520.27 ns against 1520.10 required, after 0.01 ns
of reconvergence pessimism and 0.02 ns of the register's hold time) and 0.434 ns at the slow one. The
reset's removal (path group asynchronous) is the next, 0.276 ns fast and 0.749 ns slow. 66 cells:
11 registers, the clock trees (six sg13g2_buf_4 and two load cells), port and repair buffers, and a
hold-fix delay (sg13g2_dlygate4sd3_1, on SDI); 1092 um^2 in a core of 9027 um^2 (10% utilisation: the core's width is set by the
power grid's straps, Design failures, item 47).

F4, the paths into the state register, which is the output register (worst over their endpoints,
ns; from timing_corners.rpt of the first run, 2026-12-24 05:32 UTC; the run above printed the same
worst figures):

| from | setup, slow | setup, fast | hold, slow | hold, fast |
|---|---|---|---|---|
| opened (CSN falling) | 1538.56 | 1539.43 | 60.77 | 60.31 |
| seen (SCLK) | 18.50 | 19.41 | 80.79 | 80.32 |
| count (SCLK) | 18.45 | 19.39 | 80.64 | 80.26 |
| match (SCLK) | 18.91 | 19.57 | 80.49 | 80.20 |
| the state register itself (CSN rising) | 1599.23 | 1599.69 | 0.43 | 0.18 |

The reset pins' recovery and removal at the state register are in the same report's f4 sections
(worst removal there 0.749 ns slow, 0.276 ns fast).

Not run here: LVS of the flow's GDS (the flow's `make lvs` fails as installed), and a sign-off of the
layout as a block of its own; the GDS is not committed.

## The routed netlist in the power-down bench

`make gates` runs flow/orfs.sh into build/gates/orfs (the flow bench's settings and script; about a
minute, deterministic: the same 6_final.v as the bench's run) and then flow/gates.tcl in Yosys on the
routed netlist results/.../6_final.v, as it is (no synthesis): the kit's cells as black boxes with
the pin order of the kit's SPICE and the pin directions of its typical Liberty, fillers
(sg13g2_fill_*) left out (the platform places no tap cells), every other cell kept (the clock tree's
two load cells drive nothing and leak all the same), `check -assert` (an undriven net or a cell the
kit lacks is refused), each cell's VDD and VSS wired to two ports of the controller, and the ports
in the decks' order: the subcircuit `test_ctrl sclk sdi csn rstn pd sel_mon sel_det det_en det_zero
VDD VSS`, 66 cells (build/gates/test_ctrl.spice, not committed). `.ci/run` and `make signoff` build it
before the sign-off. tests/test_gates.py converts a small made-up routed netlist
(tests/cases/routed_small.v) to its known subcircuit, and refuses one with an unknown cell or an
undriven net.

benches/pdown.cir holds it in both copies of the die on VDDC, the rail behind its supply switch
(ip/ctrlpwr.cir: a thick-oxide header from VDDD, off under PD; the rail clamped to VSS under PD; its
reset input on RSTC, RSTI from the power-on reset held until the rail is up), PD on PD, CSN held high
and SCLK and SDI low by the host through 1 kohm at VDDD level into the unpowered cells (gates only:
no path to the dead rail), its outputs on SELM, SELD, DETEN and DETZ (at 0 V with the rail; the test
mux is off under PD whatever they say). On die B the switch, and the controller behind it, have their
own ammeter from VDDD (share_ctrl_na, included in blocks_ua).

Runs, `signoff sim signoff/nipmatchlna.toml pdown --corner C`, 2026-12-24 (the drawn blocks as their
extractions, testmux, por, ctrlpwr and the controller's cells as schematics):

| | fast_hot | tt |
|---|---|---|
| the routed netlist on VDDD, no switch (07:36 UTC) | controller 543 nA, supply_ua 0.891 | |
| behind the switch (08:25 UTC) | controller 0.19 nA, supply_ua 0.348 | controller 0.0009 nA, supply_ua 0.0056 |
| behind the switch, the decap fillers on its rail (the whole run below, commit 15c630c) | controller 0.19 nA, supply_ua 0.365 | |

With the switch at fast_hot: the rail at 0.3 uV, the outputs at most 1.1 mV, the host's drivers
3.9 nA (3.2 nA before: gate leakage of the unpowered cells' inputs), blocks_ua = dieb_ua = supply_ua.
The controller's share was 339 nA with the Yosys-only netlist (46 cells) before (Design failures,
item 46); the architecture's budget is 200 nA.

## The rail's load in the whole-circuit decks

The decap fillers are physical-only cells: they stand in the flow's DEF
(build/gates/orfs/results/ihp-sg13g2/test_ctrl/base/6_final.def), not in its routed netlist. `make
gates` runs flow/rail_load.py on that DEF, which writes build/gates/ctrl_rail_load.spice with three
subcircuits on (VDD, VSS): ctrl_fillers, the 602
sg13g2_decap_8 and 15 sg13g2_decap_4 as the kit's SPICE of each type with its count as m (21.6 pF at
tt and 1.2 V); ctrl_cells, the 66 logic cells the same way, inputs at VSS and outputs open, for the
decks whose controller is its RTL; and ctrl_rail_load, both. The modes, powerup, top, startup and
pd_release decks put ctrl_rail_load on VDDC; pdown and the model's power-down deck put ctrl_fillers
beside the routed netlist. The generator refuses a DEF that it cannot read, whose component count is
off, that holds a cell the kit lacks, or that holds no decap; tests/test_rail_load.py checks a small
made-up DEF (tests/cases/rail_small.def) for its counts and its capacitance in ngspice.

The pd_release bench (benches/pd_release.cir: the power-on reset and the supply switch on the host's
VDDD, PD falling at 2 us) reads the rail and the reset, in ns after PD falls, with 8 mismatch samples
at each corner. From one whole run of `.ci/run` on a clean clone of main at commit 15c630c with an
empty HOME (2026-12-24, started 23:53:59 UTC; por and ctrlpwr schematics, the rail's load from the
run's own flow), the least and greatest of the 8 samples:

| | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| VDDC at 0.55 V | 28.4 to 29.5 | 57.1 to 59.5 | 52.1 to 54.0 | 19.3 to 19.9 |
| VDDC at 90% | 88.5 to 91.5 | 160.9 to 167.5 | 138.4 to 143.4 | 64.0 to 66.1 |
| RSTC released | 381.3 to 405.4 | 635.2 to 675.5 | 487.4 to 518.5 | 222.7 to 236.1 |
| peak current from VDDD, mA | 0.176 to 0.179 | 0.092 to 0.095 | 0.108 to 0.111 | 0.256 to 0.259 |

The own row pd_release_reset holds RSTC's release within 980 ns. The host's least wait, 1 us, leaves
325 ns at slow_cold.
