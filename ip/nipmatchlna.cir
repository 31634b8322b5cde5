* nipmatchlna die top: the leaf blocks wired as in the architecture's signal path.
* The board network, the bench instruments and the test controller (RTL in d_cosim) sit outside
* this netlist; the controller's one-hot outputs enter on SELM SELD DETEN DETZ, and its reset
* input is RSTI, the power-on reset combined with RSTN and PD.
.subckt nipmatchlna RFIN RFOUT TEST VDD VSS VDDD IREF PD RSTN RSTI SELM SELD DETEN DETZ
* pads with their ESD diodes; RFIN and RFOUT face the board lines, TEST the tester's probe
Xpin   RFIN  VDD VSS rfpad
Xpout  RFOUT VDD VSS rfpad
Xptest TEST  VDD VSS rfpad
* rail clamp across the analog supply
Xclamp VDD VSS clamp
* cascode LNA: Cblk in, R_F drain to gate, Cout to the RFOUT pad
Xlna   RFIN RFOUT VDD VSS vbp vcas PD lna
* bias mirror from the host reference; VMON tracks the LNA current
Xbias  IREF PD VDD VSS vbp vcas vbd vrefd vmon bias
* RF power detector tapping the RFOUT node
Xdet   RFOUT vdet DETEN DETZ vbd vrefd VDD VSS detector
* test mux to the TEST pad, off under PD whatever the controller says
Xmux   vmon vdet TEST SELM SELD PD VDD VSS testmux
* power-on reset on VDDD, combined with RSTN and PD; PD's on-die pull-up
Xpor   RSTN PD RSTI VDDD VSS por
.ends nipmatchlna
