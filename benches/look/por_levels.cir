* por_levels: the power-on reset's brown-out detector, for looking at the schematic only
* Run by `make look` (signoff sim configs/look.toml por_levels --corner C --schematic). The block alone
* on ideal VDDD sources, RSTN on VDDD, PD driven by the host through 50 ohm.
* Printed: level_v, the VDDD below which the detector empties the RC node (its output `low` crossing
* VDDD/2, from a DC sweep of VDDD from 1.4 V down to 0.3 V, PD low); det_ua, the block's current from
* VDDD at {vddd} with PD low less pullup_ua, the part that PD's on-die pull-up sends into the host's
* PD driver; pd_na, the block's current from VDDD at {vddd} with PD high (power-down).
.include ip/por.cir
Vs vs 0 1.4
Xa vs pda rstia vs 0 por
Rpda pda 0 50
Vb vb 0 {vddd}
Vpdb pdhb 0 0
Rpdb pdhb pdb 50
Xb vb pdb rstib vb 0 por
Vc vc 0 {vddd}
Vpdc pdhc 0 {vddd}
Rpdc pdhc pdc 50
Xc vc pdc rstic vc 0 por
.control
dc Vs 1.4 0.3 -0.001
let x = v(xa.low) - v(vs)/2
meas dc lvl when x=0 cross=last
* a source's branch current flows into its + node: the current it delivers is -I; the pull-up's
* current flows into the PD driver's + node
let idd = -i(vb)
let ipu = i(vpdb)
let iddpd = -i(vc)
meas dc idd_a find idd at=1
meas dc ipu_a find ipu at=1
meas dc iddpd_a find iddpd at=1
let level_v = lvl
let det_ua = (idd_a - ipu_a)*1e6
let pullup_ua = ipu_a*1e6
let pd_na = iddpd_a*1e9
echo "level_v = $&level_v"
echo "det_ua = $&det_ua"
echo "pullup_ua = $&pullup_ua"
echo "pd_na = $&pd_na"
.endc
.end
