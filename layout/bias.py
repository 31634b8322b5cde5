# bias: layout of ip/bias.cir (IHP SG13G2), placed and wired by this script from the kit's PCells.
# Run: $PYTHON_EXE layout/bias.py build/gds/bias.gds
#
# Floorplan, bottom to top: the two rppd resistors lying along x; channel A (their ends); channel G
# (NMOS gates); the NMOS row (S/D up); channel N (NMOS S/D); channel P (PMOS S/D); the PMOS row in one
# n-well (S/D down, gates up); channel Q (PMOS gates). The 2.2 pF MIM sits right of the rows.
# Every device terminal drops a straight Metal1 stub onto its net's Metal2 track; nets that reach more
# than one channel are joined by one straight Metal3 line each in the left margin (JOIN below).
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from channels import (CH, L, PITCH, begin, channel, db, drop, join_and_track, ly, mim_landing,  # noqa: E402,F401
                      mos, place, rect, sq, track_x)

# ---- sizes (the schematic's, one place each) ----
UNIT = ("4u", "2u")          # NMOS mirror unit, 4 um x 2 um = 5 uA
MIRROR = "DBABBABBCBBABBABD"  # A = Mn0 (4 units, diode), B = Mn1 (10), C = Mn2 (1), D = dummy: A and C
                              # centred on the row's middle, B spread around them, a dummy at each end
LOAD = ("2.5u", "0.2u")      # Mp0, Mp1, Mp4: one finger of the LNA load each
RREF = ("0.5u", "124.5u")    # ~65 kohm of rppd on VREFD
RMON = ("1u", "38u")         # ~10 kohm of rppd on VMON
CREF = "38.5u"               # 2.2 pF MIM on VREFD
TW = 0.3                     # Metal2 track width

top = begin("bias", M3T=(30, 25))

# channel heights, bottom to top
yA = 1.5
yG = channel("A", yA, ["VSS", "VMON", "VREFD"]) + 0.4
yN0 = channel("G", yG, ["VSS", "nref", "PD", "pdb", "VCAS", "VBD"]) + 0.8   # NMOS row's bottom
yN1 = yN0 + 4.0 + 0.8                                                      # above the 4 um units
yP = channel("N", yN1, ["VSS", "nref", "n1d", "n2d", "IREF", "pdb", "VCAS", "xr", "xr1", "xr2", "xr3", "VBD", "vbp2",
                        "VBP"])
yP = channel("P", yP + 0.6, ["VDD", "pdb", "IREF", "VBP", "vbp2", "VBD", "VREFD", "VCAS", "VMON"])
yP0 = yP + 1.2                                                             # PMOS row's bottom
yQ = yP0 + 2.5 + 1.0
channel("Q", yQ, ["PD", "pdb", "vbp2", "VBP", "VDD"])

# ---- NMOS row (S/D up to N, gates down to G) ----
x = 1.0
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)           # substrate tie at the row's left end (LU.b)
drop("N", "VSS", x + 0.5, yN0 + 3.8)
x += 1.8
for sd, g, w in [(["VSS", "pdb"], "PD", "0.5u"),       # Minvn: PD inverter
                 (["VSS", "nref"], "PD", "1u"),        # Mng: pulls the mirror gate down under PD
                 (["IREF", "nref"], "pdb", "4u"),      # Msw: IREF series switch
                 (["VSS", "VCAS"], "PD", "1u"),        # Mcpd: VCAS to VSS under PD
                 (["VSS", "xr3"], "VCAS", "1.2u"),     # M1r4..M1r: the self-cascode bottom device,
                 (["xr3", "xr2"], "VCAS", "1.2u"),     # four 1.2 um x 0.13 um in series side by
                 (["xr2", "xr1"], "VCAS", "1.2u"),     # side (12 times the area of one 0.4 um device
                 (["xr1", "xr"], "VCAS", "1.2u"),      # at its short-channel threshold)
                 (["xr", "VCAS"], "VCAS", "2u"),       # M2r: the M2 finger's replica
                 (["VSS", "VBD"], "PD", "1u"),         # Mbdpd: VBD to VSS under PD
                 (["vbp2", "n2d"], "pdb", "1u"),       # Ms2: switch over Mn2
                 (["VBP", "n1d"], "pdb", "4u")]:       # Ms1: switch over Mn1
    x = mos("nmos", w, "0.13u", 1, x, yN0, sd, g, "N", "G") + 0.5
x += 0.4
x = mos("nmos", "1u", "2u", 1, x, yN0, ["VSS", "VBD"], "VBD", "N", "G") + 0.6  # Mbd: VBD diode
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)           # tie between the small devices and the mirror
drop("N", "VSS", x + 0.5, yN0 + 3.8)
x += 1.8
# the mirror: one unit a letter, all drawn the same way round (source left), evenly pitched
xm0 = x
drain = {"A": "nref", "B": "n1d", "C": "n2d", "D": "VSS"}
for i, u in enumerate(MIRROR):
    if i == len(MIRROR) // 2:    # a tie in the middle of the mirror (LU.b), between two mirror halves
        place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)
        drop("N", "VSS", x + 0.5, yN0 + 3.8)
        x += 1.8
    x = mos("nmos", *UNIT, 1, x, yN0, ["VSS", drain[u]], "VSS" if u == "D" else "nref", "N", "G") + 0.5
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)           # tie at the row's right end
drop("N", "VSS", x + 0.5, yN0 + 3.8)
xr_end = x + 1.5

