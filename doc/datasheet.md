# nipmatchlna datasheet

2.45 GHz receive front end for the radio of a wearable medical patch, on IHP SG13G2 (ihp-sg13g2).

Status: every figure here comes from simulation; no silicon exists. Only a sign-off run whose last
line is `SIGNOFF PASS` is signed off, and the whole IP is not: its run ends `SIGNOFF OPEN`, with the
three pads' ESD peaks over their 10 V rows (section ESD). The figures come from one whole run of
`.ci/run` on a clean clone of main at commit b16e5bc with an empty HOME (2026-12-25, started
06:26:10 UTC, 1562 s wall time on 8 cores), which ran `make test` and `signoff run` on
signoff/nipmatchlna.toml and on each drawn block's configuration (called "the run" below). Each drawn
block's configuration ended `SIGNOFF PASS`; signoff/nipmatchlna.toml ended `SIGNOFF OPEN`, 48 of its 51
rows met and the three pad rows missed, each listed in signoff/pending. This datasheet was written
afterwards from the run's folder.

## What it is

An inductorless cascode low-noise amplifier with drain-to-gate resistive feedback, whose input is
matched to 50 ohm by a filter-type network of board lines: a single-pole Chebyshev bandpass (0.5 dB
ripple, 2.44 GHz centre, 250 MHz band) made of one K-inverter (a shunt short-circuited stub), one
quarter-wave line, and a shortening of that line that cancels the pad's susceptance. For a radio
beside LTE bands and 5 GHz Wi-Fi the board can carry instead a multi-pole variant of the same
network, three poles of 0.1 dB ripple over 13%, which rejects at least 23.8 dB at 2.0 GHz and 15.8 dB
at 2.9 GHz for 1.23 dB of S21 (section The multi-pole network). The die holds the RF pads with
dual-diode ESD, an RC-triggered rail clamp, the LNA, a bias mirror with power-down fed from a host
reference, an RF power detector on the output, a test mux to a DC test pad, a power-on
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
 por: power-on reset on VDDD, with RSTN and PD -> RSTI; PD's pull-up
 ctrlpwr: the controller's rail switched off under PD, its reset held until the rail is up
 clamp: RC-triggered sg13_hv NMOS across VDD and VSS
```

## Pins

Directions are the IP's: "in" is driven by the host or the board, "out" by the IP. The digital inputs
are CMOS on VDDD: every bench drives them rail to rail (0 V and VDDD) with 1 ns edges through 1 kohm
or 50 ohm; their switching thresholds were not characterised.

| Pin | Direction | Function | Level | Load it sees, or presents |
|---|---|---|---|---|
| RFIN | in | RF input, from port 1 through the board network (section Board network) | DC 0 V (Cblk on die) | presents 2.05 mS in parallel with 509 fF at 2.44 GHz (tt; 1.76 to 2.29 mS and 504 to 518 fF over the corners), the admittance `make network` simulates on the extracted die, remade in the run |
| RFOUT | out | RF output | DC 0 V (Cout on die) | drives a 50 ohm load (port 2) |
| TEST | out | DC test output: VMON in BIAS, the detector in DET_ZERO and DET_RF, undriven otherwise | 0 to VDD | the tester's probe, 1 Mohm in parallel with 10 pF |
| VDD, VSS | supply | analog supply and ground | 1.08 to 1.32 V | 5.52 mA in normal mode (tt, the run's power bench) |
| VDDD | supply | the controller's, its supply switch's and the power-on reset's supply | equal to VDD | 3.09 uW at tt in normal mode, outside frames (the run's power bench) |
| IREF | in (current) | the host's 20 uA reference, fed from VDD, into the bias block | the pin sits at 0.27 V (fast_hot) to 0.42 V (slow_cold) with 20 uA in it (0.34 V at tt): the host's source must hold 20 uA with 0.66 to 1.05 V across it | PD opens its path and pulls it to VDD |
| PD | in | power-down, high = off | VDDD CMOS | an on-die pull-up to VDDD of 0.15 uA (slow_hot) to 0.35 uA (fast_hot), 0.29 uA at tt, into a host driver that holds it low; floating, PD powers the IP down |
| RSTN | in | the controller's reset, low = reset | VDDD CMOS | gates of the power-on reset's logic |
| SCLK, SDI, CSN | in | the serial frame | VDDD CMOS, SCLK at most 10 MHz | one standard-cell input each (through the controller's port buffers) |

IREF's and PD's figures are from the look-only decks devices_op and por_levels (`signoff sim
configs/look.toml BENCH --corner C --schematic`, commit 6cb3204, 2026-12-24 19:03 UTC, schematic).
The IP protects RFIN, RFOUT and TEST only (section ESD); every other pin is the integrator's to pad and
protect.

## Modes

| Mode | PD | Controller state | LNA | Detector | TEST |
|---|---|---|---|---|---|
| Normal | 0 | NORMAL | on | off | isolated |
| Bias test | 0 | BIAS | on | off | VMON, tracks the LNA current (1/118 of it into about 11 kohm) |
| Detector zero | 0 | DET_ZERO | on | on, the tone on its gate shunted to VSS | the detector's zero |
| Detector with RF | 0 | DET_RF | on | on, live | the zero plus the step |
| Power-down | 1 | its rail off, reset on return | off | off | isolated |

The production test reads VMON in BIAS, then the zero in DET_ZERO and the detector in DET_RF with the
tone on in both detector states; the step is the difference of the two readings. Each reading is taken
after the probe has settled from the previous state.

### The serial frame

CSN low, 16 bits on SDI, MSB first, each taken on SCLK's rising edge; bits 15:4 are the fixed key,
bits 3:0 the command (1 = step). The key is the controller's parameter KEY (rtl/test_ctrl.sv), 12'hA5C
as delivered; an integrator who changes it passes another value at instantiation and in the tester's
program. The frame that steps the state is therefore 0xA5C1. When CSN rises, a frame of exactly 16
bits with the key and command 1 advances the state NORMAL -> BIAS -> DET_ZERO -> DET_RF -> NORMAL; any
other frame (wrong key, wrong command, fewer or more than 16 bits, or no SCLK edge at all) sets NORMAL.

```
        ___                                                                           ______
 CSN       \_________________________________________________________________________/
              >= 20 ns      100 ns                                          >= 20 ns
 SCLK  _____________/~~\____/~~\____/~~\__ ... __/~~\____/~~\____/~~\_______________________
 SDI   ========X  b15  X  b14  X  b13  X   ...   X  b2   X  b1   X  b0   X=================
               |<----------- key 0xA5C: 1010 0101 1100 ---------->|<- cmd 0001 ->|
 bits are taken on SCLK's rising edges; SDI set up 50 ns before each, held 0 ns after
