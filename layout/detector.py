# detector: layout of ip/detector.cir (IHP SG13G2), placed and wired by this script from the kit's PCells.
# Run: $PYTHON_EXE layout/detector.py build/gds/detector.gds
#
# Floorplan: Cf and Cz side by side at the left, and Cdet above the rows at Cz's right shoulder, its top
# plate joined to Cz's on TopMetal1. Under Cz's right corner, below channel A, lie the devices on the
# gate net g and the shunt's node z (zero shunt, antenna diode, the two rhigh), S/D up to channel A and
# gates down to channel B, so that g and z stay within a few um of Cz: every fF on them lowers the step.
# Right of Cz, bottom to top: channel A (the MIM straps too); channel G (NMOS gates); the NMOS row
# (S/D up, the follower first); channel N (NMOS S/D); channel P (PMOS S/D); the PMOS row in one n-well
# (S/D down, gates up); channel Q (PMOS gates). Every device terminal drops a straight Metal1 stub onto
# its net's Metal2 track; nets in more than one channel are joined by one straight Metal3 line each,
# in the margin between Cz and the rows (JOIN below).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channels import (CH, L, PITCH, begin, channel, db, drop, join_and_track, ly, mim_landing,  # noqa: E402,F401
                      mos, place, rect, sq, track_x)

# ---- sizes (the schematic's, one place each) ----
MF = ("10u", "0.13u", 2)     # follower: 2 fingers of 5 um
MZ = ("10u", "0.13u", 4)     # zero shunt: 4 fingers of 2.5 um
MA = ("1u", "1u")            # antenna protection of g: a gate-off NMOS's drain
SINK = ("1u", "2u")          # sink unit Mk1..Mk4, one device each (each its own mismatch)
SINKS = "DKKKKD"             # the four units side by side, a dummy at each end
RG = ("0.5u", "10u")         # rhigh, ~30 kohm, VREFD to g
RZ = ("0.5u", "3.5u")        # rhigh, ~10 kohm, z to VSS
CDET, CZ, CF = "8.2u", "25.8u", "26u"   # MIM squares: 100 fF, 1 pF, 1 pF
TW = 0.3                     # Metal2 track width

top = begin("detector", M5T=(67, 25))


def um(s):
    return float(s[:-1])


def stack(x, y, net, ch="A"):
    """Via2 to Via4 from a Metal2 track up to Metal5 at (x, y)."""
    for v, m in [("V2", "M3"), ("V3", "M4"), ("V4", "M5")]:
        sq(v, x, y, 0.095)
        sq(m, x, y, 0.2)
    track_x.setdefault((ch, net), []).append(x)


# ---- the MIMs ----
yA = 1.5
yc = yA + 4.5                                          # MIM row's bottom edge, above channel A
xf = 1.0
place("cmim", {"w": CF, "l": CF}, xf, yc)              # Cf: top OUT, bottom VSS
xz = xf + um(CF) + 2.0
place("cmim", {"w": CZ, "l": CZ}, xz, yc)              # Cz: top g, bottom z
E = xz + um(CZ)                                        # Cz's right edge
X0 = E + 7.0                                           # the rows' left edge, JOIN lines before it

# ---- channels, bottom to top ----
yG = channel("A", yA, ["VSS", "OUT", "VREFD", "z", "g"]) + 0.4
yN0 = channel("G", yG, ["g", "VSS", "EN", "enb", "vbg"]) + 0.8             # NMOS row's bottom
yN1 = yN0 + um(MF[0]) / MF[2] + 0.8
yP = channel("N", yN1, ["VSS", "OUT", "VDD", "enb", "vbg", "VBD"])
yP = channel("P", yP + 0.6, ["VDD", "enb", "vbg", "VBD"])
yP0 = yP + 1.2                                         # PMOS row's bottom
yPr = yP0 + 1.0                                        # flipped PMOS hang below this
yQ = yPr + 1.0
channel("Q", yQ, ["EN", "enb"])
yT = yA - 0.9                                          # top of the devices below channel A
yZ = yT - um(MZ[0]) / MZ[2]                            # Mz's bottom, the lowest of them
channel("B", yZ - 1.7, ["VSS", "ZERO"])


# ---- resistors along x under channel A (rotated: body from x to x + l) ----
def rhigh(w, l, x, y, a, b):
    """rhigh lying along x, its ends dropped to nets a (left) and b (right) in channel A."""
    wf, lf = um(w), um(l)
    place("rhigh", {"w": w, "l": l, "b": "0", "ps": "0.18u"}, x, y + wf, rot=270)
    drop("A", a, x - 0.28, y + wf / 2)
    drop("A", b, x + lf + 0.28, y + wf / 2)


# ---- the gate net's devices under Cz's corner, S/D up to A, gates down to B ----
place("ptap1", {"w": "1u", "l": "2.5u"}, E - 12.6, yZ)  # substrate tie (LU.b)
drop("A", "VSS", E - 12.1, yZ + 2.3)
rhigh(*RZ, E - 10.15, yA - 1.6, "VSS", "z")            # Rz: holds Cz's switch side at VSS
# Mz: the zero shunt, its two drain strips on z beside Cz's bottom strap
mos("nmos", MZ[0], MZ[1], MZ[2], E - 5.24, yZ, ["VSS", "z", "VSS", "z", "VSS"], "ZERO", "A", "B")
# antenna protection of g: the gate net carries the top plates of Cdet and Cz on TopMetal1, far over
# Ant.b's 200 times Mf's gate area. Ma's drain on g is the diode (n+ in the substrate, contacted, over
# the deck's 0.16 um^2); gate and source on VSS
mos("nmos", MA[0], MA[1], 1, E - 2.3, yT - um(MA[0]), ["VSS", "g"], "VSS", "A", "B")
rhigh(*RG, E + 0.8, yA - 1.6, "g", "VREFD")            # Rg: the gate's DC path from VREFD

