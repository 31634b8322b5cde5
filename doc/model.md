# The real-number model

model/nipmatchlna_rnm.sv is a SystemVerilog model of the whole IP at 2.45 GHz with real-valued ports:
the tone's available power at the board network's input in, the power into RFOUT's 50 ohm out, the
test pad's voltage on the tester's probe, the supply current, and the small-signal S21, noise figure
and input 1 dB point as outputs. PD and the controller's four selects are logic inputs. Its header
lists every parameter with its unit and source; its body holds the equations as comments beside the
code.

## Equations

- Small signal. The LNA is a two-port of admittances y; its load at OUT is
  Y_o = 1/Z0 + Y_pad + jw Cw_rfout + Y_det. Its voltage gain A_v = -y21 / (y22 + Y_o), its input
  admittance y11 + y12 A_v (R_F returns the load to the input), and the RFIN pad adds Y_pad and
  jw Cw_rfin. The board network seen from the pad is a Thevenin source from its ABCD:
  V_th/V_s = 1/(A + Z0 C), Z_th = (B + Z0 D)/(A + Z0 C). Then S21 = 2 A_v V_in/V_s.
- Noise (R. Fujimoto, "Foundation of S-Parameter and Silicon High-Frequency Amplifier", section
  3.2). The LNA is a noisy two-port of noise parameters F_min, R_n, Y_opt at its own terminals:
  F(Y_s) = F_min + R_n/G_s |Y_s - Y_opt|^2, whatever drives it. The network's available gain
  G_a = |V_th/V_s|^2 Z0 / Re Z_th gives its loss L_a = 1/G_a and its noise factor at the board's
  temperature, 1 + (L_a - 1) T/T0. The die behind the network's source admittance Y_th = 1/Z_th adds,
  as noise currents at the pad: the RFIN pad's conductance (at the die's temperature); the LNA from
  its source admittance Y_s = Y_th + Y_pad + jw Cw_rfin, 4 k T0 ((F_min - 1) G_s + R_n |Y_s - Y_opt|^2);
  and the conductances at OUT (the RFOUT pad, the detector's input; port 2 noiseless), referred to IN
  through the LNA's chain matrix, |(y11 + Y_s)/y21|^2. Their sum over the source's 4 k T0 Re Y_th is
  the die's noise factor (die_nf_db), and Friis gives the whole: F = F_net + (F_die - 1) L_a. A
  changed network changes Y_th and L_a, and the same equations give its noise figure.
- Compression. The LNA's gain falls with the tone's amplitude a at IN as
  c(a) = (1 + (10^(q/10) - 1) (a/A_1dB)^2)^(-1/(2q)), with A_1dB and q fitted to a tone sweep of the
  LNA into its RFOUT load. Small tones lose gain as a^2, a third-order term, and q shapes the knee;
  past its peak, near the sweep's last amplitude, the law's output is held. y12 returns the
  compressed gain to the input, so the input step-up rises as the LNA compresses. The amplitude at
  IN solves A_in = |H_in(c(A_in))| V_s (bisection), and the input 1 dB point is found by bisection
  on V_s.
- Two tones. Nothing in the chain holds memory over 20 MHz, so two tones of equal power follow
  their beat point by point: over one beat period the generator's envelope 2 V_s cos(theta) meets
  the large-signal chain, and the output's Fourier coefficients at theta and 3 theta are each tone
  and the third-order product beside it (64 points a period, S21 complex, so that the input's
  step-up turns as the LNA compresses). The testbench runs it at -50 to -10 dBm a tone, and the
  bench takes the input intercept from -40 and -30 dBm by the same code as the transistors'.
- Detector. step(A) = s U_T ln I0(g A / U_T), A the amplitude at RFOUT, s and g fitted to a sweep of
  the detector alone. In DET_ZERO the shunt on the follower's gate leaves it a share of the tone, so
  the zero moves with the tone by the same law with a gain of its own, s U_T ln I0(g_z A / U_T),
  fitted to the same sweep with ZERO high. TEST carries the zero (moved by the tone) in DET_ZERO and
  the zero plus the step in DET_RF; the model's step is DET_RF less DET_ZERO, both with the tone on,
  as the detector bench takes it.
- Modes. TEST is driven only with PD low and a select high (VMON in BIAS); under PD (or PD unknown)
  TEST is isolated, the detector off, the supply current that of power-down (with the controller's
  gates) and the RF path the LNA's power-down two-port. Both selects high at once is no state of the
  controller: the model raises sel_error, which the logic bench counts.

## Where the parameters come from

The model bench (benches/model.py, `signoff sim signoff/nipmatchlna.toml model --corner C`) runs the
decks of benches/model/ at the corner, the drawn blocks extracted, and writes model.params in its run
folder (meas/rnm.py); no parameter is taken from the chain's own S21 or from a device inside a block:

| Parameters | Simulation |
|---|---|
| net_a ... net_d | the board network's ABCD at 2.45 GHz from design/match.py on board/match_values.inc, the stub's via included; in model_multipole.params, the multi-pole network's from board/multipole_values.inc, its vias included |
| pad_g_ms, pad_b_ms | the RF pad with its ESD devices, AC at its terminal (blocks.cir) |
| lna_y.., lnapd_y.. | the LNA's two-port on the bias block, normal and power-down, a source on each port in turn (blocks.cir) |
| det_g_ms, det_b_ms | the detector's input, off (blocks.cir) |
| lna_fmin, lna_rn_ohm, lna_gopt_ms, lna_bopt_ms | five .noise runs of the LNA on its bias block, IN across a noiseless source admittance (20, 5, 20 + j20, 20 - j20, 2.5 - j8 mS) fed by a current source, OUT on a noiseless 50 ohm (blocks.cir); meas/rnm.py's noise_parameters fits the chain form's S_v, S_i and correlation to them, each run within 0.1% of the fit |
| lna_a1db_mv, lna_knee_q | ten 9 ns tone runs of the LNA into its RFOUT load (tone.cir), the law fitted within 0.1 dB of every point down to -6 dB |
| det_law_scale, det_law_gain, det_zero_gain | two 360 ns runs of the detector alone, eight amplitudes each, in DET_RF and in DET_ZERO (detector.cir) |
| det_zero_v, vmon_v, idd_normal_ua, det_on_ua | the die top in each state, transients (supply.cir) |
| idd_pd_ua | the die top under PD with the controller's gate netlist (`make gates`, build/gates/test_ctrl.spice) in the kit's standard cells, both included, a 3 us transient (pdown.cir) |
| cw_rfin_ff, cw_rfout_ff | the die top's route estimates (ip/nipmatchlna.cir) |

Beside these the bench runs the transistor side it is held to, in the same run (benches share no
results): S21 at 2.45 GHz with the board lines (chain.cir, as the sparam bench), the whole die's input
1 dB point through the network's Thevenin equivalent (chain_tone.cir), and the noise bench's own deck
and post (benches/noise.cir, `python3 -m meas.post noise`, read from signoff/nipmatchlna.toml's bench
noise; its includes made absolute), so that the transistors' NF is that bench's definition, the
lines' noise added from the network's available loss. It prints the model's figures and, against
the transistors, s21_error_db (locked row model_s21, at most 0.5 dB, and the project row
model_agreement, at most 0.05 dB), ip1db_error_db (model_ip1db, at most 0.3 dB) and nf_error_db
(model_nf, at most 0.2 dB), with the controller's share of the power-down current (idd_pd_ctrl_na).

The multi-pole network gets the same check of S21. The bench runs chain.cir once more with the
multi-pole network in place of the one-pole (chain_multipole), writes model_multipole.params, the
same parameters with that network's ABCD, and runs the model on it a second time. It prints
s21_multipole_db, s21_multipole_transistors_db and s21_multipole_error_db (the project row
model_multipole_agreement, at most 0.05 dB). Only the network changes between the two model runs, so
the model's equations need nothing for the multi-pole beyond its ABCD.

The bench model_twotone (`python3 benches/model.py --twotone`) runs the same decks and, as its
transistor side, the whole die under two tones at 2.44 and 2.46 GHz through the network's Thevenin
equivalent (chain_twotone.cir, one 60 ns run at a 5 ps step a level, -50 to -10 dBm a tone). The
measurement (meas/twotone.py) resamples the beat period after 10 ns onto a uniform grid and takes an
FFT with a rectangular window: the tones and the products at 2.42 and 2.48 GHz fall on its bins.
The input intercept comes from -40 and -30 dBm, where lines of slope 1 and 3 through both levels
meet (the mean of P_in + (P_tone - P_im3)/2), on each side, the worse kept; both slopes are printed
and must lie within 10% of 1 and 3. The model's own two-tone goes through the same code. The bench
prints iip3_transistors_dbm (own row iip3, at least -10 dBm), iip3_dbm, iip3_error_db (own row
model_iip3, at most 0.3 dB), the slopes, and the equivalent's error at the pad against the lines at
2.42 to 2.48 GHz, from two copies of the die in one AC run (chain_thevenin.cir).

The bench model_detector (`python3 benches/model.py --detector`) runs the same decks of
benches/model/ and, in place of the chain, the detector bench's own deck and post (benches/detector.cir,
about 100 s a corner): the model's step at -25 dBm, DET_RF less DET_ZERO with the tone on in both,
against the detector bench's step_mv (row model_det_step, at most 5% apart). It is a bench of its own
so that the model's faults rerun only the shorter bench.

