* pdown: power-down current of nipmatchlna, VDD + VDDD + the host reference
* Die A: the die top on host supplies of 0.1 ohm and 100 nF each; the host reference on its own source
* at {vdd}, so that its current is measured; PD driven high by the host through 1 kohm at VDDD level
* (PD's on-die pull-up in por pulls the same way); RSTN high through 1 kohm; both RF pads on 50 ohm
* ports at 0 V; the probe on TEST.
* The test controller as the kit's standard cells in transistors: the flow's routed netlist (`make
* gates`, build/gates/test_ctrl.spice: clock tree, port buffers, hold-fix delay), on its own rail VDDC
* behind its supply switch (ctrlpwr: a header from VDDD, off under PD, the rail clamped to VSS), its
* reset input on RSTC (ctrlpwr: RSTI from the power-on reset, held until the rail is up) and its PD
* input on PD, as on the die, with the flow's decap fillers on VDDC (`make gates`,
* build/gates/ctrl_rail_load.spice, ctrl_fillers); the host holds its serial port idle through
* 1 kohm drivers at VDDD level (CSN high, SCLK and SDI low) into the unpowered cells; its outputs
* drive SELM, SELD, DETEN and DETZ of the die.
* supply_ua = the current delivered by the VDD, VDDD and reference sources, and by the host's PD,
* RSTN, CSN, SCLK and SDI drivers (their share is printed), from a transient: the mean over
* 1 us after 2 us.
* Die B: the same blocks wired as the die top wires them (a copy of its netlist, kept here), in the same
* PD state, but each block fed through its own 0 V ammeter from the same rails; share_*_na is each
* block's current from its rails (share_ctrl_na the controller's: its supply switch's draw from VDDD,
* the controller behind it), blocks_ua their sum (plus the
* reference), printed beside die A's supply_ua; a difference means the copy no longer matches the die top.
* ngspice notes a fallback of the operating point to a transient one ("Transient op") in the log;
* such a run is rejected.
.include benches/instruments.cir
.include ip/nipmatchlna.cir
* the kit's standard cells in SPICE (found on the kit's source path) and the controller's gate netlist
.include sg13g2_stdcell.spice
.include build/gates/test_ctrl.spice
.include build/gates/ctrl_rail_load.spice
* ---- die A ----
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Vsupd supd 0 {vddd}
Rsupd supd vddd 0.1
Cdecd vddd 0 100n
Vref refs 0 {vdd}
Xref refs iref hostref
Xprobe test probe
Vpd pdh 0 {vddd}
Rpd pdh pd 1k
Vrst rsth 0 {vddd}
Rrst rsth rstn 1k
Vcsn csnh 0 {vddd}
Rcsn csnh csn 1k
Vsclk sclkh 0 0
Rsclk sclkh sclk 1k
Vsdi sdih 0 0
Rsdi sdih sdi 1k
Xpwr pd rsti vddc rstc vddd 0 ctrlpwr
Xctrl sclk sdi csn rstc pd selm seld deten detz vddc 0 test_ctrl
Xfill vddc 0 ctrl_fillers
Rp1 rfin 0 50
Rp2 rfout 0 50
Xdut rfin rfout test vdd 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
* ---- die B: blocks on their own ammeters ----
VsupB supb 0 {vdd}
RsupB supb vddb 0.1
CdecB vddb 0 100n
VsupdB supdb 0 {vddd}
RsupdB supdb vdddb 0.1
CdecdB vdddb 0 100n
VrefB refsb 0 {vdd}
XrefB refsb irefb hostref
XprobeB testb probe
VpdB pdhb 0 {vddd}
RpdB pdhb pdb 1k
VrstB rsthb 0 {vddd}
RrstB rsthb rstnb 1k
VcsnB csnhb 0 {vddd}
RcsnB csnhb csnb 1k
VsclkB sclkhb 0 0
RsclkB sclkhb sclkb 1k
VsdiB sdihb 0 0
RsdiB sdihb sdib 1k
Rp1B rfinb 0 50
Rp2B rfoutb 0 50
Vapin  vddb a_pin  0
Vapout vddb a_pout 0
Vaptst vddb a_ptst 0
Vaclmp vddb a_clmp 0
Valna  vddb a_lna  0
Vabias vddb a_bias 0
Vadet  vddb a_det  0
Vamux  vddb a_mux  0
Vapor  vdddb a_por 0
Vactrl vdddb a_ctrl 0
XpinB   rfinb  a_pin  0 rfpad
XpoutB  rfoutb a_pout 0 rfpad
XptestB testb  a_ptst 0 rfpad
XclampB a_clmp 0 clamp
XlnaB   rfinb rfoutb a_lna 0 vbpb vcasb pdb lna
XbiasB  irefb pdb a_bias 0 vbpb vcasb vbdb vrefdb vmonb bias
XdetB   rfoutb vdetb detenb detzb vbdb vrefdb a_det 0 detector
XmuxB   vmonb vdetb testb selmb seldb pdb a_mux 0 testmux
XporB   rstnb pdb rstib a_por 0 por
XpwrB   pdb rstib vddcb rstcb a_ctrl 0 ctrlpwr
XctrlB  sclkb sdib csnb rstcb pdb selmb seldb detenb detzb vddcb 0 test_ctrl
XfillB  vddcb 0 ctrl_fillers
.save i(vsup) i(vsupd) i(vref) i(vpd) i(vrst) i(vsupb) i(vsupdb) i(vrefb) i(vpdb) i(vrstb)
+ i(vcsn) i(vsclk) i(vsdi) i(vcsnb) i(vsclkb) i(vsdib)
+ i(vapin) i(vapout) i(vaptst) i(vaclmp) i(valna) i(vabias) i(vadet) i(vamux) i(vapor) i(vactrl)
+ v(pd) v(iref) v(vdd) v(selm) v(seld) v(deten) v(detz) v(vddc) v(rstc)
.control
tran 2n 3u 0 10n
* a source's branch current flows into its + node: the current it delivers is -I
let ihost = i(vpd) + i(vrst) + i(vcsn) + i(vsclk) + i(vsdi)
let itot = -(i(vsup) + i(vsupd) + i(vref) + ihost)
meas tran a_tot avg itot from=2u to=3u
meas tran a_vdd avg i(vsup) from=2u to=3u
meas tran a_vddd avg i(vsupd) from=2u to=3u
meas tran a_ref avg i(vref) from=2u to=3u
meas tran a_pins avg ihost from=2u to=3u
meas tran a_early avg itot from=1u to=2u
meas tran s_pin avg i(vapin) from=2u to=3u
meas tran s_pout avg i(vapout) from=2u to=3u
meas tran s_ptst avg i(vaptst) from=2u to=3u
meas tran s_clmp avg i(vaclmp) from=2u to=3u
meas tran s_lna avg i(valna) from=2u to=3u
meas tran s_bias avg i(vabias) from=2u to=3u
meas tran s_det avg i(vadet) from=2u to=3u
meas tran s_mux avg i(vamux) from=2u to=3u
meas tran s_por avg i(vapor) from=2u to=3u
meas tran s_ctrl avg i(vactrl) from=2u to=3u
meas tran s_ref avg i(vrefb) from=2u to=3u
let ihostb = i(vpdb) + i(vrstb) + i(vcsnb) + i(vsclkb) + i(vsdib)
meas tran s_pins avg ihostb from=2u to=3u
meas tran b_vdd avg i(vsupb) from=2u to=3u
meas tran b_vddd avg i(vsupdb) from=2u to=3u
meas tran v_pd avg v(pd) from=2u to=3u
meas tran v_iref avg v(iref) from=2u to=3u
* the controller's outputs, at 0 with its rail clamped under PD: the highest of the four; and its rail
let vsel = max(max(v(selm), v(seld)), max(v(deten), v(detz)))
meas tran v_sel max vsel from=2u to=3u
meas tran v_vddc max v(vddc) from=2u to=3u
let supply_ua = a_tot*1e6
let vdd_ua = -a_vdd*1e6
let vddd_ua = -a_vddd*1e6
let ref_ua = -a_ref*1e6
let drivers_na = -a_pins*1e9
let drift_pct = 100*abs(a_tot - a_early)/abs(a_tot)
* each block's current from its rails: an ammeter runs from the rail (+) to the block (-), so its
* branch current is the current into the block
let share_pads_na = (s_pin + s_pout + s_ptst)*1e9
let share_clamp_na = s_clmp*1e9
let share_lna_na = s_lna*1e9
let share_bias_na = s_bias*1e9
let share_det_na = s_det*1e9
let share_mux_na = s_mux*1e9
let share_por_na = s_por*1e9
let share_ctrl_na = s_ctrl*1e9
let share_ref_na = -s_ref*1e9
let share_drivers_na = -s_pins*1e9
let blocks_ua = (share_pads_na + share_clamp_na + share_lna_na + share_bias_na + share_det_na + share_mux_na + share_por_na + share_ctrl_na + share_ref_na + share_drivers_na)/1000
let dieb_ua = -(b_vdd + b_vddd + s_ref + s_pins)*1e6
echo "supply_ua = $&supply_ua"
echo "vdd_ua = $&vdd_ua"
echo "vddd_ua = $&vddd_ua"
echo "ref_ua = $&ref_ua"
echo "drivers_na = $&drivers_na"
echo "drift_pct = $&drift_pct"
echo "pd_v = $&v_pd"
echo "iref_v = $&v_iref"
echo "ctrl_out_v = $&v_sel"
echo "ctrl_rail_v = $&v_vddc"
echo "share_pads_na = $&share_pads_na"
echo "share_clamp_na = $&share_clamp_na"
echo "share_lna_na = $&share_lna_na"
echo "share_bias_na = $&share_bias_na"
echo "share_det_na = $&share_det_na"
echo "share_mux_na = $&share_mux_na"
echo "share_por_na = $&share_por_na"
echo "share_ctrl_na = $&share_ctrl_na"
echo "share_ref_na = $&share_ref_na"
echo "share_drivers_na = $&share_drivers_na"
echo "blocks_ua = $&blocks_ua"
echo "dieb_ua = $&dieb_ua"
.endc
.end
