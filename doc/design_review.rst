Second review of the plan
=========================

Cases found by reading the plan and the specification, after the first review (the design review's
R1 to R13). Each is entered here as it held for the plan, in short, with what the project did.

C1. No reset at power-up with RSTN high and PD low
--------------------------------------------------

The plan's controller could be set to NORMAL only by RSTN low, PD high or a frame. A host that ties
PD low and holds RSTN high while VDD and VDDD ramp sends none of them, so the controller's flops keep
whatever state they woke in. Three of the four codes are test states: the detector draws current and
TEST is connected in normal use. The plan's modes bench would not have shown it: RTL in d_cosim starts
from an unknown that the first input edge resets, and synthesis drops any initial value.

What the project did:

- A power-on reset on VDDD, as transistors (``ip/por.cir``): an RC of 2.5 Mohm and 2 pF holds its
  output low through a 1 us or 10 us ramp, and it is combined with RSTN and PD into RSTI, the
  controller's reset input.
- No initial values in the RTL; a test fails on any (``tests/test_rtl.py``).
- The controller's wrapper in the decks loads its flops with a test state at the moment VDDD can hold
  state, and reads every input against half of VDDD, so only a real reset returns it to NORMAL.
- The case is a row of the project's own configuration, ``powerup_reset`` (bench ``powerup``: three
  power-ups from flops that woke in DET_RF, DET_ZERO and BIAS), and the modes bench has the same
  power-ups among its states. The planted fault ``por_bypassed`` (the power-on reset left out of the
  gate that makes RSTI) must fail it.

Status: fixed. The first cut meets the row at tt (``signoff sim signoff/nipmatchlna.toml powerup
--corner tt``, schematic: 0 errors); the fault fails it (3 errors at tt).

Known limit: after a power-off shorter than about 25 us the RC node keeps a diode drop of charge, and
the reset then releases earlier in the next ramp (at about 0.6 V of VDDD at fast_hot with a 10 us ramp
after 20 us off). The benches leave 25 us between power-ups.
