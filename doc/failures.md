# Design failures

Each failure met while building the design: symptom, cause, fix. Figures are from schematic
simulations (ngspice, the kit's models) at the corner named.

## LNA and bias

1. **Cascode headroom.** Symptom: at fast_hot the Vds - Vdsat margins of M1 and M2 summed to about
   90 mV, so one of them was always under 50 mV (R4). Cause: resistive feedback pins the drain DC at
   V_GS1 (about 0.51 V there), and both Vdsat are about 0.2 V. Fix: R_B = 8 R_F from M1's gate to
   VSS lifts the drain DC to 1.125 V_GS1; VCAS retuned with a 0.4 um self-cascode bottom device.
2. **Gate capacitance over its share.** Symptom: M1 at 200 um gave about 345 fF of gate with Miller
   against 330 fF (R11). Cause: PSP's cgg leaves out the overlaps (about 0.43 fF/um each). Fix: M1 at
   180 um; the sparam bench prints cgg and cgd with the overlaps added.
3. **Input resistance high.** Symptom: 618 ohm at IN with R_F = 1.35 kohm. Cause: the series Cblk
   raises the parallel-equivalent resistance, and A_v came out below 2. Fix: R_F about 1.1 kohm.
4. **Bias power-down leakage.** Symptom: 264 nA at fast_hot. Cause: the VBP pull-up put the whole
   supply across the 9-unit NMOS mirror. Fix: a series switch on the inverted PD above that mirror and
   above the VBD mirror.
5. **Longer PMOS load.** Symptom: L = 0.3 um, 400 um gained 0.03 dB and raised the current to 4.63 mA.
   Cause: its drain capacitance ate the gain of its lower output conductance. Fix: kept L = 0.2 um.
6. **Gain under budget.** Symptom: A_v about 1.6 against the budget's 2.0; S21 11.9 dB at tt and
   11.1 dB at slow_hot against the 13.5 and 11.5 dB targets (limit 10 dB, met). Cause: the PMOS load's
   2.5 mS, about 10% of M1's current lost at the cascode node, about 0.5 pF at the drain. Not fixed in
   the first cut: recorded as a target missed, not a limit.

## Detector and test mux

7. **ZERO shunt to VREFD too weak.** Symptom: 2.5 kohm for a 20/0.13 um NMOS at tt against the
   100 ohm target. Cause: Vgs of only VDD - VREFD = 0.5 V, with body bias on top. Fix: the shunt is a
   2 pF cap_cmim from the gate to an NMOS switch on VSS (full VDD drive), about 70 ohm at 2.45 GHz;
   the gate's DC still comes only from VREFD through rhigh.
8. **Step small.** Symptom: 18.5 mV at tt on the stand-in bench, Cdet divider 0.67. Cause: the
   follower and the open shunt loaded the gate net. Fix: both at 10 um: 0.78.
9. **Gate kicked when ZERO closes.** Symptom: the gate dropped 0.5 V. Cause: the switch side of the
   shunt capacitor floated up with the supply. Fix: rhigh from that side to VSS.

## Power-on reset and the controller in the decks

10. **Power-on reset released at once.** Symptom: RSTI rose 0.5 us into a 1 us ramp. Cause: the PMOS
    meant to drain the RC node at power-off had its gate on VSS, so it conducted whenever VDDD was up
    and shorted the RC node to VDDD. Fix: gate and drain on VDDD, so it conducts only when VDDD falls
    below the RC node.
11. **Frames not obeyed in the whole-circuit deck.** Symptom: mode_errors = 9 at tt; the controller
    counted 17 bits in a 16-bit frame and saw CSN rise twice. Cause: adc_bridge's band between in_low
    and in_high reads as unknown, and 0 -> x -> 1 is two rising edges to the RTL. Fix: one threshold
    per input bridge, no band.
12. **Power-up wrapper loaded the flops twice.** Symptom: two power-ups logged 80 ns apart on one
    ramp. Cause: VDDD wiggled through the bridge's band (1 -> x -> 1). Fix: a power-up counts only
    after the supply was read dead (0).
13. **A bypassed power-on reset went unseen.** Symptom: with the power-on reset left out of RSTI, the
    powerup bench still read 0 errors. Cause: the input bridges read RSTI against a fixed 0.6 V, above
    VDDD when the flops wake, so a pin at VDDD read low and reset the controller for free. Fix: the
    controller's input cells compare each input with half of their own VDDD, as CMOS inputs do; the
    planted fault por_bypassed now fails the row.
14. **Short frame lost in the controller's own bench.** Symptom: the first frame after reset was
    dropped in Icarus. Cause: a level set by a variable's initializer is no edge, so the receiver's
    asynchronous clear never acted and its count stayed unknown. Fix: the bench starts with an edge of
    CSN and a reset pulse; the product RTL keeps no initial values (a test bans them).

## Benches and the board lines

15. **Transient runs with the lines too slow.** Symptom: the detector bench ran over ten minutes at
    tt (0.65 us simulated); a modes run at that rate would take hours. Cause: ngspice's LTRA keeps its
    whole history for the lossy lines' convolution, so each step costs more than the one before, and
    the time step stays under the lines' 25 ps delay. Fix: the long transient benches (detector,
    modes, powerup) drive RFIN through the network's exact Thevenin equivalent at 2.45 GHz from
    design/match.py (a single tone); the AC benches and the top bench keep the lines.