Faults. The project row model_gain holds the model's own S21 at 10 dB or more; the planted fault
model_rf_half (R_F drawn and written half as long, in the layout script and the schematic) moves the
LNA's Y-parameters and must fail it. Two slips in the model's own equations move the model and not the
transistors: model_y12_left_out (the LNA's y12 left out of the input admittance) must fail model_s21,
and model_rfout_pad_left_out (the RFOUT pad's admittance left out of the LNA's load) must fail
model_agreement. A third, model_multipole_no_vias, builds the multi-pole network's ABCD for the model
with its stubs grounded straight while the transistors' chain keeps the vias, and must fail
model_multipole_agreement.

## Results

The model, model_detector and model_twotone benches of one whole run of `.ci/run` on a clean clone of
main at commit ed3a383 with an empty HOME (2026-12-25, started 16:22:39 UTC), at the four locked
corners (lna, bias, rfpad, clamp and detector extracted; testmux, por and ctrlpwr schematics; the controller's routed
netlist in the power-down decks).

| corner | model S21 | transistor S21 | error | model NF | transistor NF | error | model IP1dB | transistor IP1dB | error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 12.713 dB | 12.716 dB | 0.0028 dB | 2.629 dB | 2.628 dB | 0.0007 dB | -16.10 dBm | -16.25 dBm | 0.151 dB |
| slow_cold | 12.351 dB | 12.357 dB | 0.0052 dB | 2.282 dB | 2.281 dB | 0.0009 dB | -18.00 dBm | -18.09 dBm | 0.092 dB |
| slow_hot | 11.705 dB | 11.710 dB | 0.0050 dB | 3.083 dB | 3.082 dB | 0.0010 dB | -17.09 dBm | -17.18 dBm | 0.093 dB |
| fast_hot | 12.189 dB | 12.191 dB | 0.0018 dB | 3.221 dB | 3.220 dB | 0.0005 dB | -14.85 dBm | -14.99 dBm | 0.137 dB |

The compression law fitted to each corner's tone sweep, and the input third-order intercept from
-40 and -30 dBm a tone (bench model_twotone), the whole die's the worse of its two sides:

| corner | A_1dB at IN | q | worst misfit | model IIP3 | its slopes | whole die's IIP3 | its slopes | model less the die |
|---|---|---|---|---|---|---|---|---|
| tt | 129.82 mV | 0.608 | 0.010 dB | -6.75 dBm | 0.989 / 2.990 | -6.84 dBm | 0.989 / 3.006 | 0.090 dB |
| slow_cold | 111.20 mV | 0.840 | 0.016 dB | -8.81 dBm | 0.982 / 2.973 | -8.96 dBm | 0.982 / 2.980 | 0.149 dB |
| slow_hot | 126.42 mV | 0.837 | 0.025 dB | -7.91 dBm | 0.986 / 2.977 | -8.04 dBm | 0.985 / 2.984 | 0.127 dB |
| fast_hot | 141.41 mV | 0.606 | 0.034 dB | -5.49 dBm | 0.992 / 2.993 | -5.47 dBm | 0.992 / 3.023 | -0.022 dB |

Behind the multi-pole network:

| corner | model S21 | transistor S21 | error |
|---|---|---|---|
| tt | 11.478 dB | 11.481 dB | 0.0028 dB |
| slow_cold | 11.118 dB | 11.123 dB | 0.0052 dB |
| slow_hot | 10.471 dB | 10.476 dB | 0.0050 dB |
| fast_hot | 10.954 dB | 10.955 dB | 0.0018 dB |

| corner | LNA NF_min | R_n | Y_opt | model step, -25 dBm | detector bench's step | error | zero law's gain (step's) | TEST in BIAS | supply | under PD | controller's share | power-down S21 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.01 dB | 55.5 ohm | 4.05 - j5.84 mS | 12.23 mV | 11.97 mV | 2.18% | 0.072 (0.390) | 0.507 V | 6.061 mA | 0.0056 uA | 0.0009 nA | -25.13 dB |
| slow_cold | 1.75 dB | 49.8 ohm | 3.81 - j5.80 mS | 13.02 mV | 12.67 mV | 2.82% | 0.082 (0.392) | 0.481 V | 5.012 mA | 0.0002 uA | under 0.0001 nA | -25.02 dB |
| slow_hot | 2.46 dB | 78.7 ohm | 3.65 - j5.64 mS | 9.47 mV | 9.28 mV | 2.11% | 0.104 (0.446) | 0.506 V | 5.311 mA | 0.0155 uA | 0.019 nA | -24.42 dB |
| fast_hot | 2.50 dB | 69.1 ohm | 4.24 - j5.91 mS | 9.33 mV | 9.19 mV | 1.48% | 0.070 (0.390) | 0.514 V | 6.917 mA | 0.365 uA | 0.19 nA | -24.31 dB |

The small-signal equations are exact for linear blocks, so S21 agrees within a few mdB. The five
noise runs of each corner fall within 0.1% of one set of noise parameters (the fit's own check): the
LNA behaves as one linear noisy two-port, so its noise figure from another source admittance follows
from the same parameters. The composed NF then agrees with the noise bench's within 0.0011 dB on the
one-pole network; the model's NF behind the multi-pole network was not compared with the noise
bench's. The model's input 1 dB point lies 0.09 to 0.15 dB above the transistor chain's, as it follows only the tone's fundamental and holds y11 and the
pads linear. Its input third-order intercept lies 0.02 dB below to 0.15 dB above the whole die's: the
law's a^2 term comes from the LNA alone, driven hard at IN, and the chain composes it with the input's
feedback. The model's step, with its zero taken with the tone on, lies 1.5 to 2.8% above the
detector bench's. Part of that is the bench's own: its transient reads the step about 1% low or more
at its 10 ps time step (design failures, item 67); the rest was not traced (the law is fitted to the
detector alone, driven by an ideal tone at RFOUT with the detector's own bias, not through the die
top). The power-down current holds the controller behind its supply switch, as the pdown bench counts
it.

Faults, in the same run, each on a patched copy of the tree: model_y12_left_out put the model 2.36
(tt), 2.04 (slow_cold), 1.88 (slow_hot) and 2.43 dB (fast_hot) off the transistors, failing model_s21
at every corner; model_rfout_pad_left_out put it 0.162, 0.155, 0.171 and 0.170 dB off, failing
model_agreement at every corner; model_multipole_no_vias put the model 0.196, 0.147, 0.147 and
0.235 dB off behind the multi-pole network, failing model_multipole_agreement at every corner, while
behind the one-pole it stayed as in the clean run (0.0052 dB at most); model_rf_half moved the model
and the transistors together, the model's own S21 to 10.01, 9.97, 9.37 and 9.37 dB, failing
model_gain at slow_cold, slow_hot and fast_hot but not at tt.

## The logic bench

benches/rtl/tb_logic.sv runs the controller's RTL around the model in Icarus (row logic_bench), with
one parameter file, tests/cases/logic_params.txt: model.params of the model bench's tt run copied
unchanged under a header that names the run (not remade by CI). It checks only relations the design
promises:

- in every state, the controller's four outputs against the state table in rtl/test_ctrl.sv's header
  for the state the frames must have left, and never both selects at once (the model's sel_error);
- TEST isolated in NORMAL and under PD, VMON on TEST in BIAS, the zero in DET_ZERO no lower with the
  tone on and moved by at most 10% of the step that DET_RF shows for the same tone, the zero plus a
  step that grows with the tone in DET_RF, the detector's current only when it is on;
- in every state, the small-signal gain (S21) and, at the model's own input 1 dB point, S21 less 1 dB;
- once, the noise figure above the network's available loss, and equal to Friis' composition of the
  network at the board's temperature and the die behind it (net_loss_db, die_nf_db);
- the state each frame must leave: the right key through the three states and back; every single-bit
  change of the key and of the command (16 words) from each of the four states, each leaving NORMAL;
  15, 17 and 0 bits; a frame whose 16th SCLK edge comes as CSN rises; RSTN and PD in each state.

Run: the clean-clone run of commit ed3a383 above (2026-12-25, started 16:22:39 UTC), on the
parameter file from the model bench's tt run of commit ab4a6cc: 1468 checks, none failed;
unknown_outputs 0. On a copy patched with the fault logic_sel_det_in_bias (sel_det also raised in
BIAS), 136 of the 1468 checks failed in the same run (the outputs against the state table and
sel_error in BIAS). On a copy whose receiver ignored bit 7 of the frame (not planted; tried once
outside CI), 15 failed (the frames with bit 8 of the word changed, the key's bit 4, obeyed).
