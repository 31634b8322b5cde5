* rfpad_cap: capacitance of the RF pad with its ESD diodes at 2.45 GHz
* The pad sits at 0 V DC (the board's stub holds RFIN at ground), VDD at {vdd} from a supply of
* 0.1 ohm and 100 nF. A 50 ohm port drives the pad with an AC volt; the admittance at the pad is the
* port current over the pad voltage, Y = (1 - v(pad)) / 50 / v(pad), and pad_cap_ff = Im(Y) / w.
* pad_g_us is its real part (the diodes' loss), printed for the record.
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Vp port 0 dc 0 ac 1
Rp port pad 50
Xdut pad vdd 0 rfpad
.control
ac lin 1 2.45g 2.45g
let y = (1 - v(pad)) / 50 / v(pad)
let c_ff = imag(y) / (2 * pi * 2.45e9) * 1e15
let g_us = real(y) * 1e6
echo "pad_cap_ff = $&c_ff"
echo "pad_g_us = $&g_us"
.endc
.end
