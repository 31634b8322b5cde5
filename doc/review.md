# Design review: how each finding is shown fixed

The design review of the plan found thirteen faults (R1 to R13, in the design review's table); the
review of the first cut eleven more (F1 to F11), and the review of the signed-off specification
fourteen (F12 to F25). This is the project's own table: for each, the test or run that shows the fix,
and its status now. "Run" names a sign-off bench (`signoff sim
signoff/nipmatchlna.toml BENCH --corner C`; since the core is drawn, on the extracted lna, bias,
rfpad, clamp and detector and the schematic testmux and por), a look-only deck on the schematic
(`make look`: `signoff sim configs/look.toml BENCH --corner C --schematic`), or a test (`make test`).
A second review of the plan added one case (C1), kept in the second review's record and in its row here.

"The run" is one whole run of `.ci/run` on a clean clone of main at commit 6cb3204 with an empty HOME,
started 2026-12-24 18:27:54 UTC (1306 s; SIGNOFF OPEN on the models configuration with the RFIN and
RFOUT pads' ESD rows pending, SIGNOFF PASS on each drawn block). Every figure below is that run's,
with the drawn blocks extracted, unless it names a look-only run of the same commit on the schematic.

| # | Finding | Shown by | Status |
|---|---|---|---|
| R1 | LTRA refuses G with L or C; LTRA is silent in .noise; the in-circuit loss is ~0.5 dB | board/match.cir: RLC lines with G = 0, loss in R' = 2 alpha Z. Tests: `tests/test_match.py::test_matched_quarter_wave_line_loses_0_11_db_in_ngspice` (a matched quarter wave of the board loses 0.11 dB in ngspice); `tests/test_meas_noise.py` (a lossy LTRA line alone into a matched load: NF equals its loss at 290 K). Run: noise bench prints network_loss_db and network_nf_db beside nf_db | shown |
| R2 | Detector gate floats in DET_RF; a switch to VREFD passes the tone in DET_ZERO; the probe left at VMON | ip/detector.cir: gate on VREFD through rhigh (~30 kohm), ZERO shunt through 2 pF to an NMOS on VSS (~70 ohm). Runs: detector bench reads DET_ZERO with the tone off and on, prints zero_shift_pct (the run: 2.8% at fast_hot to 5.5% at slow_hot, limit 10%); modes bench reads DET_ZERO after BIAS after the probe settles | shown at every corner |
| R3 | state[1:0] cannot drive two transmission gates | rtl/test_ctrl.sv: registered one-hot selects, all 0 in NORMAL and after reset. Runs: modes bench, each state's TEST reading in its window (the run: mode_errors = 0 at every corner); `tests/test_rtl.py` (Icarus) | shown |
| R4 | VCAS from a divider pushes M1 or M2 into triode | ip/bias.cir: VCAS from a replica of M2 on a self-cascode device at M1's Vdsat; ip/lna.cir R_B lifts the drain DC. Look-only deck devices_op prints m1_vds_margin_v and m2_vds_margin_v (schematic; the row decks read no device since the core is drawn, F7) | shown on the schematic at the four corners (devices_op, commit 6cb3204, 19:03 UTC: M1 at least 62.5 mV at slow_hot, M2 at least 90.5 mV at fast_hot); under mismatch see F15 |
| R5 | A reset released on SCLK eats the next frame's first edges | rtl/test_ctrl.sv: asynchronous assert and release. Runs: `tests/rtl/tb_test_ctrl.sv` (a reset, then one frame, obeyed); modes bench window first_frame_after_reset; logic bench (reset test in Icarus: no unknown output after RSTN or PD reset, from unknown flops) | shown |
| R6 | Power-down current left out the reference and the controller | benches/pdown.cir: supply_ua = I(VDD) + I(VDDD) + the host reference (fed from its own source), each block's share printed by a second die on per-block supplies (their sum equals the total); the log is free of "Transient op". The controller is its routed netlist in the kit's standard cells behind its supply switch (`make gates`, before the sign-off run; F11, F19), with its own ammeter (share_ctrl_na). Run: pdown at fast_hot, 0.365 uA, the controller's share 0.19 nA | shown; the controller's share within the architecture's 200 nA budget since F19 |
| R7 | Controller flops wake in a test state; PD kept the state | PD resets the controller (RTL); PD's on-die pull-up in ip/por.cir; the mux is off under PD (ip/testmux.cir). Runs: modes bench (power-ups with RSTN high and no frame, PD during BIAS: windows powerup_from_*, pd_during_bias; the run, every corner) | shown; see C1 for the power-on reset itself |
| R8 | An RC clamp fires on a 1 us ramp; an ideal supply hides the sag; settle counted from the ramp's start | benches/startup.cir: 1 us and 10 us ramps behind 0.5 ohm and board decoupling, settle counted from VDD at 98% and from PD release, on the die's supply current at its VDD pin, with its inrush peak and the clamp gate's peak; the clamp's own peak current and charge in the look-only deck startup_devices (commit 6cb3204, 19:06 UTC, schematic, tt: 0.18 mA and 0.014 nC on the 1 us ramp with the 3200 um clamp) | shown |
| R9 | Stability judged only at the locked corners | the stability row's `at` grid: -20 and 85 C, 1.08 and 1.32 V on every corner (16 runs of the sparam bench), on the extracted core | shown; the thin margin's cause is F3 |
| R10 | A lopsided S11 box, sized at tt only | design/match.py sizes for the centre of the corners' spread of Y_L and prints each corner's Y_L with its worst in-band S11 (-16.09 to -18.58 dB, remade in the run); sparam bench at every corner. Test: `tests/test_match.py` (exact match at f0, band S11, bad admittance stops it) | shown |
| R11 | Input capacitance over the network's Q | sparam bench prints g_l_ms and c_l_ff, Y_L at the pad (extracted); the look-only deck devices_op prints M1's cgg, cgd and gate with Miller (schematic). After F2's scaling the gate with Miller is 354 to 386 fF (devices_op, commit 6cb3204, 19:03 UTC), over the architecture's 330 fF share; with F12's larger pad the die presents 509 fF at tt. The network, re-sized on the extracted admittance (2.05 mS and 509 fF at tt, B/G = 3.81 against the network's 3.86), keeps the worst in-band S11 at -16.09 dB (match.py and the sparam bench) | shown; the 330 fF share is exceeded by choice (F2) |
| R12 | CI time of long transients; faults on long rows | top (30 ns) and modes split; the detector and modes benches use the network's exact Thevenin equivalent at 2.45 GHz (failures notes, item 15); the drawn blocks' parallel fingers merged for simulation (failures notes, item 42); faults on the short powerup row (por_bypassed) and on the lna's LVS (the layout fault). `.ci/run` prints its wall time | shown; the wall time is in the README's run line |
| R13 | ESD bench with the board attached, ideal VDD, one polarity | benches/esd.cir: die alone, unpowered, no board, 1 A with a 10 ns rise, both polarities; judged by the stretch row esd_gate since the lock gives it a reason | shown; the stretch figure is met since F1 |
| C1 | Nothing resets the controller at power-up when RSTN is high and PD low | ip/por.cir: power-on reset on VDDD (RC 5 us) combined with RSTN and PD into RSTI, and a brown-out detector that empties the RC node while VDDD is below 0.65 to 0.93 V (look-only deck por_levels, schematic); no initial values in the RTL (`tests/test_rtl.py`); the bench wrapper loads the flops with a test state when VDDD comes alive. Runs: powerup bench and its project row powerup_reset (three power-ups from DET_RF, DET_ZERO and BIAS, then VDDD dipping to 0.4 V for 10 us), and the fault por_bypassed, which must fail it; modes bench. powerup met at the four corners and at every crossing (doc/crossings.md); with the reset before the brown-out detector the dip read 288 mV at tt (Design failures, item 32) | shown at every corner |


## Review of the first cut (F1 to F11)

| # | Finding | Shown by | Status |
|---|---|---|---|
| F1 | ESD: the LNA gate reaches 6.6 to 8.2 V under 1 A | ip/lna.cir: a secondary clamp of two diode-connected 40 um NMOS at M1's gate; ip/clamp.cir: the rail clamp at 1600 um, 3200 um since F12 (unpowered VDD 2.58 to 3.06 V). Run: esd row esd_gate at every corner on the extracted pads, clamp and LNA (2.06 to 2.56 V); s11, nf and pd_current rows still met (failures notes, items 27 and 28: attempt 1 of three 10 um devices missed, attempt 2 kept) | met (stretch row, printed) |
| F2 | S21 only 1.1 dB over the limit at slow_hot before extraction | ip/lna.cir: M1, M2 and the load scaled by 1.2 at the same current density (5.3 mA, 6.6 mW at tt); the network re-sized on the extracted admittance. Run: s21 row on the extracted core at every corner | met: 11.49 dB worst (slow_hot) on the extracted core (the run) |
| F3 | mu_min 1.026 at 0.1 GHz, cause unknown | sparam post prints mu_min_ghz, mu_min_s11_abs, mu_min_s22_abs and mu_min_s12s21_abs (tests: `tests/test_meas_sparam.py::test_s_parameters_where_mu_is_least`, minimum at either end of a sweep). Run, tt: 0.1 GHz, abs S11 0.97, abs S22 0.95, abs S12 S21 0.006: the lossless limit of the AC-coupled ports, no loop (failures notes, item 31) | shown; the stability row holds on the extracted core at its 16 points |
| F4 | the controller's same-edge clear | rtl/test_ctrl.sv redesigned: CSN's falling edge toggles a frame marker only; the receiver on SCLK restarts on the first edge that finds the marker changed and registers the verdict (count, bit-serial key match) on the 16th edge; CSN's rising edge loads the state register from those registers alone, and a frame with no SCLK edge is wrong; no asynchronous clear but RSTI's. Runs: flow (the run): the paths into the state register at slow and fast are register-to-register, timed (doc/flow.md, its path table), setup 18.45 ns and hold 0.176 ns worst; logic bench: frames ending as CSN rises and an empty frame, each from a test state, leave NORMAL, and the next frame is obeyed (tests/rtl/tb_test_ctrl.sv as well); Design failures, item 44 | shown |
| F5 | two documents folders | doc/ alone; docs/ removed, references mended | done |
| F6 | the README's commands do not set up a fresh machine | tools/install.sh, called by `make install`, on which `make test` and `make signoff` depend, and by .ci/run | done; .ci/run on a clean clone with an empty HOME |
| F7 | device probes in row decks void extracted runs | sparam, noise and startup read nets and sources only; device prints in benches/look (configs/look.toml, `make look`, schematic); g1, d1, the clamp's gate and rc and the detector's g labelled in their blocks' top cells. Run: every row printed with the five blocks extracted | done |
| F8 | route loads between blocks vanish when blocks are drawn | ip/nipmatchlna.cir: RFIN feed 10 fF, RFOUT feed and the detector's tap 17 fF, VDET 13 fF, sized from a floorplan sketch written beside them; seen by every bench and by design/match.py's admittance deck | done |
| F9 | a model fed the die's two-port tests none of its equations | model/nipmatchlna_rnm.sv composes the pad's admittance, the LNA's two-port (normal and power-down) into its load, the detector's input, the route estimates and the network's ABCD by its own equations; compression, noise, the detector's law and the states' currents from block runs (doc/model.md). Project row model_gain (the model's own S21, at least 10 dB) and the fault model_rf_half (R_F half as long in the layout script and the schematic), which moves the LNA's Y-parameters. Runs: model at the four corners: s21_error_db 0.0010 to 0.0036 dB, model_gain 11.49 dB worst (slow_hot); the fault caught at every corner, 9.04 to 9.72 dB. The model's own slips are F17 | shown |
| F10 | the logic bench would check typed-in silicon figures | benches/rtl/tb_logic.sv around the model with one parameter file, tests/cases/logic_params.txt (copied from a tt model run); it checks only relations the design promises (TEST isolated in NORMAL and under PD, VMON in BIAS, the zero with the tone on and off, the zero plus a growing step in DET_RF, the detector's current, the gain in every state, the state each frame leaves). Run: logic, 1468 checks since F18, 0 failed (row logic_bench) | shown |
| F11 | the power-down deck cannot read the flow's gate netlist | `make gates` (flow/gates.tcl: Yosys with the kit's Liberty, written as standard-cell SPICE to build/gates/test_ctrl.spice) before the sign-off run, in .ci/run and in `make signoff`; benches/pdown.cir includes it in both dies; `tests/test_gates.py`. Since F19 `make gates` runs the flow and writes its routed netlist. Run: pdown at fast_hot with share_ctrl_na printed (0.19 nA) | shown |


