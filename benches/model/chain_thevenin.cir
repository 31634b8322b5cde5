* model chain_thevenin: the two-tone's Thevenin equivalent against the board lines, 2.42 to 2.48 GHz
.include $ROOT/benches/instruments.cir
.include $ROOT/board/match.cir
.include $ROOT/ip/nipmatchlna.cir

* one EMF behind the lines and behind the equivalent, each into its own copy of the die
Vs in 0 dc 0 ac 1
Rp1 in p1 50
Xnet p1 rfin_lines board_match
Xlines rfin_lines out_lines die_normal
Rp2l out_lines 0 50
Eth emf 0 in 0 {match_th_gain}
Xboard emf rfin_equivalent board_thevenin
Xequivalent rfin_equivalent out_equivalent die_normal
Rp2e out_equivalent 0 50

* The equivalent keeps only the magnitude of the network's open-circuit ratio, so its phase is off by
* a constant that no tone run sees: the measurement takes the phase about 2.45 GHz.
.control
set wr_singlescale
set wr_vecnames
ac lin 4 2.42e9 2.48e9
let lines = v(rfin_lines)
let equivalent = v(rfin_equivalent)
wrdata thevenin.txt lines equivalent
ac lin 1 2.45e9 2.45e9
let lines = v(rfin_lines)
let equivalent = v(rfin_equivalent)
wrdata thevenin_centre.txt lines equivalent
.endc
.end
