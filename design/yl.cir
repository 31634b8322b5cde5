* Admittance Y_L looking into the RFIN pad: the input of design/match.py
* The die in normal mode on its host board (benches/instruments.cir, die_normal), RFOUT on its 50 ohm
* port; a 1 V AC source straight on RFIN, so Y_L = I / V takes in the pad, its ESD, Cblk, M1's gate
* and Miller. match.py runs this deck at every locked corner with the kit's libraries.
.include $ROOT/benches/instruments.cir
Vin rfin 0 dc 0 ac 1
Rport2 rfout 0 50
Xdie rfin rfout die_normal
.options method=gear reltol=1e-4
.control
ac lin 25 2.38e9 2.50e9
let y = -i(vin)/v(rfin)
let g = real(y)
let b = imag(y)
set wr_singlescale
set wr_vecnames
wrdata yl.txt g b
.endc
.end
