* clamp_leak: off-state current of the rail clamp, and its clamping voltage on an unpowered die
* Die A (powered): VDD ramps from 0 to {vdd} in 10 us (the slower supply ramp of the start-up bench)
* from a supply of 0.5 ohm and 100 nF of board decoupling; the clamp's VDD pin takes its current
* through a 0 V ammeter, so the decoupling's charge is not counted. After the ramp the RC node
* follows VDD (RC = 0.5 us) and the clamp is off: leak_na is the mean pin current over the last 5 us
* of 30 us, 40 time constants after the ramp, from the transient.
* Die B (unpowered): VDD floats (1 Gohm to VSS for the operating point) and takes a 1 A pulse with a
* 10 ns rise, held 100 ns (TLP form); clamp_v is the highest VDD reached, gate_b_v the clamp gate's
* highest level (v(xb.gate)), both printed for the record.
* ---- die A ----
Vsup sup 0 pwl(0 0 10u {vdd})
Rsup sup vdd 0.5
Cdec vdd 0 100n
Vam vdd vdd_a 0
Xa vdd_a 0 clamp
* ---- die B ----
Ip 0 vdd_b pwl(0 0 10n 1 110n 1 120n 0)
Rob vdd_b 0 1G
Xb vdd_b 0 clamp
.control
tran 1n 30u 0 10n
meas tran i_leak avg i(Vam) from=25u to=30u
meas tran vb_max max v(vdd_b) from=0 to=200n
meas tran gb_max max v(xb.gate) from=0 to=200n
let leak_na = i_leak * 1e9
echo "leak_na = $&leak_na"
echo "clamp_v = $&vb_max"
echo "gate_b_v = $&gb_max"
.endc
.end
