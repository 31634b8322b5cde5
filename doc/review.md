# Design review: how each finding is shown fixed

The design review of the plan found thirteen faults (R1 to R13, in the design review's table); the
review of the first cut eleven more (F1 to F11). This is the project's own table: for each, the test
or run that shows the fix, and its status now. "Run" names a sign-off bench (`signoff sim
signoff/nipmatchlna.toml BENCH --corner C`; since the core is drawn, on the extracted lna, bias,
rfpad, clamp and detector and the schematic testmux and por), a look-only deck on the schematic
(`make look`: `signoff sim configs/look.toml BENCH --corner C --schematic`), or a test (`make test`).
A second review of the plan added one case (C1), kept in the second review's record and in its row here.

| # | Finding | Shown by | Status |
|---|---|---|---|
| R1 | LTRA refuses G with L or C; LTRA is silent in .noise; the in-circuit loss is ~0.5 dB | board/match.cir: RLC lines with G = 0, loss in R' = 2 alpha Z. Tests: `tests/test_match.py::test_matched_quarter_wave_line_loses_0_11_db_in_ngspice` (a matched quarter wave of the board loses 0.11 dB in ngspice); `tests/test_meas_noise.py` (a lossy LTRA line alone into a matched load: NF equals its loss at 290 K). Run: noise bench prints network_loss_db and network_nf_db beside nf_db | shown |
| R2 | Detector gate floats in DET_RF; a switch to VREFD passes the tone in DET_ZERO; the probe left at VMON | ip/detector.cir: gate on VREFD through rhigh (~30 kohm), ZERO shunt through 2 pF to an NMOS on VSS (~70 ohm). Runs: detector bench reads DET_ZERO with the tone off and on, prints zero_shift_pct (tt 2.0%, limit 10%); modes bench reads DET_ZERO after BIAS after the probe settles | shown at tt; the other corners in the sign-off run |
| R3 | state[1:0] cannot drive two transmission gates | rtl/test_ctrl.sv: registered one-hot selects, all 0 in NORMAL and after reset. Runs: modes bench, each state's TEST reading in its window (mode_errors = 0 at tt); `tests/test_rtl.py` (Icarus) | shown at tt |
| R4 | VCAS from a divider pushes M1 or M2 into triode | ip/bias.cir: VCAS from a replica of M2 on a self-cascode device at M1's Vdsat; ip/lna.cir R_B lifts the drain DC. Look-only deck devices_op prints m1_vds_margin_v and m2_vds_margin_v (schematic; the row decks read no device since the core is drawn, F7) | shown on the schematic at the four corners (`make look`, 2026-12-24: M1 at least 61 mV at slow_hot, M2 at least 114 mV at fast_hot, after the 1.2 scaling of F2) |
| R5 | A reset released on SCLK eats the next frame's first edges | rtl/test_ctrl.sv: asynchronous assert and release. Runs: `tests/rtl/tb_test_ctrl.sv` (a reset, then one frame, obeyed); modes bench window first_frame_after_reset; logic bench (reset test in Icarus: no unknown output after RSTN or PD reset, from unknown flops) | shown |
| R6 | Power-down current left out the reference and the controller | benches/pdown.cir: supply_ua = I(VDD) + I(VDDD) + the host reference (fed from its own source), each block's share printed by a second die on per-block supplies (their sum equals the total); the log is free of "Transient op". The controller is its gate netlist in the kit's standard cells (`make gates`, before the sign-off run; F11), with its own ammeter (share_ctrl_na). Run: pdown at fast_hot, 0.687 uA, the controller's share 339 nA (doc/flow.md) | shown; the controller's share is over the architecture's 200 nA budget (Design failures, item 46), the row met |
| R7 | Controller flops wake in a test state; PD kept the state | PD resets the controller (RTL); PD's on-die pull-up in ip/por.cir; the mux is off under PD (ip/testmux.cir). Runs: modes bench (power-ups with RSTN high and no frame, PD during BIAS: windows powerup_from_*, pd_during_bias) | shown at tt; see C1 for the power-on reset itself |
| R8 | An RC clamp fires on a 1 us ramp; an ideal supply hides the sag; settle counted from the ramp's start | benches/startup.cir: 1 us and 10 us ramps behind 0.5 ohm and board decoupling, settle counted from VDD at 98% and from PD release, on the die's supply current at its VDD pin, with its inrush peak and the clamp gate's peak; the clamp's own peak current and charge in the look-only deck startup_devices (`make look`, 2026-12-24, schematic, tt: 2.2 mA and 0.19 nC on the 1 us ramp with the 1600 um clamp) | shown |
| R9 | Stability judged only at the locked corners | the stability row's `at` grid: -20 and 85 C, 1.08 and 1.32 V on every corner (16 runs of the sparam bench), on the extracted core | shown; the thin margin's cause is F3 |
| R10 | A lopsided S11 box, sized at tt only | design/match.py sizes for the centre of the corners' spread of Y_L and prints each corner's Y_L with its worst in-band S11 (-17.2 to -19.1 dB); sparam bench at every corner. Test: `tests/test_match.py` (exact match at f0, band S11, bad admittance stops it) | shown |
| R11 | Input capacitance over the network's Q | sparam bench prints g_l_ms and c_l_ff, Y_L at the pad (extracted); the look-only deck devices_op prints M1's cgg, cgd and gate with Miller (schematic). After F2's scaling the gate with Miller is 354 to 386 fF (`make look`, 2026-12-24), over the architecture's 330 fF share: the network, re-sized on the extracted admittance (2.05 mS and 459 fF at tt, B/G = 3.43 against the network's 3.41), keeps the worst in-band S11 at -16.5 dB (match.py) | shown; the 330 fF share is exceeded by choice (F2) |
| R12 | CI time of long transients; faults on long rows | top (30 ns) and modes split; the detector and modes benches use the network's exact Thevenin equivalent at 2.45 GHz (failures notes, item 15); the drawn blocks' parallel fingers merged for simulation (failures notes, item 42); faults on the short powerup row (por_bypassed) and on the lna's LVS (the layout fault). `.ci/run` prints its wall time | shown; the wall time is in the README's run line |
| R13 | ESD bench with the board attached, ideal VDD, one polarity | benches/esd.cir: die alone, unpowered, no board, 1 A with a 10 ns rise, both polarities; judged by the stretch row esd_gate since the lock gives it a reason | shown; the stretch figure is met since F1 |
| C1 | Nothing resets the controller at power-up when RSTN is high and PD low | ip/por.cir: power-on reset on VDDD (RC 5 us) combined with RSTN and PD into RSTI, and a brown-out detector that empties the RC node while VDDD is below 0.65 to 0.93 V (look-only deck por_levels, schematic); no initial values in the RTL (`tests/test_rtl.py`); the bench wrapper loads the flops with a test state when VDDD comes alive. Runs: powerup bench and its project row powerup_reset (three power-ups from DET_RF, DET_ZERO and BIAS, then VDDD dipping to 0.4 V for 10 us), and the fault por_bypassed, which must fail it; modes bench. powerup met at the four corners and at every crossing (doc/crossings.md); with the reset before the brown-out detector the dip read 288 mV at tt (Design failures, item 32) | shown at every corner |


## Review of the first cut (F1 to F11)

| # | Finding | Shown by | Status |
|---|---|---|---|
| F1 | ESD: the LNA gate reaches 6.6 to 8.2 V under 1 A | ip/lna.cir: a secondary clamp of two diode-connected 40 um NMOS at M1's gate; ip/clamp.cir: the rail clamp at 1600 um (VDD 3.5 to 4.1 V). Run: esd row esd_gate at every corner on the extracted pads, clamp and LNA (2.21 to 2.72 V, the final clean-clone CI run); s11, nf and pd_current rows still met (failures notes, items 27 and 28: attempt 1 of three 10 um devices missed, attempt 2 kept) | met (stretch row, printed) |
| F2 | S21 only 1.1 dB over the limit at slow_hot before extraction | ip/lna.cir: M1, M2 and the load scaled by 1.2 at the same current density (5.3 mA, 6.6 mW at tt); the network re-sized on the extracted admittance. Run: s21 row on the extracted core at every corner | met: 11.58 dB worst (slow_hot) on the extracted core, the final clean-clone CI run (README's table) |
| F3 | mu_min 1.026 at 0.1 GHz, cause unknown | sparam post prints mu_min_ghz, mu_min_s11_abs, mu_min_s22_abs and mu_min_s12s21_abs (tests: `tests/test_meas_sparam.py::test_s_parameters_where_mu_is_least`, minimum at either end of a sweep). Run, tt extracted: 0.1 GHz, abs S11 0.97, abs S22 0.95, abs S12 S21 0.006: the lossless limit of the AC-coupled ports, no loop (failures notes, item 31) | shown; the stability row holds on the extracted core at its 16 points |
| F4 | the controller's same-edge clear | rtl/test_ctrl.sv redesigned: CSN's falling edge toggles a frame marker only; the receiver on SCLK restarts on the first edge that finds the marker changed and registers the verdict (count, bit-serial key match) on the 16th edge; CSN's rising edge loads the state register from those registers alone, and a frame with no SCLK edge is wrong; no asynchronous clear but RSTI's. Runs: flow (`signoff sim signoff/nipmatchlna.toml flow`, 05:32 UTC): the paths into the state register at slow and fast are register-to-register, timed (doc/flow.md, its path table), setup 18.45 ns and hold 0.176 ns worst; logic bench: frames ending as CSN rises and an empty frame, each from a test state, leave NORMAL, and the next frame is obeyed (tests/rtl/tb_test_ctrl.sv as well); Design failures, item 44 | shown |
| F5 | two documents folders | doc/ alone; docs/ removed, references mended | done |
| F6 | the README's commands do not set up a fresh machine | tools/install.sh, called by `make install`, on which `make test` and `make signoff` depend, and by .ci/run | done; .ci/run on a clean clone with an empty HOME |
| F7 | device probes in row decks void extracted runs | sparam, noise and startup read nets and sources only; device prints in benches/look (configs/look.toml, `make look`, schematic); g1, d1, the clamp's gate and rc and the detector's g labelled in their blocks' top cells. Run: every row printed with the five blocks extracted | done |
| F8 | route loads between blocks vanish when blocks are drawn | ip/nipmatchlna.cir: RFIN feed 10 fF, RFOUT feed and the detector's tap 17 fF, VDET 13 fF, sized from a floorplan sketch written beside them; seen by every bench and by design/match.py's admittance deck | done |
| F9 | a model fed the die's two-port tests none of its equations | model/nipmatchlna_rnm.sv composes the pad's admittance, the LNA's two-port (normal and power-down) into its load, the detector's input, the route estimates and the network's ABCD by its own equations; compression, noise, the detector's law and the states' currents from block runs (doc/model.md). Project row model_gain (the model's own S21, at least 10 dB) and the fault model_rf_half (R_F half as long in the layout script and the schematic), which moves the LNA's Y-parameters. Runs: model at the four corners: s21_error_db 0.0008 to 0.0033 dB, model_gain 11.57 dB worst (slow_hot); the fault caught at every corner of the clean-clone CI run of 06:12 UTC, 9.05 to 9.77 dB | shown |
| F10 | the logic bench would check typed-in silicon figures | benches/rtl/tb_logic.sv around the model with one parameter file, tests/cases/logic_params.txt (copied from a tt model run); it checks only relations the design promises (TEST isolated in NORMAL and under PD, VMON in BIAS, the zero with the tone on and off, the zero plus a growing step in DET_RF, the detector's current, the gain in every state, the state each frame leaves). Run: logic, 253 checks, 0 failed (row logic_bench) | shown |
| F11 | the power-down deck cannot read the flow's gate netlist | `make gates` (flow/gates.tcl: Yosys with the kit's Liberty, written as standard-cell SPICE to build/gates/test_ctrl.spice) before the sign-off run, in .ci/run and in `make signoff`; benches/pdown.cir includes it in both dies; `tests/test_gates.py`. Run: pdown at fast_hot with share_ctrl_na printed (339 nA; doc/flow.md) | shown |
