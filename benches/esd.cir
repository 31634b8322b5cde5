* esd: the pads' peaks under 1 A, both polarities, and what a pulse into TEST or RFOUT does inside
* Six dies alone and unpowered, no board: VSS is the ground, VDD and VDDD float, the
* other pins are open, each on 1 Gohm to VSS so that the operating point exists. The pulse: 1 A,
* 10 ns rise, held 100 ns, 10 ns fall (TLP form), +1 A into and -1 A out of RFIN, RFOUT and TEST in
* turn, one die each.
* Figures: rfin_peak_v, rfout_peak_v, test_peak_v, each pad's larger excursion (rows of at most 10 V,
* about what the kit's 2 kV diode diodevss_2kv drops at 1 A); vdd_peak_v, the highest unpowered VDD;
* gate_peak_v, M1's gate (xlna.g1) under the RFIN pulses; test_inner_peak_v, the test mux's inner
* node (tin, behind its series resistor and clamp) under the TEST pulses; rfout_d2_peak_v and
* rfout_m2_gd_peak_v, the LNA's cascode node d2 and M2's gate to drain (VCAS - d2), and
* det_gate_peak_v, the detector's gate (xdet.g, behind Cdet), under the RFOUT pulses (these four: rows
* of at most 4 V, thin oxide); under each TEST pulse, the peak current in
* each of the mux's pass gates and its resistor XRs, and the pad's own devices' current (mA).
* Device currents are the kit's PSP terminal currents (ide, ise), which the model reports in its own
* orientation (drain and source exchanged when reversed, signs flipped for PMOS): the bench picks the
* terminal on the pad's side by the nodes' voltages. The pad's own devices carry the rest of the
* 1 A, read at 100 ns, where the pulse is flat and no capacitance takes current: only XRs and the pad
* cell meet at TEST. A missing device or node voids the run.
* The pad figures are the kit model's estimate: the gate-off sg13_hv devices' drain junctions run
* linear above imax (about 2 mA a finger), so most of the pulse flows in their channels; and the
* extraction is capacitance only, no metal resistance (layout/rfpad.py: about 0.8 ohm, 0.8 V at 1 A).
.include ip/nipmatchlna.cir
.subckt esd_die RFIN RFOUT TEST VDD
* one unpowered die, its open pins on 1 Gohm
X RFIN RFOUT TEST VDD 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
Ro1 RFIN 0 1G
Ro2 RFOUT 0 1G
Ro3 TEST 0 1G
Ro4 VDD 0 1G
Ro5 vddd 0 1G
Ro6 iref 0 1G
Ro7 pd 0 1G
Ro8 rstn 0 1G
Ro9 rsti 0 1G
Ro10 selm 0 1G
Ro11 seld 0 1G
Ro12 deten 0 1G
Ro13 detz 0 1G
.ends esd_die
* ---- +1 A and -1 A into RFIN, RFOUT, TEST ----
Iip 0 ip pwl(0 0 10n 1 110n 1 120n 0)
Xip ip op1 tp1 vip esd_die
Iin in 0 pwl(0 0 10n 1 110n 1 120n 0)
Xin in on1 tn1 vin esd_die
Iop 0 op pwl(0 0 10n 1 110n 1 120n 0)
Xop ip2 op tp2 vop esd_die
Ion on 0 pwl(0 0 10n 1 110n 1 120n 0)
Xon in2 on tn2 von esd_die
Itp 0 tp pwl(0 0 10n 1 110n 1 120n 0)
Xtp ip3 op3 tp vtp esd_die
Itn tn 0 pwl(0 0 10n 1 110n 1 120n 0)
Xtn in3 on3 tn vtn esd_die
.save v(ip) v(in) v(op) v(on) v(tp) v(tn) v(vip) v(vin) v(vop) v(von) v(vtp) v(vtn) v(xip.x.xlna.g1) v(xin.x.xlna.g1)
* the RFOUT dies: the LNA's cascode node, M2's gate and the detector's gate
.save v(xop.x.xlna.d2) v(xon.x.xlna.d2) v(xop.x.vcas) v(xon.x.vcas) v(xop.x.xdet.g) v(xon.x.xdet.g)
* the TEST dies: the mux's inner node, the pass gates' far nodes, and the devices' terminal currents
.save v(xtp.x.xmux.tin) v(xtn.x.xmux.tin) v(xtp.x.vmon) v(xtn.x.vmon) v(xtp.x.vdet) v(xtn.x.vdet)
.save @n.xtp.x.xmux.xmmn.nsg13_lv_nmos[ide] @n.xtp.x.xmux.xmmn.nsg13_lv_nmos[ise]
.save @n.xtp.x.xmux.xmmp.nsg13_lv_pmos[ide] @n.xtp.x.xmux.xmmp.nsg13_lv_pmos[ise]
.save @n.xtp.x.xmux.xmdn.nsg13_lv_nmos[ide] @n.xtp.x.xmux.xmdn.nsg13_lv_nmos[ise]
.save @n.xtp.x.xmux.xmdp.nsg13_lv_pmos[ide] @n.xtp.x.xmux.xmdp.nsg13_lv_pmos[ise]
.save @n.xtp.x.xmux.xrs.nr1[ibody]
.save @n.xtn.x.xmux.xmmn.nsg13_lv_nmos[ide] @n.xtn.x.xmux.xmmn.nsg13_lv_nmos[ise]
.save @n.xtn.x.xmux.xmmp.nsg13_lv_pmos[ide] @n.xtn.x.xmux.xmmp.nsg13_lv_pmos[ise]
.save @n.xtn.x.xmux.xmdn.nsg13_lv_nmos[ide] @n.xtn.x.xmux.xmdn.nsg13_lv_nmos[ise]
.save @n.xtn.x.xmux.xmdp.nsg13_lv_pmos[ide] @n.xtn.x.xmux.xmdp.nsg13_lv_pmos[ise]
.save @n.xtn.x.xmux.xrs.nr1[ibody]
.control
tran 0.1n 200n 0 0.2n
meas tran rfin_pos max v(ip) from=0 to=200n
meas tran rfin_neg min v(in) from=0 to=200n
meas tran rfout_pos max v(op) from=0 to=200n
meas tran rfout_neg min v(on) from=0 to=200n
meas tran test_pos max v(tp) from=0 to=200n
meas tran test_neg min v(tn) from=0 to=200n
meas tran vdd1 max v(vip) from=0 to=200n
meas tran vdd2 max v(vin) from=0 to=200n
meas tran vdd3 max v(vop) from=0 to=200n
meas tran vdd4 max v(von) from=0 to=200n
meas tran vdd5 max v(vtp) from=0 to=200n
meas tran vdd6 max v(vtn) from=0 to=200n
meas tran gpos_max max v(xip.x.xlna.g1) from=0 to=200n
meas tran gpos_min min v(xip.x.xlna.g1) from=0 to=200n
meas tran gneg_max max v(xin.x.xlna.g1) from=0 to=200n
meas tran gneg_min min v(xin.x.xlna.g1) from=0 to=200n
meas tran tin_pos max v(xtp.x.xmux.tin) from=0 to=200n
meas tran tin_neg min v(xtn.x.xmux.tin) from=0 to=200n
* each pad's larger excursion, VDD's highest, the gate's larger magnitude under the RFIN pulses
let rfin_peak_v = max(abs(rfin_pos), abs(rfin_neg))
let rfout_peak_v = max(abs(rfout_pos), abs(rfout_neg))
let test_peak_v = max(abs(test_pos), abs(test_neg))
let vdd_peak_v = max(max(max(vdd1, vdd2), max(vdd3, vdd4)), max(vdd5, vdd6))
let gp = max(abs(gpos_max), abs(gpos_min))
let gn = max(abs(gneg_max), abs(gneg_min))
let gate_peak_v = max(gp, gn)
* the mux's inner node, either sign, under both TEST pulses
let test_inner_peak_v = max(vecmax(abs(v(xtp.x.xmux.tin))), vecmax(abs(v(xtn.x.xmux.tin))))
* under both RFOUT pulses: d2, and M2's gate to drain
let d2_pos = vecmax(v(xop.x.xlna.d2))
let d2_neg = vecmin(v(xon.x.xlna.d2))
let rfout_d2_peak_v = max(vecmax(abs(v(xop.x.xlna.d2))), vecmax(abs(v(xon.x.xlna.d2))))
let gdp = v(xop.x.vcas) - v(xop.x.xlna.d2)
let gdn = v(xon.x.vcas) - v(xon.x.xlna.d2)
let rfout_m2_gd_peak_v = max(vecmax(abs(gdp)), vecmax(abs(gdn)))
let det_gate_pos = vecmax(v(xop.x.xdet.g))
let det_gate_neg = vecmin(v(xon.x.xdet.g))
let det_gate_peak_v = max(vecmax(abs(v(xop.x.xdet.g))), vecmax(abs(v(xon.x.xdet.g))))
* current into each device's terminal on the pad's side (P) from its other channel node (Q): an
* NMOS reports the higher of the two as its drain (ide), a PMOS the lower, with the sign flipped
* TEST +1 A
let vp = v(xtp.x.xmux.tin)
let vq = v(xtp.x.vmon)
let ip_mmn = (vp ge vq) * @n.xtp.x.xmux.xmmn.nsg13_lv_nmos[ide] + (vp lt vq) * @n.xtp.x.xmux.xmmn.nsg13_lv_nmos[ise]
let ip_mmp = -((vp le vq) * @n.xtp.x.xmux.xmmp.nsg13_lv_pmos[ide] + (vp gt vq) * @n.xtp.x.xmux.xmmp.nsg13_lv_pmos[ise])
let vq = v(xtp.x.vdet)
let ip_mdn = (vp ge vq) * @n.xtp.x.xmux.xmdn.nsg13_lv_nmos[ide] + (vp lt vq) * @n.xtp.x.xmux.xmdn.nsg13_lv_nmos[ise]
let ip_mdp = -((vp le vq) * @n.xtp.x.xmux.xmdp.nsg13_lv_pmos[ide] + (vp gt vq) * @n.xtp.x.xmux.xmdp.nsg13_lv_pmos[ise])
* r3_cmc's ibody runs from its second node to its first: XRs's first node is TEST
let ip_rs = -@n.xtp.x.xmux.xrs.nr1[ibody]
* TEST -1 A
let vp = v(xtn.x.xmux.tin)
let vq = v(xtn.x.vmon)
let in_mmn = (vp ge vq) * @n.xtn.x.xmux.xmmn.nsg13_lv_nmos[ide] + (vp lt vq) * @n.xtn.x.xmux.xmmn.nsg13_lv_nmos[ise]
let in_mmp = -((vp le vq) * @n.xtn.x.xmux.xmmp.nsg13_lv_pmos[ide] + (vp gt vq) * @n.xtn.x.xmux.xmmp.nsg13_lv_pmos[ise])
let vq = v(xtn.x.vdet)
let in_mdn = (vp ge vq) * @n.xtn.x.xmux.xmdn.nsg13_lv_nmos[ide] + (vp lt vq) * @n.xtn.x.xmux.xmdn.nsg13_lv_nmos[ise]
let in_mdp = -((vp le vq) * @n.xtn.x.xmux.xmdp.nsg13_lv_pmos[ide] + (vp gt vq) * @n.xtn.x.xmux.xmdp.nsg13_lv_pmos[ise])
let in_rs = -@n.xtn.x.xmux.xrs.nr1[ibody]
* the pad's own devices at 100 ns: the 1 A less what XRs takes
meas tran test_pos_xrs_flat find ip_rs at=100n
meas tran test_neg_xrs_flat find in_rs at=100n
let test_pos_pad_ma = 1000 * (1 - test_pos_xrs_flat)
let test_neg_pad_ma = 1000 * abs(-1 - test_neg_xrs_flat)
* peak magnitudes, mA
let test_pos_xmmn_ma = 1000 * vecmax(abs(ip_mmn))
let test_pos_xmmp_ma = 1000 * vecmax(abs(ip_mmp))
let test_pos_xmdn_ma = 1000 * vecmax(abs(ip_mdn))
let test_pos_xmdp_ma = 1000 * vecmax(abs(ip_mdp))
let test_pos_xrs_ma = 1000 * vecmax(abs(ip_rs))
let test_neg_xmmn_ma = 1000 * vecmax(abs(in_mmn))
let test_neg_xmmp_ma = 1000 * vecmax(abs(in_mmp))
let test_neg_xmdn_ma = 1000 * vecmax(abs(in_mdn))
let test_neg_xmdp_ma = 1000 * vecmax(abs(in_mdp))
let test_neg_xrs_ma = 1000 * vecmax(abs(in_rs))
echo "rfin_pos_v = $&rfin_pos"
echo "rfin_neg_v = $&rfin_neg"
echo "rfout_pos_v = $&rfout_pos"
echo "rfout_neg_v = $&rfout_neg"
echo "test_pos_v = $&test_pos"
echo "test_neg_v = $&test_neg"
echo "rfin_peak_v = $&rfin_peak_v"
echo "rfout_peak_v = $&rfout_peak_v"
echo "test_peak_v = $&test_peak_v"
echo "vdd_peak_v = $&vdd_peak_v"
echo "gate_peak_pos_v = $&gpos_max"
echo "gate_low_pos_v = $&gpos_min"
echo "gate_peak_neg_v = $&gneg_min"
echo "gate_high_neg_v = $&gneg_max"
echo "gate_peak_v = $&gate_peak_v"
echo "test_inner_pos_v = $&tin_pos"
echo "test_inner_neg_v = $&tin_neg"
echo "test_inner_peak_v = $&test_inner_peak_v"
echo "rfout_d2_pos_v = $&d2_pos"
echo "rfout_d2_neg_v = $&d2_neg"
echo "rfout_d2_peak_v = $&rfout_d2_peak_v"
echo "rfout_m2_gd_peak_v = $&rfout_m2_gd_peak_v"
echo "det_gate_pos_v = $&det_gate_pos"
echo "det_gate_neg_v = $&det_gate_neg"
echo "det_gate_peak_v = $&det_gate_peak_v"
echo "test_pos_xmmn_ma = $&test_pos_xmmn_ma"
echo "test_pos_xmmp_ma = $&test_pos_xmmp_ma"
echo "test_pos_xmdn_ma = $&test_pos_xmdn_ma"
echo "test_pos_xmdp_ma = $&test_pos_xmdp_ma"
echo "test_pos_xrs_ma = $&test_pos_xrs_ma"
echo "test_pos_pad_ma = $&test_pos_pad_ma"
echo "test_neg_xmmn_ma = $&test_neg_xmmn_ma"
echo "test_neg_xmmp_ma = $&test_neg_xmmp_ma"
echo "test_neg_xmdn_ma = $&test_neg_xmdn_ma"
echo "test_neg_xmdp_ma = $&test_neg_xmdp_ma"
echo "test_neg_xrs_ma = $&test_neg_xrs_ma"
echo "test_neg_pad_ma = $&test_neg_pad_ma"
.endc
.end
