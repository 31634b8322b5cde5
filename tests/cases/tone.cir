Known answer: a 2.45 GHz tone through a 50 ohm series resistor between 50 ohm ports, gain -3.52 dB
* v(src) is the open-circuit source: 0.3 V DC + 0.2 V at 2.45 GHz + 0.05 V at 7.35 GHz (the fit must
* take the fundamental alone). v(p2) = v(src) 50 / 150: 66.67 mV of tone, gain 20 log10((0.2/3) / 0.1).
Vs1 src x dc 0 sin(0.3 0.2 2.45e9 0 0 0)
Vs3 x 0 dc 0 sin(0 0.05 7.35e9 0 0 30)
Rs src p1 50
Rser p1 p2 50
RL p2 0 50
.control
set wr_singlescale
set wr_vecnames
tran 5p 3n 0 10p
wrdata top.txt v(src) v(p2)
.endc
.end