16. **LTRA's nosteplimit.** Symptom: "Panic: breakpoint in the past" and an aborted run. Cause: a step
    longer than the lines' delay. Fix: not used; the step stays under the delay.
17. **Design script against LTRA.** Symptom: the network's available loss differed by 0.09 dB between
    the script and ngspice. Cause: the script took gamma = alpha + j beta and a real Z. Fix: the
    script uses the RLC line's exact Zc and gamma; S21 now agrees to 1e-5.
18. **Co-simulated controller doubles the steps under a tone.** Symptom: about 5 ps a step and 25%
    rejected steps in modes, against about 10 ps without the controller. Cause: not found; the
    adc_bridge and d_cosim events are the difference. Fix for now: the tone is on only around the two
    detector readings (250 ns of settling and a 50 ns window each).
19. **power bench run time.** Symptom: a 3 us power run went past ten minutes. Cause: the lines' delay
    set the time step. Fix: start from the operating point, average over 200-300 ns, and print the
    drift against 100-200 ns.
20. **{vdd} in .control.** Symptom: "vector vdd is not available". Cause: ngspice does not substitute
    .param values inside .control. Fix: use the supply node's voltage.
21. **ESD gate peak over the stretch limit.** Symptom: 6.6 to 8.2 V on the LNA gate under a 1 A
    pulse against 4 V (stretch row). Cause: the pad's MOS drain diodes behave like 16 to 20 ohm at 1 A
    (the kit models them with imax = 2 mA and runs them linear above that), and the gate follows the
    pad through Cblk. Not fixed: larger diodes cost pad capacitance in the match's budget.

## Measurement code

22. **Tone amplitude 0.5% low.** Cause: a harmonic leaking into a fit over 4.9 periods. Fix: the fit
    runs over whole periods and says so.
23. **Noise plot not found.** Cause: ngspice numbers its plots across analyses. Fix: `setplot
    previous` after the noise analysis.
24. **A window ending at the run's end refused.** Cause: 3 x 1e-9 rounds above 3e-9. Fix: a slack of
    1e-9 of the run's length.
25. **A ramp still rising reported as settled.** Cause: the final value came from a record still
    moving. Fix: a case fails if its current moves by more than 0.5% over the last 2% of the run.
