* model chain_twotone: the whole die under two tones at 2.44 and 2.46 GHz, pin_dbm each at port 1
.include $ROOT/benches/instruments.cir
.include $ROOT/board/match.cir
.include $ROOT/ip/nipmatchlna.cir

* port 1 through the network's Thevenin equivalent at 2.45 GHz: the lines' convolution is too slow
* for a transient of this length
.param vs = {sqrt(8 * 50 * pow(10, (pin_dbm - 30) / 10))}
Vlow in mid dc 0 sin(0 {vs} 2.44e9 0)
Vhigh mid 0 dc 0 sin(0 {vs} 2.46e9 0)
Eth emf 0 in 0 {match_th_gain}
Xboard emf rfin board_thevenin

Xa rfin out die_normal
Rp2 out 0 50
.save v(out)
.control
set wr_singlescale
set wr_vecnames
* 10 ns to settle, then one beat period: a window from 20 ns moved the products by 0.006 dB (tt,
* -30 dBm)
tran 5p 60n 0 5p
wrdata twotone.txt v(out)
.endc
.end
