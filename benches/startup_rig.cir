* startup_rig: three dies on their host supplies, for the start-up decks (benches/startup.cir, and the
* look-only benches/look/startup_devices.cir). The cases, pd, ramp1 and ramp10, are described in
* benches/startup.cir. Each die's VDD pin is fed through a 0 V ammeter of the bench (Vm_p, Vm_1,
* Vm_10) between the board's decoupling and the pin. Each die has the test controller's supply
* switch (ctrlpwr) on VDDD, and on its rail VDDC the rail's routed load
* (build/gates/ctrl_rail_load.spice). In case pd the controller itself sits behind it (RTL in
* d_cosim, benches/controller.cir; one a deck, as Icarus runs once in a process), its serial lines
* idle through 1 kohm (CSN high, SCLK and SDI low): PD's release powers it up from flops that woke
* in a test state, and its reset is held until its rail is up. In the ramp cases its outputs are
* held low (~1 kohm).
.include benches/instruments.cir
.include benches/controller.cir
.include sg13g2_stdcell.spice
.include build/gates/ctrl_rail_load.spice
.include ip/nipmatchlna.cir
* ---- case pd ----
Vs_p sup_p 0 {vdd}
Rs_p sup_p vdd_p 0.5
Cd_p vdd_p 0 100n
Vm_p vdd_p vpin_p 0
Vsd_p supd_p 0 {vddd}
Rsd_p supd_p vddd_p 0.5
Cdd_p vddd_p 0 100n
Xref_p vdd_p iref_p hostref
Xprb_p test_p probe
Vpd_p pdh_p 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd_p pdh_p pd_p 1k
Rrst_p supd_p rstn_p 1k
Rcsn_p supd_p csn_p 1k
Rsclk_p sclk_p 0 1k
Rsdi_p sdi_p 0 1k
Xpwr_p pd_p rsti_p vddc_p rstc_p vddd_p 0 ctrlpwr
Xctrl_p sclk_p sdi_p csn_p rstc_p pd_p vddc_p 0 selm_p seld_p deten_p detz_p controller
Xload_p vddc_p 0 ctrl_rail_load
Rin_p rfin_p 0 50
Rout_p rfout_p 0 50
Xpd rfin_p rfout_p test_p vpin_p 0 vddd_p iref_p pd_p rstn_p rsti_p selm_p seld_p deten_p detz_p nipmatchlna
* ---- case ramp1 ----
Vs_1 sup_1 0 pwl(0 0 1u {vdd})
Rs_1 sup_1 vdd_1 0.5
Cd_1 vdd_1 0 100n
Vm_1 vdd_1 vpin_1 0
Vsd_1 supd_1 0 pwl(0 0 1u {vddd})
Rsd_1 supd_1 vddd_1 0.5
Cdd_1 vddd_1 0 100n
Xref_1 vdd_1 iref_1 hostref
Xprb_1 test_1 probe
Vpd_1 pdh_1 0 0
Rpd_1 pdh_1 pd_1 1k
Rrst_1 supd_1 rstn_1 1k
Xpwr_1 pd_1 rsti_1 vddc_1 rstc_1 vddd_1 0 ctrlpwr
Xload_1 vddc_1 0 ctrl_rail_load
Rsm_1 selm_1 0 1k
Rsd2_1 seld_1 0 1k
Rde_1 deten_1 0 1k
Rdz_1 detz_1 0 1k
Rin_1 rfin_1 0 50
Rout_1 rfout_1 0 50
Xr1 rfin_1 rfout_1 test_1 vpin_1 0 vddd_1 iref_1 pd_1 rstn_1 rsti_1 selm_1 seld_1 deten_1 detz_1 nipmatchlna
* ---- case ramp10 ----
Vs_10 sup_10 0 pwl(0 0 10u {vdd})
Rs_10 sup_10 vdd_10 0.5
Cd_10 vdd_10 0 100n
Vm_10 vdd_10 vpin_10 0
Vsd_10 supd_10 0 pwl(0 0 10u {vddd})
Rsd_10 supd_10 vddd_10 0.5
Cdd_10 vddd_10 0 100n
Xref_10 vdd_10 iref_10 hostref
Xprb_10 test_10 probe
Vpd_10 pdh_10 0 0
Rpd_10 pdh_10 pd_10 1k
Rrst_10 supd_10 rstn_10 1k
Xpwr_10 pd_10 rsti_10 vddc_10 rstc_10 vddd_10 0 ctrlpwr
Xload_10 vddc_10 0 ctrl_rail_load
Rsm_10 selm_10 0 1k
Rsd2_10 seld_10 0 1k
Rde_10 deten_10 0 1k
Rdz_10 detz_10 0 1k
Rin_10 rfin_10 0 50
Rout_10 rfout_10 0 50
Xr10 rfin_10 rfout_10 test_10 vpin_10 0 vddd_10 iref_10 pd_10 rstn_10 rsti_10 selm_10 seld_10 deten_10 detz_10 nipmatchlna
