Known answer: a die current still ramping at the run's end never settles
Vdd vdd 0 dc 1.2
Vl l 0 pwl(0 0 1u 1)
Vc c 0 dc 0
.control
set wr_singlescale
set wr_vecnames
tran 1n 1u 0 5n
let i_die = (v(l) + v(c)) * 1m
wrdata startup_ramp.txt v(vdd) i_die
.endc
.end