26. **A controller output change lost in d_cosim.** Symptom: after the second power-up of the modes
    bench, TEST followed VMON while the controller's flops were in NORMAL. Cause: loading the flops and
    resetting them came 1 ps apart; d_cosim kept the output's old level. Fix: the bench wrapper's
    outputs pass through a 100 ps inertial delay (the output cells' clock-to-output), so only where the
    flops settle leaves the controller.

## Corners, ESD and the benches for extracted blocks

27. **LNA gate over 4 V under a 1 A pad pulse (F1).** Symptom: the gate reached 6.6 V (tt) to 8.2 V
    (slow_hot) in the esd bench, the pad +22 V and -20 V. Cause: the ESD devices' drain junctions and
    channels in the kit's models hold about 8 V at 0.1 A and 16 V at 1 A, so the pad jumps about 11 V
    in the pulse's first nanosecond and Cblk (2.2 pF) drives the gate with about 25 mA. Attempt 1: a
    secondary clamp of three diode-connected 10 um sg13_lv NMOS from the gate to VSS: 5.1 V (tt) and
    6.4 V (slow_hot); at 10 mA a 10 um device already drops 1.75 V. Attempt 2 (kept): two such
    devices of 40 um: 2.4 to 3.1 V over the four corners (schematic), for about 20 fF more at the gate
    (S21 -0.1 dB, NF +0.2 dB at fast_hot before the network was re-sized). Two of 20 um gave 4.1 V.
28. **VDD at 6.3 V under the pulse.** Symptom: the unpowered VDD rose to 5.7 to 6.3 V, past what the
    thin-oxide devices on VDD should see. Cause: the 800 um rail clamp at 1 A. Fix: 1600 um (and its
    trigger PMOS doubled), VDD 3.5 to 4.1 V; the power-down current moved from 0.292 to 0.298 uA at
    fast_hot.
29. **More LNA current bought little S21 (F2).** Symptom: 120 load fingers (5.3 mA at tt) instead of
    98 raised S21 at slow_hot by 0.27 dB only, and M1's Vds - Vdsat fell to 36 mV (R4 wants 50 mV).
    Cause: with the gate DC pinned by the feedback, more current eats M1's headroom before it adds gm.
    Not kept.
30. **Device probes void extracted runs (F7).** Symptom (foreseen in the review): an extracted block's
    devices are renumbered, so `@n...` and `onoise_n.x...` probes in sparam, noise and startup would
    void those rows once lna and clamp are drawn. Fix: the row decks read nets and sources only (the
    start-up settles on the die's supply current through a bench ammeter at its VDD pin); the device
    prints moved to the look-only decks in benches/look, run by `make look` on the schematic.
31. **Stability margin thin (F3).** Symptom: mu_min about 1.03. Cause, from the S-parameters printed
    at the minimum: it sits at 0.1 GHz, the sweep's bottom, with |S11| 0.97, |S22| 0.94 and |S12 S21|
    0.007 at tt: the lossless limit of the AC-coupled ports (Cblk is 720 ohm and Cout 265 ohm there),
    where mu tends to 1 from above; no loop. Kept as it is; the row holds on every run.
32. **The power-on reset misses a short VDDD dip.** Symptom: with VDDD dipping to 0.4 V for 10 us
    (RSTN high, PD low), the controller came back in the test state its flops woke in (TEST at 289 mV,
    crossings run at tt). Cause: the RC node drains only to VDDD plus a PMOS threshold (about 0.85 V),
    above the inverter's threshold when VDDD returns. Fix: a brown-out detector in ip/por.cir (a
    thick-oxide PMOS sensor on a long NMOS load) empties the RC node to VSS while VDDD is below its
    level, 0.65 V (fast_hot) to 0.93 V (slow_cold) in the look-only deck por_levels (schematic), above
    the 0.55 V where the flops lose their state and below the 1.08 V supply; a NAND holds the reset
    while the detector reads VDDD low. PD opens the detector's load (31 nA under power-down at
    fast_hot). The powerup bench now ends with the same dip: TEST isolated after it at the four
    corners (signoff sim, powerup, 2026-12-24 06:10 UTC, 0.15 to 4.7 mV); with the old reset it read
    288 mV at tt.

## Drawing the core

33. **Via arrays too dense.** Symptom: V2.b1, V3.b1 and V4.b1 errors (241) on the LNA's via arrays;
    V2.b1 on the clamp's. Cause: arrays larger than 3 x 3 want more space between vias (0.29 um).
    Fix: vias at 0.5 um pitch in the LNA, 0.29 um spacing in the clamp.
34. **One-line re-size that was not.** Symptom: after the LNA's fingers went from 36/40/98 to
    43/48/118, LVS found Cbp's top plate off VBP and DRC a TopMetal1 notch. Cause: Cbp was placed from
    the row's left end while VBP's riser sits past the load row's right end. Fix: Cbp placed from the
    riser, whatever the row's length.
35. **Clamp drains left open.** Symptom: LVS found 58 NMOS against 2, and 66 nets. Cause: a
    floating-point floor gave -1 vias for some drain strips. Fix: a small tolerance in the count.
36. **TopMetal2 without slits.** Symptom: Slt.c.TM2 on the clamp's 40 um VDD plate. Cause: at most
    30 um of TopMetal2 without slits. Fix: two columns (11.5 and 13.5 um) 5.5 um apart, joined at the top.
37. **TopMetal1 notch and TopVia2 spacing in the clamp.** Cause: a Metal1-to-TopMetal1 stack's
    TopMetal1 (2.94 um) ended 0.03 um short of the spine; two PMOS VDD stacks could not meet both the
    TopMetal1 overlap and TopVia2's spacing. Fix: the stack overlaps the spine; one stack.
38. **pSD spacing in the bias block.** Symptom: pSD.b failed 10 times in the PMOS row. Cause: each
    PCell draws its own p+ implant, 0.14 um apart (0.31 um minimum). Fix: one implant over the row.
