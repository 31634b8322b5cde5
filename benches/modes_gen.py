#!/usr/bin/env python3
"""Types out the stimulus of the modes and powerup benches: benches/{modes,powerup}_stimulus.inc and
benches/{modes,powerup}_windows.txt.

The modes sequence: a power-up with RSTN high, PD low and no frame, from flops that woke in a test
state (the bench wrapper of the controller loads one at each rise of the controller's rail, in the
order DET_RF, DET_ZERO, BIAS, DET_RF); the key stepping through BIAS, DET_ZERO and DET_RF with the
tone on in both detector states; a wrong key; a wrong command; a partial frame; a reset and the first
frame after it; PD during a test state, its release and the first frame after it; a second power-up;
last, PD again and the first frame sent exactly PD_RELEASE_MIN after PD falls, the least wait that
the datasheet gives. PD turns the controller's rail off (its supply switch, ip/ctrlpwr.cir), so a
release is a power-up of the controller alone: its flops wake in a test state, and only the reset
that the switch holds until the rail is up returns them to NORMAL. In the modes bench the wake states
are thus DET_RF (power-up), DET_ZERO (PD release), BIAS (the second power-up) and DET_RF (the last PD
release); the powerup bench has the three power-ups from each state in turn. Each window is read after
the tester's probe (1 Mohm || 10 pF) has settled from the state before.
The tone is on around the two detector readings only (the readings are taken with it on in both
detector states), since the run under a 2.45 GHz tone, with the controller co-simulated, costs about 3 s of run time
for each ns of simulated time.

Frames: CSN low, 16 bits MSB first at 10 MHz, SDI set 50 ns before SCLK's rising edge; every edge of
the host's drivers takes 1 ns. The host's supply rails (VDD and VDDD) ramp in 1 us. The powerup bench
ends with VDDD alone dipping to 0.4 V for 10 us (edges of 1 us) while VDD stays up: below the level at
which the controller's flops hold state, so they wake again, and only the power-on reset's brown-out
detector can set NORMAL.

Run `make stimulus` after changing the sequence; both outputs are committed, and the sign-off
compares them with fresh ones (`--out-dir build/generated`).
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
KEY = 0xA5C              # the controller's fixed key (rtl/test_ctrl.sv)
STEP = (KEY << 4) | 1
EDGE = 1.0               # ns
RAMP = 1000.0            # supply ramp, ns
OFF = 25000.0            # supply off between power-ups, ns: the power-on reset's RC node drains
SETTLE_DRIVEN = 1500.0   # probe settling into a driven state, ns
TONE_SETTLE = 250.0      # the detector's reading settling after the tone starts (~3.5 time constants), ns
DECAY = 8000.0           # window for an undriven pad: its probe decays with 10 us
DIP_V = 0.4              # VDDD's dip: its floor, V (the flops hold state above 0.55 V in the benches)
DIP_HOLD = 10000.0       # and its length at the floor, ns
PD_HOLD = 5000.0         # PD high before its release, ns: the controller's rail empties in ns
PD_RELEASE_MIN = 1000.0  # PD falling to the first CSN falling, ns: the datasheet's least


class Volts(float):
    """A level in volts, where a Wave's levels are otherwise in units of the supply."""


class Wave:
    """A piecewise-linear level in units of the supply (0 or 1), with 1 ns edges."""

    def __init__(self, start):
        self.points = [(0.0, start)]

    def set(self, t, level, edge=EDGE):
        last_t, last = self.points[-1]
        if level == last:
            return
        if t <= last_t:
            raise ValueError(f"edge at {t} ns overlaps the one ending at {last_t} ns")
        self.points += [(t, last), (t + edge, level)]

    def pwl(self, scale):
        def level(v):
            if isinstance(v, Volts):
                return f"{v:g}"
            return f"{{{scale}*{v:g}}}" if v else "0"
        return " ".join(f"{t:g}n {level(v)}" for t, v in self.points)


