# nipmatchlna datasheet

2.45 GHz receive front end for the radio of a wearable medical patch, on IHP SG13G2 (ihp-sg13g2).

Status: every figure here comes from simulation; no silicon exists. Only a sign-off run whose last
line is `SIGNOFF PASS` is signed off. The figures come from one whole run of `.ci/run` on a clean
clone of main with an empty HOME (2026-12-24, started 06:12 UTC, 668 s wall time on 8 cores), which
ran `make test` and `signoff run` on signoff/nipmatchlna.toml and on each drawn block's
configuration (called "the run" below). Every configuration of that run ended `SIGNOFF PASS`; the
project's list of open items (signoff/pending) held only this datasheet, written afterwards from the
run's folder.

## What it is

An inductorless cascode low-noise amplifier with drain-to-gate resistive feedback, whose input is
matched to 50 ohm by a filter-type network of board lines: a single-pole Chebyshev bandpass (0.5 dB
ripple, 2.44 GHz centre, 250 MHz band) made of one K-inverter (a shunt short-circuited stub), one
quarter-wave line, and a shortening of that line that cancels the pad's susceptance. The die holds the
RF pads with dual-diode ESD, an RC-triggered rail clamp, the LNA, a bias mirror with power-down fed
from a host reference, an RF power detector on the output, a test mux to a DC test pad, a power-on
reset, and a serial test controller that steps the test mux through three states after a fixed key.
A production tester applies a CW tone and reads only DC pins.

## Block diagram

```
 board (patch substrate, lossy lines)          die: VDD/VSS 1.08-1.32 V, VDDD for the controller
 P1 50R -+- Z1 line (l/4 - dl) -- RFIN [rfpad] -Cblk- M1 -- M2 -- PMOS load --+-- Cout -- RFOUT [rfpad] -- P2 50R
         |                                       ^----------- R_F -----------'        |
    shorted stub (K01)                                                    Cdet -- detector -- VDET
 IREF (host, from VDD) -> bias: VBP, VCAS (replica), VBD, VREFD, VMON;  PD opens IREF
 testmux: VMON | VDET -> TEST [rfpad] -> tester's probe 1 Mohm || 10 pF
 SCLK SDI CSN -> test_ctrl -> SELM SELD DETEN DETZ (one-hot, all 0 in NORMAL)
 por: power-on reset on VDDD, with RSTN and PD -> the controller's reset; PD's pull-up
 clamp: RC-triggered sg13_hv NMOS across VDD and VSS
```

## Pins

