Design review
=============

The design had six readings before and between its deliveries: the plan (R1 to R13), a second
reading of the plan (C1), the first cut (F1 to F11), the signed-off specification (F12 to F25), the
repairs (F26 to F29) and the multi-pole network's plan (M1 to M4 from a first reader, M5 to M14 from
two more, who had the requirements and the plan only and computed each case on the plan's own line
equations). M15 came later, from the multi-pole rows run at the crossings, and D1 from the
datasheet read against the LNA's ground. Each reader broke the design with a concrete case. This is
the project's one record of them: the failing case, how bad it was, what we changed (or why
nothing), and the test or run that shows the change holds.

Severity: **high** means a locked row, the ESD protection or the test function would fail on silicon
or in the sign-off; **medium** means a figure left unguarded, judged on the wrong netlist or published
without a run; **low** means the records and the documents.

"Row" names a row of signoff/nipmatchlna.toml, judged at every corner by ``signoff run``; "bench" names
its deck (``signoff sim signoff/nipmatchlna.toml BENCH --corner C``); "look" a look-only deck on the
schematic (``make look``); "test" a case of ``make test``. The figures are those of the run named in
the README's Results, with the drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Shown by
   * - R1
     - ngspice refuses an LTRA line with G and L or C; LTRA is silent in .noise; the lines lose 0.4 to
       0.65 dB in circuit, not 0.25
     - high
     - RLC lines with G = 0 and the loss in R; the noise bench adds the lines' noise from their
       simulated available loss; 0.5 dB budget
     - tests on a matched quarter wave (0.11 dB) and on a lossy line's NF; noise bench prints the
       network's share
   * - R2
     - the detector's gate floats in DET_RF, a switch to VREFD passes the tone in DET_ZERO, and the
       probe is left at VMON after BIAS
     - high
     - gate on VREFD through rhigh; the zero shunt through a MIM capacitor (1 pF since F29) to an
       NMOS on VSS; tone on in both readings; readings after the probe settles
     - detector bench (zero shift at most 10% of the step); modes bench, DET_ZERO after BIAS
   * - R3
     - state[1:0] cannot drive two transmission gates; one state shorts VMON to VDET
     - high
     - registered one-hot selects, all 0 in NORMAL and after reset
     - modes bench (row test_modes); RTL tests
   * - R4
     - VCAS from a divider pushes M1 or M2 into triode at the corners
     - high
     - VCAS from a replica of M2 on M1's Vdsat; R_B lifts the drain
     - look devices_op (margins of M1 and M2); s21_mismatch
   * - R5
     - a reset released on SCLK eats the next frame's first edges
     - medium
     - asynchronous assert and release; RSTN high at least 20 ns before CSN falls
     - logic bench reset test; modes window first_frame_after_reset
   * - R6
     - the power-down current left out the host reference and the controller
     - high
     - the reference fed from VDD in the deck; the controller as its routed cells
     - pdown bench, each block's share and the controller's ammeter
   * - R7
     - the controller's flops wake in a test state; PD kept the state
     - high
     - PD resets the controller; PD's on-die pull-up; the mux off under PD
     - modes bench, power-ups with no frame and PD during BIAS
   * - R8
     - an RC clamp fires on a 1 us ramp; an ideal supply hides the sag; settling counted from the
       ramp's start
     - medium
     - 1 us and 10 us ramps behind 0.5 ohm and board decoupling; settling from VDD at 98% and from PD
       release
     - startup bench; look startup_devices (the clamp's current and charge)
   * - R9
     - stability judged at the locked corners only
     - medium
     - the stability row at -20 and 85 C, 1.08 and 1.32 V on every corner
     - row stability, 16 runs
   * - R10
     - a lopsided S11 box sized at tt only
     - high
     - the network sized at the centre of the corners' spread of Y_L
     - design/match.py's corner table; sparam bench; tests of match.py
   * - R11
     - the input capacitance exceeds the network's Q
     - high
     - pad and ESD at most 150 fF, the gate with Miller budgeted; the network re-sized on the extracted
       admittance (the 330 fF share is exceeded by choice, F2)
     - sparam bench prints Y_L at the pad; look devices_op prints M1's gate capacitance
   * - R12
     - long transients and faults on long rows would take CI past its time
     - medium
     - top and modes split; the network's Thevenin equivalent in the long runs; fingers merged; faults
       on short rows
     - the run's wall time in the README
   * - R13
     - the ESD bench with the board attached, an ideal VDD and one polarity
     - high
     - die alone and unpowered, both polarities, 1 A with a 10 ns rise, no board
     - esd bench
   * - C1
     - nothing resets the controller at power-up with RSTN high and PD low, so it can wake in a test
       state with TEST connected
     - high
     - a power-on reset on VDDD with a brown-out detector, combined with RSTN and PD; no initial
       values in the RTL; the bench wrapper loads the flops with a test state as VDDD comes up
     - row powerup_reset; fault por_bypassed; RTL test; look por_levels
   * - F1
     - under 1 A into RFIN the LNA's gate reaches 6.6 to 8.2 V
     - high
     - a stack of two diode-connected 40 um NMOS at M1's gate; the rail clamp at 3200 um
     - rows esd_gate (stretch) and esd_gate_gated; fault lna_gate_clamp_left_out
   * - F2
     - S21 only 1.1 dB over its limit at slow_hot before extraction
     - high
     - M1, M2 and the load scaled by 1.2 at the same current density; the network re-sized on the
       extraction
     - row s21 on the extracted core
   * - F3
     - the least mu is 1.026 at 0.1 GHz, cause unknown
     - medium
     - none needed: the prints at the minimum show the AC-coupled ports' lossless limit, no loop
     - sparam bench prints S11, S22 and S12 S21 at mu's minimum; test of the minimum's search
   * - F4
     - the controller's state register samples on the edge that clears the receiver
     - high
     - the receiver redesigned: every path into the state register is register to register
     - flow bench timing at both corners; logic bench frames ending as CSN rises
   * - F5
     - two documents folders
     - low
     - one, doc/
     - the tree
   * - F6
     - the README's commands do not set up a fresh machine
     - low
     - one install step for make test, make signoff and .ci/run
     - .ci/run on a clean clone with an empty HOME
   * - F7
     - device probes in row decks void the runs on extracted blocks
     - high
     - row decks read nets and sources only; device prints in the look-only decks
     - every row printed on the extracted blocks
   * - F8
     - the routes between blocks vanish once the blocks are drawn
     - medium
     - route estimates in the die top from a floorplan sketch
     - ip/nipmatchlna.cir; match.py's admittance deck
   * - F9
     - a model fed the die's two-port tests none of its equations
     - medium
     - the model composes block terminals by its own equations; its own S21 a row
     - rows model_s21 and model_gain; fault model_rf_half
   * - F10
     - the logic bench would check typed-in silicon figures
     - medium
     - one parameter file in tests/cases; the bench checks only relations
     - row logic_bench
   * - F11
     - the power-down deck cannot read the flow's netlist
     - high
     - ``make gates`` before the sign-off writes the routed netlist as standard-cell SPICE
     - pdown bench; tests of gates.tcl
   * - F12
     - the pads read 22 V under 1 A; only RFIN pulsed; metal too thin for the current
     - high
     - gate-off sg13_hv NMOS 100 um and PMOS 170 um at least lengths, metal sized for the current;
       all pads pulsed. 10 V would take about 200 fF of devices, past pad_cap, so RFIN and RFOUT
       stay pending after three attempts
     - rows esd_pad_rfin, esd_pad_rfout, esd_pad_test; pad_cap
   * - F13
     - Ant.b at the detector follower's gate; no antenna check
     - medium
     - a gate-off NMOS drain junction as the protection diode; the kit's antenna deck on every drawn
       block
     - ``make antennas`` in CI; its tests
   * - F14
     - one TopVia1 on each MIM top-plate connection
     - medium
     - 2 x 2 TopVia1 at every landing; project rule TV1.n
     - ``make rules`` in CI; its tests
   * - F15
     - the VCAS replica's mismatch; mismatch run on the detector only
     - medium
     - a larger replica device
     - row s21_mismatch; look devices_op under mismatch
   * - F16
     - the model's approximations judged nowhere
     - medium
     - own rows on the model's detector step, IP1dB and NF against the transistors
     - rows model_det_step, model_ip1db, model_nf
   * - F17
     - no fault shows that the model rows can fail
     - medium
     - two planted slips in the model's equations
     - faults model_y12_left_out, model_rfout_pad_left_out
   * - F18
     - the logic bench passes both selects in BIAS and an ignored key bit
     - medium
     - the model flags two selects; every single-bit change of key and command sent from every state
     - row logic_bench; fault logic_sel_det_in_bias
   * - F19
     - the power-down deck simulated a netlist other than the routed one; the controller over its
       budget
     - high
     - the routed netlist; the controller's rail switched off under PD, its reset held until the rail
       is up
     - pdown bench; row powerup_reset; fault ctrlpwr_no_reset_hold
   * - F20
     - no DRC of the flow's GDS; the hold path misnamed
     - medium
     - the flow's own DRC; doc/flow.md corrected
     - row flow_drc
   * - F21
     - the board cannot be built from the datasheet
     - low
     - the datasheet's board-network section from match.py's values
     - the datasheet
   * - F22
     - S22, S12 and power-down isolation unpublished; IIP3 unlisted
     - low
     - printed and published; IIP3 listed as not run
     - sparam and model benches; the datasheet
   * - F23
     - no ESD boundary
     - low
     - all three pads pulsed; the datasheet's ESD section names what the IP protects and what the
       integrator must
     - the datasheet; esd bench
   * - F24
     - integration data missing
     - low
     - pin table, IREF's compliance, PD's pull-up, the key and frame, waiting times
     - the datasheet
   * - F25
     - figures from several runs, named by time only
     - low
     - every figure from one run named by commit and start time
     - README, datasheet, this table
   * - F26
     - under 1 A into TEST the test mux's thin-oxide pass gates carry most of the pulse; under RFOUT
       pulses the LNA's d2 reaches 3.7 V, watched by no row
     - high
     - a 2 kohm rppd between TEST and the mux's inner node, a thick-oxide clamp on that node (two
       100 um diodes in series to VSS, a 40 um gate-off NMOS); the bench prints each pass gate's and
       the pad's own current; esd_pad_test now reads the pad alone and is pending with RFIN's
     - rows esd_test_inner, esd_rfout_d2, esd_rfout_m2_gd, esd_det_gate; esd bench
   * - F27
     - the datasheet allows 20 ns from PD falling to the first frame, but the controller's reset
       releases up to 0.7 us later with the rail's decap fillers, which no deck held
     - high
     - the decks carry the rail's decap fillers and cells, generated from the flow's DEF; the host
       waits 1 us from PD falling to its first frame; a modes case sends it at exactly 1 us
     - row pd_release_reset; bench pd_release; the modes bench's last case; test
       test_rail_load
   * - F28
     - esd_gate and ip1db are stretch rows and gate nothing: the LNA's secondary clamp left out would
       still sign off
     - medium
     - own rows on the same figures and limits, which gate; a planted fault that leaves the clamp
       unstrapped
     - rows esd_gate_gated, ip1db_gated; fault lna_gate_clamp_left_out
   * - F29
     - the detector step at fast_hot and 1.08 V is 5.37 mV against 5 mV, and never run under mismatch
     - medium
     - Cz from 2 pF to 1 pF, Mz in 4 fingers, and the gate net's devices drawn under Cz's
       corner, so the gate net carries less of the tone away
     - row det_step_low_supply_mismatch (8 samples); rows s21, s11, nf
   * - M1
     - neither planned candidate rejects 15 dB at 2.9 GHz: two poles at 0.5 dB give 14.6 dB, three
       poles at 0.1 dB over 15% give 13.3 dB; the line network's upper skirt is softer than the
       prototype's
     - high
     - three poles at 0.1 dB over 13%, chosen from a trade table that the design script computes on
       the line network with each corner's pad admittance
     - the trade table (``make network``); rows multipole_rejection_2000mhz and
       multipole_rejection_2900mhz
   * - M2
     - S21 at slow_hot keeps only 0.1 to 0.25 dB over 10 dB behind three poles
     - high
     - margins printed at every corner and under mismatch; the way to margin is more gain in the die,
       which is later work
     - rows multipole_s21, multipole_s21_mismatch
   * - M3
     - the decks ground each stub through 1 mohm; a via is 0.1 to 1 nH, while the small inverters need
       only 4 to 8 ohm of stub reactance
     - high
     - the via (Goldfarb and Pucel, 0.508 mm board, 0.3 mm drill) in the script and both
       subcircuits, the stubs solved with it, each stub's line at least three times its via's
       reactance, ±0.1 nH in both tolerance tables
     - tests of the via and of the stub rule; rows s11 and multipole_s11 with the vias
   * - M4
     - an even order has its ripple peak at f0, where the exact solve forces a match; a quarter-wave
       line between inverters adds no pole
     - high
     - odd orders only, half-wave resonators between the stub inverters, the quarter-wave line at
       the pad
     - tests: an even order fails, the lossless line network equals the prototype in band
   * - M5
     - under the board's tolerances no band keeps both S21 at 10 dB under mismatch and 15 dB at
       2.9 GHz: lines 2% short leave 13.5 dB at 2.9 GHz, a via 3 times the formula's 14.5 dB, a via
       ±0.1 nH moved S21 by up to 0.55 dB
     - high
     - two vias a stub (halves the via's share and its spread); the multi-pole's tolerance table
       prints S21's fall and the rejection at 2.0 and 2.9 GHz under each tolerance, eps_eff ±2% among
       them. The rows hold on the nominal board only: S21 keeps 0.19 dB under mismatch at slow_hot,
       the rejection at 2.9 GHz 0.81 dB at fast_hot. More die gain is the way to margin
     - the tolerance table in board/multipole_values.inc; rows multipole_s21_mismatch,
       multipole_rejection_2900mhz
   * - M6
     - the lines' noise taken at 290 K would read NF 0.17 dB low at fast_hot
     - medium
     - none needed: the noise post already takes the board at the corner's temperature
     - noise bench (prints the board's temperature); row multipole_nf
   * - M7
     - a deck could run the other network and print its figures under the multi-pole rows
     - medium
     - each board subcircuit carries its pole count on an inner node, which the decks print; the
       network alone for the available loss switches with the network under test
     - rows multipole_poles_sparam, multipole_poles_noise, one_pole_sparam, one_pole_noise; fault
       multipole_deck_one_pole
   * - M8
     - a logarithmic sweep reads 2.884 GHz for 2.9 GHz, 0.75 dB off on the skirt
     - medium
     - a 10 MHz linear sweep from 1.5 to 12 GHz; the rejection reads only exact points and keeps its
       sign
     - tests of at_point and rejection_db; rows multipole_rejection_*
   * - M9
     - the spurious passbands peak at 4.85, 7.2 and 8.1 GHz, not at the printed points
     - medium
     - the post prints the highest S21 from 3 to 12 GHz against the tone's, and its frequency
     - test of peak_db; the datasheet's rejection table
   * - M10
     - the model's ABCD without the vias puts its S21 0.3 to 0.5 dB off the transistors'
     - medium
     - the model takes the script's own ABCD of the committed values, vias included
     - row model_multipole_agreement; fault model_multipole_no_vias (0.15 to 0.23 dB off in the
       run)
   * - M11
     - each line's error on its own, not common to all: the two resonators 2% apart take worst S11 to
       -6.9 dB
     - medium
     - the tolerance table prints the resonators 1% apart (-11.8 dB); the datasheet asks that the two
       resonators track within 1%
     - the tolerance table
   * - M12
     - a stub measured from the through line's edge is 0.58 mm long: S11 -9.7 dB, 14.4 dB at 2.9 GHz
     - medium
     - the datasheet gives each stub from the through line's centre to the vias' centre; the table
       prints stubs 0.25 mm long; the tee is not modelled
     - the tolerance table
   * - M13
     - formula lengths without the via would still solve, with the error hidden in the inverters
     - medium
     - the formulas subtract the via's reactance, and the exact solve may move the last stub and the
       pad line by at most 10%. That bound catches formula stubs 15% off, but not formulas that leave
       the vias out (8.5%), since the solve's own trim reaches 7%: a listed miss
     - tests of stub_length with its via and of the bound; the xfail case
       test_solve_bound_refuses_formula_stubs_without_their_vias
   * - M14
     - the last inverter sits between a 50 ohm resonator and a pad line of another impedance
     - low
     - an exact stub inverter between unequal lines, solved at f0
     - test of inverter between unequal lines
   * - M15
     - multi-pole S21 9.95 dB with fast transistors at 85 C and 1.08 V, below slow_hot's, the plan's
       worst corner
     - high
     - a tenth mirror unit holds the LNA's current at the low supply: 10.22 dB
     - rows multipole_s21_low_supply and its mismatch twin
   * - D1
     - VSS bonded through ordinary wires degenerates M1, failing S21 and S11; the datasheet never said
       what ground the RF figures assume
     - high
     - the datasheet states it and asks for flip-chip or many short down-bonds
     - the datasheet

Known limit of C1: after a power-off shorter than about 25 us the power-on reset's RC node keeps a
diode drop of charge, and the reset then releases earlier in the next ramp (at about 0.6 V of VDDD at
fast_hot with a 10 us ramp after 20 us off). The benches leave 25 us between power-ups.
