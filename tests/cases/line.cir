Known answer: a lossy line alone between matched 50 ohm ports; NF at 290 K equals its available loss
* LTRA, RLC with G = 0 (ngspice refuses nonzero G with L or C): L' C' give 50 ohm and 2e8 m/s, the
* length is a quarter wave at 2.45 GHz, and R' len = 11.5 ohm loses about 1 dB (alpha = R' / (2 Z0)).
* LTRA is silent in .noise: inoise is 0 here and the post adds the line's noise from its loss.
.model line50 ltra r=564 l=2.5e-7 g=0 c=1e-10 len=0.020408
* noise run: noiseless source resistor and load
Vs src 0 dc 0 ac 1
Rs src p1 50 noisy=0
On p1 0 p2 0 line50
RL p2 0 50 noisy=0
* network runs: port 1 driven / port 2 driven
Vsa sa 0 dc 0 ac 1
Rsa sa pa1 50 noisy=0
Vma1 pa1 na1 0
Vma2 pa2 na2 0
RLa pa2 0 50 noisy=0
Oa na1 0 na2 0 line50
RLb pb1 0 50 noisy=0
Vmb1 pb1 nb1 0
Vsb sb 0 dc 0 ac 1
Rsb sb pb2 50 noisy=0
Vmb2 pb2 nb2 0
Ob nb1 0 nb2 0 line50
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.45e9 2.45e9
let v1 = v(pa1)
let i1 = i(Vma1)
let v2 = v(pa2)
let i2 = i(Vma2)
wrdata net_p1.txt v1 i1 v2 i2
let v1 = v(pb1)
let i1 = i(Vmb1)
let v2 = v(pb2)
let i2 = i(Vmb2)
wrdata net_p2.txt v1 i1 v2 i2
noise v(p2) Vs lin 3 2.44e9 2.46e9
* after noise the integrated plot is current; the spectra are the plot before it
setplot previous
wrdata noise.txt inoise_spectrum
.endc
.end
