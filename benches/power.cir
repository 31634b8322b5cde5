* power: normal-mode supply power of nipmatchlna on its host board
* The die in normal mode (die_normal: host supplies of 0.1 ohm and 100 nF each, the host reference fed
* from VDD, PD low and RSTN high through 1 kohm, the controller's outputs held low) behind the board
* network, both ports terminated in 50 ohm, no tone. From a transient, the power every host source
* delivers, averaged over 1 us after 2 us of settling: VDD (the LNA, bias, clamp, pads and the host
* reference together), VDDD and the RSTN driver; the PD driver sits at 0 V and delivers none.
* ngspice notes a fallback of the operating point to a transient one ("Transient op") in the log;
* such a run is rejected (the review, R6).
.include benches/instruments.cir
.include board/match.cir
.include ip/nipmatchlna.cir
Xnet p1 rfin board_match
Xa rfin p2 die_normal
Rp1 p1 0 50
Rp2 p2 0 50
.save i(v.xa.vsup) i(v.xa.vsupd) i(v.xa.vrst) v(xa.vdd)
.control
tran 1n 3u 0 2n
* a source's branch current flows into its + node: the power it delivers is -V x I
let p_vdd = -{vdd}*i(v.xa.vsup)
let p_vddd = -{vddd}*i(v.xa.vsupd)
let p_rst = -{vddd}*i(v.xa.vrst)
let p_all = p_vdd + p_vddd + p_rst
meas tran pavg avg p_all from=2u to=3u
meas tran pvdd avg p_vdd from=2u to=3u
meas tran pvddd avg p_vddd from=2u to=3u
meas tran idd avg i(v.xa.vsup) from=2u to=3u
meas tran vdie avg v(xa.vdd) from=2u to=3u
let supply_mw = pavg*1e3
let vdd_mw = pvdd*1e3
let vddd_uw = pvddd*1e6
let idd_ma = -idd*1e3
echo "supply_mw = $&supply_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddd_uw = $&vddd_uw"
echo "idd_ma = $&idd_ma"
echo "vdd_die_v = $&vdie"
.endc
.end
