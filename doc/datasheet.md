# nipmatchlna datasheet

2.45 GHz receive front end for the radio of a wearable medical patch, on IHP SG13G2 (ihp-sg13g2).

Status: every figure here comes from simulation; no silicon exists. Only a sign-off run whose last
line is `SIGNOFF PASS` is signed off, and the whole IP is not: its run ends `SIGNOFF OPEN`, with the
three pads' ESD peaks over their 10 V rows (section ESD). The figures come from one whole run of
`.ci/run` on a clean clone of main at commit ed3a383 with an empty HOME (2026-12-25, started
16:22:39 UTC, 1751 s wall time on 8 cores), which ran `make test` and `signoff run` on
signoff/nipmatchlna.toml and on each drawn block's configuration (called "the run" below). Each drawn
block's configuration ended `SIGNOFF PASS`; signoff/nipmatchlna.toml ended `SIGNOFF OPEN`, 50 of its 53
rows met and the three pad rows missed, each listed in signoff/pending. This datasheet was written
afterwards from the run's folder.

## What it is

An inductorless cascode low-noise amplifier with drain-to-gate resistive feedback, whose input is
matched to 50 ohm by a filter-type network of board lines: a single-pole Chebyshev bandpass (0.5 dB
ripple, 2.44 GHz centre, 250 MHz band) made of one K-inverter (a shunt short-circuited stub), one
quarter-wave line, and a shortening of that line that cancels the pad's susceptance. For a radio
beside LTE bands and 5 GHz Wi-Fi the board can carry instead a multi-pole variant of the same
network, three poles of 0.1 dB ripple over 13%, which rejects at least 23.8 dB at 2.0 GHz and 15.8 dB
at 2.9 GHz for 1.23 to 1.24 dB of S21 (section The multi-pole network). The die holds the RF pads with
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
| RFIN | in | RF input, from port 1 through the board network (section Board network) | DC 0 V (Cblk on die) | presents 2.11 mS in parallel with 510 fF at 2.44 GHz (tt; 1.79 to 2.37 mS and 505 to 519 fF over the corners), the admittance `make network` simulates on the extracted die, remade in the run |
| RFOUT | out | RF output | DC 0 V (Cout on die) | drives a 50 ohm load (port 2) |
| TEST | out | DC test output: VMON in BIAS, the detector in DET_ZERO and DET_RF, undriven otherwise | 0 to VDD | the tester's probe, 1 Mohm in parallel with 10 pF |
| VDD, VSS | supply | analog supply and ground; VSS is M1's source, and every RF figure assumes it joined to the board's ground plane with no inductance (section Board network) | 1.08 to 1.32 V | 6.06 mA in normal mode (tt, the run's power bench) |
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
| Bias test | 0 | BIAS | on | off | VMON, tracks the LNA current (1/118 of it into about 10 kohm) |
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
| S21 | 2.45 GHz, 50 ohm ports, board lines included | 11.71 (slow_hot) | 12.72 | 12.72 (tt) | dB | at least 10 dB | extracted |
| worst S11 | 2.400 to 2.4835 GHz | -18.51 (tt) | -18.51 | -16.01 (slow_cold) | dB | at most -8 dB | extracted |
| S22 | 2.45 GHz | -8.66 (slow_cold) | -8.38 | -7.88 (slow_hot) | dB | | extracted |
| S12 | 2.45 GHz, through the board network | -22.17 (slow_cold) | -21.61 | -21.35 (fast_hot) | dB | | extracted |
| power-down isolation | S21 at 2.45 GHz with PD high | -25.13 (tt) | -25.13 | -24.31 (fast_hot) | dB | | model |
| noise figure | 2.45 GHz, the lines' noise added | 2.28 (slow_cold) | 2.63 | 3.22 (fast_hot) | dB | at most 5 dB | extracted |
| tone gain, whole circuit | 2.45 GHz, controller in NORMAL, 30 ns transient | 11.64 (slow_hot) | 12.66 | 12.66 (tt) | dB | at least 10 dB | extracted, controller RTL |
| input 1 dB compression point | at port 1 | -18.00 (slow_cold) | -16.10 | -14.85 (fast_hot) | dBm | at least -20 dBm (own row; a stretch row of the lock) | model |
| input 1 dB compression point | at port 1, whole die through the network's Thevenin equivalent (model bench) | -18.09 (slow_cold) | -16.25 | -14.99 (fast_hot) | dBm | | extracted |
| input third-order intercept | at port 1, tones at 2.44 and 2.46 GHz, from -40 and -30 dBm a tone, the worse side, whole die through the network's Thevenin equivalent | -8.96 (slow_cold) | -6.84 | -5.47 (fast_hot) | dBm | at least -10 dBm (own row) | extracted |
| input third-order intercept | the same, the model's own two-tone | -8.81 (slow_cold) | -6.75 | -5.49 (fast_hot) | dBm | within 0.3 dB of the whole die's (own row) | model |
| supply current, normal mode | VDD, VDDD and the host reference (model bench's supply deck) | 5.01 (slow_cold) | 6.06 | 6.92 (fast_hot) | mA | | extracted |
| supply power, normal mode | VDD and VDDD, from a transient; at tt only | | 7.27 | | mW | at most 10 mW | extracted |
| power-down current | VDD, VDDD and the host reference, ESD included; at fast_hot only | | | 0.365 (fast_hot) | uA | at most 2 uA | extracted, the controller's routed netlist |
| detector step | DET_RF less DET_ZERO, -25 dBm tone, untrimmed | 9.19 (fast_hot) | 11.97 | 12.67 (slow_cold) | mV | at least 5 mV | extracted |
| detector step under mismatch | 8 seeded samples at each corner | 8.84 (fast_hot, sample 8) | 11.50 to 12.41 | 13.11 (slow_cold, sample 6) | mV | at least 5 mV | extracted |
| detector step, low supply | fast transistors, 85 C, 1.08 V | 7.50 | | | mV | at least 5 mV (own row) | extracted |
| detector step, low supply, under mismatch | the same, 8 seeded samples | 7.23 (sample 8) | | 7.73 (sample 6) | mV | at least 5 mV (own row) | extracted |
| detector zero | TEST in DET_ZERO (modes bench) | 198.5 (slow_cold) | 288.3 | 367.9 (fast_hot) | mV | | extracted, controller RTL |
| zero's shift with the tone on | share of the step (detector bench) | 3.3 (fast_hot) | 3.5 | 5.4 (slow_hot) | % | at most 10% (design review) | extracted |
| VMON on TEST | BIAS (modes bench) | 479.9 (slow_cold) | 506.3 | 513.3 (fast_hot) | mV | | extracted, controller RTL |
| S21 under mismatch | 8 seeded samples at slow_hot and fast_hot | 11.62 (slow_hot, sample 8) | | 12.32 (fast_hot, sample 2) | dB | at least 10 dB (own row) | extracted |
| start-up settling | from PD release or VDD at 98% (1 us and 10 us ramps), to 2% | 46.7 (fast_hot) | 62.1 | 335.2 (slow_hot) | ns | at most 1000 ns | extracted |
| controller's reset after PD falls | PD falling to RSTC released, 8 seeded samples at each corner | 222.7 (fast_hot, sample 6) | 381.3 to 405.4 | 675.5 (slow_cold, sample 8) | ns | at most 980 ns (own row) | schematic, the flow's fillers and cells on the rail |
| least mu, 0.1 to 20 GHz | die alone, each corner at -20 and 85 C and 1.08 and 1.32 V (16 points) | 1.021 (fast_hot, -20 C, 1.32 V) | 1.029 (tt, 27 C, 1.2 V) | 1.039 (slow process, 85 C, 1.08 V) | | at least 1 | extracted |
| test modes | wrong TEST readings, wrong frames obeyed, test states left on | 0 | 0 | 0 | | 0 | extracted, controller RTL |
| power-up, VDDD dip and PD release | TEST left connected after each | 0 | 0 | 0 | | 0 (own row) | extracted, controller RTL |
| ESD: RFIN and RFOUT pads' peak | 1 A, 10 ns rise, die unpowered, larger of both polarities | 13.96 (fast_hot) | 14.73 | 15.85 (slow_cold) | V | at most 10 V (own rows): missed | extracted |
| ESD: TEST pad's peak | the same | 13.91 (fast_hot) | 14.67 | 15.77 (slow_cold) | V | at most 10 V (own row): missed | extracted |
| ESD: unpowered VDD's peak | the same, highest of the six pulses | 2.62 (fast_hot) | 2.78 | 3.10 (slow_hot) | V | | extracted |
| ESD: LNA gate peak | 1 A into RFIN, both polarities | 2.06 (fast_hot) | 2.28 | 2.56 (slow_hot) | V | at most 4 V (own row; a stretch row of the lock) | extracted |
| ESD: test mux's inner node | 1 A into TEST, both polarities | 2.56 (fast_hot) | 2.61 | 2.92 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: LNA's d2 | 1 A into RFOUT, both polarities | 3.13 (fast_hot) | 3.39 | 3.74 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: LNA's M2 gate to drain | 1 A into RFOUT, both polarities | 2.84 (fast_hot) | 3.10 | 3.44 (slow_hot) | V | at most 4 V (own row) | extracted |
| ESD: detector's follower gate | 1 A into RFOUT, both polarities | 1.66 (fast_hot) | 1.95 | 2.20 (slow_cold) | V | at most 4 V (own row) | extracted |
| rejection, one-pole | S21 at 2.45 GHz less S21 at 2.0 GHz / at 2.9 GHz | 4.47 / 3.29 (fast_hot) | 4.73 / 3.64 | 5.07 / 4.06 (slow_hot) | dB | | extracted |
| S21, multi-pole network | 2.45 GHz, the multi-pole network in place of the one-pole | 10.48 (slow_hot) | 11.48 | 11.48 (tt) | dB | at least 10 dB (own row) | extracted |
| S21 under mismatch, multi-pole network | 8 seeded samples at slow_hot | 10.39 (sample 8) | | 10.56 (sample 2) | dB | at least 10 dB (own row) | extracted |
| S21, multi-pole network, low supply | fast transistors, 85 C, 1.08 V | 10.22 | | | dB | at least 10 dB (own row) | extracted |
| S21, multi-pole network, low supply, under mismatch | the same, 8 seeded samples | 10.13 (sample 8) | | 10.34 (sample 2) | dB | at least 10 dB (own row) | extracted |
| worst S11, multi-pole network | 2.400 to 2.4835 GHz | -19.76 (tt) | -19.76 | -16.75 (slow_cold) | dB | at most -8 dB (own row) | extracted |
| noise figure, multi-pole network | 2.45 GHz, the lines' noise added | 3.43 (slow_cold) | 3.88 | 4.57 (fast_hot) | dB | at most 5 dB (own row) | extracted |
| rejection at 2.0 GHz, multi-pole network | S21 at 2.45 GHz less S21 at 2.0 GHz | 23.79 (fast_hot) | 24.10 | 24.51 (slow_hot) | dB | at least 15 dB (own row) | extracted |
| rejection at 2.9 GHz, multi-pole network | S21 at 2.45 GHz less S21 at 2.9 GHz | 15.76 (fast_hot) | 16.20 | 16.74 (slow_cold) | dB | at least 15 dB (own row) | extracted |

Per corner at tt, slow_cold, slow_hot and fast_hot: S21 12.72, 12.36, 11.71 and 12.19 dB; worst S11
-18.51, -16.01, -16.47 and -16.99 dB; noise figure 2.63, 2.28, 3.08 and 3.22 dB; S22 -8.38, -8.66,
-7.88 and -8.05 dB; S12 -21.61, -22.17, -21.98 and -21.35 dB; power-down isolation -25.13, -25.02,
-24.42 and -24.31 dB; detector step 11.97, 12.67, 9.28 and 9.19 mV; the controller's reset released
381 to 405, 635 to 675, 487 to 519 and 223 to 236 ns after PD falls. The detector's step under
mismatch spread 11.50 to 12.41 mV at tt, 12.17 to 13.11 at slow_cold, 8.97 to 9.48 at slow_hot and
8.84 to 9.49 at fast_hot; S21 under mismatch 11.62 to 11.79 dB at slow_hot and 12.08 to 12.32 dB at
fast_hot. The multi-pole network's figures per corner are in its own section.

The least mu lies at 0.1 GHz, the lossless limit of the AC-coupled ports, at the eight points of the
typical and fast processes and at the slow process's points at -20 C, and at 20 GHz, the sweep's top,
at the slow process's points at 85 C (1.033 to 1.039).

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
| input intercept, whole die, worse side | -6.84 dBm | -8.96 dBm | -8.04 dBm | -5.47 dBm | iip3 (at least -10 dBm) |
| lower side / upper side | -6.84 / -6.83 dBm | -8.96 / -8.94 dBm | -8.04 / -8.01 dBm | -5.47 / -5.46 dBm | |
| slope of the tone / of the product, -40 to -30 dBm | 0.989 / 3.006 | 0.982 / 2.980 | 0.985 / 2.984 | 0.992 / 3.023 | |
| input intercept less the input 1 dB point, whole die | 9.41 dB | 9.13 dB | 9.14 dB | 9.52 dB | |
| model's input intercept | -6.75 dBm | -8.81 dBm | -7.91 dBm | -5.49 dBm | |
| model's slopes | 0.989 / 2.990 | 0.982 / 2.973 | 0.986 / 2.977 | 0.992 / 2.993 | |
| model less the whole die | 0.090 dB | 0.149 dB | 0.127 dB | -0.022 dB | model_iip3 (at most 0.3 dB apart) |
| the equivalent's error at the pad against the lines, 2.42 / 2.44 / 2.46 / 2.48 GHz | 0.018 / 0.001 / 0.004 / 0.028 dB | -0.001 / -0.006 / 0.012 / 0.051 dB | 0.005 / -0.004 / 0.010 / 0.047 dB | 0.029 / 0.005 / 0.000 / 0.012 dB | |
| the equivalent's phase about 2.45 GHz, largest turn | 2.68 deg | 2.81 deg | 2.86 deg | 2.55 deg | |

A pure third-order law puts the intercept 9.64 dB above the 1 dB point; the die sits 0.12 to 0.50 dB
under that. For example, two interferers of -40 dBm each whose product falls in the channel put it
at 3 x (-40) - 2 x (-8.96) = -102.1 dBm, referred to port 1, at slow_cold. The equivalent's error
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
| model S21 | 12.713 dB | 12.351 dB | 11.705 dB | 12.189 dB | model_gain (at least 10 dB) |
| transistor S21 | 12.716 dB | 12.357 dB | 11.710 dB | 12.191 dB | |
| difference | 0.0028 dB | 0.0052 dB | 0.0050 dB | 0.0018 dB | model_s21 (0.5 dB), model_agreement (0.05 dB) |
| model S21, multi-pole network | 11.478 dB | 11.118 dB | 10.471 dB | 10.954 dB | |
| transistor S21, multi-pole network | 11.481 dB | 11.123 dB | 10.476 dB | 10.955 dB | |
| difference | 0.0028 dB | 0.0052 dB | 0.0050 dB | 0.0018 dB | model_multipole_agreement (0.05 dB) |
| model noise figure | 2.629 dB | 2.282 dB | 3.083 dB | 3.221 dB | |
| difference from the noise bench | 0.0007 dB | 0.0009 dB | 0.0010 dB | 0.0005 dB | model_nf (0.2 dB) |
| model input 1 dB point | -16.10 dBm | -18.00 dBm | -17.09 dBm | -14.85 dBm | ip1db_gated (at least -20 dBm) |
| difference from the whole die's | 0.151 dB | 0.092 dB | 0.093 dB | 0.137 dB | model_ip1db (0.3 dB) |
| model input third-order intercept | -6.75 dBm | -8.81 dBm | -7.91 dBm | -5.49 dBm | |
| difference from the whole die's | 0.090 dB | 0.149 dB | 0.127 dB | 0.022 dB | model_iip3 (0.3 dB) |
| model step at -25 dBm | 12.23 mV | 13.02 mV | 9.47 mV | 9.33 mV | |
| difference from the detector bench's | 2.18% | 2.82% | 2.11% | 1.48% | model_det_step (5%) |

The four planted slips were each caught. R_F at half length moved the model and the transistors
together to 9.37 to 10.01 dB, under model_gain's 10 dB at slow_cold, slow_hot and fast_hot; at tt the
model kept 10.01 dB, so that slip is caught at three corners, not four. The other three were caught at
every corner: the LNA's y12 left out of the model's input admittance put the model 1.88 to 2.43 dB
off the transistors (model_s21); the RFOUT pad left out of the LNA's load put it 0.155 to 0.171 dB
off (model_agreement); the multi-pole's vias left out of the model's network put it 0.147 to
0.235 dB off behind that network (model_multipole_agreement).

## Board network

The board carries the filter-type match between port 1 (50 ohm) and the RFIN pad: one K-inverter
realised as a shunt short-circuited stub at port 1, and one line of Z1 from there to the pad, shortened
from a quarter wave to cancel the pad's susceptance. The stub reaches the board's ground plane through
a via, whose inductance the design includes. Its values are generated by design/match.py into
board/match_values.inc (`make network`), sized for the centre of the four corners' pad admittance on
the extracted die; the run remade the file and found it equal to the committed one.

Every RF figure assumes VSS joined to the board's ground plane with no inductance. M1's source is
VSS, so inductance in VSS lowers S21 steeply, and a VSS bonded through ordinary wires fails the S21
and S11 rows. Mount the die flip-chip, or down-bond VSS with many short wires in parallel. No bench
has put an inductance in VSS, so we give no budget for one.

```
                          Z1 = 55.37 ohm, 10.191 mm
  port 1  o----+--------------------------------------------------o  RFIN pad (die)
  50 ohm       |   (tee at port 1's reference plane)     (far end: the pad, with no bond wire)
               |
               |  stub: Z0 = 50.00 ohm, 4.094 mm
               |
              via, 0.0826 nH
               |
              GND
```

| Item | Value |
|---|---|
| substrate assumed | microstrip on the patch substrate, 0.508 mm thick, effective permittivity 2.7 (phase velocity 0.609 c; a quarter wave at 2.44 GHz is 18.693 mm) |
| line loss assumed | 0.11 dB a matched quarter wave (5.88 dB/m), all in R' = 2 alpha Z (ngspice's LTRA takes no G with L and C) |
| Z1 line | 55.37 ohm, 10.191 mm: R' 75.02 ohm/m, L' 303.46 nH/m, C' 99.00 pF/m |
| shorted stub | 50 ohm, 4.094 mm: R' 67.75 ohm/m, L' 274.05 nH/m, C' 109.62 pF/m |
| stub's via | 0.3 mm drill through the 0.508 mm board: 0.0826 nH (Goldfarb and Pucel), 1.27 ohm at 2.44 GHz; the stub and its via make 20.46 ohm |
| prototype (0.5 dB ripple, one pole, 2.44 GHz, 250 MHz) | Z1 55.37 ohm, x1 43.48 ohm, K01 17.85 ohm, dl -5.174 mm; stub 4.321 mm and line 9.438 mm before the exact solve at f0 |
| pad admittance it is sized for | 2.0793 mS in parallel with 512.2 fF at 2.44 GHz (centre of the corners: 1.7889 to 2.3698 mS, 505.4 to 519.1 fF) |
| available loss from 50 ohm, 2.45 GHz | 0.460 dB |
| Thevenin equivalent at the pad, 2.45 GHz, port 1's generator behind 50 ohm | 38.24 + j116.1 ohm (38.24 ohm and 7.54 nH), open-circuit voltage 0.8293 of the generator's EMF |

S11's sensitivity to the board's tolerance (design/match.py's ABCD model of the lossy lines with each
corner's simulated pad admittance; worst S11 from 2.400 to 2.4835 GHz over the four corners; limit
-8 dB):

| Board | Worst in-band S11 |
|---|---|
| as designed | -16.01 dB |
| Z1 line 2% long / short | -12.73 / -13.82 dB |
| stub 2% long / short | -14.82 / -15.50 dB |
| Z1 5% high / low | -15.40 / -15.81 dB |
| stub's impedance 5% high / low | -13.60 / -13.86 dB |
| via 0.1 nH more / less | -11.89 / -11.60 dB |

The via and the line's length matter most: 0.1 nH is more than the via's own inductance, and 2% of
the line is 0.2 mm. The as-designed figure of the line model equals the sparam bench's worst S11 of
the run (-16.01 dB at slow_cold).

## The multi-pole network

The one-pole network rejects little out of band: in the run, 4.5 to 5.1 dB at 2.0 GHz and 3.3 to
4.1 dB at 2.9 GHz, where a patch radio meets LTE bands. The board can carry instead a three-pole
version of the same filter-type match (board/multipole.cir, values generated by design/match.py into
board/multipole_values.inc, remade in the run and equal to the committed file). The one-pole stays the
network of every locked row; the multi-pole has rows of its own, judged at the four corners, and its
S21 also at fast_hot with 1.08 V, on the same extracted die.

```
           res1: 50 ohm, 30.197 mm      res2: 50 ohm, 33.648 mm      pad line: 47.60 ohm, 12.779 mm
 port 1 o---+------------------------+--------------------------+-----------------------------o RFIN pad
 50 ohm     |                        |                          |
          stub1                    stub2                      stub3        (each 50 ohm)
          5.830 mm                 2.090 mm                   1.354 mm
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
| inverters K01, K12, K23 | 22.25, 9.38, 6.47 ohm |
| stubs, 50 ohm | 5.830, 2.090 and 1.354 mm; with their vias 27.74, 9.73 and 6.59 ohm at f0 |
| resonators, 50 ohm | 30.197 and 33.648 mm (a half wave is 37.386 mm) |
| pad line | 47.60 ohm, 12.779 mm |
| vias | two a stub, 1 mm apart: 0.0539 nH a pair; each stub's line carries at least 7.0 times its vias' reactance |
| line loss assumed | as the one-pole's |
| available loss from 50 ohm, 2.45 GHz | 1.695 dB |

We use two vias a stub because the last inverter needs only about 6 ohm of stub reactance: a single
via would carry a fifth of it, and its tolerance would move the coupling as much (design failures,
item 69).

### Choosing the band

design/match.py computes each candidate on the line network with each corner's pad admittance from
the run's extracted die, the die's gain taken flat: the mismatch and dissipation at 2.45 GHz, S21's
change from the one-pole, the available loss's change (which is NF's), the least rejection over the
corners, the worst in-band S11 and the least ratio of a stub's line reactance to its vias'. The last
column adds S21's change at slow_hot to the one-pole's 11.71 dB of the run.

| Poles, ripple, band | Mismatch (dB) | Dissipation (dB) | S21 change (dB) | NF change (dB) | Rejection at 2.0 / 2.2 / 2.7 / 2.9 GHz (dB) | Worst S11 (dB) | Stub to via | S21 at slow_hot (dB) |
|---|---|---|---|---|---|---|---|---|
| 3, 0.1 dB, 10% | 0.019 | 2.294 | -1.68 to -1.71 | +1.67 | 30.0 / 12.6 / 9.2 / 21.7 | -15.71 | 4.3 | 10.00 |
| 3, 0.1 dB, 11% | 0.018 | 2.108 | -1.51 to -1.52 | +1.50 | 27.8 / 10.5 / 7.1 / 19.5 | -16.12 | 5.2 | 10.19 |
| 3, 0.1 dB, 12% | 0.017 | 1.952 | -1.36 to -1.37 | +1.36 | 25.8 / 8.6 / 5.3 / 17.4 | -16.45 | 6.1 | 10.34 |
| **3, 0.1 dB, 13%** | 0.017 | 1.821 | -1.23 to -1.24 | +1.24 | 24.0 / 7.0 / 3.8 / 15.5 | -16.75 | 7.0 | 10.48 |
| 3, 0.1 dB, 14% | 0.017 | 1.708 | -1.12 to -1.13 | +1.13 | 22.3 / 5.6 / 2.7 / 13.7 | -17.02 | 7.9 | 10.59 |
| 3, 0.1 dB, 15% | 0.017 | 1.611 | -1.02 to -1.04 | +1.04 | 20.7 / 4.4 / 1.7 / 12.0 | -17.26 | 8.9 | 10.69 |
| 3, 0.5 dB, 13% | no design: the exact solve would move the last stub from 0.833 to 0.954 mm, past its 10% bound | | | | | | | |
| 5, 0.1 dB, 15% | 0.017 | 3.395 | -2.74 to -2.81 | +2.71 | 47.4 / 15.3 / 9.0 / 32.8 | -15.61 | 7.1 | 8.90 |

We chose three poles at 0.1 dB over 13%: it is the widest band that keeps 15 dB of rejection at
2.9 GHz, and so the one of those that costs the least S21 and noise figure. A band 1% wider leaves
13.7 dB at 2.9 GHz, and 1% narrower takes 0.12 to 0.13 dB more of S21's thin margin; at 10% S21 at
slow_hot would sit on the 10 dB limit. Five poles reject far more, but cost 2.7 to 2.8 dB of S21.
The line network's upper skirt is softer than the lumped prototype's, so the prototype's rejection
figures overstate it at 2.9 GHz.

### Figures of the run

The run's sparam and noise benches with the multi-pole network in place of the one-pole, extracted
core, at each corner, and the sparam bench alone at fast_hot with vdd = vddd = 1.08 V (rows
multipole_s21_low_supply and its mismatch twin); the margin is to the limit of the row:

| Corner | S21 (dB) | margin | worst S11 (dB) | margin | NF (dB) | margin | S21 change from the one-pole (dB) | NF change (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 11.48 | 1.48 | -19.76 | 11.76 | 3.88 | 1.12 | -1.24 | +1.25 |
| slow_cold | 11.12 | 1.12 | -16.75 | 8.75 | 3.43 | 1.57 | -1.23 | +1.15 |
| slow_hot | 10.48 | 0.48 | -16.84 | 8.84 | 4.44 | 0.56 | -1.23 | +1.36 |
| fast_hot | 10.96 | 0.96 | -19.44 | 11.44 | 4.57 | 0.43 | -1.24 | +1.35 |
| fast_hot, 1.08 V | 10.22 | 0.22 | -19.47 | | not run | | not run | |

At fast_hot with 1.08 V no row judges S11 (the bench printed it), and neither the noise bench nor the
one-pole ran there. Under the 8 mismatch samples at slow_hot S21 spreads from 10.39 to 10.56 dB,
0.39 dB over the limit at worst, and at fast_hot with 1.08 V from 10.13 to 10.34 dB, 0.13 dB over.
That low-supply point, not slow_hot, holds the multi-pole's thinnest S21 margin: 0.22 dB on the
nominal devices and 0.13 dB under mismatch, against 0.48 and 0.39 dB at slow_hot.

Slow or typical transistors with the fast corner's passives at 85 C and 1.08 V miss 10 dB behind the
multi-pole network: 9.60 and 9.93 dB (signoff sim at commit c9636a2, 2026-12-25 16:19 UTC, extracted
core, outside the run). Neither the locked corners nor the crossings take that pairing, so no row
judges it, and signoff/pending lists it (document Crossings, section Beyond the crossings).

S21's change from the one-pole is the design script's at every corner, -1.23 to -1.24 dB, to the
thousandth. The network's available loss in the noise bench is 1.695 dB against the one-pole's
0.460 dB.

Rejection, S21 at 2.45 GHz less S21 at each frequency, in dB (the rows hold 2.0 and 2.9 GHz to at
least 15 dB; the others are printed):

| Frequency | tt | slow_cold | slow_hot | fast_hot | one-pole, over the corners |
|---|---|---|---|---|---|
| 1.9 GHz | 30.19 | 30.50 | 30.67 | 29.82 | 5.89 to 6.61 |
| 2.0 GHz | 24.10 | 24.34 | 24.51 | 23.79 | 4.47 to 5.07 |
| 2.2 GHz | 7.01 | 6.84 | 6.97 | 7.06 | 1.71 to 1.95 |
| 2.7 GHz | 4.08 | 4.28 | 4.15 | 4.01 | 1.44 to 1.94 |
| 2.9 GHz | 16.20 | 16.74 | 16.72 | 15.76 | 3.29 to 4.06 |
| 4.9 GHz | 12.18 | 12.65 | 12.80 | 11.66 | 11.21 to 12.35 |
| 5.5 GHz | 21.16 | 21.63 | 21.81 | 20.62 | 11.56 to 12.72 |
| 7.3 GHz | 7.06 | 7.48 | 7.68 | 6.59 | 10.65 to 11.84 |
| highest S21 from 3 to 12 GHz, less S21 at 2.45 GHz | -5.36 at 8.08 GHz | -5.71 at 8.07 GHz | -5.92 at 8.08 GHz | -5.04 at 8.08 GHz | -4.16 to -5.02, at 3 GHz |

The resonators' spurious passbands near 4.85, 7.2 and 8.1 GHz leave the multi-pole network worse
than the one-pole above 7 GHz: near 8.1 GHz S21 comes within 5.0 dB of the tone's. A receiver that
meets blockers there needs a low-pass beside the network, which we have not designed.

We compare it with the external chip filter of a wireless LAN card, which loses 1.5 dB and rejects
30 dB at 1.9 GHz. The multi-pole network's available loss is 1.70 dB, 0.20 dB more, and it rejects 29.82 to
30.67 dB at 1.9 GHz in the run (30.1 dB at least in the design script's line model).

### Board tolerance

The multi-pole network is more sensitive to the board than the one-pole. design/match.py prints,
over the four corners, the worst in-band S11, S21's fall at 2.45 GHz and the least rejection at 2.0
and 2.9 GHz under each error (the die's gain taken flat):

| Board | Worst S11 (dB) | S21's fall (dB) | Rejection at 2.0 GHz (dB) | Rejection at 2.9 GHz (dB) |
|---|---|---|---|---|
| as designed | -16.75 | 0.00 | 24.00 | 15.47 |
| resonators 2% long / short | -15.09 / -16.80 | 0.07 / 0.05 | 22.57 / 25.23 | 17.16 / 13.46 |
| pad line 2% long / short | -13.52 / -14.25 | 0.09 / 0.05 | 23.48 / 24.41 | 16.15 / 14.65 |
| stubs 2% long / short | -15.71 / -17.05 | -0.01 / 0.03 | 23.34 / 24.67 | 15.36 / 15.58 |
| resonators' impedance 5% high / low | -15.84 / -14.81 | 0.06 / -0.03 | 25.26 / 22.61 | 15.55 / 15.37 |
| pad line's impedance 5% high / low | -15.72 / -15.43 | 0.02 / 0.05 | 23.84 / 24.11 | 15.92 / 14.97 |
| stubs' impedance 5% high / low | -14.62 / -15.95 | -0.01 / 0.08 | 22.42 / 25.60 | 15.19 / 15.74 |
| the two resonators 1% apart | -11.75 | 0.11 | 24.00 | 15.16 |
| stubs 0.25 mm long | -12.57 | 0.01 | 19.99 | 14.63 |
| effective permittivity 2% high / low | -14.85 / -15.87 | 0.03 / 0.02 | 22.74 / 25.19 | 16.65 / 14.17 |
| each via 0.1 nH more / less | -13.42 / -17.85 | -0.03 / 0.21 | 21.09 / 26.91 | 14.88 / 16.08 |

S11 stays under -8 dB in every case. The rejection at 2.9 GHz does not: resonators 2% short, the
effective permittivity 2% low, the pad line 2% short, stubs 0.25 mm long, vias 0.1 nH more each or the
pad line's impedance 5% low take it under 15 dB. S21's margin is thin too: vias 0.1 nH less each cost
0.21 dB, more than the worst mismatch sample's 0.13 dB at fast_hot with 1.08 V. The multi-pole rows
therefore hold on the nominal board only. The board must keep the two resonators within 1% of each
other and each stub's length to its vias' centre, and more gain in the die is the way to margin.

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
| the test mux's inner node, larger of the TEST pulses | 2.61 | 2.75 | 2.92 | 2.56 |
| the LNA's d2, larger of the RFOUT pulses | 3.39 | 3.63 | 3.74 | 3.13 |
| M2's gate to drain, the same | 3.10 | 3.34 | 3.44 | 2.84 |
| the detector's follower gate, the same | 1.95 | 2.20 | 2.12 | 1.66 |

Every pad peaks at 13.9 to 15.9 V, over the project's 10 V rows (the drop of the kit's characterised
2 kV diode at 1 A): meeting them takes about 260 um of NMOS and 450 um of PMOS diodes, some 200 fF,
past the pad's 150 fF row, so the three rows stay open after three recorded attempts (design
failures, item 51). The nodes behind the pads stay within the 4 V of their own rows.

Under a pulse into TEST the pad's own devices carry 994 mA of +1 A and 993 mA of -1 A at every
corner. The 2 kohm series resistor passes 5.5 to 5.8 mA (+1 A) and 6.5 to 7.3 mA (-1 A), of which the
mux's thin-oxide pass gates take, at most at any corner, 0.46 mA (XMmn), 0.69 mA (XMmp), 2.10 mA
(XMdn) and 0.74 mA (XMdp) under +1 A, and 2.60 mA (XMmn) and 2.60 mA (XMdn) under -1 A, their PMOS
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
| lna | layout/lna.py | 172.0 x 105.8 um | 18200 um^2 | lna_gain, at least 0.5 dB: 1.98 dB (slow_hot) |
| rfpad | layout/rfpad.py | 60.0 x 83.8 um | 5026 um^2 | pad_cap, at most 150 fF: 148.65 fF (slow_hot) |
| clamp | layout/clamp.py | 111.0 x 209.0 um | 23199 um^2 | clamp_leak, at most 150 nA: 23.5 nA (fast_hot) |
| bias | layout/bias.py | 177.5 x 48.1 um | 8538 um^2 | bias_vmon, 0.41 to 0.61 V: 0.505 to 0.513 V |
| detector | layout/detector.py | 89.5 x 39.0 um | 3484 um^2 | detector_step, at least 6 mV: 9.02 mV (fast_hot) |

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
names); the layouts, the project's own LU.b, wide-metal and TV1.n checks and the kit's antenna deck on
every drawn block; each drawn block's configuration (the kit's DRC, LVS against the schematic, Magic's
extraction, its own row at tt, slow_hot and fast_hot); the models configuration, every row at the four
locked corners (stability on a grid of temperature and supply; with 8 mismatch samples, the detector's
step at each corner, the controller's reset after PD falls at each corner, S21 at slow_hot and
fast_hot, S21 behind the multi-pole network at slow_hot and at fast_hot with 1.08 V, and the
low-supply step at fast_hot), the multi-pole network's rows at the four corners and its S21 at
fast_hot with 1.08 V, its six generated files remade and compared, and its twelve planted faults, each
caught: the power-on reset bypassed and the controller's reset not held by its supply switch
(powerup_reset), det_zero left out of the controller's reset (logic_reset), sel_det also raised in
BIAS (logic_bench, 136 checks failed), the LNA's secondary clamp left unstrapped from M1's gate
(esd_gate_gated), R_F at half length (model_gain), the LNA's y12 left out of the model (model_s21),
the RFOUT pad left out of the model (model_agreement), the multi-pole's vias left out of the model
(model_multipole_agreement), the sparam deck left on the one-pole for the multi-pole rows
(multipole_poles_sparam), and two slips in the measurement code (their tests); and the lna
configuration's layout fault (R_F's end on the cascode node, caught by LVS). Besides the run, M1's and
M2's V_DS margins under mismatch were read on the schematic (look-only deck devices_op, 8 samples,
commit 6cd0947, 2026-12-25 15:19 UTC): 56.7 to 65.6 mV and 254 to 265 mV at slow_hot, 89.3 to 103.0 mV
and 75.4 to 96.3 mV at fast_hot, each over the 50 mV the design keeps.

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
- Bond wires and the package are in no bench. Every RF figure assumes VSS on the board's ground
  plane with no inductance, which takes a flip-chip mount or many short down-bonds (section Board
  network).
- The lines' tee junctions and steps, and the board's parasitics beyond its lines and the stubs'
  vias, are in no bench.
- The multi-pole rows hold on the nominal board; the board's tolerances are in the design script's
  line model only, and several take the rejection at 2.9 GHz under 15 dB (section The multi-pole
  network).
- The multi-pole network is not in the whole-circuit, detector or model IP1dB benches, which keep the
  one-pole.
- The controller's routed layout had the flow's DRC and no LVS; in the power-down bench it is its
  routed netlist with the flow's decap fillers (21.6 pF on its rail); in the whole-circuit benches it
  is its RTL, with the fillers and its cells (inputs at VSS) loading its rail.
- Of the waits between PD falling and the first frame, only 1 us and 10 us were simulated.
- Mismatch is run on the detector's step (at each corner and at low supply), on S21 (behind the
  multi-pole network also at low supply), on the controller's reset after PD falls and on the
  cascode's headroom; the other rows are at the nominal device.
- The detector bench reads its step about 1% low or more: at tt it read 11.14 mV with a 10 ps time
  step, and 11.23 mV with 5 ps (the same deck of commit 40dbba1, before the stub's via was modelled,
  with its step edited, run once outside CI on 2026-12-24 at about 23:13 UTC, core extracted; design
  failures, item 67).
- The crossings of the supply, temperature and process ranges, the multi-pole rows among them, are
  run outside CI (document Crossings, at commit c9636a2, not this run); power-offs shorter than 25 us
  were not simulated.
