* rfpad: RF/test pad with its dual-diode ESD stage.
* The ESD diodes are the drain junctions of gate-off sg13_hv MOS: the NMOS drain diode conducts a
* pad pulse below VSS, the PMOS drain diode (in its n-well on VDD) one above VDD into the rail clamp.
* Sizes: 80 um of drain each (16 fingers of 5 um, l = 0.6 um) puts about 60 fF of junction on the pad
* at 0.6 V (simulated, tt), leaving the pad metal and wiring in the 150 fF budget of pad + ESD
* (architecture, capacitance budget). Larger diodes would lower the 1 A pulse's clamp voltage but
* detune the input match: the RF budget wins here.
.subckt rfpad PAD VDD VSS
* gate-off NMOS: gate, source and bulk on VSS; drain junction from PAD to the p-substrate
XMn PAD VSS VSS VSS sg13_hv_nmos w=80u l=0.6u ng=16
* gate-off PMOS: gate, source and n-well on VDD; drain junction from PAD to the well
XMp PAD VDD VDD VDD sg13_hv_pmos w=80u l=0.6u ng=16
* the 60 x 60 um TopMetal2 pad and its strap to the drains are drawn (layout/rfpad.py): their
* capacitance comes from the extraction (the feed to the core is the die top's route estimate)
.ends rfpad
