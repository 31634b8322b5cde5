# bias: layout of ip/bias.cir (IHP SG13G2), drawn by hand with the kit's PCells.
# Run: $PYTHON_EXE layout/bias.py build/gds/bias.gds
#
# Floorplan, bottom to top: the two rppd resistors lying along x; channel A (their ends); channel G
# (NMOS gates); the NMOS row (S/D up); channel N (NMOS S/D); channel P (PMOS S/D); the PMOS row in one
# n-well (S/D down, gates up); channel Q (PMOS gates). The 2.2 pF MIM sits right of the rows.
# Every device terminal drops a straight Metal1 stub onto its net's Metal2 track; nets that reach more
# than one channel are joined by one straight Metal3 line each in the left margin (JOIN below).
import os, sys
P = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ---- sizes (the schematic's, one place each) ----
UNIT = ("4u", "2u")          # NMOS mirror unit, 4 um x 2 um = 5 uA
MIRROR = "DBABBABCBBABBABD"  # A = Mn0 (4 units, diode), B = Mn1 (9), C = Mn2 (1), D = dummy: A and C
                             # centred on the row's middle, B spread around them, a dummy at each end
LOAD = ("2.5u", "0.2u")      # Mp0, Mp1, Mp4: one finger of the LNA load each
RREF = ("0.5u", "124.5u")    # ~65 kohm of rppd on VREFD
RMON = ("1u", "42u")         # ~11 kohm of rppd on VMON
CREF = "38.5u"               # 2.2 pF MIM on VREFD
PITCH = 0.6                  # Metal2 track pitch
TW = 0.3                     # Metal2 track width

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("bias")
L = {n: ly.layer(*ld) for n, ld in dict(
    ACT=(1, 0), POLY=(5, 0), CONT=(6, 0), M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0),
    V3=(49, 0), M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0), TM1=(126, 0), NW=(31, 0),
    PSD=(14, 0), M2T=(10, 25), M3T=(30, 25)).items()}


def rect(layer, x1, y1, x2, y2):
    top.shapes(L[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def sq(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


# ---- channels: each net's Metal2 track, bottom to top ----
CH = {}
track_x = {}   # (channel, net) -> x of every drop on the track


def channel(name, y0, nets):
    CH[name] = {n: y0 + i * PITCH for i, n in enumerate(nets)}
    return y0 + len(nets) * PITCH


def drop(ch, net, x, y):
    """A Metal1 stub from (x, y) straight to the net's track, with its Via1."""
    yt = CH[ch][net]
    rect("M1", x - 0.08, y, x + 0.08, yt)
    sq("M1", x, yt, 0.145)
    sq("V1", x, yt, 0.095)
    track_x.setdefault((ch, net), []).append(x)


def place(name, params, x, y, flip=False, rot=0):
    c = ly.create_cell(name, "SG13_dev", params)
    t = db.DCplxTrans(1, rot, flip, x, y)
    top.insert(db.DCellInstArray(c.cell_index(), t))
    return c


def mos(kind, w, l, ng, x, y, sd, g, ch_sd, ch_g, flip=False):
    """One MOS PCell at (x, y); sd: the nets of its Metal1 strips left to right, g: its gate net.
    Unflipped the strips drop up to ch_sd and the gate to ch_g below; flipped the reverse."""
    s = -1 if flip else 1
    place(kind, {"w": w, "l": l, "ng": str(ng)}, x, y, flip)
    wf = float(w[:-1]) / ng
    lf = float(l[:-1])
    pitch = {0.13: 0.51, 0.2: 0.58, 1.0: 1.38, 2.0: 2.38}[lf]
    for i, n in enumerate(sd):
        drop(ch_sd, n, x + 0.15 + i * pitch, y + s * wf)
    # gate: poly pad below (above if flipped) the active, joining the fingers, one contact
    g0, g1 = x + 0.34, x + 0.34 + (ng - 1) * pitch + lf
    yb = y - s * 0.25
    rect("POLY", g0, yb, g1, y - s * 0.18)
    for i in range(ng):
        rect("POLY", x + 0.34 + i * pitch, y - s * 0.18, x + 0.34 + i * pitch + lf, yb)
    xc = (g0 + g1) / 2
    rect("POLY", min(g0, xc - 0.15), yb, max(g1, xc + 0.15), yb - s * 0.3)
    sq("CONT", xc, yb - s * 0.15, 0.08)
    rect("M1", xc - 0.13, yb - s * 0.02, xc + 0.13, yb - s * 0.28)
    drop(ch_g, g, xc, yb - s * 0.15)
    return x + ng * pitch + 0.3   # the active's right edge


# channel heights, bottom to top
yA = 1.5
yG = channel("A", yA, ["VSS", "VMON", "VREFD"]) + 0.4
yN0 = channel("G", yG, ["VSS", "nref", "PD", "pdb", "VCAS", "VBD"]) + 0.8   # NMOS row's bottom
yN1 = yN0 + 4.0 + 0.8                                                      # above the 4 um units
yP = channel("N", yN1, ["VSS", "nref", "n1d", "n2d", "IREF", "pdb", "VCAS", "xr", "VBD", "vbp2",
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
                 (["VSS", "xr"], "VCAS", "0.4u"),      # M1r: self-cascode bottom device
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
rect("TM1", xt - 1.0, CH["A"]["VREFD"] - 1.0, xt + 1.0, yc + 1.0)
sq("TV1", xt, CH["A"]["VREFD"] - 0.3, 0.21)
rect("M5", xt - 0.4, CH["A"]["VREFD"] - 0.61, xt + 0.4, CH["A"]["VREFD"] + 0.2)
for xv, net in [(xb, "VSS"), (xt, "VREFD")]:
    yv = CH["A"][net]
    for v, m in [("V2", "M3"), ("V3", "M4"), ("V4", "M5")]:
        sq(v, xv, yv, 0.095)
        sq(m, xv, yv, 0.2)
    track_x.setdefault(("A", net), []).append(xv)

# ---- Metal3 joins in the left margin, one line a net, and the Metal2 tracks ----
JOIN = ["VSS", "VDD", "PD", "pdb", "nref", "IREF", "VCAS", "VBD", "vbp2", "VBP", "VREFD", "VMON"]
for i, net in enumerate(JOIN):
    xj = -0.5 - i * 0.7
    ys = [CH[c][net] for c in CH if net in CH[c] and (c, net) in track_x]
    rect("M3", xj - 0.15, min(ys) - 0.15, xj + 0.15, max(ys) + 0.15)
    for c in CH:
        if (c, net) in track_x:
            sq("V2", xj, CH[c][net], 0.095)
            track_x[(c, net)].append(xj)
for (c, net), xs in track_x.items():
    y = CH[c][net]
    rect("M2", min(xs) - 0.2, y - TW / 2, max(xs) + 0.2, y + TW / 2)

# ---- port labels on the Metal2 tracks, at their left ends ----
for net, c in [("IREF", "N"), ("PD", "G"), ("VDD", "P"), ("VSS", "N"), ("VBP", "N"), ("VCAS", "N"),
               ("VBD", "N"), ("VREFD", "A"), ("VMON", "A")]:
    x = min(track_x[(c, net)]) - 0.1
    top.shapes(L["M2T"]).insert(db.DText(net, db.DTrans(x, CH[c][net])))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
