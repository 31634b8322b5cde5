* detector: test-pad step between detector zero and a -25 dBm tone at 2.45 GHz, whole die
* The die with every block as transistors, the board network's exact Thevenin equivalent at 2.45 GHz
* between port 1's 50 ohm generator and RFIN (board/match.cir, board_thevenin: the lines' convolution
* is too slow for a run of this length), the 50 ohm port 2 at RFOUT, the host reference, the tester's probe on TEST. The controller's outputs
* (DETEN, DETZ, SELD) stand as the controller drives them in DET_ZERO, through 1 kohm; PD low and
* RSTN high the same way. The run starts from the operating point in DET_ZERO, so the probe has
* settled; then (architecture, section Modes; design review, R2):
*   0.005-0.020 us  reading zero_off, tone off
*   0.020 us        the tone starts, at a zero crossing
*   0.220-0.270 us  reading zero, tone on (the detector's gate net settles in ~60 ns)
*   0.270 us        DETZ falls with a 0.5 ns edge: detector live (DET_RF), tone on
*   0.600-0.650 us  reading rf (TEST settles with ~70 ns through the probe's 10 pF)
* The deck writes det.txt (time, v(test)) for the post (meas.post detector), which prints step_mv
* (rf - zero) and the zero's shift with the tone (R2: at most 10% of the step).
.include ip/nipmatchlna.cir
.include board/match.cir
.include benches/instruments.cir
* -25 dBm available: open-circuit amplitude 2*sqrt(2*50*10^(-5.5)) V behind 50 ohm
.param vtone = {2*sqrt(2*50*pow(10,-5.5))}
* host supplies behind 0.5 ohm of source impedance with 100 nF of board decoupling
Vsa vdda 0 {vdd}
Rsa vdda VDD 0.5
Cda VDD 0 100n
Vsd vddds 0 {vddd}
Rsd vddds VDDD 0.5
Cdd VDDD 0 100n
* host reference on IREF, fed from VDD
Xref VDD IREF hostref
* port 1: the tone from a 50 ohm generator, as it reaches RFIN through the board network
Vrf emf 0 SIN(0 {vtone*match_th_gain} 2.45G 20n)
Xboard emf RFIN board_thevenin
* port 2: 50 ohm at RFOUT
Rp2 RFOUT 0 50
* host pins and the controller's outputs in DET_ZERO, VDDD level through 1 kohm, 0.5 ns edges
Vpd  pd0  0 0
Rpd  pd0  PD 1k
Vrst rst0 0 {vddd}
Rrst rst0 RSTN 1k
Vsm  sm0  0 0
Rsm  sm0  SELM 1k
Vsd2 sd0  0 {vddd}
Rsd2 sd0  SELD 1k
Ven  en0  0 {vddd}
Ren  en0  DETEN 1k
Vdz  dz0  0 PWL(0 {vddd} 270n {vddd} 270.5n 0)
Rdz  dz0  DETZ 1k
Xdut RFIN RFOUT TEST VDD 0 VDDD IREF PD RSTN RSTI SELM SELD DETEN DETZ nipmatchlna
* the tester's probe on the test pad
Xprobe TEST probe
.control
set wr_singlescale
set wr_vecnames
save v(test)
* at most 10 ps: Gear's damping at 20 ps takes 2.4% off the tone at RFOUT and 5% off the step
tran 1n 650n 0 10p
wrdata det.txt v(test)
.endc
.end