# ---- NMOS row (S/D up to N, gates down to G) ----
x = X0
# Mf first, by the JOIN of g: the follower, drain VDD in the middle, source OUT outside
x = mos("nmos", MF[0], MF[1], MF[2], x, yN0, ["OUT", "VDD", "OUT"], "g", "N", "G") + 0.6
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)        # tie between the follower and the sink
drop("N", "VSS", x + 0.5, yN0 + 3.8)
x += 1.8
# the sink: four units drawn the same way round (source left), evenly pitched, a dummy at each end
for u in SINKS:
    x = mos("nmos", *SINK, 1, x, yN0, ["VSS", "OUT" if u == "K" else "VSS"],
            "vbg" if u == "K" else "VSS", "N", "G") + 0.5
x += 0.3
for sd, g, w in [(["VSS", "enb"], "EN", "0.3u"),     # Min: enb inverter
                 (["VSS", "vbg"], "enb", "0.5u"),    # Moff: clamps the sink gates when off
                 (["VBD", "vbg"], "EN", "1u")]:      # Mtn: VBD pass gate, NMOS half
    x = mos("nmos", w, "0.13u", 1, x, yN0, sd, g, "N", "G") + 0.5
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)        # tie at the row's right end
drop("N", "VSS", x + 0.5, yN0 + 3.8)

# ---- PMOS row, flipped (S/D down to P, gates up to Q), in one n-well ----
x = X0
xw0 = x - 0.6
place("ntap1", {"w": "1u", "l": "1u"}, x, yP0)        # n-well tie, left end
drop("P", "VDD", x + 0.5, yP0 + 0.1)
x += 1.8
xp0 = x
x = mos("pmos", "0.6u", "0.13u", 1, x, yPr, ["VDD", "enb"], "EN", "P", "Q", flip=True) + 0.5  # Mip
x = mos("pmos", "1u", "0.13u", 1, x, yPr, ["VBD", "vbg"], "enb", "P", "Q", flip=True) + 0.5  # Mtp
rect("PSD", xp0 - 0.18, yPr - 1.3, x - 0.5 + 0.18, yPr + 0.3)   # one p+ implant over the row
x += 0.6
place("ntap1", {"w": "1u", "l": "1u"}, x, yP0)        # n-well tie, right end
drop("P", "VDD", x + 0.5, yP0 + 0.1)
rect("NW", xw0, yP0 - 0.4, x + 1.6, yPr + 0.4)        # one well for the row


# ---- MIM straps down to channel A: bottom plates on Metal5, top plates on TopMetal1 ----
def bottom_strap(xs, net):
    rect("M5", xs - 0.6, CH["A"][net] - 0.3, xs + 0.6, yc)
    stack(xs, CH["A"][net], net)


def top_strap(xs, net):
    y = CH["A"][net]
    rect("TM1", xs - 1.05, y - 1.0, xs + 1.05, yc + 1.0)
    mim_landing(xs, y - 1.0)                           # 2 x 2 TopVia1 below the track
    rect("M5", xs - 0.4, y - 1.0, xs + 0.4, y + 0.2)
    stack(xs, y, net)


bottom_strap(xf + 2.0, "VSS")                          # Cf bottom
top_strap(xf + 10.0, "OUT")                            # Cf top
top_strap(E - 1.6, "g")                                # Cz top, at its corner
bottom_strap(E - 4.07, "z")                            # Cz bottom, over Mz
# Cdet above the rows at Cz's right shoulder; its top plate joined to Cz's by a TopMetal1 bridge
xd, yd = E + 2.0, max(yc + um(CZ) - um(CDET), CH["Q"]["enb"] + 1.5)
place("cmim", {"w": CDET, "l": CDET}, xd, yd)          # Cdet: top g, bottom IN
rect("TM1", E - 4.0, yd + 2.0, xd + 4.0, yd + 6.0)
# IN: a Metal5 tab off Cdet's bottom plate, where the RFOUT node's route lands
rect("M5", xd + um(CDET), yd + 3.0, xd + um(CDET) + 3.0, yd + 5.2)

# ---- Metal3 joins left of the rows, one line a net, and the Metal2 tracks ----
JOIN = ["g", "VSS", "OUT", "VDD", "EN", "enb", "vbg", "VBD"]
join_and_track(JOIN, X0 - 0.8, TW)

# ---- labels: the ports, and the gate net g, on their Metal2 tracks; IN on its Metal5 tab ----
for net, c in [("OUT", "N"), ("EN", "G"), ("ZERO", "B"), ("VBD", "N"), ("VREFD", "A"), ("VDD", "P"),
               ("VSS", "N"), ("g", "G")]:
    x = max(track_x[(c, net)]) + 0.1
    top.shapes(L["M2T"]).insert(db.DText(net, db.DTrans(x, CH[c][net])))
top.shapes(L["M5T"]).insert(db.DText("IN", db.DTrans(xd + um(CDET) + 1.5, yd + 4.1)))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
