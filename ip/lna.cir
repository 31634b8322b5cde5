* lna: inductorless cascode common-source LNA with drain-to-gate resistive feedback, 2.45 GHz.
* IN is the RFIN pad node, OUT the RFOUT pad node. M1 is self-biased through R_F (and R_B), the
* PMOS load (gate on VBP) sets the current, M2's gate sits on VCAS from the bias block's replica (R4).
* PD high pulls M1's gate, and through R_F the drain, to VSS; the bias block rails VBP and VCAS.
* Design point at tt, 1.2 V: 5.8 mA, gate with Miller ~380 fF, Y_L at the pad 2.1 mS || 440 fF.
.subckt lna IN OUT VDD VSS VBP VCAS PD
* input DC block: 2.2 pF (38.3 um square) is 30 ohm at 2.45 GHz, small beside the input; bottom
* plate (MINUS) on the pad side, where it counts in the pad's share
XCblk  g1 IN cap_cmim w=38.3u l=38.3u
* M1: 215 um (43 x 5 um fingers) at minimum length, 27 uA/um. 180 um at 4.4 mA kept the gate with
* Miller at ~313 fF (the 330 fF share) but left S21 only 1.0 dB over its limit at slow_hot on the
* schematic and 0.6 dB at ff, 1.08 V, 85 C; M1, M2 and the load scaled together by 1.2 at the same
* current density (so the same headroom and the same VCAS replica) gain 0.8 dB at every corner and
* lower the NF, for ~380 fF at the gate, which the network absorbs (worst in-band S11 -16.7 dB).
* More current at 180 um gained 0.27 dB and ate M1's headroom. L = 0.13 um also gives the highest
* V_GS (this kit's threshold falls with length), which is the cascode's headroom
XM1    d1 g1 VSS VSS sg13_lv_nmos w=215u l=0.13u ng=43
* M2: cascode, 240 um (48 x 5 um), 24 uA/um like the bias block's replica: V_dsat ~0.19 V
XM2    d2 VCAS d1 VSS sg13_lv_nmos w=240u l=0.13u ng=48
* PMOS current-source load: 118 fingers of 2.5 um x 0.2 um, each a copy of the bias block's VBP diode
* finger (50 uA): 5.8 mA; L = 0.2 um keeps the drain capacitance low;
* V_dsat ~0.31 V against 0.35 V of V_SD at slow_hot (L = 0.3 um, 400 um was tried: no gain, more current)
XMP    d2 VBP VDD VDD sg13_lv_pmos w=295u l=0.2u ng=118
* R_F: ~1.1 kohm (rppd 2 um x 8.2 um) sets R_in at IN ~505 ohm with OUT on a 50 ohm port
XRF    d2 g1 VSS rppd w=2u l=8.2u
* R_B: gate to VSS, ~8.8 kohm = 8 x R_F: lifts the drain DC to 1.125 x V_GS1 so M1 and M2 both keep
* >= 50 mV above V_dsat at fast_hot (with the gate DC equal to the drain DC the two margins share
* only ~90 mV there); its noise current is 1/8 of R_F's, and it shunts the input by 8.8 kohm
XRB    g1 VSS VSS rppd w=1u l=33.6u
* output coupling: 6 pF (63.2 um square) is 11 ohm at 2.45 GHz in series with the 50 ohm port
XCout  d2 OUT cap_cmim w=63.2u l=63.2u
* AC grounds for the cascode gate (1 pF) and the load gate (2 pF), beside the devices they quiet
XCcas  VCAS VSS cap_cmim w=25.8u l=25.8u
XCbp   VBP VDD cap_cmim w=36.5u l=36.5u
* power-down: pulls M1's gate to VSS; 4 um adds ~3 fF at the gate. The load's off leakage
* (~200 nA at fast_hot) runs through R_F and this switch
XMpd   g1 PD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
* secondary ESD clamp at M1's gate: two diode-connected NMOS in series to VSS, 40 um each (8 x 5 um).
* Under a 1 A pad pulse the pad jumps ~11 V in the first ns and Cblk feeds the gate C dV/dt ~ 25 mA;
* 40 um devices hold that at ~1.5 V each (three of 10 um let the gate reach 6.4 V at slow_hot, two of
* 20 um 4.1 V). In normal mode the gate sits at V_GS1 ~ 0.5 V, ~0.25 V a device: subthreshold, under
* 1 uA, whose shot noise is 1% of R_F's. The stack adds ~20 fF at the gate (the first device's
* drain junction and C_gs in series with the second).
XMe1   g1 g1 e1 VSS sg13_lv_nmos w=40u l=0.13u ng=8
XMe2   e1 e1 VSS VSS sg13_lv_nmos w=40u l=0.13u ng=8
.ends lna