39. **Metal2 minimum area in the detector.** Symptom: M2.d twice. Cause: a one-stub net got a
    0.12 um^2 track piece. Fix: every track at least 0.4 um long.
40. **The detector's gate net heavier than sized.** Symptom: its step for a 70 mV tone fell from
    14.4 mV (schematic) to 9.0 mV (extracted) at tt. Cause: ~51 fF on the gate net against ~28 fF:
    Cz's bottom plate (~19 fF to the substrate) follows the gate while the shunt is open. Not
    changed: the whole chain keeps 7.4 mV at slow_hot under mismatch (limit 5 mV); a smaller Cz would
    weaken the zero's shunt.
41. **The own rule script missed a space between two wide lines.** Cause: a shielded separation
    check let coincident edges of the wide parts shield each other. Fix: an unshielded check. The
    kit's own deck (M1.e) flagged a wide/narrow pair 0.20 um apart but not two 0.31 um lines.
42. **Extracted transients six times slower.** Symptom: a 30 ns tone run of the whole die took 71 s
    with every block extracted, 12 s on the schematic; the 650 ns detector runs would take ~25 min
    each. Cause: Magic writes a device a finger, ~500 PSP instances in all. Fix:
    layout/merge_fingers.py writes each group of parallel fingers as one finger times the kit's m;
    the sign-off simulates that netlist (`extracted`), after matching it against the schematic and
    Magic's capacitance. First cut of it merged into one device of ng fingers: the gate of M1 fell
    from 249 to 165 fF, since the kit's model divides its fringe term by ng; one finger times m
    gives the fingers' own figures (a test holds it to 0.1%).
43. **The 1600 um clamp conducts longer on a 1 us supply ramp.** Symptom: at slow_hot the die's
    supply current peaks at 24 mA on the 1 us ramp and settles 345 ns after VDD reaches 98% (74 ns
    with the 800 um clamp; the start-up row's limit is 1000 ns). Cause: the clamp's RC node lags the
    ramp by about RC x slope, so the inverter holds the larger clamp on until the node catches up
    (the resistors' slow corner lengthens RC). Kept: the row holds at every corner, the 10 us ramp
    does not fire it, and the 1 A pulse needs the width (item 28).

## The controller and its gate netlist

44. **A frame after an empty frame was not obeyed.** Symptom: the logic bench (benches/rtl/tb_logic.sv,
    first cut of the F4 redesign) saw the right frame that followed an empty frame leave the state
    where it was, and the states after it lag one step. Cause: CSN's falling edge toggled the frame
    marker every time; an empty frame toggled it with no SCLK edge to follow, so the next frame's
    toggle brought it back to the receiver's copy and its first SCLK edge looked like a later edge
    of the old frame. Fix: the marker toggles only when the receiver has seen the last frame, so
    after an empty frame the two stay unequal until the next frame's first SCLK edge. The short RTL
    test now checks the frame after an empty frame too.

45. **The gate netlist as first written would not simulate.** Symptom: the power-down deck stopped
    with "singular matrix: check node xctrl.shift.15" and a failed operating point, at fast_hot.
    Cause: synthesis drops the unused top bit of the shift register but keeps the wire, assigned x;
    Yosys' write_spice writes that as a 0 V source to a node that nothing else touches. Two more traps
    on the way: with the `top` attribute set, write_spice writes the module as a deck's top level with
    no .SUBCKT; and `add -global_input` adds no port to black-box cells, so the kit cells' VDD and VSS
    stayed open. Fix (flow/gates.tcl): splitnets and opt_clean -purge remove the hanging bit; the top
    attribute is cleared; VDD and VSS are added to the controller and wired to each cell by name.
46. **The controller leaked four times its budget under power-down.** Symptom: its share was 823 nA
    at fast_hot against the architecture's 200 nA, and supply_ua rose from 0.339 uA (the last
    clean-clone CI run) to 1.161 uA (`signoff sim`, pdown at fast_hot). Cause: 30 registers of
    sg13g2_dfrbpq_1 at about 20 nA each (one cell alone in ngspice, reset, fast transistors, 1.32 V,
    85 C: 19.8 nA; an inverter 1.4 nA). Fix: the key is compared bit by bit as the frame arrives
    (one `match` flop in place of a 16-bit shift register), and the state is held in the output
    register itself (two flops fewer): 11 registers, 46 cells; the controller's share 339 nA,
    supply_ua 0.678 uA (pdown at fast_hot, doc/flow.md). Still 1.7 times the 200 nA budget; the
    limit (2 uA) holds with 1.3 uA to spare. Item 55 brought it within its budget, behind a supply switch.
47. **The flow's power grid did not fit the smaller controller.** Symptom: with 11 registers the
    flow stopped at the power grid: "PDN-0185 Insufficient width (52.92 um) to add straps on layer
    TopMetal2". Cause: at 30% utilisation the core shrank below the platform's TopMetal2 straps
    (40 um of straps at a 13.6 um offset). Fix: CORE_UTILIZATION 10 (flow/config.mk), a core of
    about 95 um.

## The model and its benches

48. **The logic bench failed its gain check in every state.** Symptom: 79 of 253 checks failed, each
    "the LNA's small-signal gain" (`signoff sim`, logic, with the first parameter file). Cause: the
    check read the model's gain at -40 dBm, only 24 dB below its input 1 dB point; the soft Rapp law
    fitted to the LNA (p = 1.14 at tt) compresses there by about 0.007 dB, and the check allowed one
    part in a million. Fix: the tone 40 dB below the model's own 1 dB point, 0.01 dB allowed.
49. **The detector plot was not made from a whole run.** Symptom: `make plots` stopped on
    detector_step.txt: "first line ... is not '# amplitude_mv step_mv pin_dbm'". Cause: the model
    bench writes a line that says what the file holds before its column line, and the plot's reader
    wanted the column line first. Fix: the reader takes the column line from among the leading
    comments; a test writes the bench's own table and reads it back.

## The review's repairs: antennas, vias, the board's tolerance

50. **The LNA's MIM top plates came loose when their via stacks got 2 x 2 TopVia1.** Symptom: LVS
    of lna failed ("port VBP lacks 1 cap_cmim top plate", the same for VCAS, g1 and d2) once the four
    Metal5-to-TopMetal1 stacks asked for vt1_columns and vt1_rows of 2 (`signoff run
    signoff/lna.toml`). Cause: layout/lna.py hands every PCell parameter over as a string; the kit's
    via_stack multiplies its TopVia1 count by a float, fails on the string "2", and KLayout goes on
    with a stack that has no TopVia1 at all. Fix: the via_stack's counts stay whole numbers; the
    TopMetal1 straps were then widened to hold the stacks' 2.1 um squares (TM1.b, 1.64 um, had
    flagged the notches), and the project's rule TV1.n (layout/rules.py) now fails any TopMetal1
    landing on Metal5 with fewer than four TopVia1.
