"""rfpad: a TopMetal2 bond pad and its dual-diode ESD stage (IHP SG13G2).

Run: $PYTHON_EXE layout/rfpad.py build/gds/rfpad.gds
The diodes are the drains of gate-off thick-oxide MOS (ip/rfpad.cir): XMn drains to PAD with gate,
source and bulk on VSS; XMp drains to PAD with gate, source and well on VDD. Both sit side by side
under the pad, drains facing it, so the pulse takes one wide, short TopMetal2 strap into two
via stacks a device. Units are um; the origin is the NMOS's lower left Activ corner.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from pads import begin, box, db, label, ly, place  # noqa: E402,F401

# ---- sizes (ip/rfpad.cir): a re-size is one line here ----
W_DIODE = 80.0      # um of drain a diode: 16 fingers of 5 um
NG = 16             # fingers
L_DIODE = 0.6       # um, thick-oxide gate length of the schematic
PAD = 60.0          # um, square TopMetal2 pad, no lower metals (least capacitance to the substrate)
PITCH = 0.98        # um, source/drain strip pitch the PCell draws at l = 0.6 um
GAP_X = 24.0        # um, NMOS to PMOS origin: a PWell strip of several um between the n-well and N+
STACKS = (3.5, 12.5)  # um from a device's origin: two Metal2-to-TopMetal2 via stacks on its drain bar
STRAP_Y = 5.3       # um, bottom of the TopMetal2 strap (over the drain bar's via stacks)
PAD_Y = 20.0        # um, bottom edge of the pad: the strap is 14.7 um long

top = begin("rfpad")


def vias(layer, x1, y1, x2, y2, size, space):
    """A column of vias centred in the box (x1..x2 holds one via across)."""
    n = int((y2 - y1 - size) // (size + space)) + 1
    y0 = (y1 + y2) / 2 - (n * size + (n - 1) * space) / 2
    xc = (x1 + x2) / 2
    for i in range(n):
        y = y0 + i * (size + space)
        box(layer, xc - size / 2, y, xc + size / 2, y + size)


def diode(dev, x0):
    """One gate-off thick-oxide MOS: drains up to a Metal2 bar and the pad, sources and gates down
    to the rail bar on Metal1. Returns the rail bar's box."""
    w_f = W_DIODE / NG
    place(dev, {"w": f"{W_DIODE:g}u", "l": f"{L_DIODE:g}u", "ng": str(NG)}, x0, 0)
    strips = [x0 + 0.15 + PITCH * k for k in range(NG + 1)]   # centres of the S/D Metal1 strips
    drains, sources = strips[1::2], strips[0::2]
    for xc in drains:
        # drain strip widened to hold Via1 (0.19 um, 0.05 um of end cover), then up on Metal2
        box("Metal1", xc - 0.145, 0, xc + 0.145, w_f)
        vias("Via1", xc - 0.095, 0.05, xc + 0.095, w_f - 0.05, 0.19, 0.22)
        box("Metal2", xc - 0.145, 0, xc + 0.145, 6.2)
    # drain bar on Metal2 above the gate ends, under the via stacks
    box("Metal2", drains[0] - 0.145, 6.0, drains[-1] + 0.145, 8.6)
    for xs in STACKS:
        place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal2", "vn_columns": 6,
                            "vn_rows": 6, "vt1_columns": 3, "vt1_rows": 3, "vt2_columns": 2,
                            "vt2_rows": 2}, x0 + xs, 7.3)
    # gates tied off: every finger down to a poly bar below the Activ, contacted to the rail bar
    for g in range(NG):
        xg = x0 + 0.34 + PITCH * g
        box("GatPoly", xg, -1.3, xg + L_DIODE, -0.18)
        box("Cont", xg + L_DIODE / 2 - 0.08, -1.13, xg + L_DIODE / 2 + 0.08, -0.97)
    box("GatPoly", x0 + 0.34, -1.3, x0 + 0.34 + PITCH * (NG - 1) + L_DIODE, -0.8)
    for xc in sources:
        box("Metal1", xc - 0.08, -1.0, xc + 0.08, 0)
    rail = (x0 - 0.3, -3.2, x0 + 16.3, -0.85)
    box("Metal1", *rail)
    return rail


# NMOS diode (PAD to VSS) and its substrate tie: a ptap strip under the VSS bar, 3 um from the
# farthest N+ of the drain (LU.b asks 20 um)
vss = diode("nmosHV", 0.0)
place("ptap1", {"w": "16u", "l": "0.78u"}, 0.0, -2.6)
# PMOS diode (PAD to VDD) and its n-well tie: a 1 um ntap (NBL.a) under the VDD bar, one n-well
vdd = diode("pmosHV", GAP_X)
place("ntap1", {"w": "16u", "l": "1u"}, GAP_X, -2.85)
box("NWell", GAP_X - 0.62, -3.2, GAP_X + 16.6, 5.62)

# the pad, TopMetal2 only, centred over the pair; a strap of the pad's own width down to the stacks
cx = (GAP_X + 16.0) / 2
place("bondpad", {"shape": "square", "diameter": f"{PAD:g}u", "stack": "nil"}, cx, PAD_Y + PAD / 2)
box("TopMetal2", -0.5, STRAP_Y, GAP_X + 16.5, PAD_Y + 1.0)

# ports, as text on their metal in the top cell
label("TopMetal2", "PAD", cx, PAD_Y + PAD / 2)
label("Metal1", "VSS", (vss[0] + vss[2]) / 2, (vss[1] + vss[3]) / 2)
label("Metal1", "VDD", (vdd[0] + vdd[2]) / 2, (vdd[1] + vdd[3]) / 2)

out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rfpad.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
ly.write(out)