```

The waiting time after each step, from CSN's rising edge to the reading, as the run's modes bench
takes it (benches/modes_gen.py; the tester's probe of 1 Mohm and 10 pF on TEST). Shorter waits were not
simulated.

| Step into | Wait before reading TEST | What settles |
|---|---|---|
| BIAS | 1.63 us (read over the next 0.5 us) | the probe charging to VMON |
| DET_ZERO (from BIAS) | 1.88 us, the tone on for its last 0.25 us (read over 50 ns) | the probe coming down from VMON, then the detector's filter under the tone |
| DET_RF (from DET_ZERO) | 0.68 us, the tone on for its last 0.25 us (read over 50 ns) | the detector's filter |
| NORMAL (from DET_RF, or any other frame) | TEST is undriven from 0.13 us on | the probe's charge decays with its own 10 us |
| the first frame after PD falls | 1 us from PD falling to CSN falling (the bench sends one at 10 us and one at exactly 1 us) | the LNA and bias restart; the controller's rail comes up and its reset is held until the rail is up |

Timing that the host keeps (flow/test_ctrl.sdc, the constraints with which the run's flow bench timed
the routed controller at the kit's slow and fast corners with 5% derates: setup slack 18.45 ns and
hold slack 0.176 ns at worst, no routing violation; doc/flow.md):

| Parameter | Least | Note |
|---|---|---|
| SCLK period | 100 ns | at most 10 MHz |
| SDI set-up before SCLK's rising edge | 50 ns | |
| SDI hold after SCLK's rising edge | 0 ns | |
| CSN lead: CSN falling to the first SCLK rising edge | 20 ns | the controller recognises a new frame on its first SCLK edge |
| CSN lag: the last (16th) SCLK rising edge to CSN rising | 20 ns | the verdict is registered on the 16th edge; a frame whose CSN rises with its last edge counts as short |
| RSTN release before CSN falls | 20 ns | RSTN is released while CSN is high; timed by the flow as recovery |
| PD release before CSN falls | 1 us | the controller's rail comes up and its reset is held for 223 ns (fast_hot) to 675 ns (slow_cold) after PD falls (pd_release_reset, 8 mismatch samples a corner); the flow times PD's release at 20 ns like RSTN's, which leaves the rail out |
| CSN high between frames | none | the timing needs no least high time; the benches use 60 ns or more |

The whole-circuit benches send SDI set up exactly 50 ns before each SCLK edge at 10 MHz; their
frames lead by 70 ns and lag by 100 ns, hold SDI 50 ns, and RSTN rises 8 us and PD falls 10 us before
CSN falls (1 us in the case that tests the least wait). The shorter least values in the table rest on
the flow's static timing of the routed controller, not on a simulation.

No clear or set that switches on CSN's edges reaches the state register: CSN's falling edge toggles a
frame marker, the receiver on SCLK restarts on the first edge that finds the marker changed, and CSN's
rising edge takes the receiver's registered verdict only if the receiver has seen this frame.

### Reset rules

- RSTN low resets the controller at once, in assert and release; the first frame after the release is
  obeyed.
- PD high switches the controller's rail off (ip/ctrlpwr.cir), so its flops lose their state. When PD
  falls the rail comes back, and the controller's reset is held until the rail is up, so the flops wake
  into NORMAL. The first frame 1 us after PD falls is obeyed (modes bench, every corner).
- A power-on reset on VDDD holds the controller in NORMAL while VDDD ramps (RC of 5 us: it releases
  about 3.5 us after a 10 us ramp ends), whatever state its flops woke in.
- After VDDD has been off, leave it off for at least 25 us, the benches' off time between power-ups
  (shorter power-offs were not simulated).
- A dip of VDDD alone (VDD steady) to 0.4 V for 10 us resets the controller: the power-on reset's
  brown-out detector empties its RC node while VDDD is below its level (0.65 V at fast_hot to 0.93 V
  at slow_cold, look-only deck por_levels, schematic), and the reset is released the usual 3.5 us or
  more after VDDD is back. The power-up bench ends with that dip at every corner, then PD high for
  5 us and its release.
- PD opens the brown-out detector: under power-down it draws leakage only and does not watch VDDD.

## Electrical characteristics

Conditions: supply 1.08 to 1.32 V, temperature -20 to 85 C; the four locked corners are tt (1.2 V,
27 C), slow_cold (ss, 1.08 V, -20 C), slow_hot (ss, 1.08 V, 85 C) and fast_hot (ff, 1.32 V, 85 C),
with the kit's resistor, capacitor and HBT corners to match. 50 ohm ports, the board network's lossy
lines included.

Every figure is the run's. "Least" and "greatest" are over the four locked corners (the corner in
brackets); "typical" is tt. "Extracted" means the lna, bias, rfpad, clamp and detector are Magic's
extraction of their drawn layouts (capacitance only), and the test mux, the power-on reset, the
controller's supply switch and the routes between blocks are schematics with estimated wire loads.
"Controller RTL" means the controller ran as its RTL in d_cosim beside the transistors; "model" means
the real-number model fed from block simulations of the extracted blocks at the same corner. "Limit"
is the specification's, or the project's own row where marked.

| Parameter | Conditions | Least | Typical | Greatest | Unit | Limit | Source |
|---|---|---|---|---|---|---|---|
| S21 | 2.45 GHz, 50 ohm ports, board lines included | 11.52 (slow_hot) | 12.40 | 12.40 (tt) | dB | at least 10 dB | extracted |
| worst S11 | 2.400 to 2.4835 GHz | -18.56 (tt) | -18.56 | -16.08 (slow_cold) | dB | at most -8 dB | extracted |
| S22 | 2.45 GHz | -8.27 (slow_cold) | -8.12 | -7.49 (slow_hot) | dB | | extracted |
| S12 | 2.45 GHz, through the board network | -21.90 (slow_cold) | -21.39 | -21.13 (fast_hot) | dB | | extracted |
| power-down isolation | S21 at 2.45 GHz with PD high | -25.17 (tt) | -25.17 | -24.35 (fast_hot) | dB | | model |
| noise figure | 2.45 GHz, the lines' noise added | 2.34 (slow_cold) | 2.70 | 3.29 (fast_hot) | dB | at most 5 dB | extracted |
| tone gain, whole circuit | 2.45 GHz, controller in NORMAL, 30 ns transient | 11.44 (slow_hot) | 12.35 | 12.35 (tt) | dB | at least 10 dB | extracted, controller RTL |
| input 1 dB compression point | at port 1 | -18.17 (slow_cold) | -16.40 | -15.18 (fast_hot) | dBm | at least -20 dBm (own row; a stretch row of the lock) | model |
| input 1 dB compression point | at port 1, whole die through the network's Thevenin equivalent (model bench) | -18.27 (slow_cold) | -16.56 | -15.32 (fast_hot) | dBm | | extracted |
| input third-order intercept | at port 1, tones at 2.44 and 2.46 GHz, from -40 and -30 dBm a tone, the worse side, whole die through the network's Thevenin equivalent | -9.08 (slow_cold) | -7.16 | -5.82 (fast_hot) | dBm | at least -10 dBm (own row) | extracted |
| input third-order intercept | the same, the model's own two-tone | -8.95 (slow_cold) | -7.04 | -5.83 (fast_hot) | dBm | within 0.3 dB of the whole die's (own row) | model |
| supply current, normal mode | VDD, VDDD and the host reference (model bench's supply deck) | 4.59 (slow_cold) | 5.53 | 6.30 (fast_hot) | mA | | extracted |
| supply power, normal mode | VDD and VDDD, from a transient; at tt only | | 6.63 | | mW | at most 10 mW | extracted |
| power-down current | VDD, VDDD and the host reference, ESD included; at fast_hot only | | | 0.365 (fast_hot) | uA | at most 2 uA | extracted, the controller's routed netlist |
| detector step | DET_RF less DET_ZERO, -25 dBm tone, untrimmed | 8.56 (fast_hot) | 11.17 | 12.11 (slow_cold) | mV | at least 5 mV | extracted |
| detector step under mismatch | 8 seeded samples at each corner | 8.33 (fast_hot, sample 8) | 10.90 to 11.65 | 12.60 (slow_cold, sample 6) | mV | at least 5 mV | extracted |
| detector step, low supply | fast transistors, 85 C, 1.08 V | 7.05 | | | mV | at least 5 mV (own row) | extracted |
| detector step, low supply, under mismatch | the same, 8 seeded samples | 6.89 (sample 8) | | 7.30 (sample 6) | mV | at least 5 mV (own row) | extracted |
| detector zero | TEST in DET_ZERO (modes bench) | 198.6 (slow_cold) | 288.3 | 367.9 (fast_hot) | mV | | extracted, controller RTL |
| zero's shift with the tone on | share of the step (detector bench) | 3.3 (fast_hot) | 3.5 | 5.4 (slow_hot) | % | at most 10% (design review) | extracted |
| VMON on TEST | BIAS (modes bench) | 481.0 (slow_cold) | 507.4 | 514.2 (fast_hot) | mV | | extracted, controller RTL |
| S21 under mismatch | 8 seeded samples at slow_hot and fast_hot | 11.43 (slow_hot, sample 8) | | 12.01 (fast_hot, sample 6) | dB | at least 10 dB (own row) | extracted |
| start-up settling | from PD release or VDD at 98% (1 us and 10 us ramps), to 2% | 45.6 (fast_hot) | 64.6 | 336.9 (slow_hot) | ns | at most 1000 ns | extracted |
| controller's reset after PD falls | PD falling to RSTC released, 8 seeded samples at each corner | 222.7 (fast_hot, sample 6) | 381.3 to 405.4 | 675.5 (slow_cold, sample 8) | ns | at most 980 ns (own row) | schematic, the flow's fillers and cells on the rail |
| least mu, 0.1 to 20 GHz | die alone, each corner at -20 and 85 C and 1.08 and 1.32 V (16 points) | 1.022 (fast_hot, -20 C, 1.32 V) | 1.030 (tt, 27 C, 1.2 V) | 1.037 (slow process, -20 C, 1.08 V) | | at least 1 | extracted |
| test modes | wrong TEST readings, wrong frames obeyed, test states left on | 0 | 0 | 0 | | 0 | extracted, controller RTL |
| power-up, VDDD dip and PD release | TEST left connected after each | 0 | 0 | 0 | | 0 (own row) | extracted, controller RTL |
| ESD: RFIN and RFOUT pads' peak | 1 A, 10 ns rise, die unpowered, larger of both polarities | 13.96 (fast_hot) | 14.73 | 15.85 (slow_cold) | V | at most 10 V (own rows): missed | extracted |
| ESD: TEST pad's peak | the same | 13.91 (fast_hot) | 14.67 | 15.77 (slow_cold) | V | at most 10 V (own row): missed | extracted |
| ESD: unpowered VDD's peak | the same, highest of the six pulses | 2.62 (fast_hot) | 2.78 | 3.10 (slow_hot) | V | | extracted |
| ESD: LNA gate peak | 1 A into RFIN, both polarities | 2.06 (fast_hot) | 2.28 | 2.56 (slow_hot) | V | at most 4 V (own row; a stretch row of the lock) | extracted |
| ESD: test mux's inner node | 1 A into TEST, both polarities | 2.56 (fast_hot) | 2.61 | 2.93 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: LNA's d2 | 1 A into RFOUT, both polarities | 3.14 (fast_hot) | 3.39 | 3.74 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: LNA's M2 gate to drain | 1 A into RFOUT, both polarities | 2.84 (fast_hot) | 3.10 | 3.44 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: detector's follower gate | 1 A into RFOUT, both polarities | 1.66 (fast_hot) | 1.95 | 2.20 (slow_cold) | V | at most 4 V (own row) | extracted |
| rejection, one-pole | S21 at 2.45 GHz less S21 at 2.0 GHz / at 2.9 GHz | 4.51 / 3.34 (fast_hot) | 4.75 / 3.68 | 5.06 / 4.08 (slow_hot) | dB | | extracted |
| S21, multi-pole network | 2.45 GHz, the multi-pole network in place of the one-pole | 10.28 (slow_hot) | 11.17 | 11.17 (tt) | dB | at least 10 dB (own row) | extracted |
| S21 under mismatch, multi-pole network | 8 seeded samples at slow_hot | 10.19 (sample 8) | | 10.37 (sample 2) | dB | at least 10 dB (own row) | extracted |
| worst S11, multi-pole network | 2.400 to 2.4835 GHz | -19.78 (tt) | -19.78 | -16.85 (slow_cold) | dB | at most -8 dB (own row) | extracted |
| noise figure, multi-pole network | 2.45 GHz, the lines' noise added | 3.49 (slow_cold) | 3.95 | 4.64 (fast_hot) | dB | at most 5 dB (own row) | extracted |
| rejection at 2.0 GHz, multi-pole network | S21 at 2.45 GHz less S21 at 2.0 GHz | 23.85 (fast_hot) | 24.13 | 24.51 (slow_hot) | dB | at least 15 dB (own row) | extracted |
| rejection at 2.9 GHz, multi-pole network | S21 at 2.45 GHz less S21 at 2.9 GHz | 15.81 (fast_hot) | 16.25 | 16.75 (slow_cold) | dB | at least 15 dB (own row) | extracted |

Per corner at tt, slow_cold, slow_hot and fast_hot: S21 12.40, 12.15, 11.52 and 11.87 dB; worst S11
-18.56, -16.08, -16.63 and -17.02 dB; noise figure 2.70, 2.34, 3.15 and 3.29 dB; S22 -8.12, -8.27,
-7.49 and -7.87 dB; S12 -21.39, -21.90, -21.71 and -21.13 dB; power-down isolation -25.17, -25.05,
-24.45 and -24.35 dB; detector step 11.17, 12.11, 8.89 and 8.56 mV; the controller's reset released
381 to 405, 635 to 675, 487 to 519 and 223 to 236 ns after PD falls. The detector's step under
mismatch spread 10.90 to 11.65 mV at tt, 11.90 to 12.60 at slow_cold, 8.71 to 9.11 at slow_hot and
8.33 to 8.88 at fast_hot; S21 under mismatch 11.43 to 11.60 dB at slow_hot and 11.76 to 12.01 dB at
fast_hot. The multi-pole network's figures per corner are in its own section.

The least mu lies at 0.1 GHz, the lossless limit of the AC-coupled ports, at the eight points of the
typical and fast processes, and at 20 GHz, the sweep's top, at the eight points of the slow process
(1.031 to 1.037).

Under power-down at fast_hot the LNA's share is 245 nA of the 365 nA, the power-on reset's 31 nA, the
bias block's 29 nA, the clamp's 23 nA, and the controller's 0.19 nA behind its supply switch (the
pdown bench's second die on per-block supplies). The controller's routed netlist (66 cells) is the
flow's, written as the kit's standard cells in SPICE, with the flow's decap fillers on its rail
(21.6 pF at tt, from the flow's DEF).

The controller (row logic_bench: 1468 checks of the controller around the model, none failed;
logic_reset: no unknown output after reset) and its flow (no routing violation, no violation of the
flow's own DRC, setup slack 18.45 ns, hold slack 0.176 ns) run once, with no corner.

### Third-order intercept

Two tones of equal power at 2.44 and 2.46 GHz meet the whole die through the one-pole network's
Thevenin equivalent at 2.45 GHz, the same equivalent as the detector bench's (bench model_twotone: one
60 ns transient at a 5 ps step for each level from -50 to -10 dBm a tone). After 10 ns to settle, an
FFT over one 50 ns beat period gives each output tone and the third-order products at 2.42 and
2.48 GHz into RFOUT's 50 ohm. The intercept is taken from -40 and -30 dBm a tone, where lines of
slope 1 and 3 through both levels meet, on each side of the pair; the worse side is the figure. The
model's own two-tone goes through the same code. From the run:

| Figure | tt | slow_cold | slow_hot | fast_hot | Row (limit) |
|---|---|---|---|---|---|
| input intercept, whole die, worse side | -7.16 dBm | -9.08 dBm | -8.17 dBm | -5.82 dBm | iip3 (at least -10 dBm) |
| lower side / upper side | -7.15 / -7.16 dBm | -9.08 / -9.08 dBm | -8.17 / -8.15 dBm | -5.82 / -5.81 dBm | |
| slope of the tone / of the product, -40 to -30 dBm | 0.988 / 3.006 | 0.981 / 2.985 | 0.985 / 2.987 | 0.991 / 3.018 | |
| input intercept less the input 1 dB point, whole die | 9.40 dB | 9.19 dB | 9.18 dB | 9.50 dB | |
| model's input intercept | -7.04 dBm | -8.95 dBm | -7.97 dBm | -5.83 dBm | |
| model's slopes | 0.988 / 2.990 | 0.982 / 2.974 | 0.985 / 2.980 | 0.991 / 2.992 | |
| model less the whole die | 0.115 dB | 0.129 dB | 0.205 dB | -0.008 dB | model_iip3 (at most 0.3 dB apart) |
| the equivalent's error at the pad against the lines, 2.42 / 2.44 / 2.46 / 2.48 GHz | 0.018 / 0.001 / 0.005 / 0.028 dB | 0.000 / -0.006 / 0.011 / 0.050 dB | 0.006 / -0.004 / 0.010 / 0.046 dB | 0.029 / 0.005 / 0.000 / 0.013 dB | |
| the equivalent's phase about 2.45 GHz, largest turn | 2.66 deg | 2.77 deg | 2.82 deg | 2.53 deg | |

A pure third-order law puts the intercept 9.64 dB above the 1 dB point; the die sits 0.14 to 0.46 dB
under that. For example, two interferers of -40 dBm each whose product falls in the channel put it
at 3 x (-40) - 2 x (-9.08) = -101.8 dBm, referred to port 1, at slow_cold. The equivalent's error
is the ratio of the pad voltages behind it and behind the lines, each into its own copy of the die.
The equivalent keeps only the magnitude of the network's open-circuit ratio, so its phase is off by a
constant that no tone run sees. What two tones see is the turn about that constant. The plot is in
section Plots.

## The model

A real-number SystemVerilog model (model/nipmatchlna_rnm.sv) covers gain, noise figure, compression
and the third-order intercept, the detector's transfer, power-down and the test modes. Its
parameters come from block simulations at the blocks' terminals, made at the same corner in the same
run (the model bench), never from the chain's own S21. Its noise comes from the LNA's two-port noise parameters at its own terminals, so that another
board network gives its own noise figure.

The run's model, model_detector and model_twotone benches at each corner, each figure against the
transistors of the same run (doc/model.md: the equations, each parameter's block run, the planted faults):

| Figure | tt | slow_cold | slow_hot | fast_hot | Row (limit) |
|---|---|---|---|---|---|
| model S21 | 12.401 dB | 12.145 dB | 11.512 dB | 11.872 dB | model_gain (at least 10 dB) |
| transistor S21 | 12.404 dB | 12.149 dB | 11.516 dB | 11.874 dB | |
| difference | 0.0024 dB | 0.0043 dB | 0.0041 dB | 0.0017 dB | model_s21 (0.5 dB), model_agreement (0.05 dB) |
| model S21, multi-pole network | 11.167 dB | 10.912 dB | 10.277 dB | 10.637 dB | |
| transistor S21, multi-pole network | 11.169 dB | 10.916 dB | 10.281 dB | 10.639 dB | |
| difference | 0.0024 dB | 0.0043 dB | 0.0041 dB | 0.0017 dB | model_multipole_agreement (0.05 dB) |
| model noise figure | 2.698 dB | 2.340 dB | 3.148 dB | 3.292 dB | |
| difference from the noise bench | 0.0006 dB | 0.0008 dB | 0.0009 dB | 0.0005 dB | model_nf (0.2 dB) |
| model input 1 dB point | -16.40 dBm | -18.17 dBm | -17.20 dBm | -15.18 dBm | ip1db_gated (at least -20 dBm) |
| difference from the whole die's | 0.161 dB | 0.098 dB | 0.157 dB | 0.136 dB | model_ip1db (0.3 dB) |
| model input third-order intercept | -7.04 dBm | -8.95 dBm | -7.97 dBm | -5.83 dBm | |
| difference from the whole die's | 0.115 dB | 0.129 dB | 0.205 dB | 0.008 dB | model_iip3 (0.3 dB) |
| model step at -25 dBm | 11.41 mV | 12.45 mV | 9.08 mV | 8.69 mV | |
| difference from the detector bench's | 2.21% | 2.79% | 2.15% | 1.51% | model_det_step (5%) |

The four planted slips were each caught at every corner: R_F at half length moved the model and the
transistors together to 9.06 to 9.73 dB, under model_gain's 10 dB; the LNA's y12 left out of the
model's input admittance put the model 1.85 to 2.37 dB off the transistors (model_s21); the RFOUT
pad left out of the LNA's load put it 0.159 to 0.176 dB off (model_agreement); the multi-pole's
vias left out of the model's network put it 0.147 to 0.230 dB off behind that network
(model_multipole_agreement).

## Board network

The board carries the filter-type match between port 1 (50 ohm) and the RFIN pad: one K-inverter
realised as a shunt short-circuited stub at port 1, and one line of Z1 from there to the pad, shortened
from a quarter wave to cancel the pad's susceptance. The stub reaches the board's ground plane through
a via, whose inductance the design includes. Its values are generated by design/match.py into
board/match_values.inc (`make network`), sized for the centre of the four corners' pad admittance on
the extracted die; the run remade the file and found it equal to the committed one.

```
                          Z1 = 56.77 ohm, 10.154 mm
  port 1  o----+--------------------------------------------------o  RFIN pad (die)
  50 ohm       |   (tee at port 1's reference plane)     (far end: the pad; bond wire not modelled)
               |
               |  stub: Z0 = 50.00 ohm, 4.129 mm
               |
              via, 0.0826 nH
               |
              GND
```

| Item | Value |
|---|---|
| substrate assumed | microstrip on the patch substrate, 0.508 mm thick, effective permittivity 2.7 (phase velocity 0.609 c; a quarter wave at 2.44 GHz is 18.693 mm) |
| line loss assumed | 0.11 dB a matched quarter wave (5.88 dB/m), all in R' = 2 alpha Z (ngspice's LTRA takes no G with L and C) |
| Z1 line | 56.77 ohm, 10.154 mm: R' 76.92 ohm/m, L' 311.16 nH/m, C' 96.55 pF/m |
| shorted stub | 50 ohm, 4.129 mm: R' 67.75 ohm/m, L' 274.05 nH/m, C' 109.62 pF/m |
| stub's via | 0.3 mm drill through the 0.508 mm board: 0.0826 nH (Goldfarb and Pucel), 1.27 ohm at 2.44 GHz; the stub and its via make 20.80 ohm |
| prototype (0.5 dB ripple, one pole, 2.44 GHz, 250 MHz) | Z1 56.77 ohm, x1 44.59 ohm, K01 18.08 ohm, dl -5.292 mm; stub 4.389 mm and line 9.273 mm before the exact solve at f0 |
| pad admittance it is sized for | 2.0279 mS in parallel with 510.9 fF at 2.44 GHz (centre of the corners: 1.7645 to 2.2913 mS, 504.0 to 517.8 fF) |
| available loss from 50 ohm, 2.45 GHz | 0.463 dB |
| Thevenin equivalent at the pad, 2.45 GHz, port 1's generator behind 50 ohm | 37.67 + j116.8 ohm (37.67 ohm and 7.59 nH), open-circuit voltage 0.8229 of the generator's EMF |

S11's sensitivity to the board's tolerance (design/match.py's ABCD model of the lossy lines with each
corner's simulated pad admittance; worst S11 from 2.400 to 2.4835 GHz over the four corners; limit
-8 dB):

| Board | Worst in-band S11 |
|---|---|
| as designed | -16.08 dB |
| Z1 line 2% long / short | -12.75 / -13.81 dB |
| stub 2% long / short | -14.90 / -15.53 dB |
| Z1 5% high / low | -15.28 / -15.98 dB |
| stub's impedance 5% high / low | -13.69 / -13.90 dB |
| via 0.1 nH more / less | -12.01 / -11.66 dB |

The via and the line's length matter most: 0.1 nH is more than the via's own inductance, and 2% of
the line is 0.2 mm. The as-designed figure of the line model equals the sparam bench's worst S11 of
the run (-16.08 dB at slow_cold).

## The multi-pole network

The one-pole network rejects little out of band: in the run, 4.5 to 5.1 dB at 2.0 GHz and 3.3 to
4.1 dB at 2.9 GHz, where a patch radio meets LTE bands. The board can carry instead a three-pole
version of the same filter-type match (board/multipole.cir, values generated by design/match.py into
board/multipole_values.inc, remade in the run and equal to the committed file). The one-pole stays the
network of every locked row; the multi-pole has rows of its own, judged at the four corners on the
same extracted die.

```
           res1: 50 ohm, 30.197 mm      res2: 50 ohm, 33.628 mm      pad line: 48.81 ohm, 12.712 mm
 port 1 o---+------------------------+--------------------------+-----------------------------o RFIN pad
 50 ohm     |                        |                          |
          stub1                    stub2                      stub3        (each 50 ohm)
          5.830 mm                 2.090 mm                   1.369 mm
            |                        |                          |
          2 vias                   2 vias                     2 vias       (0.054 nH a pair)
            |                        |                          |
           GND                      GND                        GND
```

The shorted stubs are the K inverters, the two lines between them are half-wave resonators
(shortened by the inverters' own phase), and the line at the pad is the one-pole's quarter-wave line
of Z_N, shortened to cancel the pad's susceptance. The order is odd because an even-order Chebyshev
has its ripple peak at f0, where the exact solve forces a match. Each stub's length runs from the
through line's centre to its vias' centre; the tee junctions are not modelled.

| Item | Value |
|---|---|
| prototype | Chebyshev, 0.1 dB ripple, three poles, 2.44 GHz, 13% band; g 1.0316, 1.1474, 1.0316, 1.0000 |
| inverters K01, K12, K23 | 22.25, 9.38, 6.56 ohm |
| stubs, 50 ohm | 5.830, 2.090 and 1.369 mm; with their vias 27.74, 9.73 and 6.67 ohm at f0 |
| resonators, 50 ohm | 30.197 and 33.628 mm (a half wave is 37.386 mm) |
| pad line | 48.81 ohm, 12.712 mm |
| vias | two a stub, 1 mm apart: 0.0539 nH a pair; each stub's line carries at least 7.1 times its vias' reactance |
| line loss assumed | as the one-pole's |
| available loss from 50 ohm, 2.45 GHz | 1.697 dB |

We use two vias a stub because the last inverter needs only about 6 ohm of stub reactance: a single
via would carry a fifth of it, and its tolerance would move the coupling as much (design failures,
item 69).

### Choosing the band

design/match.py computes each candidate on the line network with each corner's pad admittance from
the run's extracted die, the die's gain taken flat: the mismatch and dissipation at 2.45 GHz, S21's
change from the one-pole, the available loss's change (which is NF's), the least rejection over the
corners, the worst in-band S11 and the least ratio of a stub's line reactance to its vias'. The last
column adds S21's change at slow_hot to the one-pole's 11.52 dB of the run.

| Poles, ripple, band | Mismatch (dB) | Dissipation (dB) | S21 change (dB) | NF change (dB) | Rejection at 2.0 / 2.2 / 2.7 / 2.9 GHz (dB) | Worst S11 (dB) | Stub to via | S21 at slow_hot (dB) |
|---|---|---|---|---|---|---|---|---|
| 3, 0.1 dB, 10% | 0.018 | 2.289 | -1.68 to -1.71 | +1.67 | 30.1 / 12.6 / 9.2 / 21.8 | -15.85 | 4.4 | 9.81 |
| 3, 0.1 dB, 11% | 0.017 | 2.103 | -1.51 to -1.52 | +1.50 | 27.9 / 10.5 / 7.1 / 19.5 | -16.22 | 5.3 | 9.99 |
| 3, 0.1 dB, 12% | 0.016 | 1.948 | -1.36 to -1.37 | +1.36 | 25.9 / 8.6 / 5.3 / 17.4 | -16.55 | 6.1 | 10.15 |
| **3, 0.1 dB, 13%** | 0.016 | 1.817 | -1.23 | +1.23 | 24.1 / 7.0 / 3.8 / 15.5 | -16.85 | 7.1 | 10.28 |
| 3, 0.1 dB, 14% | 0.015 | 1.704 | -1.12 to -1.13 | +1.13 | 22.4 / 5.6 / 2.6 / 13.7 | -17.12 | 8.0 | 10.39 |
| 3, 0.1 dB, 15% | 0.015 | 1.608 | -1.03 to -1.04 | +1.04 | 20.8 / 4.5 / 1.7 / 12.0 | -17.36 | 9.1 | 10.49 |
| 3, 0.5 dB, 13% | no design: the exact solve would move the last stub from 0.846 to 0.967 mm, past its 10% bound | | | | | | | |
| 5, 0.1 dB, 15% | 0.016 | 3.388 | -2.75 to -2.81 | +2.71 | 47.4 / 15.3 / 9.0 / 32.9 | -15.72 | 7.2 | 8.71 |

We chose three poles at 0.1 dB over 13%: it is the one band that keeps both S21 over 10 dB at
slow_hot and 15 dB of rejection at 2.9 GHz. A band 1% wider leaves 13.7 dB at 2.9 GHz, and 1%
narrower takes 0.13 dB more of S21's thin margin at slow_hot. Five poles reject far more, but cost
2.8 dB of S21. The line network's upper skirt is softer than the lumped prototype's, so the
prototype's rejection figures overstate it at 2.9 GHz.

### Figures of the run

The run's sparam and noise benches with the multi-pole network in place of the one-pole, extracted
core, at each corner; the margin is to the limit of the row:

| Corner | S21 (dB) | margin | worst S11 (dB) | margin | NF (dB) | margin | S21 change from the one-pole (dB) | NF change (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.17 | 1.17 | -19.78 | 11.78 | 3.95 | 1.05 | -1.23 | +1.25 |
| slow_cold | 10.92 | 0.92 | -16.85 | 8.85 | 3.49 | 1.51 | -1.23 | +1.15 |
| slow_hot | 10.28 | 0.28 | -17.00 | 9.00 | 4.50 | 0.50 | -1.23 | +1.35 |
| fast_hot | 10.64 | 0.64 | -19.40 | 11.40 | 4.64 | 0.36 | -1.23 | +1.35 |

Under the 8 mismatch samples at slow_hot S21 spreads from 10.19 to 10.37 dB, 0.19 dB over the limit
at worst. S21's change from the one-pole is the design script's -1.23 dB at every corner, to the
hundredth. The network's available loss in the noise bench is 1.697 dB against the one-pole's
0.463 dB.

Rejection, S21 at 2.45 GHz less S21 at each frequency, in dB (the rows hold 2.0 and 2.9 GHz to at
least 15 dB; the others are printed):

| Frequency | tt | slow_cold | slow_hot | fast_hot | one-pole, over the corners |
|---|---|---|---|---|---|
| 1.9 GHz | 30.22 | 30.49 | 30.66 | 29.89 | 5.94 to 6.60 |
| 2.0 GHz | 24.13 | 24.33 | 24.51 | 23.85 | 4.51 to 5.06 |
| 2.2 GHz | 7.03 | 6.86 | 7.00 | 7.10 | 1.73 to 1.95 |
| 2.7 GHz | 4.10 | 4.30 | 4.16 | 4.01 | 1.46 to 1.95 |
| 2.9 GHz | 16.25 | 16.75 | 16.72 | 15.81 | 3.34 to 4.08 |
| 4.9 GHz | 12.30 | 12.75 | 12.90 | 11.79 | 11.35 to 12.46 |
| 5.5 GHz | 21.31 | 21.77 | 21.94 | 20.79 | 11.73 to 12.86 |
| 7.3 GHz | 7.27 | 7.69 | 7.90 | 6.80 | 10.93 to 12.12 |
| highest S21 from 3 to 12 GHz, less S21 at 2.45 GHz | -5.57 at 8.09 GHz | -5.95 at 8.09 GHz | -6.16 at 8.10 GHz | -5.22 at 8.10 GHz | -4.22 to -5.04, at 3 GHz |

The resonators' spurious passbands near 4.85, 7.2 and 8.1 GHz leave the multi-pole network worse
than the one-pole above 7 GHz: near 8.1 GHz S21 comes within 5.2 dB of the tone's. A receiver that
meets blockers there needs a low-pass beside the network, which we have not designed.

We compare it with the external chip filter of a wireless LAN card, which loses 1.5 dB and rejects
30 dB at 1.9 GHz. The multi-pole network's available loss is 1.70 dB, 0.20 dB more, and it rejects 29.89 to
30.66 dB at 1.9 GHz in the run (30.1 dB at least in the design script's line model).

### Board tolerance

The multi-pole network is more sensitive to the board than the one-pole. design/match.py prints,
over the four corners, the worst in-band S11, S21's fall at 2.45 GHz and the least rejection at 2.0
and 2.9 GHz under each error (the die's gain taken flat):

| Board | Worst S11 (dB) | S21's fall (dB) | Rejection at 2.0 GHz (dB) | Rejection at 2.9 GHz (dB) |
|---|---|---|---|---|
| as designed | -16.85 | 0.00 | 24.07 | 15.51 |
| resonators 2% long / short | -15.25 / -16.99 | 0.07 / 0.05 | 22.63 / 25.29 | 17.20 / 13.50 |
| pad line 2% long / short | -13.57 / -14.32 | 0.09 / 0.05 | 23.55 / 24.47 | 16.19 / 14.69 |
| stubs 2% long / short | -15.82 / -17.18 | -0.01 / 0.03 | 23.40 / 24.73 | 15.40 / 15.63 |
| resonators' impedance 5% high / low | -16.01 / -14.93 | 0.06 / -0.03 | 25.33 / 22.68 | 15.60 / 15.42 |
| pad line's impedance 5% high / low | -15.68 / -15.48 | 0.02 / 0.05 | 23.90 / 24.18 | 15.98 / 15.00 |
| stubs' impedance 5% high / low | -14.76 / -16.08 | -0.01 / 0.08 | 22.49 / 25.67 | 15.24 / 15.79 |
| the two resonators 1% apart | -11.79 | 0.11 | 24.06 | 15.20 |
| stubs 0.25 mm long | -12.73 | 0.00 | 20.08 | 14.67 |
| effective permittivity 2% high / low | -14.98 / -16.02 | 0.03 / 0.02 | 22.80 / 25.26 | 16.70 / 14.21 |
| each via 0.1 nH more / less | -13.59 / -18.04 | -0.04 / 0.21 | 21.17 / 26.96 | 14.92 / 16.13 |

S11 stays under -8 dB in every case. The rejection at 2.9 GHz does not: resonators 2% short, the
effective permittivity 2% low, the pad line 2% short, stubs 0.25 mm long or vias 0.1 nH more each
take it under 15 dB. S21's margin is thin too: vias 0.1 nH less each cost 0.21 dB, more than the
worst mismatch sample's 0.19 dB at slow_hot. The multi-pole rows therefore hold on the nominal board
only. The board must keep the two resonators within 1% of each other and each stub's length to
its vias' centre, and more gain in the die is the way to margin.

Its S21 and S11 from 1.5 to 8 GHz, beside the one-pole's, are in section Plots.

## ESD

The IP protects its three pads and its analog supply; the integrator protects the rest.

| Pin | Protection in the IP |
|---|---|
| RFIN, RFOUT, TEST | each pad has a dual-diode stage (ip/rfpad.cir): the drain junctions of a gate-off sg13_hv NMOS (100 um, l = 0.45 um) to VSS and a gate-off sg13_hv PMOS (170 um, l = 0.4 um) to VDD, drawn under the pad with their metal and vias sized for 1 A at 0.3 A/um^2 (layout/rfpad.py prints each strip's and via's share) |
| VDD to VSS | an RC-triggered rail clamp, a 3200 um sg13_hv NMOS (ip/clamp.cir), which takes a pad's positive pulse after the PMOS diode |
| M1's gate | a secondary clamp of two diode-connected NMOS behind Cblk (ip/lna.cir) |
| TEST's inner node | the test mux sits behind a 2 kohm rppd, and on its inner node a secondary clamp: two diode-connected sg13_hv NMOS of 100 um in series to VSS and a 40 um gate-off sg13_hv NMOS (ip/testmux.cir) |
| VDDD, IREF, PD, RSTN, SCLK, SDI, CSN | none: the integrator's pads and protection (the kit's IO cells need a 3.3 V IOVDD, which this IP does not have); VDDD has no clamp of its own |

The run's esd bench pulses each pad with 1 A, a 10 ns rise, held 100 ns, die alone and unpowered, both
polarities. Its peaks per pad and per corner, in V:

| Pulse | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| +1 A into RFIN | 13.40 | 14.87 | 15.42 | 13.01 |
| -1 A into RFIN | -14.73 | -15.85 | -15.11 | -13.96 |
| +1 A into RFOUT | 13.39 | 14.86 | 15.40 | 13.01 |
| -1 A into RFOUT | -14.73 | -15.85 | -15.11 | -13.96 |
| +1 A into TEST | 13.37 | 14.84 | 15.39 | 12.99 |
| -1 A into TEST | -14.67 | -15.77 | -15.06 | -13.91 |
| unpowered VDD, highest of the six | 2.78 | 2.97 | 3.10 | 2.62 |
| M1's gate, larger of the RFIN pulses | 2.28 | 2.50 | 2.56 | 2.06 |
| the test mux's inner node, larger of the TEST pulses | 2.61 | 2.76 | 2.93 | 2.56 |
| the LNA's d2, larger of the RFOUT pulses | 3.39 | 3.63 | 3.74 | 3.14 |
| M2's gate to drain, the same | 3.10 | 3.34 | 3.44 | 2.84 |
| the detector's follower gate, the same | 1.95 | 2.20 | 2.13 | 1.66 |

Every pad peaks at 13.9 to 15.9 V, over the project's 10 V rows (the drop of the kit's characterised
2 kV diode at 1 A): meeting them takes about 260 um of NMOS and 450 um of PMOS diodes, some 200 fF,
past the pad's 150 fF row, so the three rows stay open after three recorded attempts (design
failures, item 51). The nodes behind the pads stay within the 4 V of their own rows.

Under a pulse into TEST the pad's own devices carry 994 mA of +1 A and 993 mA of -1 A at every
corner. The 2 kohm series resistor passes 5.5 to 5.8 mA (+1 A) and 6.5 to 7.3 mA (-1 A), of which the
mux's thin-oxide pass gates take, at most at any corner, 0.47 mA (XMmn), 0.69 mA (XMmp), 2.09 mA
(XMdn) and 0.74 mA (XMdp) under +1 A, and 2.60 mA (XMmn) and 2.61 mA (XMdn) under -1 A, their PMOS
then under 2 uA; the clamp on the inner node takes the rest.

The pulse is an estimate of a charged discharge's current, not an HBM class: no HBM or CDM rating is
claimed. The figures are simulations of the kit's PSP models, whose junctions run linear above about
2 mA a finger (so the gate-off devices carry most of the pulse in their channels), with no metal
resistance (extraction is capacitance only; layout/rfpad.py estimates the pad's metal at about
0.8 ohm, 0.8 V more at 1 A).

## Layout

The drawn blocks, each by one KLayout script in layout/, each passing the kit's DRC and LVS in its own
sign-off configuration in the run, with no violation of the project's LU.b, wide-metal and TV1.n
checks nor of the kit's antenna rules:

| Block | Script | Size | Area | Own row in its configuration (worst in the run) |
|---|---|---|---|---|
| lna | layout/lna.py | 172.0 x 105.8 um | 18200 um^2 | lna_gain, at least 0.5 dB: 1.72 dB (slow_hot) |
| rfpad | layout/rfpad.py | 60.0 x 83.8 um | 5026 um^2 | pad_cap, at most 150 fF: 148.65 fF (slow_hot) |
| clamp | layout/clamp.py | 111.0 x 209.0 um | 23199 um^2 | clamp_leak, at most 150 nA: 23.5 nA (fast_hot) |
| bias | layout/bias.py | 177.5 x 48.1 um | 8538 um^2 | bias_vmon, 0.41 to 0.61 V: 0.507 to 0.514 V |
| detector | layout/detector.py | 89.5 x 39.0 um | 3485 um^2 | detector_step, at least 6 mV: 9.02 mV (fast_hot) |

The test mux, the power-on reset, the controller's supply switch and the die top are not drawn. The
controller was routed by the kit's stock OpenROAD flow in the run's flow bench (66 cells, 1092 um^2 of
cells in a 9027 um^2 core); the flow's own KLayout DRC found no violation in its GDS, and it had no
LVS (the flow's `make lvs` fails as installed).

Pictures (layout/pictures.py, `make pictures`, from the run's drawn GDS; doc/img/layout.txt):

![lna](img/layout_lna.png)
![rfpad](img/layout_rfpad.png)
![clamp](img/layout_clamp.png)
![bias](img/layout_bias.png)
![detector](img/layout_detector.png)

## Plots

Made by tools/plots.py from the run's folder; doc/img/plots.txt names the files each plot was made
from.

S21, S11, S22 and S12 against frequency at the four corners, extracted core with the board lines:

![S-parameters](img/s_params.png)

S21 and S11 from 1.5 to 8 GHz behind the one-pole (dashed) and the multi-pole (solid) networks at the
four corners, extracted core, the same sparam bench with the network chosen by its parameter:

![both networks](img/networks.png)

Noise figure against frequency, network included (the lines' noise added from their available loss):

![noise figure](img/noise_figure.png)

Edwards-Sinsky mu of the die alone from 0.1 to 20 GHz:

![mu](img/stability.png)

The detector's step against input power (the model bench's detector sweep: the detector alone,
transistors, an ideal tone at RFOUT, mapped to input power by the chain's small-signal S21, so no
compression):

![detector step](img/detector.png)

Two tones at 2.44 and 2.46 GHz: each output tone (circles) and third-order product (squares) of the
whole die, the worse side, against the power of each tone at port 1, with the model's (dashed) and
the lines of slope 1 and 3 through -40 and -30 dBm meeting at the input intercept (section
Third-order intercept):

![two tones](img/two_tone.png)

Start-up: the die's supply current at its VDD pin from power-down release and from 1 us and 10 us
supply ramps:

![start-up](img/startup.png)

## What was run and what was not

Run, in the run: the project's tests (`make test`, 483 passed and 1 listed miss, which signoff/pending
names); the layouts, the project's own LU.b,
wide-metal and TV1.n checks and the kit's antenna deck on every drawn block; each drawn block's
configuration (the kit's DRC, LVS against the schematic, Magic's extraction, its own row at tt,
slow_hot and fast_hot); the models configuration, every row at the four locked corners (stability on
a grid of temperature and supply; with 8 mismatch samples, the detector's step at each corner, the
controller's reset after PD falls at each corner, S21 at slow_hot and fast_hot, S21 behind the
multi-pole network at slow_hot, and the low-supply step at fast_hot), the multi-pole network's rows at
the four corners, its six generated files remade and compared, and its twelve planted faults, each
caught: the power-on reset bypassed and the controller's reset not held by its supply switch
(powerup_reset), det_zero left out of the controller's reset (logic_reset), sel_det also raised in
BIAS (logic_bench, 136 checks failed), the LNA's secondary clamp left unstrapped from M1's gate
(esd_gate_gated), R_F at half length (model_gain), the LNA's y12 left out of the model (model_s21),
the RFOUT pad left out of the model (model_agreement), the multi-pole's vias left out of the model
(model_multipole_agreement), the sparam deck left on the one-pole for the multi-pole rows
(multipole_poles_sparam), and two slips in the measurement code (their tests); and the lna
configuration's layout fault (R_F's end on the cascode node, caught by LVS). Besides the run, M1's
and M2's V_DS
margins under mismatch were read on the schematic (look-only deck devices_op, 8 samples, commit
6cb3204, 2026-12-24 19:02 UTC): 59.2 to 68.6 mV and 247 to 260 mV at slow_hot, 84.0 to 98.1 mV and
78.1 to 99.1 mV at fast_hot, each over the 50 mV the design keeps.

Not run or not modelled:

- The three pads' ESD rows are missed (section ESD).
- The third-order intercept was run behind the one-pole network's equivalent with 20 MHz between the
  tones, at the nominal devices of each corner. It was not run behind the multi-pole network or the
  lines themselves, at other spacings (the model takes the chain as memoryless over the tones'
  spacing), under mismatch, at the crossings, or for interferer pairs outside the band whose product
  falls inside it; the second-order intercept was not run.
- The test mux, the power-on reset, the controller's supply switch and the routes between blocks are
  schematics with estimated wire loads; the die top is not laid out, so nothing checks the whole die's
  DRC, LVS or its wiring.
- Extraction is capacitance only: no wire resistance in any bench.
- Bond wires, the package, the lines' tee junctions and steps, and the board's parasitics beyond its
  lines and the stubs' vias are in no bench.
- The multi-pole rows hold on the nominal board; the board's tolerances are in the design script's
  line model only, and several take the rejection at 2.9 GHz under 15 dB (section The multi-pole
  network).
- The multi-pole network is not in the whole-circuit, detector or model IP1dB benches, which keep the
  one-pole.
- The controller's routed layout had the flow's DRC and no LVS; in the power-down bench it is its
  routed netlist with the flow's decap fillers (21.6 pF on its rail); in the whole-circuit benches it
  is its RTL, with the fillers and its cells (inputs at VSS) loading its rail.
- Of the waits between PD falling and the first frame, only 1 us and 10 us were simulated.
- Mismatch is run on the detector's step (at each corner and at low supply), on S21, on the
  controller's reset after PD falls and on the cascode's headroom; the other rows are at the nominal
  device.
- The detector bench reads its step about 1% low or more: at tt it read 11.14 mV with a 10 ps time
  step, and 11.23 mV with 5 ps (the same deck of commit 40dbba1, before the stub's via was modelled,
  with its step edited, run once outside CI on 2026-12-24 at about 23:13 UTC, core extracted; design
  failures, item 67).
- The crossings of the supply, temperature and process ranges are run outside CI (doc/crossings.md,
  from an earlier commit); power-offs shorter than 25 us were not simulated.