51. **The pad peaked at 22 V under 1 A.** Symptom: RFIN at +21.7 V and -21.9 V at tt (+25.3 and -24.9 V
    over the corners; the design review, F12). Cause: 80 um gate-off diodes at l = 0.6 um; in the kit's
    model the junction runs linear above imax (about 2 mA a finger) and the pulse flows mostly in the
    gate-off device's channel, so the peak falls only with width and short length; the metal was 0.16
    to 0.29 um strips carrying about 125 mA each. Fix, in three recorded attempts (esd bench,
    extracted): (1) 160 um each at l = 0.6 um, +20.2 / -14.3 V at slow_hot, over 150 fF of pad;
    (2) least lengths, 120 um NMOS and 200 um PMOS: pad_cap 171.4 fF, over its row; (3) least lengths,
    100 um NMOS and 170 um PMOS, metal stepped to the current each third of a finger carries and
    checked by the layout script at 0.3 A/um^2, the rail clamp doubled to 3200 um: pad_cap 148.65 fF
    met, worst pad peak 15.85 V (slow_cold). The rows esd_pad_rfin and esd_pad_rfout stay open: 10 V
    would take about 260 um + 450 um of diodes, some 200 fF of devices alone (a deck of the pad and
    clamp: 8.8 to 9.0 V).
52. **Wide source strips cost pad capacitance.** Symptom: about 20 fF more on the pad with the 1 A
    metal. Cause: the source strips ran 0.24 um from the drain strips along the whole finger. Fix:
    source and drain strips stepped in thirds to the current each third carries.
53. **The VCAS replica's mismatch ate M1's headroom.** Symptom: M1's V_DS margin fell towards R4's
    50 mV under mismatch (54.5 to 69.8 mV at slow_hot, 8 samples, sigma 5.0 mV, look-only deck).
    Cause: the replica's bottom device was 0.4 x 0.13 um (sigma Vt about 17 mV). Fix: four 1.2 x
    0.13 um in series, 12 times the area at the same W/L and threshold: 59.2 to 68.6 mV (sigma 3.2).
    One long device of the same area (1.6 x 0.52 um) shifted the threshold and put M1 66 mV into
    triode at slow_hot.
