* top: the whole circuit in normal mode with the test controller, transient tone gain at 2.45 GHz
* The die with its board network between 50 ohm ports, the controller (RTL in d_cosim,
* benches/controller.cir) on its rail VDDC behind its supply switch from VDDD (ctrlpwr) with the
* rail's routed load (build/gates/ctrl_rail_load.spice), the host's lines behind 50 ohm with 1 ns
* edges: RSTN pulses low for 20 ns at the start (the controller has no initial state; the pulse sets
* NORMAL, through RSTI and the switch's RSTC), then CSN stays high. A -30 dBm available tone at 2.45
* GHz starts at 0.5 ns from port 1; the post (meas.post top) fits its amplitude at port 2 over 10 to
* 30 ns, after the network and the LNA's coupling have settled: gain = |V(P2)| / (|V(src)| / 2),
* port to port.
.include benches/instruments.cir
.include benches/controller.cir
.include sg13g2_stdcell.spice
.include build/gates/ctrl_rail_load.spice
.include board/match.cir
.include ip/nipmatchlna.cir
* host supplies: 0.1 ohm source impedance, 100 nF of board decoupling
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Vsupd supd 0 {vddd}
Rsupd supd vddd 0.1
Cdecd vddd 0 100n
Xref vdd iref hostref
Xprobe test probe
* host lines, 50 ohm drivers
Vpd pdh 0 0
Rpd pdh pd 50
Vrst rsth 0 pwl(0 {vddd} 1n {vddd} 2n 0 20n 0 21n {vddd})
Rrst rsth rstn 50
Vcsn csnh 0 {vddd}
Rcsn csnh csn 50
Vsclk sclkh 0 0
Rsclk sclkh sclk 50
Vsdi sdih 0 0
Rsdi sdih sdi 50
* the controller on its own rail VDDC behind its supply switch (ctrlpwr: off under PD), its reset on
* RSTC (RSTI held until the rail is up)
Xpwr pd rsti vddc rstc vddd 0 ctrlpwr
Xctrl sclk sdi csn rstc pd vddc 0 selm seld deten detz controller
* the rail's routed load: decap fillers and the logic cells that the RTL stands for
Xload vddc 0 ctrl_rail_load
Xdut rfin p2 test vdd 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
Xnet p1 rfin board_match
* port 1: 20 mV open-circuit amplitude is -30 dBm available into 50 ohm
Vsrc src 0 dc 0 sin(0 20m 2.45e9 0.5n)
Rp1 src p1 50
Rp2 p2 0 50
.tran 2p 30n 0 10p
.control
run
set wr_singlescale
set wr_vecnames
wrdata top.txt v(src) v(p2)
meas tran detz_max max v(detz) from=25n to=30n
meas tran seld_max max v(seld) from=25n to=30n
.endc
.end
