* model tone: the LNA's output against its input amplitude at 2.45 GHz, a short tone sweep
* For the real-number model's compression (benches/model.py, meas/rnm.py). The LNA biased by the bias
* block as the die top wires it (host reference from VDD, PD low through 1 kohm), on the host supply
* (0.1 ohm and 100 nF). IN is driven by an ideal tone source at 0 V DC (as the board's stub holds
* RFIN), so the input network and the pad stay out of this figure; OUT drives its load as on the die:
* the RFOUT pad with its ESD devices, the die top's RFOUT route estimate, the detector off (EN and
* ZERO low, on the same bias block) and the 50 ohm port. One 9 ns transient per amplitude, each from
* the operating point with the tone starting at a zero crossing; the measurement fits the tone at IN
* and OUT over the last 3 ns, and checks it against the 3 ns before (settled within 1%).
* Amplitudes at IN: 10 mV (the small-signal gain), then 50 to 400 mV; tone_K.txt holds run K.
.include $ROOT/benches/instruments.cir
* Every node gets 1 Tohm to ground. The detector is off here, so its output and gate network hang
* on off-state leakage alone, and at slow_cold the operating point's first Newton step found VREFD's
* row singular.
.options rshunt=1e12
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Xref vdd iref hostref
Vpd pdh 0 0
Rpd pdh pd 1k
Xbias iref pd vdd 0 vbp vcas vbd vrefd vmon bias
Vtone in 0 dc 0 sin(0 10m 2.45e9 0)
Xlna in out vdd 0 vbp vcas pd lna
Xpout out vdd 0 rfpad
Cwout out 0 {cw_rfout}
Ren en 0 1k
Rdz dz 0 1k
Xdet out vdet en dz vbd vrefd vdd 0 detector
Cwvdet vdet 0 {cw_vdet}
Rp2 out 0 50
.save v(in) v(out)
.control
set wr_singlescale
set wr_vecnames
alter @vtone[sin] = [ 0 0.01 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_1.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.05 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_2.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.08 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_3.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.11 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_4.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.14 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_5.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.17 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_6.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.2 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_7.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.25 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_8.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.3 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_9.txt v(in) v(out)
destroy all
alter @vtone[sin] = [ 0 0.4 2.45e9 0 ]
tran 5p 9n 0 10p
wrdata tone_10.txt v(in) v(out)
destroy all
.endc
.end