54. **The esd bench stalled once the detector's gate had the kit's antenna diode.** Symptom: the
    transient's time step collapsed 0.2 ns into the pulse at every corner, and the bench timed out
    (`signoff sim ... esd --corner tt`; the deck alone finished in 1 s without the diode). Cause: the
    kit's dantenna model has a transit time of 0.7 us behind about 360 kohm of series resistance; with
    the transit time left out of a copy of its models the deck ran at once. Fix: the gate net's
    antenna protection is the drain junction of a gate-off NMOS (1 x 1 um), which the kit's antenna
    deck counts as a protection diode (any contacted diffusion over 0.16 um^2 on the net): no antenna
    violation, and the esd bench runs in 22 s at tt.

## The controller's supply under power-down, the flow's DRC

55. **The controller leaked 543 nA under power-down in its routed form.** Symptom: pdown at fast_hot
    with the flow's routed netlist (66 cells: clock tree, port buffers, a hold-fix delay) on VDDD
    gave the controller 543 nA, 2.7 times the architecture's 200 nA (item 46 had 339 nA with the
    Yosys-only netlist). Cause: the routed netlist's extra cells, each leaking at fast transistors,
    85 C, 1.32 V. Fix: ip/ctrlpwr.cir switches the controller's rail off under PD (a thick-oxide
    header, the rail clamped to VSS, the reset held until the rail is up): 0.19 nA.
56. **The routed netlist lost its clock-tree load cells.** Symptom: 64 cells where the flow placed
    66. Cause: with the pins' directions known, opt_clean removed the cells whose outputs drive
    nothing. Fix: every cell is marked keep before the clean-up (flow/gates.tcl).
57. **The flow's DRC found 15 violations, all of them densities.** Symptom: the platform's deck on
    the routed GDS flagged Activ, GatPoly and every metal. Cause: the core is 10% cells, and the
    margin around it (48% of the block) holds only the power ring; Activ was 12.7%, GatPoly 11.8%,
    Metal1 10.0%, Metal2 to Metal5 0.5 to 1.5%. Fix: decap fillers, the project's metal fill over
    the whole die, and Activ filler drawn by flow/fill_activ.py; 0 violations.
58. **One ngspice deck can't hold two RTL controllers.** Symptom: "This VVP simulation has already
    run and can not be reused", and the startup bench gave no value. Cause: Icarus's d_cosim runs
    once per process. Fix: only startup's pd case carries the RTL controller.

## The model and the logic bench, against the transistors

59. **Model blocks deck: "singular matrix".** Cause: the 0 V AC source that measured the source
    admittance sat across its own inductor, a loop with no DC resistance. Fix: feed that copy with a
    1 A current source and take Y_s = 1/v.
60. **Model detector deck: "RHS v(enh) invalid".** Cause: `.save` keeps only the saved vectors, so
    the supply level for `alter` wasn't available. Fix: `let vh = @ven[dc]`.
61. **Noise-parameter fit missed by 100% on good data.** Cause: the least-squares solution was
    scaled twice. Fix: scale the columns once and weight each run by its own noise; the fit's check
    on each run caught it.
62. **Noise-parameter fit accepted non-physical data.** Cause: only G_opt^2 > 0 was checked, so a
    correlation three times too large (|C|^2 > S_v S_i) passed. Fix: check |C|^2 <= S_v S_i; a test
    caught it.
63. **Logic bench's DET_ZERO check would fail once the model's zero moves with the tone.** Fix:
    check "no lower, and a shift of at most 10% of the step".

## The repairs' review: the TEST pad, the power-down release, the detector's margin

