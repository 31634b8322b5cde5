* lna_gain: the LNA alone at 2.45 GHz, voltage gain from its input node IN to OUT
* IN is fed from 450 ohm, the board network's output resistance at the RFIN pad (R_L of the
* architecture), with the RFIN pad and its ESD diodes (rfpad) and the die's RFIN route estimate
* (10 fF) on IN. OUT drives its next stage: the RFOUT pad with its ESD diodes, the die's RFOUT route
* estimate (17 fF) and the 50 ohm port. VBP and VCAS come from a bench mirror of kit devices fed by
* a 50 uA reference current: one load finger as the VBP diode, and the bias block's VCAS replica (one
* load finger into one M2 finger over a narrow self-cascode bottom device), each line decoupled by
* the LNA's own Ccas and Cbp. PD is held low through 1 kohm.
.include ip/rfpad.cir
.include ip/lna.cir
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
* source: 450 ohm, AC 1 V
Vs s 0 dc 0 ac 1
Rs s in 450
Xpin in vdd 0 rfpad
Cwin in 0 10f
* output: RFOUT pad, route, 50 ohm port
Xpout out vdd 0 rfpad
Cwout out 0 17f
Rport out 0 50
* bench mirror: 50 uA reference into a load-finger PMOS diode (VBP); a load-finger copy into the
* VCAS replica
Iref vbp 0 dc 50u
XMp0 vbp vbp vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XMp1 vcas vbp vdd vdd sg13_lv_pmos w=2.5u l=0.2u ng=1
XM2r vcas vcas xr 0 sg13_lv_nmos w=2u l=0.13u ng=1
XM1r xr vcas 0 0 sg13_lv_nmos w=0.4u l=0.13u ng=1
* PD low through 1 kohm
Rpd pd 0 1k
* the LNA's own supply current through a 0 V meter
Vilna vdd vddl dc 0
Xdut in out vddl 0 vbp vcas pd lna
.control
op
let lna_ma = 1e3*i(vilna)
echo "idd_ma = $&lna_ma"
ac lin 3 2.44e9 2.46e9
let g = vdb(out) - vdb(in)
meas ac gain_db find g at=2.45e9
.endc
.end
