* The rig of the modes and powerup benches: the die with the board network's exact Thevenin
* equivalent at 2.45 GHz at RFIN (board/match.cir, board_thevenin: the lines' convolution is too
* slow for runs of this length), 50 ohm at RFOUT, the controller (RTL in d_cosim,
* benches/controller.cir) on its rail VDDC behind its supply switch from VDDD (ctrlpwr), with the
* rail's routed load (`make gates`, build/gates/ctrl_rail_load.spice: decap fillers, and the logic
* cells with their inputs at VSS), and the host: supply rails behind 0.5 ohm with 100 nF of board
* decoupling, and RSTN, PD, CSN, SCLK and SDI behind 50 ohm. The host's waveforms (host_supply,
* host_rstn, ..., tone_on) come from the stimulus that the deck includes before this file, with
* modes_stop, the run's length. The run writes modes.txt (time, v(test), vmon, vdet) for the post
* (meas.post modes).
.include benches/instruments.cir
.include benches/controller.cir
.include sg13g2_stdcell.spice
.include build/gates/ctrl_rail_load.spice
.include board/match.cir
.include ip/nipmatchlna.cir
Rsup host_supply vdd 0.5
Cdec vdd 0 100n
Rsupd host_supplyd vddd 0.5
Cdecd vddd 0 100n
Xref vdd iref hostref
Xprobe test probe
Rpd host_pd pd 50
Rrst host_rstn rstn 50
Rcsn host_csn csn 50
Rsclk host_sclk sclk 50
Rsdi host_sdi sdi 50
* the controller on its own rail VDDC behind its supply switch (ctrlpwr: off under PD), its reset on
* RSTC (RSTI held until the rail is up)
Xpwr pd rsti vddc rstc vddd 0 ctrlpwr
Xctrl sclk sdi csn rstc pd vddc 0 selm seld deten detz controller
* the rail's routed load: decap fillers and the logic cells that the RTL stands for
Xload vddc 0 ctrl_rail_load
Xdut rfin p2 test vdd 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
* port 1: a -25 dBm available tone (35.57 mV open-circuit amplitude behind 50 ohm) switched by
* tone_on with 1 ns edges (the generator's RF switch), as it reaches RFIN through the board network
Bsrc emf 0 V = {35.57m*match_th_gain}*sin(2*pi*2.45e9*time)*v(tone_on)
Xnet emf rfin board_thevenin
Rp2 p2 0 50
.save v(test) v(xdut.vmon) v(xdut.vdet) v(vdd) v(vddd)
.tran 0.1n {modes_stop} 0 20n
.control
run
set wr_singlescale
set wr_vecnames
let vmon = v(xdut.vmon)
let vdet = v(xdut.vdet)
wrdata modes.txt v(test) vmon vdet
.endc