64. **A pulse into TEST flowed mostly through the test mux's thin-oxide pass gates.** Symptom: under
    +1 A into TEST, XMmp and XMdp carried 292 to 386 mA each with TEST at 6.6 to 9.1 V; under -1 A,
    XMmn and XMdn 372 to 404 mA each; 58 to 81% of the pulse bypassed the pad's own devices, which
    is why esd_pad_test met (9.08 V) where RFIN, the same pad cell, reads 15.85 V. Cause: the pass
    gates sat on the pad node itself, with no series resistor or secondary clamp; their junctions,
    and their channels once the rail clamp lifts the unpowered VDD to about 3 V, conduct beside the
    pad. Fix: a 2 kohm rppd from TEST to an inner node tin, and on tin two diode-connected sg13_hv
    NMOS of 100 um in series to VSS and a 40 um gate-off sg13_hv NMOS. Tried first (slow_hot): a
    10 um gate-off sg13_hv PMOS to VDD left tin at 3.66 V, VDD plus a junction; two sg13_lv diodes of
    40 um held 2.36 V but took 4.7 uA at VMON's 0.51 V (fast_hot), pulling VMON 50 mV low through its
    11 kohm, and three took 0.9 uA (10 mV). The thick-oxide stack takes about 50 nA there. TEST now
    reads the pad's own peak, and esd_pad_test misses like RFIN.
65. **A frame sent 20 ns after PD's release was lost.** Symptom: the datasheet allowed 20 ns from
    PD falling to CSN falling, yet the supply switch holds the controller's reset until its rail has
    been up for about 0.7 RC. With the flow's 617 decap fillers (21.6 pF) on the rail, RSTC was
    released 654 ns after PD fell at slow_cold and 229 ns at fast_hot (591 and 199 ns without them),
    so a frame at the published minimum met a controller in reset. The modes bench waited 2 us and
    never sent one sooner. Cause: the decks left the rail's fillers and cells out, as the routed
    netlist does, and the 20 ns was the controller's recovery after RSTN alone. Fix: `make gates`
    writes the rail's load from the flow's DEF (flow/rail_load.py) for every deck with the
    controller's rail, the datasheet publishes 1 us from PD falling to the first frame, the own row
    pd_release_reset holds RSTC's release within 980 ns under mismatch at every corner (635 to
    675 ns at slow_cold), and the modes bench's last case sends its frame exactly 1 us after PD falls.
66. **The detector's step at low supply came within 0.3 mV of its limit.** Symptom: at fast_hot and
    1.08 V the step was 5.34 mV against 5 mV, and 5.20 mV for the least of 8 mismatch samples. Cause:
    the gate net as drawn carried about 51 fF against the schematic's 28 fF, most of it Cz's bottom
    plate to the substrate and Mz's drain junction, both following the gate while the zero shunt is
    open, and the devices on g and z sat at the far end of the rows. Fix: Cz from 2 pF to 1 pF, which
    still shunts the tone (about 4% of the step left in ZERO), Mz in 4 fingers, and the devices on g
    and z drawn under Cz's corner. The step there rose to 6.9 mV.
67. **The model's detector step stood 5.2% above the detector bench's at slow_cold.** Symptom: once
    Cz was halved, model_det_step read 4.1% (tt) to 5.2% (slow_cold) against its 5%. Cause: the
    bench, not the model. Its 20 ps maximum step let Gear's numerical damping take the tone at RFOUT
    down: at tt, for a tone 20 dB below the bench's, RFOUT read 7.09 mV at 20 ps, 7.26 mV at 10 ps and
    7.30 mV at 5 ps. The model's detector sweep, driven by an ideal source, moved by 0.1% at 10 ps.
    Fix: the detector bench runs at 10 ps. Its step at tt reads 10.99 mV at 20 ps, 11.14 mV at 10 ps
    and 11.23 mV at 5 ps, so it still reads about 1% low, on the safe side of the step rows, and
    model_det_step is 2.2% (fast_hot) to 3.3% (slow_cold).
68. **A planted fault's build stopped in the kit's PyCell library.** Symptom: the fault model_rf_half
    could not draw the LNA (FileNotFoundError on /tmp/bondpad_code_pre.py), so the run counted it as
    not caught. Cause: the kit's library writes its preprocessed modules into the temporary folder
    under fixed names and deletes them after loading, and the fault copies draw their blocks at the
    same time. Fix: the Makefile gives each drawing a temporary folder of its own (TMPDIR).

## The multi-pole board network

69. **The multi-pole network's inner stubs came out too small for a single via.** Symptom: at a 10%
    band, and for three poles at 0.5 dB ripple, the script refused the design: the last inverter
    needs only 5 to 6 ohm of stub reactance, and a via of the board (0.083 nH, 1.27 ohm at 2.44 GHz)
    would carry a quarter of it, so that the via's uncertainty moved the coupling by as much. With a
    single via, ±0.1 nH took S21 by up to 0.55 dB at the chosen band. Cause: the small inverters of a
    three-pole filter to a 500 ohm load. Fix: each multi-pole stub grounds through two vias 1 mm
    apart (0.054 nH together), the stub's own line must carry at least three times the via's
    reactance (7.1 times at the chosen band), and the tolerance table carries ±0.1 nH on each via.
