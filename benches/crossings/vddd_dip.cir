* vddd_dip: VDDD dipping to 0.4 V for 10 us with RSTN high and PD low, outside CI (make crossings)
* The rig of the modes bench (benches/modes_rig.cir) driven by the host waveforms below, written out by
* hand: VDD and VDDD ramp up in 1 us; at 30 us VDDD alone falls in 1 us to 0.4 V, below the level at
* which the controller's flops hold state (0.55 V in the bench wrapper), stays there 10 us, and rises
* again in 1 us. The wrapper loads the flops with a test state when VDDD comes back (DET_ZERO at the
* second power-up); only the power-on reset can return the controller to NORMAL. Windows
* (benches/crossings/vddd_dip_windows.txt): TEST isolated after the first power-up and after the dip.
.param modes_stop = 60u
Vsupply host_supply 0 pwl(0 0 10n 0 1010n {vdd})
Vsupplyd host_supplyd 0 pwl(0 0 10n 0 1010n {vddd} 30u {vddd} 31u 0.4 41u 0.4 42u {vddd})
Vrstn host_rstn 0 {vddd}
Vpd host_pd 0 0
Vcsn host_csn 0 {vddd}
Vsclk host_sclk 0 0
Vsdi host_sdi 0 0
Vtone tone_on 0 0
.include benches/modes_rig.cir
.end
