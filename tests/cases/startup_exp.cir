Known answer: die current rising as an exponential of tau = 50 ns from power-down release at 200 ns
* Supply already up; i_die = 1 mA (1 - exp(-(t - 200 ns) / 50 ns)): within 2% at 200 ns + 50 ns ln 50,
* plus an inrush triangle of 5 mA peak and 10 ns base well before the release: peak 5 mA.
Vdd vdd 0 dc 1.2
Vpd pd 0 pwl(0 0 200n 0 200.001n 1)
Rx pd x 1k
Cx x 0 50p
Vc c 0 pwl(0 0 10n 0 15n 5 20n 0)
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 2u 0 0.5n
let i_die = (v(x) + v(c)) * 1m
wrdata startup_exp.txt v(vdd) i_die
.endc
.end
