Known answer: two tones at 2.44 and 2.46 GHz through v(out) = v(in) - v(in)^3 / 30 into 50 ohm
* Each tone of 0.1 V at in. The cubic's products are 3/4 a3 A^3 each, so the input intercept lies at
* A = sqrt(4 / (3 a3)) = 6.3246 V, 26.02 dBm in 50 ohm, and the products sit at -72.04 dBc.
Vlow in mid dc 0 sin(0 0.1 2.44e9 0)
Vhigh mid 0 dc 0 sin(0 0.1 2.46e9 0)
Rin in 0 50
Bcubic out 0 V = v(in) - v(in) * v(in) * v(in) / 30
Rout out 0 50
.control
set wr_singlescale
set wr_vecnames
tran 5p 60n 0 5p
wrdata twotone.txt v(in) v(out)
.endc
.end
