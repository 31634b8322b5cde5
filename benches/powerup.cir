* powerup: the whole circuit powering up with RSTN high, PD low and no frame, three times
* The rig of the modes bench (benches/modes_rig.cir) driven by benches/powerup_stimulus.inc (typed out
* by benches/modes_gen.py): the supply rails ramp in 1 us from flops that woke in DET_RF, then
* DET_ZERO, then BIAS (the bench wrapper of the controller loads them), with 25 us off between. Only
* the power-on reset can return the controller to NORMAL; the post holds TEST isolated after each.
* The modes bench has the same power-ups among its states; this one is short enough for a planted
* fault at every corner.
.include benches/powerup_stimulus.inc
.include benches/modes_rig.cir
.end