## Review of the signed-off specification (F12 to F25)

| # | Finding | Shown by | Status |
|---|---|---|---|
| F12 | The pad's ESD path: 22 V under 1 A, only RFIN pulsed, metal too thin for the current | ip/rfpad.cir, layout/rfpad.py: gate-off sg13_hv NMOS (100 um) and PMOS (170 um) at their least lengths, their metal and vias stepped to the current each part carries at 0.3 A/um^2 (the script prints each strip and via); the rail clamp at 3200 um. benches/esd.cir pulses RFIN, RFOUT and TEST in both polarities and prints each pad's, VDD's and the gate's peak; rows esd_pad_rfin, esd_pad_rfout, esd_pad_test. Run: RFIN and RFOUT 13.96 to 15.85 V, TEST 6.63 to 9.08 V, VDD 2.58 to 3.06 V, the gate 2.06 to 2.56 V; pad_cap 148.65 fF; the network re-sized, s11, nf and s21 met. Three attempts in the design failures, item 51 | RFIN and RFOUT rows missed, pending with their best figure: 10 V takes about 200 fF of diodes, past pad_cap; TEST met with most of the pulse through the test mux's thin-oxide pass gates (the design review, F26) |
| F13 | Ant.b at the detector follower's gate; no antenna check | ip/detector.cir, layout/detector.py: a gate-off NMOS drain junction (1 x 1 um) on the gate as its protection diode (the kit's dantenna stalled the esd bench: design failures, item 54). layout/antennas.py runs the kit's antenna deck on every drawn GDS and fails on any violation (`make antennas`, in .ci/run); `tests/test_antennas.py`. Run: 0 violations on each of the five blocks | shown |
| F14 | One TopVia1 on each MIM top-plate connection | layout/lna.py, detector.py, bias.py: 2 x 2 TopVia1 at every landing of TopMetal1 on Metal5; the project rule TV1.n in layout/rules.py (`make rules`, in .ci/run; `tests/test_rules.py` just inside and past it). Run: at least 4 at every landing of the five blocks (design failures, item 50) | shown |
| F15 | The VCAS replica's mismatch; mismatch run on the detector alone | ip/bias.cir: the replica's bottom device four 1.2 x 0.13 um in series (design failures, item 53). Row s21_mismatch, run: 11.40 to 11.58 dB at slow_hot and 11.74 to 11.99 dB at fast_hot. devices_op under the same mismatch (8 samples, commit 6cb3204, 19:02 UTC, schematic): M1 59.2 to 68.6 mV and M2 247 to 260 mV at slow_hot, M1 84.0 to 98.1 mV and M2 78.1 to 99.1 mV at fast_hot | shown; the margins hold, so the VBP diode and the replica stay in the bias block |
| F16 | The model's approximations judged nowhere | benches/model.py: rows model_det_step (the zero taken with the tone on), model_ip1db and model_nf, each against the transistors of the same run; the LNA's noise as two-port noise parameters from five runs at its own terminals; the controller's leakage in the model's power-down current (doc/model.md). Run: 2.41 to 3.34%, 0.150 to 0.173 dB, at most 0.0004 dB | met |
| F17 | No fault shows that the model rows can fail | faults model_y12_left_out (fails model_s21) and model_rfout_pad_left_out (fails the row model_agreement, at most 0.05 dB). Run: each caught at every corner, 1.85 to 2.36 dB and 0.162 to 0.179 dB off the transistors | shown |
| F18 | The logic bench passes both selects in BIAS and an ignored key bit | model/nipmatchlna_rnm.sv raises sel_error on two selects; benches/rtl/tb_logic.sv checks the four outputs against the state table in every state, sends every single-bit change of the key and the command from every state, and checks the gain at the model's 1 dB point and NF against the network's loss; fault logic_sel_det_in_bias. Run: 1468 checks, none failed; the fault failed 136 | shown |
| F19 | The power-down bench simulated a netlist other than the routed one; the controller over its budget | `make gates` runs the flow and writes 6_final.v's 66 cells as standard-cell SPICE (flow/gates.tcl; design failures, item 56); ip/ctrlpwr.cir switches the controller's rail off under PD and holds its reset until the rail is up (item 55); fault ctrlpwr_no_reset_hold fails powerup_reset; the powerup bench ends with a PD release, the modes bench sends the first frame 10 us after one. Run: pdown 0.365 uA, the controller 0.19 nA; powerup_reset, test_modes and startup met at every corner | shown; the rail's decap fillers are not in the decks, and a PD release shorter than 10 us was not simulated (the design review, F27) |
| F20 | The flow's GDS had no DRC; doc/flow.md's hold path wrong | flow/run.sh runs the flow's `make drc` (the platform's KLayout deck) on the routed GDS; row flow_drc; decap fillers, metal fill and Activ filler (design failures, item 57); doc/flow.md's hold path corrected. Run: 0 violations | met |
| F21 | The board cannot be built from the datasheet | the datasheet, section Board network: the drawing, each line's impedance, length and ends, the substrate and effective permittivity assumed, the Thevenin equivalent at the pad, S11's sensitivity to 2% of length and 5% of impedance (design/match.py, written into board/match_values.inc, remade by the run) | done |
| F22 | S22, S12 and power-down isolation unpublished; IIP3 unlisted | the sparam post prints s22_db and s12_db, the model bench pd_gain_db; the datasheet's electrical table and S-parameter plot. Run: S22 -8.18 to -7.41 dB, S12 -21.92 to -21.14 dB, isolation -25.19 to -24.36 dB (model) | done; IIP3 listed as not run |
| F23 | No ESD boundary | the esd bench pulses all three pads (F12); the datasheet, section ESD: the pins the IP protects and how, the pins the integrator must, the pulse an estimate and no HBM class | done |
| F24 | Integration data missing | the datasheet: pin directions and levels, IREF's compliance (devices_op), PD's pull-up current once (por_levels), the key parameter KEY and the frame 0xA5C1, a frame diagram, the waiting time per test state from the modes bench's windows | done; PD's release is published as the benches' 10 us |
| F25 | Figures from several runs, named by time only | README, the datasheet and this table from the run (commit 6cb3204, 18:27:54 UTC), the look-only figures from runs of the same commit named beside them; `make sim` and `make crossings` now build the extraction they read | done |