| Pin | Function | Level | Load it sees, or presents |
|---|---|---|---|
| RFIN | RF input, from port 1 through the board network | DC 0 V (Cblk on die) | presents 2.05 mS in parallel with 459 fF at 2.45 GHz (tt, the run's sparam bench, extracted); the network turns it into 50 ohm |
| RFOUT | RF output | DC 0 V (Cout on die) | a 50 ohm load (port 2) |
| TEST | DC test output: VMON in BIAS, the detector in DET_ZERO and DET_RF, isolated otherwise | 0 to VDD | the tester's probe, 1 Mohm in parallel with 10 pF |
| VDD, VSS | analog supply | 1.08 to 1.32 V | 5.52 mA in normal mode (tt, the run's power bench) |
| VDDD | the controller's and the power-on reset's supply | equal to VDD | 3.1 uW at tt in normal mode, outside frames (the run's power bench), mostly the power-on reset's brown-out detector (2.3 uA, look-only deck por_levels) and PD's pull-up (0.3 uA) |
| IREF | host reference current into the bias block | 20 uA from the host, fed from VDD | PD pulls it to VDD and opens its path |
| PD | power-down, high = off; on-die pull-up, so a floating PD powers the IP down | VDDD CMOS | a few uA while the host holds it low |
| RSTN | the controller's reset, low = reset | VDDD CMOS | one standard-cell input |
| SCLK, SDI, CSN | the serial frame | VDDD CMOS, SCLK at most 10 MHz | one standard-cell input each |

## Modes

| Mode | PD | Controller state | LNA | Detector | TEST |
|---|---|---|---|---|---|
| Normal | 0 | NORMAL | on | off | isolated |
| Bias test | 0 | BIAS | on | off | VMON, tracks the LNA current (1/118 of it into about 11 kohm) |
| Detector zero | 0 | DET_ZERO | on | on, its gate shunted to VREFD | the detector's zero |
| Detector with RF | 0 | DET_RF | on | on, live | the zero plus the step |
| Power-down | 1 | held in reset, NORMAL | off | off | isolated |

The production test reads VMON in BIAS, then the zero in DET_ZERO and the detector in DET_RF with the
tone on in both detector states; the step is the difference of the two readings. Each reading is taken
after the probe has settled from the previous state.

### The serial frame

CSN low, 16 bits on SDI, MSB first, each taken on SCLK's rising edge; bits 15:4 are the fixed key,
bits 3:0 the command (1 = step). When CSN rises, a frame of exactly 16 bits with the key and command 1
advances the state NORMAL -> BIAS -> DET_ZERO -> DET_RF -> NORMAL; any other frame (wrong key, wrong
command, fewer or more than 16 bits, or no SCLK edge at all) sets NORMAL.

Timing that the host keeps (flow/test_ctrl.sdc, the constraints with which the run's flow bench timed the routed controller at the kit's slow and fast corners with 5% derates: setup slack 18.45 ns and hold slack 0.176 ns at worst, no routing violation; doc/flow.md):

| Parameter | Least | Note |
|---|---|---|
| SCLK period | 100 ns | at most 10 MHz |
| SDI set-up before SCLK's rising edge | 50 ns | |
| SDI hold after SCLK's rising edge | 0 ns | |
| CSN lead: CSN falling to the first SCLK rising edge | 20 ns | the controller recognises a new frame on its first SCLK edge |
| CSN lag: the last (16th) SCLK rising edge to CSN rising | 20 ns | the verdict is registered on the 16th edge; a frame whose CSN rises with its last edge counts as short |
| RSTN release before CSN falls | 20 ns | RSTN is released while CSN is high |
| PD release before CSN falls | 20 ns | PD is released while CSN is high, as RSTN |
| CSN high between frames | none | the timing needs no least high time; the benches use 60 ns or more |

No clear or set that switches on CSN's edges reaches the state register: CSN's falling edge toggles a
frame marker, the receiver on SCLK restarts on the first edge that finds the marker changed, and CSN's
rising edge takes the receiver's registered verdict only if the receiver has seen this frame.

### Reset rules

- RSTN low or PD high resets the controller at once, in assert and release; the first frame after
  the release is obeyed.
- A power-on reset on VDDD holds the controller in NORMAL while VDDD ramps (RC of 5 us: it releases
  about 3.5 us after a 10 us ramp ends), whatever state its flops woke in.
- After VDDD has been off, leave it off for at least 25 us, the benches' off time between power-ups
  (shorter power-offs were not simulated).
- A dip of VDDD alone (VDD steady) to 0.4 V for 10 us resets the controller: the power-on reset's
  brown-out detector empties its RC node while VDDD is below its level (0.65 V at fast_hot to 0.93 V
  at slow_cold, schematic), and the reset is released the usual 3.5 us or more after VDDD is back.
  The power-up bench ends with that dip at every corner.
- PD opens the brown-out detector: under power-down it draws leakage only and does not watch VDDD.

## Electrical characteristics

Conditions: supply 1.08 to 1.32 V, temperature -20 to 85 C; the four locked corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C),
with the kit's resistor, capacitor and HBT corners to match. 50 ohm ports, the board network's lossy
lines included. "Extracted" means the lna, bias, rfpad, clamp and detector are Magic's extraction of
their drawn layouts (capacitance only), and the test mux, the power-on reset and the routes between
blocks are schematics with estimated wire loads.

Every figure is the run's. "Least" and "greatest" are over the four locked corners (the corner in
brackets); "typical" is tt. "Extracted" is as above; "controller RTL" means the controller ran as its
RTL in d_cosim beside the transistors. "Limit" is the specification's where it sets one.

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| S21 | 2.45 GHz, 50 ohm ports, board lines included | 11.57 (slow_hot) | 12.43 | 12.43 (tt) | dB | at least 10 dB | extracted |
| worst S11 | 2.400 to 2.4835 GHz | -18.84 (tt) | -18.84 | -16.54 (slow_cold) | dB | at most -8 dB | extracted |
| noise figure | 2.45 GHz, the lines' noise added | 2.34 (slow_cold) | 2.71 | 3.31 (fast_hot) | dB | at most 5 dB | extracted |
| tone gain, whole circuit | 2.45 GHz, controller in NORMAL, 30 ns transient | 11.49 (slow_hot) | 12.36 | 12.36 (tt) | dB | at least 10 dB | extracted, controller RTL |
| input 1 dB compression point | at port 1 | -18.08 (slow_cold) | -16.48 | -15.32 (fast_hot) | dBm | at least -20 dBm (stretch) | model, fed from the extracted blocks |
| input 1 dB compression point | at port 1, whole die through the network's Thevenin equivalent (model bench) | -18.26 (slow_cold) | -16.63 | -15.44 (fast_hot) | dBm |  | extracted |
| supply current, normal mode | VDD, VDDD and the host reference (model bench's supply deck) | 4.59 (slow_cold) | 5.53 | 6.30 (fast_hot) | mA |  | extracted |
| detector step | DET_RF less DET_ZERO, -25 dBm tone, untrimmed | 7.10 (fast_hot) | 9.49 | 10.49 (slow_cold) | mV | at least 5 mV | extracted |
| detector zero | TEST in DET_ZERO (modes bench) | 198.8 (slow_cold) | 288.8 | 369.1 (fast_hot) | mV |  | extracted, controller RTL |
| zero's shift with the tone on | share of the step (detector bench) | 2.6 (fast_hot) | 2.8 | 5.2 (slow_hot) | % | at most 10% (design review) | extracted |
| VMON on TEST | BIAS (modes bench) | 482.1 (slow_cold) | 508.5 | 515.6 (fast_hot) | mV |  | extracted, controller RTL |
| start-up settling | from PD release or VDD at 98% (1 us and 10 us ramps), to 2% | 45.6 (fast_hot) | 82.8 | 344.8 (slow_hot) | ns | at most 1000 ns | extracted |
| LNA gate peak under ESD | 1 A, 10 ns rise, into the RF pad, die unpowered | 2.21 (fast_hot) | 2.41 | 2.72 (slow_hot) | V | at most 4 V (stretch) | extracted |
| supply power, normal mode | VDD and VDDD, from a transient; at tt only | | 6.63 | | mW | at most 10 mW | extracted |
| power-down current | VDD, VDDD and the host reference, ESD included; at fast_hot only (the controller's gates 339 nA) | | | 0.687 (fast_hot) | uA | at most 2 uA | extracted, the controller's gate netlist |
| detector step under mismatch | 8 seeded samples at each corner | 6.86 (fast_hot, sample 6) | 9.12 to 9.66 | 10.63 (slow_cold) | mV | at least 5 mV | extracted |
| detector step, low supply | fast transistors, 85 C, 1.08 V (own row, from the crossings) | 5.83 | | | mV | at least 5 mV | extracted |
| least mu, 0.1 to 20 GHz | die alone, each corner at -20 and 85 C and 1.08 and 1.32 V (16 points) | 1.023 (fast_hot, -20 C, 1.32 V) | 1.031 (tt, 27 C, 1.2 V) | 1.041 (slow process, 85 C, 1.08 V) | | at least 1 | extracted |
| test modes | wrong TEST readings, wrong frames obeyed, test states left on | 0 | 0 | 0 | | 0 | extracted, controller RTL |
| power-up and VDDD dip | TEST left connected after each | 0 | 0 | 0 | | 0 (own row) | extracted, schematic por, controller RTL |

Per corner, the S21, S11 and noise figure at tt, slow_cold, slow_hot and fast_hot: 12.43, 12.21, 11.57
and 11.87 dB; -18.84, -16.54, -17.24 and -17.41 dB; 2.71, 2.34, 3.15 and 3.31 dB. The detector's
step under mismatch spread 9.12 to 9.66 mV at tt, 10.07 to 10.63 at slow_cold, 7.44 to 7.79 at
slow_hot and 6.86 to 7.23 at fast_hot.

The least mu over the 16 points (each corner at -20 and 85 C and at 1.08 and 1.32 V) ranged from
1.023 to 1.041. The least lies at 0.1 GHz, the lossless limit of the AC-coupled ports, at 12 of the
points, and at 20 GHz, the sweep's top, at the four hot points of the slow process (1.035 to 1.041).
Under mismatch the least of the 32 samples is 6.86 mV, at fast_hot (sample 6).

The controller (row logic_bench: 253 checks of the controller around the model, none failed;
logic_reset: no unknown output after reset) and its flow (no routing violation, setup slack 18.45 ns,
hold slack 0.176 ns) run once, with no corner.

## The model

A real-number SystemVerilog model (model/nipmatchlna_rnm.sv) covers gain, noise figure, compression,
the detector's transfer, power-down and the test modes. Its parameters come from block simulations at
the blocks' terminals, made at the same corner in the same run (the model bench), never from the chain's
own S21.

The run's model bench at each corner (doc/model.md: the equations, each parameter's block run, and
the planted fault that moves the model's gain):

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| model S21 | 12.429 dB | 12.207 dB | 11.572 dB | 11.871 dB |
| transistor S21 (the chain, same run) | 12.430 dB | 12.210 dB | 11.575 dB | 11.872 dB |
| difference (row model_s21, at most 0.5 dB) | 0.0014 dB | 0.0033 dB | 0.0031 dB | 0.0008 dB |
| model noise figure | 2.70 dB | 2.34 dB | 3.15 dB | 3.31 dB |
| model input 1 dB point | -16.48 dBm | -18.08 dBm | -17.18 dBm | -15.32 dBm |
| model step at -25 dBm | 10.02 mV | 11.33 mV | 8.29 mV | 7.47 mV |

The model's step at -25 dBm sits 0.4 to 0.8 mV above the detector bench's (the table above). The
model's detector law is fitted to the detector alone driven by an ideal tone at RFOUT, and the model
takes that tone's amplitude from its own chain; the cause of the difference was not traced further
(no row bounds the model's step). With R_F planted at half length (fault model_rf_half) the run
found the model's S21 at 9.05 to 9.77 dB, under its 10 dB row at every corner.

## Layout

The drawn blocks, each by one KLayout script in layout/, each passing the kit's DRC and LVS in its own
sign-off configuration in the run:

| Block | Script | Size | Area | Own row in its configuration (worst in the run) |
|---|---|---|---|---|
| lna | layout/lna.py | 172.0 x 105.8 um | 18200 um^2 | lna_gain, at least 0.5 dB: 1.79 dB |
| rfpad | layout/rfpad.py | 60.0 x 83.2 um | 4992 um^2 | pad_cap, at most 150 fF: 95.0 fF |
| clamp | layout/clamp.py | 111.0 x 121.0 um | 13431 um^2 | clamp_leak, at most 150 nA: 12.1 nA |
| bias | layout/bias.py | 177.5 x 48.1 um | 8538 um^2 | bias_vmon, 0.41 to 0.61 V: 0.516 V |
| detector | layout/detector.py | 103.9 x 43.4 um | 4508 um^2 | detector_step, at least 6 mV: 7.64 mV |

The test mux, the power-on reset and the die top are not drawn. The controller was routed by the
kit's stock OpenROAD flow in the run's flow bench (66 cells, 1092 um^2 of cells in a 9027 um^2 core);
that layout had no DRC or LVS run of its own (the flow's `make lvs` fails as installed).

Pictures (layout/pictures.py, `make pictures`, from the drawn GDS; doc/img/layout.txt):

![lna](img/layout_lna.png)
![rfpad](img/layout_rfpad.png)
![clamp](img/layout_clamp.png)
![bias](img/layout_bias.png)
![detector](img/layout_detector.png)

## Plots

Made by `make plots` (tools/plots.py) from the run's folder; doc/img/plots.txt names the files each
plot was made from.

S21 and S11 against frequency at the four corners, extracted core with the board lines:

![S21 and S11](img/s_params.png)

Noise figure against frequency, network included (the lines' noise added from their available loss):

![noise figure](img/noise_figure.png)

Edwards-Sinsky mu of the die alone from 0.1 to 20 GHz:

![mu](img/stability.png)

The detector's step against input power (the model bench's detector sweep: the detector alone,
transistors, an ideal tone at RFOUT, mapped to input power by the chain's small-signal S21, so no
compression):

![detector step](img/detector.png)

Start-up: the die's supply current at its VDD pin from power-down release and from 1 us and 10 us
supply ramps:

![start-up](img/startup.png)

## What was run and what was not

Run, in the run: the project's tests (`make test`, 296 passed); the layouts and the project's own
LU.b and wide-metal checks; each drawn block's configuration (the kit's DRC, LVS against the
schematic, Magic's extraction, its own row at tt, slow_hot and fast_hot); the models configuration,
every row at the four locked corners (stability on a grid of temperature and supply, the detector's
step with 8 mismatch samples at each corner, the low-supply step at fast_hot) and its five planted
faults, each caught (the power-on reset bypassed, det_zero left out of the controller's reset, R_F at
half length, and two slips in the measurement code), with the lna configuration's layout fault (R_F's
end on the cascode node, caught by LVS).

Not run or not modelled:

- The test mux, the power-on reset and the routes between blocks are schematics with estimated wire
  loads; the die top is not laid out, so nothing checks the whole die's DRC, LVS or its wiring.
- Extraction is capacitance only: no wire resistance in any bench.
- Bond wires, the package and the board's own parasitics beyond its lines are in no bench.
- The controller's routed layout had no DRC or LVS; in the power-down bench it is its synthesised
  gate netlist (46 cells), not the routed one (66 cells, with its clock tree and buffers); in the
  whole-circuit benches it is its RTL.
- Mismatch is run on the detector's step alone; the other rows are at the nominal device.
- The crossings of the supply, temperature and process ranges are run outside CI (doc/crossings.md);
  power-offs shorter than 25 us were not simulated.
- The controller's power-down share, 339 nA at fast_hot, is over the architecture's 200 nA budget
  for it; the pd_current row (at most 2 uA) is met at 0.687 uA.

