# nipmatchlna

nipmatchlna is a 2.45 GHz receive front end for the radio of a wearable medical patch, on IHP SG13G2
(ihp-sg13g2). It is an inductorless cascode LNA with resistive feedback, matched by a filter-type
network of board lines: a single-pole Chebyshev bandpass made of one K-inverter (a shunt
short-circuited stub), one quarter-wave line, and a shortening of that line that cancels the pad's
susceptance. Around the LNA are pad ESD, a rail clamp, a bias mirror with power-down, an RF power
detector, and a DC test path that a SystemVerilog test controller unlocks with a fixed key. A power-on
reset holds the controller in normal mode while its supply ramps. A production tester applies a CW
tone and reads only DC pins.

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
 clamp: RC-triggered sg13_hv NMOS across VDD and VSS
```

| Block | File | What it is |
|---|---|---|
| rfpad | ip/rfpad.cir, layout/rfpad.py | 60 um bond pad on TopMetal2 over gate-off sg13_hv NMOS and PMOS drain diodes (93 fF extracted, tt) |
| clamp | ip/clamp.cir, layout/clamp.py | RC-triggered (0.5 us) 1600 um sg13_hv NMOS rail clamp, sized for 1 A |
| lna | ip/lna.cir, layout/lna.py | cascode common source, 215 um M1, R_F 1.1 kohm, 5.3 mA; a secondary ESD clamp at M1's gate |
| bias | ip/bias.cir, layout/bias.py | mirrors of the host's 20 uA; wide-swing VCAS; detector references; VMON |
| detector | ip/detector.cir, layout/detector.py | 100 fF into a weak-inversion source follower, gate on VREFD through rhigh |
| testmux | ip/testmux.cir | two transmission gates, off under PD |
| por | ip/por.cir | RC power-on reset combined with RSTN and PD; PD's pull-up |
| die top | ip/nipmatchlna.cir | the blocks wired, with the routes' estimated loads; included by the benches |
| network | design/match.py, board/match.cir | the filter-type match, its values generated in board/match_values.inc |
| controller | rtl/test_ctrl.sv | serial frame, key, NORMAL -> BIAS -> DET_ZERO -> DET_RF |

## Results

Every figure below comes from one whole run of `.ci/run` on a clean clone with an empty HOME
(`signoff run signoff/nipmatchlna.toml`, 2026-12-24), on the schematic: transistors on the kit's
models with estimated pad and wire loads, no extracted layout, at the four locked corners; the worst
corner is named. The ESD figures come from `signoff sim signoff/nipmatchlna.toml esd --corner C` at
each corner, schematic.

| Row | Limit | Worst (corner) | Range | Status |
|---|---|---|---|---|
| S21 at 2.45 GHz, with the board lines | >= 10 dB | 11.12 dB (slow_hot) | 11.12 to 11.95 | met, schematic |
| worst S11, 2.400-2.4835 GHz | <= -8 dB | -17.23 dB (slow_cold) | -19.11 to -17.23 | met, schematic |
| noise figure at 2.45 GHz, lines' noise added | <= 5 dB | 3.44 dB (fast_hot) | 2.53 to 3.44 | met, schematic |
| normal-mode supply power (tt) | <= 10 mW | 5.55 mW | | met, schematic |
| power-down current (fast_hot) | <= 2 uA | 0.292 uA | | met, schematic |
| detector step, -25 dBm | >= 5 mV | 9.32 mV (fast_hot) | 9.32 to 12.60 | met, schematic |
| detector step under mismatch, 8 samples | >= 5 mV | 8.81 mV (fast_hot) | 8.81 to 12.82 | met, schematic |
| whole circuit, tone gain, tt (function_tt) | >= 10 dB | 11.88 dB | | met, schematic |
| whole circuit, tone gain, every corner | >= 10 dB | 11.04 dB (slow_hot) | 11.04 to 11.88 | met, schematic |
| test modes: wrong readings | 0 | 0 | 0 at all four corners | met, schematic |
| stability, least mu 0.1-20 GHz, 16 points | >= 1 | 1.026 (fast_hot, -20 C, 1.32 V) | 1.026 to 1.047 | met, schematic |
| start-up settling | <= 1000 ns | 73.7 ns (slow_cold) | 48.8 to 73.7 | met, schematic |
| power-up reset (own row) | 0 | 0 | | met, schematic |
| controller's reset test in Icarus: unknown outputs | 0 | 0 | | met (RTL) |
| model S21 agreement; logic bench around the model; flow | | | | not built: signoff/pending |
| IP1dB (stretch, model) | >= -20 dBm | | | not measured: no model yet |
| ESD gate peak under 1 A (stretch) | <= 4 V | 8.16 V (slow_hot) | 6.59 to 8.16 | missed; the run does not judge it (its deck is unpowered, so it never uses {vdd}) |

CI wall time: 585 s for the whole `.ci/run` (tests and sign-off) on 8 cores, on 2026-12-24; the run
prints it on its last line. The detector's zero moves by 2.0% of the step with the tone on (tt; at
most 10%).

## Running it

The project needs `signoff`, the sign-off command (`signoff help`), with ngspice, Icarus Verilog and
the ihp-sg13g2 kit under `$PDK_ROOT`. Only a last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that everything that failed stands in `signoff/pending`.

The main job, the sign-off run, whole:

    make signoff

The tests (what `.ci/run` calls):

    make test

Both install what they use first (`make install`, tools/install.sh: Icarus and make from Debian,
pytest, numpy and klayout from PyPI where missing; it stops, naming it, on a tool that no package of
the project provides). Other steps of the flow: `make gds` (draw the blocks into build/gds), `make
extract` (Magic's extraction of each drawn block, and its parallel fingers merged for simulation),
`make rules` (the project's own LU.b and wide-metal checks), `make network` (simulate the pad
admittance at every corner on the extracted die and design the board network), `make rtl` (compile
the controller for the decks), `make sim BENCH=sparam CORNER=tt` (one bench at one corner while
designing), `make look` (device prints on the schematic: headroom, gate capacitance, noise shares,
the clamp's current), `make crossings` (each block's shortest bench at the crossings of the
specification's ranges, outside CI; doc/crossings.md), `make stimulus` (type out the modes and
powerup stimuli).

## How it is checked

Benches are plain ngspice decks in `benches/`: sparam (S21, S11, mu, and the S-parameters where mu is
least), noise, power, pdown, detector, top (the whole circuit with the controller in
d_cosim, a 30 ns tone run), modes (the controller through its states), powerup, startup and esd;
logic runs the controller's reset test in Icarus. They feed signals through real source impedances
with real edges and load each block with its next stage.
The long transient benches (detector, modes, powerup) drive RFIN through the board network's exact
Thevenin equivalent at 2.45 GHz (board/match.cir), since ngspice's lossy-line convolution grows with the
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
merge to its fingers within 0.1% in gate capacitance and current). layout/rules.py measures LU.b
and the wide-metal spacing on every drawn GDS (`make rules`, in CI).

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

`make test` runs known-answer tests on real ngspice runs of the decks in `tests/cases/` (a 100 ohm load
gives S11 = 1/3, a matched 3 dB pad gives S21 = -3 dB and NF = 3.01 dB at 290 K, swapped ports and a
sign slip fail, worst-of-band in both orders), the network script's tests (the specification's Z1, x1
and K01; a matched quarter-wave board line loses 0.11 dB in ngspice; a drawn block without its
extraction stops it), the rule script's tests (small layouts just inside and just past each rule),
the finger merge's tests, and the controller's Icarus run.

Planted faults (`[[fault]]`, patches in tests/faults/): in the LNA's layout script, R_F's upper end
dropped on the cascode node d1 (signoff/lna.toml: fails LVS); the power-on reset left out of RSTI
(fails the power-up row); det_zero left out of the controller's reset (fails the reset test); and
swapped ports and a flipped current sign in the measurement code (fail its tests). The R_F slip was
first planted in the LNA's schematic (failing S21); once the LNA was drawn the benches simulate its
extraction, so the slip now lives where a designer would make it, in the layout script.

## Documents

- doc/review.md: each finding of the design review (R1 to R13), of the second review (C1) and of the
  review of the first cut (F1 to F11), with the test or run that shows it fixed.
- doc/crossings.md: the crossings run, block by block.
- doc/design_review.rst: the second review's cases.
- doc/failures.md: each design failure met, with its symptom, cause and fix.
- signoff/pending: every row, cell and fault not met or not built yet.
