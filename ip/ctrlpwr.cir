* ctrlpwr: the test controller's supply switch, rail clamp and reset hold
* The host's lines into the unpowered controller do not back-power VDDC, as the kit's cells have no
* input diodes to their VDD.
.subckt ctrlpwr PD RSTI VDDC RSTC VDDD VSS
* header: thick oxide, for an off current of about 0.3 nA at fast_hot
XMh VDDC PD VDDD VDDD sg13_hv_pmos w=20u l=0.45u ng=4
* rail decoupling, 2 pF
XCd VDDC VSS cap_cmim w=36.5u l=36.5u
* rail clamp under PD: the controller's outputs sit at 0 V, not where leakage leaves them
XMc VDDC PD VSS VSS sg13_lv_nmos w=1u l=0.13u
* reset hold: RC of 0.5 us on VDDC
* delay resistor, 1.0 Mohm
XRr VDDC rr VSS rhigh w=0.5u l=368u
* delay capacitor, 0.5 pF
XCr rr VSS cap_cmim w=18.3u l=18.3u
* estimated wire load of the RC node
Crr rr VSS 3f
* PD empties the RC node at once, so that a short PD restarts the delay too
XMr rr PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* n1 = NOT rr: long devices for the slow edge
XMp1 n1 rr VDDC VDDC sg13_lv_pmos w=0.5u l=0.5u
XMn1 n1 rr VSS VSS sg13_lv_nmos w=0.3u l=0.5u
* rib = NOT RSTI
XMp2 rib RSTI VDDC VDDC sg13_lv_pmos w=1u l=0.13u
XMn2 rib RSTI VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* RSTC = NOR(n1, rib) = rr AND RSTI
XMp3 s3 n1 VDDC VDDC sg13_lv_pmos w=2u l=0.13u
XMp4 RSTC rib s3 VDDC sg13_lv_pmos w=2u l=0.13u
XMn3 RSTC n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMn4 RSTC rib VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* estimated wire load: RSTC to the controller's 11 reset pins
Cr RSTC VSS 10f
.ends ctrlpwr
