* pd_release: the controller's rail and reset after PD falls
* The power-on reset and the controller's supply switch on a host VDDD of 0.5 ohm and 100 nF, RSTN
* high, PD driven by the host through 50 ohm, high from the start and falling at 2 us with a 1 ns
* edge; on VDDC the rail's routed load (`make gates`, build/gates/ctrl_rail_load.spice). The
* controller's RTL loads neither its rail nor RSTC, so it is left out.
* Printed, in ns after PD crosses VDDD/2: alive_ns, VDDC at 0.55 V (the benches' controller wakes
* there); vddc90_ns, VDDC at 90% of VDDD; rstc_ns, RSTC's last rise through VDDC/2 (the reset
* released); and inrush_ma, the peak current from the host's VDDD.
.include ip/por.cir
.include ip/ctrlpwr.cir
.include sg13g2_stdcell.spice
.include build/gates/ctrl_rail_load.spice
Vsupd supd 0 {vddd}
Rsupd supd vddd 0.5
Cdecd vddd 0 100n
Vrst rsth 0 {vddd}
Rrst rsth rstn 50
Vpd pdh 0 pwl(0 {vddd} 2u {vddd} 2.001u 0)
Rpd pdh pd 50
Xpor rstn pd rsti vddd 0 por
Xpwr pd rsti vddc rstc vddd 0 ctrlpwr
Xload vddc 0 ctrl_rail_load
.save v(pd) v(vddd) v(vddc) v(rstc) i(vsupd)

.control
tran 0.2n 4u 0 1n
let pdx = v(pd) - 0.5*v(vddd)
let rstx = v(rstc) - 0.5*v(vddc)
let vddcx = v(vddc) - 0.9*v(vddd)
let idd = -i(vsupd)
meas tran t_pd when pdx=0 fall=1
meas tran t_alive when v(vddc)=0.55 rise=1 from=2u
meas tran t_vddc90 when vddcx=0 rise=1 from=2u
meas tran t_rstc when rstx=0 rise=last from=2u
meas tran i_peak max idd from=2u to=4u
meas tran v_end avg rstx from=3.9u to=4u

let alive_ns = (t_alive - t_pd)*1e9
let vddc90_ns = (t_vddc90 - t_pd)*1e9
let rstc_ns = (t_rstc - t_pd)*1e9
let inrush_ma = i_peak*1e3
let rstc_end_v = v_end
echo "alive_ns = $&alive_ns"
echo "vddc90_ns = $&vddc90_ns"
echo "rstc_ns = $&rstc_ns"
echo "inrush_ma = $&inrush_ma"
echo "rstc_end_v = $&rstc_end_v"
.endc
.end
