# nipmatchlna

nipmatchlna is a 2.45 GHz receive front end for the radio of a wearable medical patch, on IHP SG13G2
(ihp-sg13g2). It is an inductorless cascode LNA with resistive feedback, matched by a filter-type
network of board lines: a single-pole Chebyshev bandpass made of one K-inverter (a shunt
short-circuited stub), one quarter-wave line, and a shortening of that line that cancels the pad's
susceptance. Beside it, for out-of-band rejection, the board carries a multi-pole variant of the
same network: three poles of 0.1 dB ripple over 13%, with half-wave resonators between shorted stubs
and the shortened quarter-wave line at the pad. Around the LNA are pad ESD, a rail clamp, a bias
mirror with power-down, an RF power detector, and a DC test path that a SystemVerilog test
controller unlocks with a fixed key. A power-on reset holds the controller in normal mode while its
supply ramps. A production tester applies a CW tone and reads only DC pins.

The core is drawn: the LNA, the bias block, the pad ESD devices with their bond pad, the rail clamp and
the detector are laid out by one short KLayout script each (layout/), pass the kit's DRC and LVS in a
sign-off configuration of their own, and every bench simulates their extraction with the board lines.
The test mux and the power-on reset stay schematics, with estimated wire loads, and so do the routes
between blocks (the die top's estimates, sized from a floorplan sketch in ip/nipmatchlna.cir).

## Block diagram

```
 board (patch substrate, LTRA lines)          die: VDD/VSS 1.08-1.32 V, VDDD for the controller
 P1 50R -+- Z1 line (l/4 - dl) -- RFIN [rfpad] -Cblk- M1 -- M2 -- PMOS load --+-- Cout -- RFOUT [rfpad] -- P2 50R
         |                                       ^----------- R_F -----------'        |
    shorted stub (K01)                                                    Cdet -- detector -- VDET
 IREF (host, from VDD) -> bias: VBP, VCAS (replica), VBD, VREFD, VMON;  PD opens IREF
 testmux: VMON | VDET -> TEST [rfpad] -> tester's probe 1 Mohm || 10 pF
 SCLK SDI CSN -> test_ctrl (RTL) -> SELM SELD DETEN DETZ (one-hot, all 0 in NORMAL)
 por: power-on reset on VDDD, with RSTN and PD -> RSTI (the controller's reset); PD's pull-up
 ctrlpwr: the controller's rail switched off under PD, its reset held until the rail is up
 clamp: RC-triggered sg13_hv NMOS across VDD and VSS
```

| Block | File | What it is |
|---|---|---|
| rfpad | ip/rfpad.cir, layout/rfpad.py | 60 um bond pad on TopMetal2 over gate-off sg13_hv NMOS (100 um) and PMOS (170 um) drain diodes at least lengths, their metal sized for 1 A (143 to 149 fF extracted) |
| clamp | ip/clamp.cir, layout/clamp.py | RC-triggered (0.5 us) 3200 um sg13_hv NMOS rail clamp, sized for 1 A |
| lna | ip/lna.cir, layout/lna.py | cascode common source, 215 um M1, R_F 1.1 kohm, 5.8 mA; a secondary ESD clamp at M1's gate |
| bias | ip/bias.cir, layout/bias.py | mirrors of the host's 20 uA; wide-swing VCAS; detector references; VMON |
| detector | ip/detector.cir, layout/detector.py | 100 fF into a weak-inversion source follower, gate on VREFD through rhigh |
| testmux | ip/testmux.cir | two transmission gates, off under PD |
| por | ip/por.cir | RC power-on reset with a brown-out detector, combined with RSTN and PD; PD's pull-up |
| ctrlpwr | ip/ctrlpwr.cir | the controller's supply switch: its rail off under PD, its reset held until the rail is up |
| die top | ip/nipmatchlna.cir | the blocks wired, with the routes' estimated loads; included by the benches |
| network | design/match.py, board/match.cir | the filter-type match, its values generated in board/match_values.inc |
| multi-pole network | design/match.py, board/multipole.cir | three stub-coupled poles beside the one-pole, its values generated in board/multipole_values.inc |
| controller | rtl/test_ctrl.sv, flow/ | serial frame, key, NORMAL -> BIAS -> DET_ZERO -> DET_RF; through the kit's OpenROAD flow, and as its routed netlist in the power-down bench |
| model | model/nipmatchlna_rnm.sv | real-number model: gain, noise figure, compression, the detector, power-down, the test modes (doc/model.md) |

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone of main at commit ed3a383
with an empty HOME (2026-12-25, started 16:22:39 UTC, 1751 s wall time on 8 cores; the run prints it
on its last line). `signoff run signoff/nipmatchlna.toml` ended **SIGNOFF OPEN**, at the four locked
corners: 50 of its 53 rows met, its twelve planted faults caught, its generated files as
committed. The RFIN, RFOUT and TEST pads' ESD peaks miss their 10 V rows and stand in signoff/pending
with their best figure (doc/datasheet.md, section ESD). The lna, bias, rfpad, clamp and detector are
their extracted layouts (Magic's extraction, capacitance only, with each device's parallel fingers
merged for simulation); the testmux, the power-on reset, the controller's supply switch and the routes
between blocks are schematics with estimated wire loads, which is why the command's table says "met on
the schematic" for the whole-circuit rows. The board lines and their vias are in every RF bench.
The worst corner is named. doc/datasheet.md gives every corner's figures.

| Row | Limit | Worst (corner) | Range | Status |
|---|---|---|---|---|
| S21 at 2.45 GHz, with the board lines | >= 10 dB | 11.71 dB (slow_hot) | 11.71 to 12.72 | met, drawn core extracted |
| worst S11, 2.400-2.4835 GHz | <= -8 dB | -16.01 dB (slow_cold) | -18.51 to -16.01 | met, drawn core extracted |
| noise figure at 2.45 GHz, lines' noise added | <= 5 dB | 3.22 dB (fast_hot) | 2.28 to 3.22 | met, drawn core extracted |
| normal-mode supply power (tt) | <= 10 mW | 7.27 mW | | met, drawn core extracted |
| power-down current (fast_hot) | <= 2 uA | 0.365 uA (the controller 0.19 nA) | | met, drawn core extracted, the controller's routed netlist with its decap fillers |
| detector step, -25 dBm | >= 5 mV | 9.19 mV (fast_hot) | 9.19 to 12.67 | met, drawn core extracted |
| detector step under mismatch, 8 samples | >= 5 mV | 8.84 mV (fast_hot) | 8.84 to 13.11 | met, drawn core extracted |
| detector step, fast_hot at 1.08 V (own row) | >= 5 mV | 7.50 mV | | met, drawn core extracted |
| the same under mismatch, 8 samples (own row) | >= 5 mV | 7.23 mV | 7.23 to 7.73 | met, drawn core extracted |
| S21 under mismatch, 8 samples at slow_hot and fast_hot (own row) | >= 10 dB | 11.62 dB (slow_hot) | 11.62 to 12.32 | met, drawn core extracted |
| whole circuit, tone gain, tt (function_tt) | >= 10 dB | 12.66 dB | | met, drawn core extracted |
| whole circuit, tone gain, every corner | >= 10 dB | 11.64 dB (slow_hot) | 11.64 to 12.66 | met, drawn core extracted |
| test modes: wrong readings | 0 | 0 | 0 at all four corners | met, drawn core extracted |
| stability, least mu 0.1-20 GHz, 16 points | >= 1 | 1.021 (fast_hot, -20 C, 1.32 V) | 1.021 to 1.039 | met, drawn core extracted; at 0.1 GHz, the AC-coupled ports' lossless limit |
| start-up settling | <= 1000 ns | 335 ns (slow_hot, 1 us ramp) | 47 to 335 | met, drawn core extracted |
| power-up reset, VDDD dip and PD release (own row) | 0 | 0 | 0 at all four corners | met, drawn core extracted |
| PD falling to the controller's reset released, 8 samples (own row) | <= 980 ns | 675 ns (slow_cold) | 223 to 675 | met, schematic of the supply switch with the flow's fillers and cells |
| RFIN pad's ESD peak, 1 A (own row) | <= 10 V | 15.85 V (slow_cold) | 13.96 to 15.85 | **missed**, pending after three attempts |
| RFOUT pad's ESD peak, 1 A (own row) | <= 10 V | 15.85 V (slow_cold) | 13.96 to 15.85 | **missed**, pending after three attempts |
| TEST pad's ESD peak, 1 A (own row) | <= 10 V | 15.77 V (slow_cold) | 13.91 to 15.77 | **missed**, pending: the same pad cell as RFIN |
| ESD gate peak under 1 A (own row, gating) | <= 4 V | 2.56 V (slow_hot) | 2.06 to 2.56 | met, drawn core extracted |
| test mux's inner node under 1 A into TEST (own row) | <= 4 V | 2.92 V (slow_hot) | 2.56 to 2.92 | met, schematic of the mux |
| LNA's d2 under 1 A into RFOUT (own row) | <= 4 V | 3.74 V (slow_hot) | 3.13 to 3.74 | met, drawn core extracted |
| LNA's M2 gate to drain under 1 A into RFOUT (own row) | <= 4 V | 3.44 V (slow_hot) | 2.84 to 3.44 | met, drawn core extracted |
| detector's follower gate under 1 A into RFOUT (own row) | <= 4 V | 2.20 V (slow_cold) | 1.66 to 2.20 | met, drawn core extracted |
| model S21 against the transistors | <= 0.5 dB | 0.0052 dB (slow_cold) | 0.0018 to 0.0052 | met, model from the extracted blocks |
| model S21 against the transistors, tight (own row) | <= 0.05 dB | 0.0052 dB (slow_cold) | 0.0018 to 0.0052 | met, model from the extracted blocks |
| model IP1dB against the whole die's (own row) | <= 0.3 dB | 0.151 dB (tt) | 0.092 to 0.151 | met, model from the extracted blocks |
| model NF against the noise bench's (own row) | <= 0.2 dB | 0.0010 dB (slow_hot) | 0.0005 to 0.0010 | met, model from the extracted blocks |
| model detector step against the detector bench's (own row) | <= 5% | 2.82% (slow_cold) | 1.48 to 2.82 | met, model from the extracted blocks |
| input third-order intercept, whole die through the network's Thevenin equivalent (own row) | >= -10 dBm | -8.96 dBm (slow_cold) | -8.96 to -5.47 | met, drawn core extracted |
| model IIP3 against the whole die's (own row) | <= 0.3 dB | 0.149 dB (slow_cold) | 0.022 to 0.149 | met, model from the extracted blocks |
| model's own S21 (own row) | >= 10 dB | 11.71 dB (slow_hot) | 11.71 to 12.71 | met, model from the extracted blocks |
| IP1dB (model, own row, gating) | >= -20 dBm | -18.00 dBm (slow_cold) | -18.00 to -14.85 | met, model from the extracted blocks |
| logic bench around the model: failed checks | 0 | 0 of 1468 | | met (RTL and model) |
| controller's reset test in Icarus: unknown outputs | 0 | 0 | | met (RTL) |
| flow: violations after detailed routing | 0 | 0 | | met (stock OpenROAD flow) |
| flow: the flow's own KLayout DRC on the routed GDS (own row) | 0 | 0 | | met (stock OpenROAD flow) |
| flow: worst setup / hold slack, slow and fast corners | >= 0 ns | 18.45 / 0.176 ns | | met (routed, OpenRCX parasitics) |
| multi-pole: S21 at 2.45 GHz (own row) | >= 10 dB | 10.48 dB (slow_hot) | 10.48 to 11.48 | met, drawn core extracted |
| multi-pole: S21 under mismatch, 8 samples at slow_hot (own row) | >= 10 dB | 10.39 dB | 10.39 to 10.56 | met, drawn core extracted |
| multi-pole: S21, fast_hot at 1.08 V (own row) | >= 10 dB | 10.22 dB | | met, drawn core extracted |
| multi-pole: the same under mismatch, 8 samples (own row) | >= 10 dB | 10.13 dB | 10.13 to 10.34 | met, drawn core extracted |
| multi-pole: worst S11, 2.400-2.4835 GHz (own row) | <= -8 dB | -16.75 dB (slow_cold) | -19.76 to -16.75 | met, drawn core extracted |
| multi-pole: noise figure, lines' noise added (own row) | <= 5 dB | 4.57 dB (fast_hot) | 3.43 to 4.57 | met, drawn core extracted |
| multi-pole: S21 at 2.45 less S21 at 2.0 GHz (own row) | >= 15 dB | 23.79 dB (fast_hot) | 23.79 to 24.51 | met, drawn core extracted |
| multi-pole: S21 at 2.45 less S21 at 2.9 GHz (own row) | >= 15 dB | 15.76 dB (fast_hot) | 15.76 to 16.74 | met, drawn core extracted |
| multi-pole: model S21 against the transistors (own row) | <= 0.05 dB | 0.0052 dB (slow_cold) | 0.0018 to 0.0052 | met, model from the extracted blocks |
| poles of the network in the sparam and noise decks (own rows) | 3 for the multi-pole rows, 1 for the others | 3 and 1 | | met at all four corners |

The lock keeps two more rows as stretch rows, which it prints and which gate nothing: the ESD gate
peak (at most 4 V) and IP1dB (at least -20 dBm). The own rows above hold the same figures to the same
limits, and they gate.

The multi-pole's margins are thin. Its S21 is least in the run at fast_hot with vdd = vddd = 1.08 V,
0.22 dB over 10 dB (0.13 dB under mismatch), against 0.48 dB at slow_hot (0.39 dB under mismatch),
and the rejection at 2.9 GHz keeps 0.76 dB over 15 dB at fast_hot. Both hold on the nominal board;
the design script's tolerance table shows which board errors take them under (doc/datasheet.md,
section The multi-pole network). Slow transistors with fast passives at 85 C and 1.08 V, a pairing
that no row judges, miss 10 dB behind the multi-pole (Crossings, section Beyond the crossings), and
signoff/pending lists the case.

