* testmux: test mux from the bias monitor or the detector to the TEST pad.
*
* VMON  bias monitor (tracks the LNA current)      VDET  detector output
* TEST  the test pad (rfpad ESD, the tester's probe 1 Mohm || 10 pF)
* SELM  sel_mon from the controller (VDDD = VDD level)   SELD  sel_det
* PD    power-down, high = off: both gates open whatever SELM and SELD say
*
* Each path: NAND2(SEL, pdb) gives the PMOS gate, its own inverter the NMOS gate. In normal mode
* (SELM = SELD = 0) and under PD both gates are open and TEST is left to the probe.
* Static current: none but leakage (CMOS gates, no DC path through the switches when open).
.subckt testmux VMON VDET TEST SELM SELD PD VDD VSS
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
* 1 kohm x 10 pF of probe = 10 ns, far inside a window; small enough that the open gate leaks pA
XMmn VMON m  TEST VSS sg13_lv_nmos w=2u l=0.13u
XMmp VMON mb TEST VDD sg13_lv_pmos w=4u l=0.13u
* --- detector path, the same ---
XMd1 db SELD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd2 db pdb  VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd3 db SELD xd  VSS sg13_lv_nmos w=0.6u l=0.13u
XMd4 xd pdb  VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMd5 d db VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XMd6 d db VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMdn VDET d  TEST VSS sg13_lv_nmos w=2u l=0.13u
XMdp VDET db TEST VDD sg13_lv_pmos w=4u l=0.13u
* estimated wire load: the two pass-gate routes to the TEST pad
Cwt TEST VSS 10f
.ends testmux
