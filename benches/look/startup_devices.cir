* startup_devices: the rail clamp's current and the LNA load's current in the start-up cases, for
* looking at the schematic only (R8: the clamp's peak current and charge on each supply ramp).
* Run by `make look` (signoff sim configs/look.toml startup_devices --schematic); not a row deck: an
* extracted block's devices are renumbered (the review, F7). The row deck, benches/startup.cir, settles
* on the die's supply current instead.
.include benches/startup_rig.cir
.save @n.xpd.xclamp.xmc.nsg13_hv_nmos[ids] @n.xr1.xclamp.xmc.nsg13_hv_nmos[ids]
+ @n.xr10.xclamp.xmc.nsg13_hv_nmos[ids] @n.xpd.xlna.xmp.nsg13_lv_pmos[ids]
+ @n.xr1.xlna.xmp.nsg13_lv_pmos[ids] @n.xr10.xlna.xmp.nsg13_lv_pmos[ids]
.control
tran 1n 16u 0 5n
let ic_pd = @n.xpd.xclamp.xmc.nsg13_hv_nmos[ids]
let ic_1 = @n.xr1.xclamp.xmc.nsg13_hv_nmos[ids]
let ic_10 = @n.xr10.xclamp.xmc.nsg13_hv_nmos[ids]
meas tran cpk_pd max ic_pd from=0 to=16u
meas tran cpk_1 max ic_1 from=0 to=16u
meas tran cpk_10 max ic_10 from=0 to=16u
meas tran cq_pd integ ic_pd from=0 to=16u
meas tran cq_1 integ ic_1 from=0 to=16u
meas tran cq_10 integ ic_10 from=0 to=16u
meas tran il_pd find @n.xpd.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
meas tran il_1 find @n.xr1.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
meas tran il_10 find @n.xr10.xlna.xmp.nsg13_lv_pmos[ids] at=15.9u
let clamp_peak_pd_ma = cpk_pd*1e3
let clamp_peak_ramp1_ma = cpk_1*1e3
let clamp_peak_ramp10_ma = cpk_10*1e3
let clamp_charge_pd_nc = cq_pd*1e9
let clamp_charge_ramp1_nc = cq_1*1e9
let clamp_charge_ramp10_nc = cq_10*1e9
let lna_final_pd_ma = il_pd*1e3
let lna_final_ramp1_ma = il_1*1e3
let lna_final_ramp10_ma = il_10*1e3
echo "clamp_peak_pd_ma = $&clamp_peak_pd_ma"
echo "clamp_peak_ramp1_ma = $&clamp_peak_ramp1_ma"
echo "clamp_peak_ramp10_ma = $&clamp_peak_ramp10_ma"
echo "clamp_charge_pd_nc = $&clamp_charge_pd_nc"
echo "clamp_charge_ramp1_nc = $&clamp_charge_ramp1_nc"
echo "clamp_charge_ramp10_nc = $&clamp_charge_ramp10_nc"
echo "lna_final_pd_ma = $&lna_final_pd_ma"
echo "lna_final_ramp1_ma = $&lna_final_ramp1_ma"
echo "lna_final_ramp10_ma = $&lna_final_ramp10_ma"
.endc
.end
