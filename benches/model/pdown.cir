* model pdown: the die's supply current under power-down, with the test controller's leakage
* For the real-number model's power-down current (benches/model.py, meas/rnm.py). The die top on
* host supplies of 0.1 ohm and 100 nF each, the host reference fed from VDD on its own source, the
* tester's probe on TEST, both RF pads on 50 ohm to ground, no tone; PD driven high by the host
* through 1 kohm at VDDD level, RSTN high the same way. The test controller as the die has it in
* power-down: its gate netlist from `make gates` (build/gates/test_ctrl.spice) in the kit's standard
* cells (their SPICE from the kit), on its own rail behind its supply switch (ctrlpwr, off under
* PD), its reset input on RSTC (ctrlpwr: RSTI from the power-on reset, held until the rail is up)
* and its PD input on PD, its outputs driving SELM, SELD, DETEN and DETZ, the flow's decap fillers
* on its rail (ctrl_fillers); the host holds the serial port idle through 1 kohm drivers (CSN high,
* SCLK and SDI low). Both netlists are included, not copied, so the deck follows the die's own.
* pdown.txt holds i_die, the current that VDD, VDDD, the reference and the host's pin drivers
* deliver together (as the pdown bench counts it), and i_ctrl, the controller's own with its switch
* (a 0 V ammeter on VDDD), over a 3 us transient from the operating point; the measurement reads the
* last 1 us and checks it against the 1 us before. The ammeter feeds the switch and the controller
* behind it, as the pdown bench's share_ctrl_na counts them. ngspice notes a fallback of the
* operating point to a transient one ("Transient op") in the log; the runner rejects such a run.
.include $ROOT/benches/instruments.cir
.include $ROOT/ip/nipmatchlna.cir
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/gates/test_ctrl.spice
.include $ROOT/build/gates/ctrl_rail_load.spice
Vsup sup 0 {vdd}
Rsup sup vdd 0.1
Cdec vdd 0 100n
Vsupd supd 0 {vddd}
Rsupd supd vddd 0.1
Cdecd vddd 0 100n
Vref refs 0 {vdd}
Xref refs iref hostref
Xprobe test probe
Vpd pdh 0 {vddd}
Rpd pdh pd 1k
Vrst rsth 0 {vddd}
Rrst rsth rstn 1k
Vcsn csnh 0 {vddd}
Rcsn csnh csn 1k
Vsclk sclkh 0 0
Rsclk sclkh sclk 1k
Vsdi sdih 0 0
Rsdi sdih sdi 1k
Vactrl vddd a_ctrl 0
Xpwr pd rsti vddc rstc a_ctrl 0 ctrlpwr
Xctrl sclk sdi csn rstc pd selm seld deten detz vddc 0 test_ctrl
Xfill vddc 0 ctrl_fillers
Rp1 rfin 0 50
Rp2 rfout 0 50
Xdut rfin rfout test vdd 0 vddd iref pd rstn rsti selm seld deten detz nipmatchlna
.save i(vsup) i(vsupd) i(vref) i(vpd) i(vrst) i(vcsn) i(vsclk) i(vsdi) i(vactrl)
.control
set wr_singlescale
set wr_vecnames
tran 2n 3u 0 10n
* a source's branch current flows into its + node: the current it delivers is -I; the ammeter runs
* from VDDD (+) to the controller's supply pin, so its branch current is the controller's
let i_die = -(i(vsup) + i(vsupd) + i(vref) + i(vpd) + i(vrst) + i(vcsn) + i(vsclk) + i(vsdi))
let i_ctrl = i(vactrl)
wrdata pdown.txt i_die i_ctrl
.endc
.end