70. **The sparam bench ran a multi-pole network sized for the test's pad.** Symptom: behind the
    multi-pole network S21 read 9.94 dB at slow_cold and S11 -8.08 dB, where the design script
    predicted 10.9 dB and -16.8 dB. Cause: a test ran match.py with its own pad admittance and an
    `--out` in its temporary folder, and the script wrote the multi-pole's values to their default
    place in board/ all the same. Fix: the multi-pole's values go beside `--out` unless told
    otherwise, so that a run aimed elsewhere leaves board/ alone, and the committed file is checked
    against a fresh one in CI.
71. **The lossless multi-pole network sagged 0.3 dB below the prototype at the filter's lower edge.**
    Symptom: at 2.287 GHz the line network read -0.40 dB against the prototype's -0.10 dB, while in
    the specification's band it stays within 0.02 dB. Cause: the stub inverters' coupling grows with
    frequency and the pad's capacitance steepens the last resonator, so the line network's band leans
    upward. A pad line sized for its real slope parameter halved the sag, but cost 0.45 dB of the
    thin rejection at 2.9 GHz. Fix: none. The pad line keeps the formula's impedance, the tests hold
    the prototype in the specification's band, and the trade table is computed on the lines.

## The third-order intercept

72. **The model's products did not rise with slope 3.** Symptom: the model's own two-tone at tt put
    its products 3.26 times as steep as its input between -40 and -30 dBm a tone, and its input
    intercept at -5.81 dBm against the transistors' -7.15 dBm. Cause: Rapp's law, fitted to the
    LNA's tone sweep with p = 1.14, loses gain as a^(2p); it has no a^2 term, so it has no third-order
    intercept at small tones at all. Fix: a law that loses gain as a^2 with the knee in its outer
    exponent, c = (1 + (10^(q/10) - 1) (a / A_1dB)^2)^(-1/(2q)), fitted with A_1dB to every point down
    to -6 dB. At tt it follows the sweep within 0.013 dB where Rapp's missed by 0.054 dB. In the run
    of b16e5bc the model's intercept lies 0.008 dB below to 0.205 dB above the whole die's at the four
    corners (row model_iip3). Its output peaks near the sweep's last amplitude (q < 1) and is held
    there beyond.

## The die's gain at the low supply

73. **The multi-pole's S21 fell under 10 dB with fast transistors at 85 C and 1.08 V.** Symptom:
    behind the multi-pole network, S21 read 9.95 dB there (9.85 to 10.08 dB over 8 mismatch samples;
    signoff sim at commit af62d4a, extracted core), while slow_hot, the least of the locked corners,
    read 10.28 dB. The crossings had shown the one-pole's 11.2 dB at that point but never ran the
    multi-pole there, which costs 1.23 dB. Cause: the PMOS load (L = 0.2 um) loses current as its
    V_SD falls. From 1.32 to 1.08 V at fast_hot its V_SD went from 0.69 to 0.47 V against the VBP
    diode's 0.63 V, and the LNA's current from 6.1 to 5.4 mA (schematic), while the fast corner's
    passives, R_F among them, lower the gain further. Attempt 1, not kept: a 3.7 kohm rppd between
    the VBP diode's drain and gate, so that the diode sits nearer the load's V_SD, gained 0.11 dB
    there (schematic and extraction edited, board not re-sized). Attempt 2, kept: the mirror into the
    VBP diode from 9 to 10 units (50 uA a load finger), and VMON's resistor from 42 to 38 squares to
    keep VMON at 0.51 V. In the clean-clone run of ed3a383 (16:22:39 UTC) the multi-pole's S21 there
    is 10.22 dB (10.13 dB at the worst of 8 samples), and supply power at tt 7.27 mW. The same
    current leaves slow transistors with fast passives at 85 C and 1.08 V at 9.60 dB, and 12 units
    (extraction edited) only reach 9.79 dB there (Crossings, section Beyond the crossings).
74. **The model bench refused its tone deck at slow_cold after the bias block was redrawn.** Symptom:
    ngspice logged "singular matrix: check node vrefd" before each tone run's operating point, and the
    bench stopped on it. Cause: with the detector off, its output and gate network hang on off-state
    leakage alone, and at -20 C the first Newton step of the operating point met a zero pivot; gmin
    stepping then found the same point as before. Fix: the tone deck gives every node 1 Tohm to
    ground (rshunt), and its tone runs equal those without it to 1 uV.
