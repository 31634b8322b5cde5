* startup: settling of the LNA current after power-down release and after supply ramps (the review, R8)
* Three dies, each on its own host supplies: a regulator of 0.5 ohm source impedance and 100 nF of
* board decoupling on VDD and on VDDD, the host reference fed from VDD, the probe on TEST, RSTN high
* through 1 kohm from the host's VDDD, the controller's outputs held low (~1 kohm), both RF pads on
* 50 ohm ports (the board lines are left out: at DC the stub holds RFIN at the board's ground through
* about 1 ohm, and Cblk keeps the pad's DC from the LNA).
*   pd     supplies steady from the operating point; PD driven high by the host through 1 kohm, then
*          low at 2 us with a 1 ns edge (settling counted from 2 us)
*   ramp1  VDD and VDDD ramp from 0 in 1 us, PD held low by the host through 1 kohm
*   ramp10 the same in 10 us
* Settling is counted from PD release or from VDD at the die reaching 98% (meas.post startup), until
* the current of the LNA's PMOS load (the LNA core's supply current) stays within 2% of its final
* value, taken over the run's last 2%. The clamp's current is its big NMOS's drain current.
* Each case writes startup_NAME.txt: time, v(vdd) (the die's VDD pin), i_lna, i_clamp.
.include benches/instruments.cir
.include ip/nipmatchlna.cir
* ---- case pd ----
Vs_p sup_p 0 {vdd}
Rs_p sup_p vdd_p 0.5
Cd_p vdd_p 0 100n
Vsd_p supd_p 0 {vddd}
Rsd_p supd_p vddd_p 0.5
Cdd_p vddd_p 0 100n
Xref_p vdd_p iref_p hostref
Xprb_p test_p probe
Vpd_p pdh_p 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd_p pdh_p pd_p 1k
Rrst_p supd_p rstn_p 1k
Rsm_p selm_p 0 1k
Rsd2_p seld_p 0 1k
Rde_p deten_p 0 1k
Rdz_p detz_p 0 1k
Rin_p rfin_p 0 50
Rout_p rfout_p 0 50
Xpd rfin_p rfout_p test_p vdd_p 0 vddd_p iref_p pd_p rstn_p rsti_p selm_p seld_p deten_p detz_p nipmatchlna
* ---- case ramp1 ----
Vs_1 sup_1 0 pwl(0 0 1u {vdd})
Rs_1 sup_1 vdd_1 0.5
Cd_1 vdd_1 0 100n
Vsd_1 supd_1 0 pwl(0 0 1u {vddd})
Rsd_1 supd_1 vddd_1 0.5
Cdd_1 vddd_1 0 100n
Xref_1 vdd_1 iref_1 hostref
Xprb_1 test_1 probe
Vpd_1 pdh_1 0 0
Rpd_1 pdh_1 pd_1 1k
Rrst_1 supd_1 rstn_1 1k
Rsm_1 selm_1 0 1k
Rsd2_1 seld_1 0 1k
Rde_1 deten_1 0 1k
Rdz_1 detz_1 0 1k
Rin_1 rfin_1 0 50
Rout_1 rfout_1 0 50
Xr1 rfin_1 rfout_1 test_1 vdd_1 0 vddd_1 iref_1 pd_1 rstn_1 rsti_1 selm_1 seld_1 deten_1 detz_1 nipmatchlna
* ---- case ramp10 ----
Vs_10 sup_10 0 pwl(0 0 10u {vdd})
Rs_10 sup_10 vdd_10 0.5
Cd_10 vdd_10 0 100n
Vsd_10 supd_10 0 pwl(0 0 10u {vddd})
Rsd_10 supd_10 vddd_10 0.5
Cdd_10 vddd_10 0 100n
Xref_10 vdd_10 iref_10 hostref
Xprb_10 test_10 probe
Vpd_10 pdh_10 0 0
Rpd_10 pdh_10 pd_10 1k
Rrst_10 supd_10 rstn_10 1k
Rsm_10 selm_10 0 1k
Rsd2_10 seld_10 0 1k
Rde_10 deten_10 0 1k
Rdz_10 detz_10 0 1k
Rin_10 rfin_10 0 50
Rout_10 rfout_10 0 50
Xr10 rfin_10 rfout_10 test_10 vdd_10 0 vddd_10 iref_10 pd_10 rstn_10 rsti_10 selm_10 seld_10 deten_10 detz_10 nipmatchlna
.save v(vdd_p) v(vdd_1) v(vdd_10)
+ @n.xpd.xlna.xmp.nsg13_lv_pmos[ids] @n.xr1.xlna.xmp.nsg13_lv_pmos[ids] @n.xr10.xlna.xmp.nsg13_lv_pmos[ids]
+ @n.xpd.xclamp.xmc.nsg13_hv_nmos[ids] @n.xr1.xclamp.xmc.nsg13_hv_nmos[ids] @n.xr10.xclamp.xmc.nsg13_hv_nmos[ids]
.control
tran 1n 16u 0 5n
set wr_singlescale
set wr_vecnames
* the load's ids reads positive for the current it sources into the LNA core
let vdd = v(vdd_p)
let i_lna = @n.xpd.xlna.xmp.nsg13_lv_pmos[ids]
let i_clamp = @n.xpd.xclamp.xmc.nsg13_hv_nmos[ids]
wrdata startup_pd.txt v(vdd) i_lna i_clamp
let vdd = v(vdd_1)
let i_lna = @n.xr1.xlna.xmp.nsg13_lv_pmos[ids]
let i_clamp = @n.xr1.xclamp.xmc.nsg13_hv_nmos[ids]
wrdata startup_ramp1.txt v(vdd) i_lna i_clamp
let vdd = v(vdd_10)
let i_lna = @n.xr10.xlna.xmp.nsg13_lv_pmos[ids]
let i_clamp = @n.xr10.xclamp.xmc.nsg13_hv_nmos[ids]
wrdata startup_ramp10.txt v(vdd) i_lna i_clamp
* the final LNA currents and die VDD, for reading beside the settling times
meas tran ilna_p find @n.xpd.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
meas tran ilna_1 find @n.xr1.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
meas tran ilna_10 find @n.xr10.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
let lna_final_pd_ma = ilna_p*1e3
let lna_final_ramp1_ma = ilna_1*1e3
let lna_final_ramp10_ma = ilna_10*1e3
echo "lna_final_pd_ma = $&lna_final_pd_ma"
echo "lna_final_ramp1_ma = $&lna_final_ramp1_ma"
echo "lna_final_ramp10_ma = $&lna_final_ramp10_ma"
.endc
.end
