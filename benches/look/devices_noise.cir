* devices_noise: shares of the LNA's output noise by device, for looking at the schematic only
* Run by `make look` (signoff sim configs/look.toml devices_noise --schematic); not a row deck (the
* review, F7). The noise bench's set-up (board network, noiseless 50 ohm ports); printed at 2.45 GHz
* in nV/sqrt(Hz) at the output: R_F (rppd), which shows that the kit's resistors make noise in .noise,
* M1, the PMOS load, and the total.
.include benches/instruments.cir
.include board/match.cir
.include ip/nipmatchlna.cir
Xnet p1 rfin board_match
Xdie rfin p2 die_normal
Vp1 s1 0 dc 0 ac 1
Rp1 s1 p1 50 noisy=0
Rp2 p2 0 50 noisy=0
.control
noise v(p2) vp1 lin 3 2.44e9 2.46e9 1
setplot previous
let rf_share = onoise_n.xdie.xdut.xlna.xrf.nr1[1]*1e9
let m1_share = onoise_n.xdie.xdut.xlna.xm1.nsg13_lv_nmos[1]*1e9
let load_share = onoise_n.xdie.xdut.xlna.xmp.nsg13_lv_pmos[1]*1e9
let total_out = onoise_spectrum[1]*1e9
echo "onoise_rf_nv = $&rf_share"
echo "onoise_m1_nv = $&m1_share"
echo "onoise_load_nv = $&load_share"
echo "onoise_total_nv = $&total_out"
.endc
.end
