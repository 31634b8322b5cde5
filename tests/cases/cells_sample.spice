* The cells of bench sample
* made-up test input in the form of a sign-off run's cells.spice: two cells extracted, one schematic
* rfpad, extracted by the project
* rfpad
.subckt rfpad PAD VDD VSS
C0 PAD VSS 1f
.ends
* lna, extracted by the project
* lna
.subckt lna IN OUT VDD VSS VBP VCAS PD
C0 IN VSS 1f
.ends
* testmux
.subckt testmux VMON VDET TEST SELM SELD PD VDD VSS
R0 VMON TEST 1k
.ends
