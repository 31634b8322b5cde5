* bias: mirrors the host's 20 uA reference into the LNA's bias lines and the detector's references.
* VBP: gate of the LNA's PMOS load (one 2.5 um x 0.2 um finger of it carries 50 uA).
* VCAS: a replica of one M2 finger stacked on a self-cascode bottom device that sits just above
*       M1's V_dsat, so M1's V_DS follows V_dsat over the corners (wide-swing cascode bias, R4).
* VBD: gate of the detector's sink unit, sg13_lv NMOS w=1u l=2u at 2.5 uA.
* VREFD: ~10 uA into ~65 kohm of rppd, ~0.69 V, 2.2 pF to VSS, no DC load.
* VMON: one load finger's copy (50 uA, 1/118 of the LNA current) into ~10 kohm: ~0.51 V.
* Normal mode ~170 uA at tt (budget 0.3 mA); power-down ~30 nA at fast_hot (budget 100 nA).
* PD high opens the IREF path and pulls IREF to VDD (R6), rails VBP to VDD, VCAS and VBD to VSS.
.subckt bias IREF PD VDD VSS VBP VCAS VBD VREFD VMON
* PD inverter: minimum devices, ~5 nA off leakage at fast_hot
XMinvp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMinvn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* IREF path: series switch (on in normal mode), pull-up to VDD and gate-line pull-down under PD
XMsw   IREF pdb nref VSS sg13_lv_nmos w=4u l=0.13u ng=1
XMpu   IREF pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMng   nref PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* NMOS mirror, unit 4 um x 2 um = 5 uA (L = 2 um: less DIBL error between the diode at ~0.37 V and
* outputs at ~0.7 V): the reference diode takes 4 units (20 uA)
XMn0   nref nref VSS VSS sg13_lv_nmos w=16u l=2u ng=4
* 10 units (50 uA) into the VBP diode, through a series switch: under PD the pull-up puts the full
* supply across this mirror, and at fast_hot the mirror alone leaked ~220 nA with V_GS = 0; the off
* switch above it stacks the two and cuts that to a few nA. The load's current falls with its V_SD
* (0.45 V at fast_hot and 1.08 V against the diode's 0.65 V), so the unit count is what holds the
* gain at the low supply
XMn1   n1d nref VSS VSS sg13_lv_nmos w=40u l=2u ng=10
XMs1   VBP pdb n1d VSS sg13_lv_nmos w=4u l=0.13u ng=1
* VBP diode: one finger of the LNA load's geometry, so the load is a 118:1 copy; pulled to VDD under PD
XMp0   VBP VBP VDD VDD sg13_lv_pmos w=2.5u l=0.2u ng=1
XMpbp  VBP pdb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
* VCAS replica: one load finger (50 uA) into one 2 um finger of M2 (the LNA's M2 runs 24 uA/um,
* this one 25 uA/um), diode connected, over a narrow bottom device whose gate is also VCAS: it
* runs in the linear region with V_DS ~ V_dsat of M1 plus margin (self-cascode). The bottom device
* is four 1.2 um x 0.13 um in series: about the W/L of the single 0.4 um x 0.13 um it replaces
* (the same margin for M1 at slow_hot), at 12 times its area, so its sigma V_T falls
* from about 17 mV to about 5 mV; one long device of that area (1.6 um x 0.52 um) loses the short
* channel's threshold and put M1 66 mV into triode at slow_hot (look-only deck, schematic)
XMp1   VCAS VBP VDD VDD sg13_lv_pmos w=2.5u l=0.2u ng=1
XM2r   VCAS VCAS xr VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM1r   xr VCAS xr1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM1r2  xr1 VCAS xr2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM1r3  xr2 VCAS xr3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XM1r4  xr3 VCAS VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMcpd  VCAS PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VBD: one NMOS unit (5 uA, switched like Mn1) into a two-finger long PMOS diode, mirrored ~2:1 into
* the detector's unit; Mp2 is 0.9 um, not 1 um, to take out the +10% that the unit's V_DS error gives
* (2.51 uA at tt, 2.27-2.71 uA over the corners)
XMn2   n2d nref VSS VSS sg13_lv_nmos w=4u l=2u ng=1
XMs2   vbp2 pdb n2d VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMp2d  vbp2 vbp2 VDD VDD sg13_lv_pmos w=2u l=1u ng=2
XMp2pu vbp2 pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMp2   VBD vbp2 VDD VDD sg13_lv_pmos w=0.9u l=1u ng=1
XMbd   VBD VBD VSS VSS sg13_lv_nmos w=1u l=2u ng=1
XMbdpd VBD PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
* VREFD: four 2.5 uA units into ~65 kohm of rppd (0.5 um x 124.5 um, 249 squares): 0.68-0.71 V over
* the four corners; 2.2 pF (38.5 um square) of decoupling
XMp3   VREFD vbp2 VDD VDD sg13_lv_pmos w=4u l=1u ng=4
XRref  VREFD VSS VSS rppd w=0.5u l=124.5u
XCref  VREFD VSS cap_cmim w=38.5u l=38.5u
* VMON: one finger of the LNA load's geometry (1/118 of its current) into ~10 kohm of rppd (38 squares)
XMp4   VMON VBP VDD VDD sg13_lv_pmos w=2.5u l=0.2u ng=1
XRmon  VMON VSS VSS rppd w=1u l=38u
.ends bias
