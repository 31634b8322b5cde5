* bias_refs: the bias block alone, fed by the host reference and loaded by its next stages
* The block leaves power-down (PD falls at 0.2 us with a 1 ns edge, from the host through 1 kohm) and
* its lines settle; read at 2.8-3.0 us:
*   load_ma   the current of a copy of the LNA's PMOS load (118 fingers of 2.5 um x 0.2 um, gate on VBP)
*             with its drain held at the LNA output's DC level: the LNA's supply current
*   vmon_v    VMON as the tester reads it in BIAS: through a copy of the test mux's closed pass gate and
*             input protection, the TEST pad's route and the tester's probe (1 Mohm || 10 pF)
*   vcas_v, vbd_v, vrefd_v, ibias_ua (the block's own supply current, reference excluded)
* Loads: VBP the load's gates and the LNA's 2 pF AC ground to VDD; VCAS the cascode's 240 um gate and
* its 1 pF; VBD the detector's four sink units through its closed pass gate.
.include benches/instruments.cir
* host supply behind 0.5 ohm with 100 nF of board decoupling
Vsa vdda 0 {vdd}
Rsa vdda VDD 0.5
Cda VDD 0 100n
* host reference on IREF, fed from VDD; the block's own supply current is read in Vsb
Xref VDD IREF hostref
Vsb VDD vddb 0
* PD from the host, 1 kohm, high for the first 0.2 us
Vpd pd0 0 PWL(0 {vdd} 200n {vdd} 201n 0)
Rpd pd0 PD 1k
Xdut IREF PD vddb 0 VBP VCAS VBD VREFD VMON bias
* --- next stages ---
* LNA load: 118 fingers as in ip/lna.cir, drain at the LNA output's DC (~0.60 V at tt); its 2 pF
* AC ground (Cbp) from VBP to VDD
XMP d2 VBP VDD VDD sg13_lv_pmos w=295u l=0.2u ng=118
Vd2 d2 0 0.6
XCbp VBP VDD cap_cmim w=36.5u l=36.5u
* LNA cascode M2, gate on VCAS, drain and source at their DC (~0.60 V and ~0.30 V); its 1 pF (Ccas)
XM2 d2c VCAS d1c 0 sg13_lv_nmos w=240u l=0.13u ng=48
Vd2c d2c 0 0.6
Vd1c d1c 0 0.3
XCcas VCAS 0 cap_cmim w=25.8u l=25.8u
* detector's sink units through its VBD pass gate (EN high), drains on the follower's source (~0.3 V)
XMtn vbg VDD VBD 0 sg13_lv_nmos w=1u l=0.13u
XMtp vbg 0 VBD VDD sg13_lv_pmos w=1u l=0.13u
XMk1 dk vbg 0 0 sg13_lv_nmos w=1u l=2u
XMk2 dk vbg 0 0 sg13_lv_nmos w=1u l=2u
XMk3 dk vbg 0 0 sg13_lv_nmos w=1u l=2u
XMk4 dk vbg 0 0 sg13_lv_nmos w=1u l=2u
Vdk dk 0 0.3
* VREFD: the detector's gate bias through rhigh draws no DC; its route to the detector
Cwr VREFD 0 10f
* VMON to the tester: the mux's closed pass gate, its input protection (ip/testmux.cir: the clamp on
* the inner node tin, the series XRs), the TEST route and pad, the probe
XMmn VMON VDD tin 0 sg13_lv_nmos w=2u l=0.13u
XMmp VMON 0 tin VDD sg13_lv_pmos w=4u l=0.13u
XMs1 tin tin ts 0 sg13_hv_nmos w=100u l=0.45u ng=20
XMs2 ts ts 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
XMcn tin 0 0 0 sg13_hv_nmos w=40u l=0.45u ng=8
XRs TEST tin 0 rppd w=4u l=30u
Cwt TEST 0 10f
Xprobe TEST probe
.control
tran 2n 3u
meas tran load_a avg i(vd2) from=2.8u to=3u
meas tran vmon_v avg v(test) from=2.8u to=3u
meas tran vcas_v avg v(vcas) from=2.8u to=3u
meas tran vbd_v avg v(vbd) from=2.8u to=3u
meas tran vrefd_v avg v(vrefd) from=2.8u to=3u
meas tran ibias_a avg i(vsb) from=2.8u to=3u
let load_ma = 1e3*load_a
let ibias_ua = 1e6*ibias_a
echo "load_ma = $&load_ma"
echo "vmon_v = $&vmon_v"
echo "vcas_v = $&vcas_v"
echo "vbd_v = $&vbd_v"
echo "vrefd_v = $&vrefd_v"
echo "ibias_ua = $&ibias_ua"
.endc
.end