The twelve planted faults of the models configuration were each caught in the run: R_F at half length
drove the model's own S21 to 9.37 to 10.01 dB, under 10 dB at slow_cold, slow_hot and fast_hot (tt
kept 10.01 dB); the LNA's y12 left out of the model put it 1.88 to 2.43 dB off the transistors, the
RFOUT pad left out 0.155 to 0.171 dB, and the multi-pole's vias left out of the model's network
0.147 to 0.235 dB; the sparam deck left on the one-pole for the multi-pole rows printed 1 pole where
3 are due; the LNA's secondary clamp left unstrapped from M1's gate took that gate to 4.18 to 5.75 V
under 1 A into RFIN; sel_det raised in BIAS failed 136 of the logic bench's checks; the power-on reset
bypassed and the supply switch's reset hold left out each left TEST connected in the power-up bench;
det_zero left out of the reset left unknown outputs; and the two measurement slips failed their
tests.

The drawn blocks, each signed off by its own configuration in the same run (`signoff run
signoff/BLOCK.toml`: the kit's DRC with zero errors, LVS matched, Magic's extraction, its row at tt,
slow_hot and fast_hot, all SIGNOFF PASS):

| Block | Area | Own row (limit): worst |
|---|---|---|
| lna | 18200 um^2 | lna_gain (>= 0.5 dB): 1.98 dB |
| rfpad | 5026 um^2 | pad_cap (<= 150 fF): 148.65 fF |
| clamp | 23199 um^2 | clamp_leak (<= 150 nA): 23.5 nA |
| bias | 8538 um^2 | bias_vmon (0.41 to 0.61 V): 0.505 to 0.513 V |
| detector | 3484 um^2 | detector_step (>= 6 mV): 9.02 mV |

