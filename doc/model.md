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
- Noise. The network's available gain G_a = |V_th/V_s|^2 Z0 / Re Z_th and its noise factor at the
  board's temperature; the die behind Z_th adds v_n^2 over the source's 4 k T0 Re Z_th |H_th|^2
  (v_n: the LNA's output noise with its neighbours, fed from Z_th, the source noiseless); Friis.
- Compression. The LNA's gain follows a Rapp law in the tone's amplitude at IN, fitted to a tone
  sweep of the LNA into its RFOUT load; y12 returns the compressed gain to the input, so the input
  step-up rises as the LNA compresses. The amplitude at IN solves A_in = |H_in(c(A_in))| V_s
  (bisection), and the input 1 dB point is found by bisection on V_s.
- Detector. step(A) = s U_T ln I0(g A / U_T), A the amplitude at RFOUT, s and g fitted to a sweep of
  the detector alone; TEST carries the zero in DET_ZERO and the zero plus the step in DET_RF.
- Modes. TEST is driven only with PD low and a select high (VMON in BIAS); under PD (or PD unknown)
  TEST is isolated, the detector off, the supply current that of power-down and the RF path the LNA's
  power-down two-port.

## Where the parameters come from

The model bench (benches/model.py, `signoff sim signoff/nipmatchlna.toml model --corner C`) runs the
decks of benches/model/ at the corner, the drawn blocks extracted, and writes model.params in its run
folder (meas/rnm.py); no parameter is taken from the chain's own S21 or from a device inside a block:

| Parameters | Simulation |
|---|---|
| net_a ... net_d | the board network's ABCD at 2.45 GHz from design/match.py on board/match_values.inc |
| pad_g_ms, pad_b_ms | the RF pad with its ESD devices, AC at its terminal (blocks.cir) |
| lna_y.., lnapd_y.. | the LNA's two-port on the bias block, normal and power-down, a source on each port in turn (blocks.cir) |
| det_g_ms, det_b_ms | the detector's input, off (blocks.cir) |
| lna_noise_nv | .noise at the LNA's OUT with its pads, routes and detector, fed from Z_th (blocks.cir) |
| lna_a1db_mv, lna_rapp_p | ten 9 ns tone runs of the LNA into its RFOUT load (tone.cir) |
| det_law_scale, det_law_gain | one 280 ns run of the detector alone, eight amplitudes (detector.cir) |
| det_zero_v, vmon_v, idd_normal_ua, det_on_ua, idd_pd_ua | the die top in each state, transients (supply.cir) |
| cw_rfin_ff, cw_rfout_ff | the die top's route estimates (ip/nipmatchlna.cir) |

Beside these the bench runs the transistor chain: S21 at 2.45 GHz with the board lines (chain.cir,
as the sparam bench), and the whole die's input 1 dB point through the network's Thevenin equivalent
(chain_tone.cir). It prints the model's figures, s21_transistors_db, s21_error_db (row model_s21, at
most 0.5 dB, locked) and ip1db_transistors_dbm. The project row model_gain holds the model's own S21
at 10 dB or more; the planted fault model_rf_half (R_F drawn and written half as long, in the layout
script and the schematic) moves the LNA's Y-parameters and must fail it.

## Results

`signoff sim signoff/nipmatchlna.toml model --corner C` at the four locked corners, 2026-12-24 05:59 to
06:02 UTC (lna, bias, rfpad, clamp and detector extracted; testmux and por schematics), each about
17 s (two ngspice runs at a time). The clean-clone CI run of 06:12 UTC (the README's) printed the same
figures to every digit shown.

| corner | model S21 | transistor S21 | error | model NF | model IP1dB | transistor IP1dB | TEST in BIAS | zero | step at -25 dBm | supply | under PD |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12.429 dB | 12.430 dB | 0.0014 dB | 2.70 dB | -16.48 dBm | -16.63 dBm | 0.509 V | 0.289 V | 10.02 mV | 5.526 mA | 0.005 uA |
| slow_cold | 12.207 dB | 12.210 dB | 0.0033 dB | 2.34 dB | -18.08 dBm | -18.26 dBm | 0.483 V | 0.199 V | 11.33 mV | 4.593 mA | 0.0001 uA |
| slow_hot | 11.572 dB | 11.575 dB | 0.0031 dB | 3.15 dB | -17.18 dBm | -17.37 dBm | 0.509 V | 0.290 V | 8.29 mV | 4.873 mA | 0.015 uA |
| fast_hot | 11.871 dB | 11.872 dB | 0.0008 dB | 3.31 dB | -15.32 dBm | -15.44 dBm | 0.516 V | 0.369 V | 7.47 mV | 6.297 mA | 0.344 uA |

The small-signal equations are exact for linear blocks, so S21 agrees within a few mdB; the rest was
not traced (each block's fixture biases and supplies it on its own, not through the die top). The model's input 1 dB point lies 0.12 to 0.19 dB above
the transistor chain's, as it follows only the tone's fundamental and holds y11 and the pads linear.
Its current under PD leaves out the controller's gates (the pdown bench has them). With R_F planted at
half length (model_rf_half), the model's S21 fell to 9.71 dB at tt and 9.17 dB at slow_hot (the same
command on a patched copy of the tree, 06:03 UTC), and the transistors' with it; in the CI run the
fault was caught at all four corners, 9.05 (fast_hot) to 9.77 dB.

## The logic bench

benches/rtl/tb_logic.sv runs the controller's RTL around the model in Icarus (row logic_bench),
with one parameter file, tests/cases/logic_params.txt, copied from the tt run above. It checks only
relations the design promises: TEST isolated in NORMAL and under PD, VMON on TEST in BIAS, the zero in
DET_ZERO with the tone on and off, the zero plus a step that grows with the tone in DET_RF, the
detector's current only when it is on, the small-signal gain in every state, and the state each frame
must leave (right, wrong key, wrong command, 15, 17 and 0 bits, a frame whose 16th SCLK edge comes as
CSN rises, RSTN and PD in each state). 253 checks, none failed (`signoff sim signoff/nipmatchlna.toml
logic`, 06:03 UTC, and the CI run).