class Sequence:
    def __init__(self):
        self.t = 0.0
        self.supply = Wave(0)
        self.supplyd = Wave(0)
        self.rstn = Wave(1)
        self.pd = Wave(0)
        self.csn = Wave(1)
        self.sclk = Wave(0)
        self.sdi = Wave(0)
        self.tone = Wave(0)
        self.windows = []

    def power_up(self):
        self.t += 10
        self.supply.set(self.t, 1, RAMP)
        self.supplyd.set(self.t, 1, RAMP)
        self.t += RAMP

    def power_down(self):
        self.supply.set(self.t, 0, RAMP)
        self.supplyd.set(self.t, 0, RAMP)
        self.t += RAMP + OFF

    def vddd_dip(self, floor, hold):
        """VDDD alone falls in one ramp to floor (V), stays there for hold (ns) and ramps back."""
        self.t += 10
        self.supplyd.set(self.t, Volts(floor), RAMP)
        self.t += RAMP + hold
        self.supplyd.set(self.t, 1, RAMP)
        self.t += RAMP

    def frame(self, word, bits=16):
        t0 = self.t
        self.csn.set(t0, 0)
        for i in range(bits):
            bit = (word >> (15 - i)) & 1 if i < 16 else word & 1
            self.sdi.set(t0 + 20 + 100 * i, bit)
            self.sclk.set(t0 + 70 + 100 * i, 1)
            self.sclk.set(t0 + 120 + 100 * i, 0)
        self.csn.set(t0 + 100 * bits + 70, 1)
        self.sdi.set(t0 + 100 * bits + 80, 0)
        self.t = t0 + 100 * bits + 200

    def wait(self, ns):
        self.t += ns

    def window(self, name, expect, length):
        """expect: isolated (TEST undriven), vmon (TEST at VMON), zero or rf (TEST at VDET)."""
        self.windows.append((name, expect, self.t, self.t + length))
        self.t += length


