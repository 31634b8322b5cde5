* powerup: the whole circuit powering up with RSTN high, PD low and no frame, three times, then VDDD
* dipping alone to 0.4 V for 10 us
* The rig of the modes bench (benches/modes_rig.cir) driven by benches/powerup_stimulus.inc (typed out
* by benches/modes_gen.py): the supply rails ramp in 1 us from flops that woke in DET_RF, then
* DET_ZERO, then BIAS (the bench wrapper of the controller loads them), with 25 us off between; then,
* with VDD steady, VDDD falls in 1 us to 0.4 V, below the 0.55 V at which the wrapper lets the flops
* lose their state, stays there 10 us and rises in 1 us, and the flops wake in DET_RF again. Only the
* power-on reset (its RC delay on the first three, its brown-out detector on the dip) can return the
* controller to NORMAL; the post holds TEST isolated in a window after each (after_vddd_dip for the
* dip). The modes bench has the first three power-ups among its states; this one is short enough for
* a planted fault at every corner.
.include benches/powerup_stimulus.inc
.include benches/modes_rig.cir
.end
