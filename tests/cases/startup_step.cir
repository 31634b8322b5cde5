Known answer: a 1 us supply ramp from 100 ns (98% at 1080 ns) and a die current step at a known edge
* i_die steps 0 to 1 mA linearly from 1500 to 1600 ns: within 2% of final from 1598 ns, 518 ns after
* the supply reached 98%, plus an inrush of 2 mA for 20 ns at 300 ns: peak 2 mA.
Vdd vdd 0 pwl(0 0 100n 0 1100n 1.2)
Vl l 0 pwl(0 0 1500n 0 1600n 1)
Vc c 0 pwl(0 0 300n 0 300.001n 2 320n 2 320.001n 0)
.control
set wr_singlescale
set wr_vecnames
tran 1n 3u 0 2n
let i_die = (v(l) + v(c)) * 1m
wrdata startup_step.txt v(vdd) i_die
.endc
.end
