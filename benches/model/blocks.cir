* model blocks: the small-signal figures of the blocks at their own terminals at 2.45 GHz
* For the real-number model (benches/model.py), at the corner's models, temperature and supply, with
* the drawn blocks as extracted. Each fixture is a separate circuit on the same host supply (0.1 ohm
* and 100 nF, as die_normal); RFIN and RFOUT sit at 0 V DC on the board (the stub's short, port 2),
* so every AC source below holds its terminal at 0 V DC.
*   pad.txt         the RF pad with its ESD devices (rfpad): v and the current into the pad
*   lna_p1/p2.txt   the LNA two-port (IN, OUT) biased by the bias block as the die top wires it (host
*                   reference from VDD, PD low through 1 kohm): a source on each port, driven in turn
*   lnapd_p1/p2.txt the same two-port under power-down (PD high through 1 kohm, VDD level)
*   detin.txt       the detector's input (IN, the RFOUT node) in normal mode, EN and ZERO low
*   noise.txt       output noise density at OUT of the LNA with its neighbours as the die top wires
*                   them (RFIN pad and route, RFOUT pad and route, detector off, port 2 noiseless),
*                   fed from the board network's source impedance at 2.45 GHz with its resistance
*                   noiseless (board_thevenin: R and L from design/match.py)
.include $ROOT/benches/instruments.cir
.include $ROOT/board/match.cir
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
* ---- the RF pad ----
Vpad pad 0 dc 0 ac 1
Xpad pad vdd 0 rfpad
* ---- the LNA two-port and the detector's input, on one bias block, normal mode ----
Xref vdd iref hostref
Vpd pdh 0 0
Rpd pdh pd 1k
Xbias iref pd vdd 0 vbp vcas vbd vrefd vmon bias
Vl1 l1 0 dc 0 ac 1
Vl2 l2 0 dc 0 ac 0
Xlna l1 l2 vdd 0 vbp vcas pd lna
Vd1 d1 0 dc 0 ac 1
Ren en 0 1k
Rdz dz 0 1k
Xdet d1 vdet en dz vbd vrefd vdd 0 detector
Cwvdet vdet 0 {cw_vdet}
* ---- the LNA two-port under power-down ----
XrefP vdd irefP hostref
VpdP pdhP 0 {vdd}
RpdP pdhP pdP 1k
XbiasP irefP pdP vdd 0 vbpP vcasP vbdP vrefdP vmonP bias
Vq1 q1 0 dc 0 ac 1
Vq2 q2 0 dc 0 ac 0
XlnaP q1 q2 vdd 0 vbpP vcasP pdP lna
* ---- noise: the LNA with its neighbours, from the network's source impedance ----
XrefN vdd irefN hostref
VpdN pdhN 0 0
RpdN pdhN pdN 1k
XbiasN irefN pdN vdd 0 vbpN vcasN vbdN vrefdN vmonN bias
Vth th 0 dc 0 ac 1
Rth th thm {match_th_r} noisy=0
Lth thm nin {match_th_l}
XpinN nin vdd 0 rfpad
CwinN nin 0 {cw_rfin}
XlnaN nin nout vdd 0 vbpN vcasN pdN lna
XpoutN nout vdd 0 rfpad
CwoutN nout 0 {cw_rfout}
RenN enN 0 1k
RdzN dzN 0 1k
XdetN nout vdetN enN dzN vbdN vrefdN vdd 0 detector
CwvdetN vdetN 0 {cw_vdet}
Rp2N nout 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.45e9 2.45e9
let v = v(pad)
let i = -i(vpad)
wrdata pad.txt v i
let v = v(d1)
let i = -i(vd1)
wrdata detin.txt v i
let v1 = v(l1)
let i1 = -i(vl1)
let v2 = v(l2)
let i2 = -i(vl2)
wrdata lna_p1.txt v1 i1 v2 i2
let v1 = v(q1)
let i1 = -i(vq1)
let v2 = v(q2)
let i2 = -i(vq2)
wrdata lnapd_p1.txt v1 i1 v2 i2
alter @vl1[acmag]=0
alter @vl2[acmag]=1
alter @vq1[acmag]=0
alter @vq2[acmag]=1
ac lin 1 2.45e9 2.45e9
let v1 = v(l1)
let i1 = -i(vl1)
let v2 = v(l2)
let i2 = -i(vl2)
wrdata lna_p2.txt v1 i1 v2 i2
let v1 = v(q1)
let i1 = -i(vq1)
let v2 = v(q2)
let i2 = -i(vq2)
wrdata lnapd_p2.txt v1 i1 v2 i2
noise v(nout) vth lin 3 2.44e9 2.46e9 1
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
