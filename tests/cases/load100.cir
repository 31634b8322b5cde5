Known answer: a 100 ohm load on a 50 ohm port, S11 = (100 - 50) / (100 + 50) = 1/3
* port 1: source behind 50 ohm, current sensed into the load
Vs s1 0 dc 0 ac 1
Rs s1 p1 50
Vm1 p1 d1 0
RL d1 0 100
.control
set wr_singlescale
set wr_vecnames
ac lin 3 2.44e9 2.46e9
let v1 = v(p1)
let i1 = i(Vm1)
wrdata load100.txt v1 i1
.endc
.end
