detector: test-pad step between detector zero and a -25 dBm tone at 2.45 GHz, whole die
* The die top with every block as transistors, the board network between the 50 ohm port 1 and RFIN,
* the 50 ohm port 2 at RFOUT, the host reference, the tester's probe on TEST. The controller's outputs
* (det_en, det_zero, sel_det) are driven as the controller drives them: VDDD level through 1 kohm with
* 0.5 ns edges; PD held low and RSTN high the same way. Three windows, the tone on in the last two
* (the architecture, section Modes; the review, R2):
*   0.20 us  DETEN, DETZ, SELD rise (detector zero, tone off)
*   1.00-1.20 us  reading zero_off   (T1 T2)
*   1.20 us  tone starts at a zero crossing
*   1.50-1.60 us  reading zero       (T3 T4)
*   1.60 us  DETZ falls (detector live, tone on)
*   2.00-2.10 us  reading rf         (T5 T6)
* Each reading starts at least 0.3 us after the last change, when TEST is within 0.1 mV of final
* (timed on the development bench at tt). The deck writes det.txt (time, v(test)) in its run folder
* for the post: python3 -m meas.post detector det.txt --zero-off 1.0u 1.2u --zero 1.5u 1.6u
* --rf 2.0u 2.1u. It also prints the three window means, the step and the zero shift itself.
.include ip/nipmatchlna.cir
.include board/match.cir
.include benches/instruments.cir

* -25 dBm available: open-circuit amplitude 2*sqrt(2*50*10^(-5.5)) V behind 50 ohm
.param vtone = {2*sqrt(2*50*pow(10,-5.5))}

* supplies: 100 ns ramps behind 0.5 ohm of source impedance
Vsa vdda 0 PWL(0 0 100n {vdd})
Rsa vdda VDD 0.5
Vsd vddds 0 PWL(0 0 100n {vddd})
Rsd vddds VDDD 0.5
Vgnd VSS 0 0

* host reference on IREF, fed from VDD
Xref VDD IREF hostref

* port 1: the tone behind 50 ohm, through the board network to RFIN; it starts at a zero crossing
Vrf p1s 0 SIN(0 {vtone} 2.45G 1.2u)
Rp1 p1s p1 50
Xboard p1 RFIN board_match
* port 2: 50 ohm at RFOUT
Rp2 RFOUT 0 50

* controller outputs and pins, VDDD level through 1 kohm, 0.5 ns edges
Vpd  pd0  0 0
Rpd  pd0  PD 1k
Vrst rst0 0 PWL(0 0 100n {vddd})
Rrst rst0 RSTN 1k
Vsm  sm0  0 0
Rsm  sm0  SELM 1k
Vsd2 sd0  0 PWL(0 0 200n 0 200.5n {vddd})
Rsd2 sd0  SELD 1k
Ven  en0  0 PWL(0 0 200n 0 200.5n {vddd})
Ren  en0  DETEN 1k
Vdz  dz0  0 PWL(0 0 200n 0 200.5n {vddd} 1.6u {vddd} 1.6005u 0)
Rdz  dz0  DETZ 1k

Xdut RFIN RFOUT TEST VDD VSS VDDD IREF PD RSTN RSTI SELM SELD DETEN DETZ nipmatchlna

* the tester's probe on the test pad
Xprobe TEST probe

.control
set wr_singlescale
set wr_vecnames
save v(test)
* 25 ps maximum step: 16 points a period of the tone (the step moves by 0.3% against 20 ps)
tran 10p 2.1u 0 25p
* each measure must succeed: a failed one leaves its vector undefined, and the lines below then
* stop the run with an error
meas tran zoff avg v(test) from=1.0u to=1.2u
meas tran zon  avg v(test) from=1.5u to=1.6u
meas tran vrf  avg v(test) from=2.0u to=2.1u
let step_mv = 1000*(vrf - zon)
let zero_shift_mv = 1000*(zon - zoff)
echo "zero_off_v = $&zoff"
echo "zero_v = $&zon"
echo "rf_v = $&vrf"
echo "step_mv = $&step_mv"
echo "zero_shift_mv = $&zero_shift_mv"
wrdata det.txt v(test)
.endc
.end
