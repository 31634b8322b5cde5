* modes: the whole circuit with the test controller through its modes, read at the TEST pad
* The die with the board network's exact Thevenin equivalent at 2.45 GHz at RFIN (board/match.cir,
* board_thevenin: the lines' convolution is too slow for a run of this length), 50 ohm at RFOUT,
* the controller (RTL in d_cosim,
* benches/controller.cir) on VDDD, and the host: supply rails ramping in 1 us behind 0.5 ohm with
* 100 nF of board decoupling, and RSTN, PD, CSN, SCLK, SDI behind 50 ohm with 1 ns edges, typed out
* by benches/modes_gen.py (modes_stimulus.inc). The sequence: a power-up with RSTN high, PD low and
* no frame from flops that woke in DET_RF; the key stepping through BIAS, DET_ZERO and DET_RF with
* a -25 dBm tone on around both detector readings; a wrong key, a wrong command, a partial frame, a reset
* and the first frame after it, PD during BIAS and the first frame after it; two more power-ups from
* flops that woke in DET_ZERO and in BIAS. The post (meas.post modes) holds each window of
* benches/modes_windows.txt to its state and counts the wrong readings.
.include benches/instruments.cir
.include benches/controller.cir
.include board/match.cir
.include ip/nipmatchlna.cir
.include benches/modes_stimulus.inc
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
Xctrl sclk sdi csn rsti pd vddd 0 selm seld deten detz controller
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
.end