layout/rules.py found no violation of LU.b, the wide-metal spacing or TV1.n on any of them in that run
(worst tie distance 14.71 um, in the bias block, against 20 um), and the kit's antenna deck none.
The document Crossings gives the crossings of the specification's ranges, run at commit c9636a2. The
detector's zero moves with the tone on by 3.3% (fast_hot) to 5.4% (slow_hot) of the step (at most 10%).

## Running it

The project needs `signoff`, the sign-off command (`signoff help`), with ngspice, Icarus Verilog and
the ihp-sg13g2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

The main job, the sign-off run, whole:

    make signoff

The tests (what `.ci/run` calls):

    make test

Both install what they use first (`make install`, tools/install.sh: Icarus and make from Debian,
pytest, numpy, klayout and matplotlib from PyPI where missing; it stops, naming it, on a tool that no package of
the project provides). Other steps of the flow: `make gds` (draw the blocks into build/gds), `make
extract` (Magic's extraction of each drawn block, and its parallel fingers merged for simulation),
`make rules` (the project's own LU.b, wide-metal and TopVia1 checks), `make antennas` (the kit's
antenna rules on every drawn block), `make gates` (the controller through the
flow, its routed netlist written as standard-cell SPICE for the power-down bench), `make network` (simulate the pad
admittance at every corner on the extracted die and design both board networks, printing the
multi-pole's trade and tolerance tables), `make rtl` (compile
the controller for the decks), `make sim BENCH=sparam CORNER=tt` (one bench at one corner while
designing), `make look` (device prints on the schematic: headroom, gate capacitance, noise shares,
the clamp's current), `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, outside CI; doc/crossings.md), `make stimulus` (type out the modes and
powerup stimuli), `make plots RUN=FOLDER` (the datasheet's plots from a sign-off run's folder, and
the layout pictures).

## How it is checked

Benches are plain ngspice decks in `benches/`: sparam (S21, S11, S22, S12, mu, the S-parameters
where mu is least, and the rejection at eight points from 1.9 to 7.3 GHz with the highest S21 from 3
to 12 GHz), noise, power, pdown, detector, top (the whole circuit with the controller in
d_cosim, a 30 ns tone run), modes (the controller through its states), powerup (with a VDDD dip and
a PD release), pd_release (PD falling to the controller's reset released, its rail carrying the
flow's fillers and cells), startup and esd (1 A into each pad, both polarities, with the current in
each of the test mux's pass gates and the peaks of the nodes behind each pad). Five command benches:
model, model_detector and model_twotone (benches/model.py: block simulations at the corner feed the
real-number model, which is held to the transistors' S21, NF, IP1dB, detector step and input
third-order intercept, the last from the whole die's two-tone at a 5 ps step; doc/model.md), logic
(the controller's reset test, and its self-checking bench around the model, in Icarus) and flow (flow/run.sh: the
controller through the kit's stock OpenROAD flow, timed at the slow and fast corners, with the flow's
own DRC; doc/flow.md). They feed signals through real source impedances with real edges and load
each block with its next stage. The sparam and noise decks take the network under test from a
parameter (`multipole`, 0 for the one-pole): signoff sets it to 1 for the multi-pole rows (`signoff
sim signoff/nipmatchlna.toml sparam --corner tt --at multipole=1`), and each deck prints the pole
count that its network carries, which a row holds to the network the row names. The model bench also
runs the chain behind the multi-pole network and the model on that network's ABCD.
The long transient benches (detector, modes, powerup, the two-tone) drive RFIN through the board
network's exact Thevenin equivalent at 2.45 GHz (board/match.cir), since ngspice's lossy-line convolution grows with the
square of a run's length; the AC benches and top keep the lines. Row decks read nets and sources only
(an extracted block's devices are renumbered); the device prints are in the look-only decks of
benches/look, run on the schematic by `make look` (configs/look.toml, outside signoff/).

### Drawn blocks

Each drawn block has a script in layout/ that builds build/gds/BLOCK.gds from the kit's PCells
(`make gds`; no GDS is committed) and a configuration of kind analog, signoff/BLOCK.toml, with the
corners tt, slow_hot and fast_hot and one row on the block alone: lna_gain (the LNA's gain into the
RFOUT pad and 50 ohm), bias_vmon (VMON in the tester's window), pad_cap (pad and ESD at most 150 fF),
clamp_leak (off-state current at most 150 nA) and detector_step (the detector alone, at least 6 mV
for a 70 mV tone). signoff runs the kit's DRC, LVS against the schematic and Magic's extraction there.
In the models configuration every bench simulates Magic's extraction with each device's parallel
fingers written as one finger times the kit's m (layout/merge_fingers.py: a 30 ns tone run of the
die took 71 s finger by finger and 12 s merged, with the same figures; a test holds a 43-finger
merge to its fingers within 0.1% in gate capacitance and current). layout/rules.py measures LU.b,
the wide-metal spacing and the project's rule TV1.n (every landing of TopMetal1 on Metal5, as each MIM
top plate reaches its wiring, on at least 2 x 2 TopVia1) on every drawn GDS (`make rules`, in CI).
layout/antennas.py runs the kit's own antenna deck (its KLayout runner with --antenna_only) on every
drawn GDS and fails on any violation (`make antennas`, in CI), since the sign-off's DRC leaves
antennas out; meas/lyrdb.py reads the runner's report, and a report that is missing, cut short or
cites an undeclared rule stops the check.

### Measurement code

`meas/` turns the benches' ngspice data into figures. After each run signoff calls `python3 -m
meas.post POST` from the project root; the post reads the files that the deck wrote into
`$SIGNOFF_DIR` with `wrdata` and prints `name = number` lines. It exits with status 2, the reason on
stderr, on any missing, empty, truncated, garbled or non-finite input.

- sparam: S = B A^-1 from the port waves a, b = (V +- Z0 I) / (2 sqrt Z0) of two runs, one from each
  port (R. Fujimoto, "Foundation of S-Parameter and Silicon High-Frequency Amplifier", section 2.2);
  S21 and S11 at 2.45 GHz, the worst S11 of the band, and the least Edwards-Sinsky mu.
- noise: F = 1 + inoise^2 / (4 k T0 50 ohm) with noiseless ports, plus the board lines' noise
  (L_a - 1) T_board / T0 from the network's simulated available loss, since LTRA is silent in .noise
  (same book, section 3.2).
- top: least-squares tone fit over whole periods; gain port to port.
- detector: time-weighted window means; the step and the zero's shift with the tone.
- startup: settling of the die's supply current within 2% after PD release or VDD at 98%, with its
  inrush peak.
- modes: each window's TEST reading held to its state; an undriven pad must decay with the probe's
  own time constant.
- two-tone: the tones and both third-order products by an FFT with a rectangular window over one
  beat period, resampled onto a uniform grid; the input intercept where lines of slope 1 and 3
  through two levels 10 dB apart meet, each side's, the worse kept, its slopes held within 10% of 1
  and 3.

`make test` runs known-answer tests on real ngspice runs of the decks in `tests/cases/` (a 100 ohm load
gives S11 = 1/3, a matched 3 dB pad gives S21 = -3 dB and NF = 3.01 dB at 290 K, swapped ports and a
sign slip fail, worst-of-band in both orders, a cubic v - v^3/30 gives its input intercept of
26.02 dBm within 0.2 dB from two tones, swapped tones, a missing tone and a coarse time step fail,
the worse side of unequal products in both orders), the model's own known cases (its two-tone
behind a matched 3 dB pad meets the intercept in closed form), the network script's tests (the
specification's Z1, x1 and K01; a matched quarter-wave board line loses 0.11 dB in ngspice; a drawn block without its
extraction stops it; the via's inductance; the Chebyshev g values of 0.1 and 0.5 dB ripple for one to
three poles; the lossless multi-pole network against its prototype in band; an even order or one
above five refused), the rule script's tests (small layouts just inside and just past each rule),
the finger merge's tests, the rail load generator's tests (a small DEF's counts, and its
capacitance in ngspice), and the controller's Icarus run.

Planted faults (`[[fault]]`, patches in tests/faults/): in the LNA's layout script, R_F's upper end
dropped on the cascode node d1 (signoff/lna.toml: fails LVS); R_F drawn and written half as long
(fails the model's own gain, model_gain); the LNA's y12 left out of the model's input admittance
(fails model_s21); the RFOUT pad left out of the model's LNA load (fails model_agreement); the
LNA's secondary ESD clamp left unstrapped from M1's gate (fails esd_gate_gated); the power-on reset left out of RSTI, and the supply switch's reset hold left out (each fails the power-up
row); det_zero left out of the controller's reset (fails the reset test); sel_det also raised in BIAS
(fails the logic bench); the multi-pole's vias left out of the model's network (fails
model_multipole_agreement); the sparam deck left on the one-pole for the multi-pole rows (fails
multipole_poles_sparam); and swapped ports and a flipped current sign in the measurement code (fail
its tests). The R_F slip was
first planted in the LNA's schematic (failing S21); once the LNA was drawn the benches simulate its
extraction, so the slip now lives where a designer would make it, in the layout script.

## Documents

- doc/datasheet.md: the datasheet, with its plots (doc/img, made by `make plots` from a named run).
- doc/model.md: the real-number model, its equations, where its parameters come from, and its
  agreement with the transistors.
- doc/flow.md: the controller through the OpenROAD flow, its timing at both corners, its DRC, its
  routed netlist and its supply switch.
- doc/design_review.rst: every finding of the design reviews (R1 to R13, C1, F1 to F29, M1 to
  M15, D1), with its failing case, severity, fix and the test or run that shows it.
- doc/crossings.md: the crossings run, block by block.
- doc/failures.md: each design failure met, with its symptom, cause and fix.
- signoff/pending: every row, cell and fault not met or not built yet.
