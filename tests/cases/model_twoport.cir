Known answer: Y-parameters of a resistive two-port with a transconductance, driven as benches/model/blocks.cir drives the LNA
* 100 ohm from port 1 to ground, 200 ohm from port 2 to ground, 1 kohm between them, and 10 mS of
* transconductance from port 1's voltage into port 2 (current into ground at port 2):
*   y11 = 11 mS, y12 = -1 mS, y21 = 9 mS, y22 = 6 mS
* Each port held by a source at 0 V DC, driven in turn; the currents into the two-port are -i(V).
.subckt tp 1 2
R1 1 0 100
R2 2 0 200
R3 1 2 1k
G1 2 0 1 0 10m
.ends tp
Vl1 l1 0 dc 0 ac 1
Vl2 l2 0 dc 0 ac 0
X1 l1 l2 tp
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.45e9 2.45e9
let v1 = v(l1)
let i1 = -i(vl1)
let v2 = v(l2)
let i2 = -i(vl2)
wrdata tp_p1.txt v1 i1 v2 i2
alter @vl1[acmag]=0
alter @vl2[acmag]=1
ac lin 1 2.45e9 2.45e9
let v1 = v(l1)
let i1 = -i(vl1)
let v2 = v(l2)
let i2 = -i(vl2)
wrdata tp_p2.txt v1 i1 v2 i2
.endc
.end
