* detector: RF power detector on the RFOUT node, a square-law source follower in weak inversion.
*
* IN    the RFOUT node (about 70 mV peak at 2.45 GHz for -25 dBm at RFIN, tt, with the LNA's
*       11.9 dB; the architecture's budget assumed 95 mV)
* OUT   VDET, the follower's source, filtered; to the test mux
* EN    det_en from the controller (VDDD level): low = off, no current
* ZERO  det_zero from the controller: high = the tone is shunted away from the gate
* VBD   gate voltage of the bias block's reference unit (sg13_lv_nmos w=1u l=2u at 2.5 uA)
* VREFD the gate's DC level from the bias block (about 0.7 V, decoupled there by >= 2 pF)
*
* Transfer: with the source held by the filter, the sink fixes the follower's mean current, so
*   V(OUT) rises by U_T ln I0(Vg/(n U_T)), Vg = IN peak x Cdet/(Cdet + Cg), Cg the gate net's load.
* The gate's DC level comes from VREFD through rhigh alone, in both states: the shunt of ZERO only
* takes the tone away, so opening it leaves no pedestal.
*
* ZERO shunt: an NMOS from the gate to VREFD (0.7 V) sees Vgs = VDD - VREFD = 0.5 V with its threshold
* raised by 0.7 V of source-body bias: 20u/0.13u measured 2.5 kohm at tt, and at 1.08 V with VREFD
* at 0.8 V its Vgs of 0.28 V is below threshold.
* The shunt is therefore an NMOS with its source on VSS (full VDD overdrive), in series with Cz to the
* gate: 1 pF (65 ohm at 2.45 GHz) in series with the switch's ~60 ohm, about 90 ohm of RF shunt against
* Cdet's 650 ohm.
* Most of the gate net's load as drawn is Cz's bottom plate to the substrate, which follows the gate
* while Mz is open, and Mz's drain junction; both scale with Cz and Mz, so these are no larger than
* the zero needs, and the layout keeps g and z under Cz's corner.
.subckt detector IN OUT EN ZERO VBD VREFD VDD VSS
* --- coupling and gate bias ---
* Cdet 100 fF (8.2u x 8.2u at 1.5 fF/um^2): the budget's maximum load on RFOUT; bottom plate on IN
XCdet g IN cap_cmim w=8.2u l=8.2u
* R_G: rhigh 0.5u x 10u, about 30 kohm: DC path from VREFD; 46x Cdet's reactance at 2.45 GHz (no
* loss of tone), and (Cdet + Cz) x R_G = 33 ns lets the switch's charge leave in a window
XRg g VREFD VSS rhigh w=0.5u l=10u
* antenna protection on the gate net: the top plates of Cdet and Cz hang on g, so the follower's small
* gate needs a diode under the antenna rules (Ant.b). It is the drain junction of a gate-off NMOS,
* which the kit's antenna deck counts as a protection diode (any contacted diffusion over 0.16 um^2 on
* the net), reverse-biased at VREFD, about 1 fF; 1 um long for a channel leakage of pA. Not the kit's
* dantenna: its model (0.7 us transit time behind 360 kohm) stalls ngspice's transient under the
* esd bench's pulse, which couples g through Cdet (design failures)
XMa g VSS VSS VSS sg13_lv_nmos w=1u l=1u
* --- zero shunt ---
* Cz 1 pF (25.8u x 25.8u): 65 ohm at 2.45 GHz; top plate on the gate, bottom plate on the switch
XCz g z cap_cmim w=25.8u l=25.8u
* Mz: 10u/0.13u in 4 fingers, Vgs = VDD: about 60 ohm. The gate tone in ZERO is ~20% of live, which
* leaves ~4% of the step as the zero's own shift; 4 short fingers keep its drain junction on z small
XMz z ZERO VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
* R_Z: rhigh 0.5u x 3.5u, about 10 kohm, holds the switch side of Cz at VSS while Mz is open, so that
* closing Mz kicks no charge into the gate (a floating z rose with the supply ramp and dropped the gate
* by 0.5 V when ZERO closed); 15x Cdet's reactance, it takes < 0.5% of the tone when open
XRz z VSS VSS rhigh w=0.5u l=3.5u
* --- follower ---
* Mf: 10u/0.13u in 2 fingers at 10 uA, weak to moderate inversion: the exponential law still gives
* ~80% of the ideal step, and 11 fF of gate load (20u gave 19 fF and a 0.68 divider) keeps the divider
* at 0.78. Body on VSS (substrate). V(OUT) = VREFD - 0.40 V at tt (10 uA).
XMf VDD g OUT VSS sg13_lv_nmos w=10u l=0.13u ng=2
* --- sink: four reference units at 2.5 uA each, 10 uA ---
* 10 uA slews the probe's 10 pF at 1 V/us, so the test pad follows a falling step within a window;
* units repeated one a line so that each draws its own mismatch, as the bias block's unit does
XMk1 OUT vbg VSS VSS sg13_lv_nmos w=1u l=2u
XMk2 OUT vbg VSS VSS sg13_lv_nmos w=1u l=2u
XMk3 OUT vbg VSS VSS sg13_lv_nmos w=1u l=2u
XMk4 OUT vbg VSS VSS sg13_lv_nmos w=1u l=2u
* --- enable: VBD passes to the sink gates on EN, they are held at VSS otherwise ---
* enb inverter: minimum devices, it drives three small gates
XMip enb EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMin enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* VBD pass gate: 1u/0.13u each; it carries only the sink gates' charge (~60 fF)
XMtn vbg EN  VBD VSS sg13_lv_nmos w=1u l=0.13u
XMtp vbg enb VBD VDD sg13_lv_pmos w=1u l=0.13u
* clamp of the sink gates when off: no current through the follower
XMoff vbg enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* --- output filter ---
* Cf 1 pF (26u x 26u): holds the source against the tone (65 ohm at 2.45 GHz against the follower's
* 1/gm ~ 3 kohm), leaving sub-mV ripple; with the probe's 10 pF behind the mux it settles in ~50 ns
XCf OUT VSS cap_cmim w=26u l=26u
.ends detector
