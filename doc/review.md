# Design review: how each finding is shown fixed

The design review of the plan found thirteen faults (R1 to R13, in the design review's table). This is
the project's own table: for each, the test or run that shows the fix, and its status in the first
cut. "Run" names a sign-off bench (`signoff sim signoff/nipmatchlna.toml BENCH --corner C`, schematic)
or a test (`make test`). A second review of the plan added one case (C1), kept in the second
review's record and in the last row here.

| # | Finding | Shown by | Status |
|---|---|---|---|
| R1 | LTRA refuses G with L or C; LTRA is silent in .noise; the in-circuit loss is ~0.5 dB | board/match.cir: RLC lines with G = 0, loss in R' = 2 alpha Z. Tests: `tests/test_match.py::test_matched_quarter_wave_line_loses_0_11_db_in_ngspice` (a matched quarter wave of the board loses 0.11 dB in ngspice); `tests/test_meas_noise.py` (a lossy LTRA line alone into a matched load: NF equals its loss at 290 K). Run: noise bench prints network_loss_db and network_nf_db beside nf_db | shown |
| R2 | Detector gate floats in DET_RF; a switch to VREFD passes the tone in DET_ZERO; the probe left at VMON | ip/detector.cir: gate on VREFD through rhigh (~30 kohm), ZERO shunt through 2 pF to an NMOS on VSS (~70 ohm). Runs: detector bench reads DET_ZERO with the tone off and on, prints zero_shift_pct (tt 2.0%, limit 10%); modes bench reads DET_ZERO after BIAS after the probe settles | shown at tt; the other corners in the sign-off run |
| R3 | state[1:0] cannot drive two transmission gates | rtl/test_ctrl.sv: registered one-hot selects, all 0 in NORMAL and after reset. Runs: modes bench, each state's TEST reading in its window (mode_errors = 0 at tt); `tests/test_rtl.py` (Icarus) | shown at tt |
| R4 | VCAS from a divider pushes M1 or M2 into triode | ip/bias.cir: VCAS from a replica of M2 on a self-cascode device at M1's Vdsat; ip/lna.cir R_B lifts the drain DC. Run: sparam bench prints m1_vds_margin_v and m2_vds_margin_v (fast_hot 69 and 100 mV; >= 50 mV) | shown at the four corners on the schematic; the stability grid's 16 points print them too |
| R5 | A reset released on SCLK eats the next frame's first edges | rtl/test_ctrl.sv: asynchronous assert and release. Runs: `tests/rtl/tb_test_ctrl.sv` (a reset, then one frame, obeyed); modes bench window first_frame_after_reset; logic bench (reset test in Icarus: no unknown output after RSTN or PD reset, from unknown flops) | shown |
| R6 | Power-down current left out the reference and the controller | benches/pdown.cir: supply_ua = I(VDD) + I(VDDD) + the host reference (fed from its own source), each block's share printed by a second die on per-block supplies (their sum equals the total); the log is free of "Transient op". The controller as kit-cell transistors from its gate netlist is not built yet (it needs the flow) | partly: the controller's share is pending |
| R7 | Controller flops wake in a test state; PD kept the state | PD resets the controller (RTL); PD's on-die pull-up in ip/por.cir; the mux is off under PD (ip/testmux.cir). Runs: modes bench (power-ups with RSTN high and no frame, PD during BIAS: windows powerup_from_*, pd_during_bias) | shown at tt; see C1 for the power-on reset itself |
| R8 | An RC clamp fires on a 1 us ramp; an ideal supply hides the sag; settle counted from the ramp's start | benches/startup.cir: 1 us and 10 us ramps behind 0.5 ohm and board decoupling, settle counted from VDD at 98% and from PD release, the clamp's peak current and charge printed (tt: 0.84 mA, 0.065 nC on the 1 us ramp) | shown |
| R9 | Stability judged only at the locked corners | the stability row's `at` grid: -20 and 85 C, 1.08 and 1.32 V on every corner (16 runs of the sparam bench); mu_min 1.03 at tt | shown; the margin is thin (mu_min about 1.03, at 0.1 GHz) |
| R10 | A lopsided S11 box, sized at tt only | design/match.py sizes for the centre of the corners' spread of Y_L and prints each corner's Y_L with its worst in-band S11 (-17.2 to -19.1 dB); sparam bench at every corner. Test: `tests/test_match.py` (exact match at f0, band S11, bad admittance stops it) | shown |
| R11 | Input capacitance over the network's Q | sparam bench prints m1_cgg_ff, m1_cgd_ff and m1_gate_miller_ff (318 fF at fast_hot; <= 330 fF), and g_l_ms, c_l_ff: Y_L at the pad (2.0 mS, 379 fF at tt) | shown |
| R12 | CI time of long transients; faults on long rows | top (30 ns) and modes split; faults on the sparam row (lna_rf_wrong_node) and on the short powerup row (por_bypassed); the detector and modes benches use the network's exact Thevenin equivalent at 2.45 GHz (the design failures notes, item 15). `.ci/run` prints its wall time | shown; the wall time is in the README's run line |
| R13 | ESD bench with the board attached, ideal VDD, one polarity | benches/esd.cir: die alone, unpowered, no board, 1 A with a 10 ns rise, both polarities | shown; the stretch figure is missed (7.1 V at tt against 4 V) |
| C1 | Nothing resets the controller at power-up when RSTN is high and PD low | ip/por.cir: power-on reset on VDDD (RC 5 us, three inverters) combined with RSTN and PD into RSTI; no initial values in the RTL (`tests/test_rtl.py`); the bench wrapper loads the flops with a test state when VDDD comes alive. Runs: powerup bench and its project row powerup_reset (three power-ups from DET_RF, DET_ZERO and BIAS), and the fault por_bypassed, which must fail it; modes bench | shown at tt |
