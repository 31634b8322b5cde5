* nipmatchlna die top: the leaf blocks wired as in the architecture's signal path.
* The board network, the bench instruments and the test controller (RTL in d_cosim) sit outside
* this netlist; the controller's one-hot outputs enter on SELM SELD DETEN DETZ, and its reset
* input is RSTI, the power-on reset combined with RSTN and PD.
*
* Floorplan sketch (about 700 x 500 um; the sizes of the routes' estimated wire loads below):
*
*        VDD  VSS  VDDD  IREF  PD  RSTN  SCLK SDI CSN           (pads along the top edge)
*      +-----------------------------------------------------+
*      |   bias      clamp            por / controller       |
*  RFIN|[pad+ESD]==60um==[Cblk|M1 M2 load|Cout]==80um==[pad+ESD]|RFOUT
*      |                               | 40 um tap           |
*      |                          [detector]--120 um--[mux]  |
*      +-------------------------------------------|---------+
*                                                  [pad+ESD] TEST
*
* Routes: RF on TopMetal1, 6 um wide; the detector's tap and VDET on Metal3, 1 um wide (the mux's
* own feed to the TEST pad is in testmux's estimate). Per-unit loads
* to the substrate as the blocks' own estimates take them: 7.1 aF/um^2 of area and 53 aF/um of edge
* for the upper metals, 20 aF/um^2 and 45 aF/um for Metal3.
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
* --- estimated wire loads of the routes between blocks (the floorplan sketch above) ---
* RFIN feed, pad to its ESD devices to Cblk: 60 x 6 um of TopMetal1, 2.6 fF area + 7.0 fF edge
Cwrfin  RFIN  VSS 10f
* RFOUT feed, Cout to its pad (80 x 6 um: 3.4 + 9.1 fF), and the detector's tap (40 x 1 um of
* Metal3: 0.8 + 3.7 fF)
Cwrfout RFOUT VSS 17f
* VDET, the detector's output to the mux: 120 x 1 um of Metal3, 2.4 + 10.9 fF
Cwvdet  vdet  VSS 13f
.ends nipmatchlna