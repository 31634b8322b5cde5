* esd: the LNA gate's peak under a 1 A pulse into RFIN, both polarities (the review, R13)
* Die alone and unpowered, no board: VSS is the ground, VDD and VDDD float on the die (no supply, no
* decoupling), every other pin is left open. Each open pin (VDD and VDDD among them) has 1 Gohm to VSS
* only so that the operating point exists; it carries nA at most.
* The pulse: 1 A from a current source into RFIN, 10 ns rise, held 100 ns, 10 ns fall (a square
* pulse of TLP form). Die P takes +1 A (into the pad: the PMOS drain diode into VDD, the rail clamp
* back to VSS), die N takes -1 A (out of the pad: the NMOS drain diode from VSS).
* The gate is v(xdut.xlna.g1), M1's gate behind Cblk, against VSS; gate_peak_v is the larger magnitude.
.include ip/nipmatchlna.cir
* ---- die P: +1 A ----
Ip 0 rfin_p pwl(0 0 10n 1 110n 1 120n 0)
Xp rfin_p rfout_p test_p vdd_p 0 vddd_p iref_p pd_p rstn_p rsti_p selm_p seld_p deten_p detz_p nipmatchlna
Rop1 rfout_p 0 1G
Rop2 test_p 0 1G
Rop3 vdd_p 0 1G
Rop4 vddd_p 0 1G
Rop5 iref_p 0 1G
Rop6 pd_p 0 1G
Rop7 rstn_p 0 1G
Rop8 rsti_p 0 1G
Rop9 selm_p 0 1G
Rop10 seld_p 0 1G
Rop11 deten_p 0 1G
Rop12 detz_p 0 1G
* ---- die N: -1 A ----
In rfin_n 0 pwl(0 0 10n 1 110n 1 120n 0)
Xn rfin_n rfout_n test_n vdd_n 0 vddd_n iref_n pd_n rstn_n rsti_n selm_n seld_n deten_n detz_n nipmatchlna
Ron1 rfout_n 0 1G
Ron2 test_n 0 1G
Ron3 vdd_n 0 1G
Ron4 vddd_n 0 1G
Ron5 iref_n 0 1G
Ron6 pd_n 0 1G
Ron7 rstn_n 0 1G
Ron8 rsti_n 0 1G
Ron9 selm_n 0 1G
Ron10 seld_n 0 1G
Ron11 deten_n 0 1G
Ron12 detz_n 0 1G
.save v(rfin_p) v(rfin_n) v(vdd_p) v(vdd_n) v(xp.xlna.g1) v(xn.xlna.g1)
.control
tran 0.1n 200n 0 0.2n
meas tran gpos_max max v(xp.xlna.g1) from=0 to=200n
meas tran gpos_min min v(xp.xlna.g1) from=0 to=200n
meas tran gneg_max max v(xn.xlna.g1) from=0 to=200n
meas tran gneg_min min v(xn.xlna.g1) from=0 to=200n
meas tran pad_pos max v(rfin_p) from=0 to=200n
meas tran pad_neg min v(rfin_n) from=0 to=200n
meas tran vdd_pos max v(vdd_p) from=0 to=200n
* the larger magnitude of each die's excursions, then of the two dies
let gp = max(abs(gpos_max), abs(gpos_min))
let gn = max(abs(gneg_max), abs(gneg_min))
let gate_peak_v = max(gp, gn)
echo "gate_peak_pos_v = $&gpos_max"
echo "gate_low_pos_v = $&gpos_min"
echo "gate_peak_neg_v = $&gneg_min"
echo "gate_high_neg_v = $&gneg_max"
echo "pad_peak_pos_v = $&pad_pos"
echo "pad_peak_neg_v = $&pad_neg"
echo "vdd_peak_pos_v = $&vdd_pos"
echo "gate_peak_v = $&gate_peak_v"
.endc
.end
