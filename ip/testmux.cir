* testmux: test mux from the bias monitor or the detector to the TEST pad.
*
* VMON  bias monitor (tracks the LNA current)      VDET  detector output
* TEST  the test pad (rfpad ESD, the tester's probe 1 Mohm || 10 pF); the pass gates sit behind XRs
*       and the secondary clamp, on the inner node tin
* SELM  sel_mon from the controller (VDDD = VDD level)   SELD  sel_det
* PD    power-down, high = off: both gates open whatever SELM and SELD say
*
* Each path: NAND2(SEL, pdb) gives the PMOS gate, its own inverter the NMOS gate. In normal mode
* (SELM = SELD = 0) and under PD both gates are open and TEST is left to the probe.
* Static current: none but leakage (CMOS gates, no DC path through the switches when open; the clamp
* on tin, tens of nA at VMON's level, and nothing with tin at 0 V as under PD).
.subckt testmux VMON VDET TEST SELM SELD PD VDD VSS
* --- input protection: TEST -> XRs -> tin, the clamp on tin, then the pass gates ---
* A pulse into TEST must stay in the pad's own devices: XRs lets through only 6 to 7 mA of 1 A,
* which the clamp holds on tin within 3 V, away from the pass gates' thin oxide.
* XRs: rppd 4 x 30 um, about 2 kohm, 4 um wide for the pulse's 7 mA; with the probe's 10 pF, 20 ns
XRs  TEST tin VSS rppd w=4u l=30u
* +1 A: two diode-connected sg13_hv NMOS in series to VSS, 100 um each (20 x 5 um). The unpowered
* VDD rises to about 3.1 V through the rail clamp, so a diode to VDD would leave tin above 3.6 V; the
* stack to VSS holds it lower. Thick oxide keeps the stack off in use: about 50 nA at VMON's 0.51 V
XMs1 tin tin ts  VSS sg13_hv_nmos w=100u l=0.45u ng=20
XMs2 ts  ts  VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20
* -1 A: gate-off sg13_hv NMOS to VSS, 40 um (8 x 5 um)
XMcn tin VSS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8
* --- pdb: PD inverted, shared by both paths; minimum devices ---
XMpp pdb PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMpn pdb PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* --- monitor path ---
* NAND2(SELM, pdb) -> mb (PMOS gate of the pass gate)
XMm1 mb SELM VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMm2 mb pdb  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMm3 mb SELM xm  VSS sg13_lv_nmos w=0.6u l=0.13u
XMm4 xm pdb  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* its own inverter -> m (NMOS gate of the pass gate)
XMm5 m mb VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMm6 m mb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pass gate: NMOS 2u/0.13u (about 1 kohm at a 0.3-0.6 V signal), PMOS 4u/0.13u for levels near VDD;
* with XRs, 3 kohm x 10 pF of probe = 30 ns, far inside a window; small enough that the open gate leaks pA
XMmn VMON m  tin VSS sg13_lv_nmos w=2u l=0.13u
XMmp VMON mb tin VDD sg13_lv_pmos w=4u l=0.13u
* --- detector path, the same ---
XMd1 db SELD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd2 db pdb  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd3 db SELD xd  VSS sg13_lv_nmos w=0.6u l=0.13u
XMd4 xd pdb  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMd5 d db VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd6 d db VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdn VDET d  tin VSS sg13_lv_nmos w=2u l=0.13u
XMdp VDET db tin VDD sg13_lv_pmos w=4u l=0.13u
* estimated wire load: the route from the TEST pad to XRs
Cwt TEST VSS 10f
.ends testmux
