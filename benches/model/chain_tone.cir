* model chain_tone: the transistor chain's output against the tone's power at 2.45 GHz, a short sweep
* The whole die in normal mode (die_normal from benches/instruments.cir: every block as transistors,
* the drawn ones extracted) with port 2's 50 ohm at RFOUT, fed through the board network's exact
* Thevenin equivalent at 2.45 GHz (board/match.cir, board_thevenin: the lines' convolution is too slow
* for a tone run), whose EMF is match_th_gain times the generator's at node in (Eth: the network's
* open-circuit ratio, on the board side of the pad). The measurement (benches/model.py) takes the
* chain's input 1 dB point from it, to hold the model's IP1dB to the transistors: the model's input
* network stays at its small-signal step-up while the LNA compresses, and this run shows what that
* costs. One 9 ns transient per amplitude of the generator's EMF, from the operating point; the tone
* at in and out fitted over the last 7 periods against the 7 before (settled within 1%).
.include $ROOT/benches/instruments.cir
.include $ROOT/board/match.cir
.include $ROOT/ip/nipmatchlna.cir
Vtone in 0 dc 0 sin(0 10m 2.45e9 0)
Eth emf 0 in 0 {match_th_gain}
Xboard emf rfin board_thevenin
Xa rfin out die_normal
Rp2 out 0 50
.save v(in) v(out)
.control
set wr_singlescale
set wr_vecnames
alter @vtone[sin] = [ 0 0.01 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_1.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.05 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_2.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.08 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_3.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.1 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_4.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.12 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_5.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.15 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_6.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.2 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_7.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.25 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_8.txt v(in) v(out)
destroy all
.endc
.end
