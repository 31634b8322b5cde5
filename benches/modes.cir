* modes: the whole circuit with the test controller through its modes, read at the TEST pad
* The rig (benches/modes_rig.cir) driven by benches/modes_stimulus.inc (typed out by
* benches/modes_gen.py): a power-up with RSTN high, PD low and no frame from flops that woke in
* DET_RF; the key stepping through BIAS, DET_ZERO and DET_RF with a -25 dBm tone on around both
* detector readings; a wrong key, a wrong command, a partial frame, a reset and the first frame after
* it, PD during BIAS, its release (PD turns the controller's rail off, so its flops wake again, in
* DET_ZERO, and only the reset held until the rail is up sets NORMAL) and the first frame after it;
* one more power-up, from flops that woke in BIAS; last, PD for 5 us and the first frame 1 us after
* its release (the datasheet's least), from flops that woke in DET_RF, read in BIAS. The post
* (meas.post modes) holds each window of benches/modes_windows.txt to its state and counts the wrong
* readings.
.include benches/modes_stimulus.inc
.include benches/modes_rig.cir
.end
