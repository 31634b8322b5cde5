* detector_step: the detector alone, step at the test pad between zero and a 70 mV tone at 2.45 GHz
* IN: a 70 mV peak tone at 2.45 GHz (the RFOUT node's level at tt for -25 dBm at RFIN) behind the RFOUT
* node's source impedance, 44 ohm (the 50 ohm port || the LNA's ~400 ohm output), with the die top's
* RFOUT route estimate. EN high and ZERO from the controller, VDD level through 1 kohm, 0.5 ns edges.
* VBD and VREFD from stand-ins of the bias block's outputs: a sink unit's diode at 2.5 uA, and ~10.6 uA
* into the block's rppd (0.5 um x 124.5 um) with its 2.2 pF. OUT: the die top's VDET route estimate,
* the test mux's closed pass gate (~1 kohm) behind its 2 kohm input resistor, the TEST pad's route and
* the tester's probe.
* The run starts from the operating point in ZERO, tone off; then
*   0.020 us        the tone starts, at a zero crossing
*   0.200-0.250 us  reading zero, tone on (the gate net's time constant is ~33 ns)
*   0.250 us        ZERO falls: detector live
*   0.500-0.550 us  reading rf (TEST follows through 3 kohm into the probe's 10 pF, 30 ns)
* Printed: step_mv = rf - zero at TEST, and zero_v.
.include benches/instruments.cir
* host supply behind 0.5 ohm with 100 nF of board decoupling
Vsa vdda 0 {vdd}
Rsa vdda VDD 0.5
Cda VDD 0 100n
* the RFOUT node: 70 mV peak behind 44 ohm; the die top's route estimate on it
Vrf emf 0 SIN(0 70m 2.45G 20n)
Rrf emf RFOUT 44
Cwrfout RFOUT 0 17f
* controller outputs: EN high, ZERO high until 250 ns
Ven en0 0 {vdd}
Ren en0 EN 1k
Vdz dz0 0 PWL(0 {vdd} 250n {vdd} 250.5n 0)
Rdz dz0 ZERO 1k
* bias stand-ins: VBD from the reference unit's diode at 2.5 uA; VREFD from ~10.6 uA into the rppd
Ibd VDD VBD 2.5u
XMbd VBD VBD 0 0 sg13_lv_nmos w=1u l=2u
Iref VDD VREFD 10.6u
XRref VREFD 0 0 rppd w=0.5u l=124.5u
XCref VREFD 0 cap_cmim w=38.5u l=38.5u
Xdut RFOUT VDET EN ZERO VBD VREFD VDD 0 detector
* VDET to the mux (die top's estimate), the mux's closed pass gate, its input protection (the clamp on
* the inner node tin, the series XRs), the TEST route and the probe
Cwvdet VDET 0 13f
XMdn VDET VDD tin 0 sg13_lv_nmos w=2u l=0.13u
XMdp VDET 0 tin VDD sg13_lv_pmos w=4u l=0.13u
XMs1 tin tin ts 0 sg13_hv_nmos w=100u l=0.45u ng=20
XMs2 ts ts 0 0 sg13_hv_nmos w=100u l=0.45u ng=20
XMcn tin 0 0 0 sg13_hv_nmos w=40u l=0.45u ng=8
XRs TEST tin 0 rppd w=4u l=30u
Cwt TEST 0 10f
Xprobe TEST probe
.control
tran 1n 550n 0 20p
meas tran zero_v avg v(test) from=200n to=250n
meas tran rf_v avg v(test) from=500n to=550n
let step_mv = 1e3*(rf_v - zero_v)
echo "step_mv = $&step_mv"
.endc
.end