def modes_sequence():
    s = Sequence()
    s.power_up()
    s.wait(6000)                      # the power-on reset releases about 3.5 us after the ramp
    s.window("powerup_from_det_rf", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("bias", "vmon", 500)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)             # the probe comes down from VMON (R2)
    s.tone.set(s.t, 1)                # the tone only around the detector's readings
    s.wait(TONE_SETTLE)
    s.window("det_zero_after_bias", "zero", 50)
    s.tone.set(s.t, 0)
    s.frame(STEP)
    s.wait(300)
    s.tone.set(s.t, 1)
    s.wait(TONE_SETTLE)
    s.window("det_rf", "rf", 50)
    s.tone.set(s.t, 0)
    s.frame(STEP)
    s.window("normal_after_det_rf", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("bias_before_wrong_key", "vmon", 300)
    s.frame(((KEY ^ 0x001) << 4) | 1)
    s.window("wrong_key", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("bias_before_wrong_command", "vmon", 300)
    s.frame((KEY << 4) | 2)
    s.window("wrong_command", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("bias_before_partial_frame", "vmon", 300)
    s.frame(STEP, bits=15)
    s.window("partial_frame", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("bias_before_reset", "vmon", 300)
    s.rstn.set(s.t, 0)
    s.wait(200)
    s.rstn.set(s.t, 1)
    s.window("after_reset", "isolated", DECAY)
    s.frame(STEP)                     # RSTN rose 8 us before CSN falls (>= 20 ns, R5)
    s.wait(SETTLE_DRIVEN)
    s.window("first_frame_after_reset", "vmon", 300)
    s.pd.set(s.t, 1)
    s.window("pd_during_bias", "isolated", DECAY)
    s.pd.set(s.t, 0)                  # the controller's rail comes back: its flops wake in DET_ZERO
    s.wait(2000)                      # the LNA and bias restart
    s.window("pd_release_from_det_zero", "isolated", DECAY)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("first_frame_after_pd", "vmon", 300)
    s.power_down()
    s.power_up()
    s.wait(6000)
    s.window("powerup_from_bias", "isolated", DECAY)
    s.pd.set(s.t, 1)
    s.wait(PD_HOLD)
    s.pd.set(s.t, 0)                  # the flops wake in DET_RF
    s.wait(PD_RELEASE_MIN)
    s.frame(STEP)
    s.wait(SETTLE_DRIVEN)
    s.window("frame_at_least_pd_release", "vmon", 300)
    return s


def powerup_sequence():
    """Three power-ups with RSTN high, PD low and no frame, from flops that woke in DET_RF, DET_ZERO
    and BIAS (the wrapper's order), then VDDD alone dipping to 0.4 V for 10 us, from which the flops
    wake in DET_RF again: only the power-on reset can set NORMAL. Last, PD high for 5 us and its
    release: the controller's rail comes back and its flops wake in DET_RF; only the reset that its
    supply switch holds until the rail is up can set NORMAL (RSTI from the power-on reset rises as PD
    falls)."""
    s = Sequence()
    for woke in ("det_rf", "det_zero", "bias"):
        if s.t:
            s.power_down()
        s.power_up()
        s.wait(6000)
        s.window(f"powerup_from_{woke}", "isolated", DECAY)
    s.vddd_dip(DIP_V, DIP_HOLD)
    s.wait(6000)
    s.window("after_vddd_dip", "isolated", DECAY)
    s.pd.set(s.t, 1)
    s.wait(PD_HOLD)
    s.pd.set(s.t, 0)
    s.wait(2000)                      # the LNA and bias restart
    s.window("pd_release_from_det_rf", "isolated", DECAY)
    return s


def write(s, stem, out):
    volts = any(isinstance(v, Volts) for _, v in s.supplyd.points)
    header = [f"* Generated by benches/modes_gen.py; do not edit. The {stem} bench's host signals, in units",
              "* of the host's supply: supply rails, RSTN, PD, CSN, SCLK, SDI, and the tone's enable."]
    header += ["* VDDD's dip floor alone is in volts."] if volts else []
    header += [f".param modes_stop = {s.t * 1e-9:.9g}"]
    lines = header + [
        f"Vsupply host_supply 0 pwl({s.supply.pwl('vdd')})",
        f"Vsupplyd host_supplyd 0 pwl({s.supplyd.pwl('vddd')})",
        f"Vrstn host_rstn 0 pwl({s.rstn.pwl('vddd')})",
        f"Vpd host_pd 0 pwl({s.pd.pwl('vddd')})",
        f"Vcsn host_csn 0 pwl({s.csn.pwl('vddd')})",
        f"Vsclk host_sclk 0 pwl({s.sclk.pwl('vddd')})",
        f"Vsdi host_sdi 0 pwl({s.sdi.pwl('vddd')})",
        f"Vtone tone_on 0 pwl({s.tone.pwl('1')})",
    ]
    (out / f"{stem}_stimulus.inc").write_text("\n".join(lines) + "\n")
    rows = [f"# Generated by benches/modes_gen.py; do not edit. The {stem} bench's windows: name expect from_s to_s"]
    rows += [f"{name} {expect} {t1 * 1e-9:.9g} {t2 * 1e-9:.9g}" for name, expect, t1, t2 in s.windows]
    (out / f"{stem}_windows.txt").write_text("\n".join(rows) + "\n")
    print(f"{stem}: {len(s.windows)} windows, run of {s.t / 1000:.1f} us")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="types out the modes bench's stimulus and windows")
    parser.add_argument("--out-dir", default=str(HERE), help="where to write them (default: benches/)")
    out = Path(parser.parse_args(argv).out_dir)
    out.mkdir(parents=True, exist_ok=True)
    write(modes_sequence(), "modes", out)
    write(powerup_sequence(), "powerup", out)


if __name__ == "__main__":
    main()
