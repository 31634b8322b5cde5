* por: power-on reset of the test controller on VDDD, combined with RSTN and PD, and PD's pull-up.
* RSTI (to the controller's reset input, active low) = por_ok AND RSTN AND NOT PD, so the controller
* is held in NORMAL while VDDD ramps, whatever state its flops woke in, while RSTN is low, and while PD
* is high (architecture, section Modes, R5 and R7).
* The delay: VDDD charges a 2 pF cap_cmim through 2.5 Mohm of rhigh (RC = 5 us). During a ramp the RC
* node lags VDDD by RC x slope, so it stays under the first inverter's threshold (about VDDD/2) until
* about 2 RC = 10 us: past the end of a 10 us ramp, long after the flops can hold state (about 0.6 V).
* After the ramp it releases about 3.5 us later. At power-off a PMOS diode drains the RC node into
* VDDD, to within a diode drop; a full reset of the node then takes about 5 RC.
.subckt por RSTN PD RSTI VDDD VSS
* delay resistor: rhigh 0.5 x 920 um, 1840 squares of 1.36 kohm = 2.5 Mohm
XRd VDDD rc VSS rhigh w=0.5u l=920u
* delay capacitor: cap_cmim 36.5 x 36.5 um, 2 pF
XCd rc VSS cap_cmim w=36.5u l=36.5u
* estimated wire load of the RC node
Crc rc VSS 5f
* drain of the RC node at power-off: a PMOS with gate, drain and well on VDDD, off while VDDD is
* above rc; once VDDD falls below rc its channel (and the p+ to well junction) drain rc into VDDD
XMdis VDDD VDDD rc VDDD sg13_lv_pmos w=1u l=0.13u
* three inverters square the slow RC edge: n1 = NOT rc, n2 = rc, porn = NOT rc (high = reset)
XMp1 n1 rc VDDD VDDD sg13_lv_pmos w=0.5u l=0.5u
XMn1 n1 rc VSS VSS sg13_lv_nmos w=0.3u l=0.5u
XMp2 n2 n1 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMn2 n2 n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMp3 porn n2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMn3 porn n2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* RSTN inverted: rstnn high while RSTN is low
XMp4 rstnn RSTN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XMn4 rstnn RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* RSTI = NOR(porn, rstnn, PD): three series PMOS (3 um each for a drive like one 1 um PMOS),
* three parallel NMOS
XMp5 s1 porn VDDD VDDD sg13_lv_pmos w=3u l=0.13u
XMp6 s2 rstnn s1 VDDD sg13_lv_pmos w=3u l=0.13u
XMp7 RSTI PD s2 VDDD sg13_lv_pmos w=3u l=0.13u
XMn5 RSTI porn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMn6 RSTI rstnn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMn7 RSTI PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PD's on-die pull-up: a long, narrow PMOS always on (a few uA when the host drives PD low), so a
* floating PD powers the IP down (R7)
XMpu PD VSS VDDD VDDD sg13_lv_pmos w=0.15u l=20u
* estimated wire load of the internal nodes and the RSTI line to the controller
Cn rstnn VSS 2f
Cr RSTI VSS 10f
.ends por
