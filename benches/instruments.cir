* Bench instruments: parts of the test set-up, never of the die.
*
* Host reference current: fed from VDD, 20 uA while the IREF pin sits at least ~0.2 V below VDD;
* its compliance runs out as the pin is pulled to VDD (power-down opens the path), leaving 1 Gohm
* of leakage.
.subckt hostref VDD IREF
Bref VDD IREF I = {20u}*tanh(max(V(VDD,IREF),0)/0.05)
Rleak VDD IREF 1G
.ends hostref
*
* The tester's probe on a DC pin: 1 Mohm in parallel with 10 pF.
.subckt probe PIN
Rp PIN 0 1Meg
Cp PIN 0 10p
.ends probe
*
* The die on its host board in normal mode, for the benches that need no controller activity: host
* supplies with 0.1 ohm of source impedance and 100 nF of board decoupling each, the host reference,
* the probe on TEST, PD low and RSTN high from the host through 1 kohm, and the controller's outputs
* held low (NORMAL) by its drivers, ~1 kohm.
.subckt die_normal RFIN RFOUT
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Vsupd supd 0 {vddd}
Rsupd supd vddd 0.1
Cdecd vddd 0 100n
Xref vdd iref hostref
Xprobe test probe
Vpd pdh 0 0
Rpd pdh pd 1k
Vrst rsth 0 {vddd}
Rrst rsth rstn 1k
Rselm selm 0 1k
Rseld seld 0 1k
Rdeten deten 0 1k
Rdetz detz 0 1k
Xdut RFIN RFOUT test vdd 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
.ends die_normal