# ---- PMOS row, flipped (S/D down to P, gates up to Q), in one n-well ----
yPr = yP0 + 2.5                                          # flipped cells hang below their origin
x = 1.0
xw0 = x - 0.6
place("ntap1", {"w": "1u", "l": "1u"}, x, yP0 + 0.5)      # n-well tie, left end
drop("P", "VDD", x + 0.5, yP0 + 0.6)
x += 1.8
xp0 = x
for kind_sd, g, w, l, ng in [(["VDD", "pdb"], "PD", "1u", "0.13u", 1),      # Minvp: PD inverter
                             (["VDD", "IREF"], "pdb", "1u", "0.13u", 1),    # Mpu: IREF to VDD under PD
                             (["VDD", "VBP"], "pdb", "2u", "0.13u", 1),     # Mpbp: VBP to VDD under PD
                             (["VDD", "vbp2"], "pdb", "1u", "0.13u", 1),    # Mp2pu: vbp2 to VDD under PD
                             (["vbp2", "VDD", "vbp2"], "vbp2", "2u", "1u", 2),  # Mp2d: VBD path diode
                             (["VDD", "VBD"], "vbp2", "0.9u", "1u", 1),     # Mp2: copy into Mbd
                             (["VREFD", "VDD", "VREFD", "VDD", "VREFD"], "vbp2", "4u", "1u", 4)]:  # Mp3
    x = mos("pmos", w, l, ng, x, yPr, kind_sd, g, "P", "Q", flip=True) + 0.5
x += 0.6
# the load copies side by side, same orientation, a dummy at each end
for sd, g in [(["VDD", "VDD"], "VDD"),      # dummy
              (["VDD", "VBP"], "VBP"),      # Mp0: the VBP diode
              (["VDD", "VCAS"], "VBP"),     # Mp1: into the VCAS replica
              (["VDD", "VMON"], "VBP"),     # Mp4: into RMON
              (["VDD", "VDD"], "VDD")]:     # dummy
    x = mos("pmos", *LOAD, 1, x, yPr, sd, g, "P", "Q", flip=True) + 0.5
rect("PSD", xp0 - 0.18, yP0 - 0.3, x - 0.5 + 0.18, yPr + 0.3)   # one p+ implant over the row
x += 0.6
place("ntap1", {"w": "1u", "l": "1u"}, x, yP0 + 0.5)      # n-well tie, right end
drop("P", "VDD", x + 0.5, yP0 + 0.6)
rect("NW", xw0, yP0 - 0.4, x + 1.6, yPr + 0.4)           # one well for the row

# ---- resistors along x under channel A (rotated: body from x to x + l) ----
def rppd(w, l, x, y, a, b):
    """rppd lying along x, its ends dropped to nets a (left) and b (right) in channel A."""
    wf, lf = float(w[:-1]), float(l[:-1])
    place("rppd", {"w": w, "l": l, "b": "0", "ps": "0.18u"}, x, y + wf, rot=270)
    drop("A", a, x - 0.28, y + wf / 2)
    drop("A", b, x + lf + 0.28, y + wf / 2)

rppd(*RMON, 4.0, yA - 2.4, "VSS", "VMON")                # Rmon: VMON to VSS
rppd(*RREF, 1.5, yA - 4.6, "VREFD", "VSS")               # Rref: VREFD to VSS

# ---- MIM: right of the rows; its plates come down to channel A on Metal5 and TopMetal1 ----
cm = float(CREF[:-1])
xc = max(xr_end, 128.0) + 2.0
yc = yG + 2.0
place("cmim", {"w": CREF, "l": CREF}, xc, yc)
# bottom plate (VSS): a Metal5 strap down to the VSS track, and a via stack to Metal2
xb = xc + 2.0
rect("M5", xb - 0.6, CH["A"]["VSS"] - 0.3, xb + 0.6, yc)
# top plate (VREFD): a TopMetal1 strap down past the plate's edge, TopVia1 onto Metal5, stack down
xt = xc + 8.0
rect("TM1", xt - 1.05, CH["A"]["VREFD"] - 1.0, xt + 1.05, yc + 1.0)
mim_landing(xt, CH["A"]["VREFD"] - 1.0)                   # 2 x 2 TopVia1 below the track
rect("M5", xt - 0.4, CH["A"]["VREFD"] - 1.0, xt + 0.4, CH["A"]["VREFD"] + 0.2)
for xv, net in [(xb, "VSS"), (xt, "VREFD")]:
    yv = CH["A"][net]
    for v, m in [("V2", "M3"), ("V3", "M4"), ("V4", "M5")]:
        sq(v, xv, yv, 0.095)
        sq(m, xv, yv, 0.2)
    track_x.setdefault(("A", net), []).append(xv)

# ---- Metal3 joins in the left margin, one line a net, and the Metal2 tracks ----
JOIN = ["VSS", "VDD", "PD", "pdb", "nref", "IREF", "VCAS", "VBD", "vbp2", "VBP", "VREFD", "VMON"]
join_and_track(JOIN, -0.5, TW)

# ---- port labels on the Metal2 tracks, at their left ends ----
for net, c in [("IREF", "N"), ("PD", "G"), ("VDD", "P"), ("VSS", "N"), ("VBP", "N"), ("VCAS", "N"),
               ("VBD", "N"), ("VREFD", "A"), ("VMON", "A")]:
    x = min(track_x[(c, net)]) - 0.1
    top.shapes(L["M2T"]).insert(db.DText(net, db.DTrans(x, CH[c][net])))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
