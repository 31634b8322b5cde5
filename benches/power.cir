* power: normal-mode supply power of nipmatchlna on its host board
* The die in normal mode (die_normal: host supplies of 0.1 ohm and 100 nF each, the host reference fed
* from VDD, PD low and RSTN high through 1 kohm, the controller's outputs held low) behind the board
* network, both ports terminated in 50 ohm, no tone. The power every host source delivers, from a
* transient: VDD (LNA, bias, clamp, pads and the host reference together), VDDD, and the RSTN driver;
* the PD driver sits at 0 V and delivers none.
* Window: the run starts from the operating point; the board's RC is 10 ns, so the mean is taken over
* 100 ns after 200 ns. The board's LTRA lines cost ~4 s of run time per 100 ns (their delay sets the
* step), which is why the window is not longer; drift_pct (the mean over 100-200 ns against the mean
* over 200-300 ns) shows whether anything still moves.
* ngspice notes a fallback of the operating point to a transient one ("Transient op") in the log;
* such a run is rejected (the review, R6).
.include benches/instruments.cir
.include board/match.cir
.include ip/nipmatchlna.cir
Xnet p1 rfin board_match
Xa rfin p2 die_normal
Rp1 p1 0 50
Rp2 p2 0 50
.options trytocompact
.save i(v.xa.vsup) i(v.xa.vsupd) i(v.xa.vrst) v(xa.sup) v(xa.supd) v(xa.rsth) v(xa.vdd)
.control
tran 1n 300n 0 2n
* a source's branch current flows into its + node: the power it delivers is -V x I
let p_vdd = -v(xa.sup)*i(v.xa.vsup)
let p_vddd = -v(xa.supd)*i(v.xa.vsupd)
let p_rst = -v(xa.rsth)*i(v.xa.vrst)
let p_all = p_vdd + p_vddd + p_rst
meas tran pavg avg p_all from=200n to=300n
meas tran pearly avg p_all from=100n to=200n
meas tran pvdd avg p_vdd from=200n to=300n
meas tran pvddd avg p_vddd from=200n to=300n
meas tran idd avg i(v.xa.vsup) from=200n to=300n
meas tran vdie avg v(xa.vdd) from=200n to=300n
let supply_mw = pavg*1e3
let vdd_mw = pvdd*1e3
let vddd_uw = pvddd*1e6
let idd_ma = -idd*1e3
let drift_pct = 100*abs(pavg - pearly)/pavg
echo "supply_mw = $&supply_mw"
echo "vdd_mw = $&vdd_mw"
echo "vddd_uw = $&vddd_uw"
echo "idd_ma = $&idd_ma"
echo "vdd_die_v = $&vdie"
echo "drift_pct = $&drift_pct"
.endc
.end
