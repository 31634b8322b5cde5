# detector: layout of ip/detector.cir (IHP SG13G2), drawn by hand with the kit's PCells.
# Run: $PYTHON_EXE layout/detector.py build/gds/detector.gds
#
# Floorplan: the three MIMs in a line at the left (Cf, Cz, and Cdet up at Cz's right shoulder, its top
# plate joined to Cz's on TopMetal1, so the gate net g stays short); right of Cz, bottom to top: the
# two rhigh resistors lying along x; channel A (their ends and the MIM straps); channel G (NMOS gates);
# the NMOS row (S/D up); channel N (NMOS S/D); channel P (PMOS S/D); the PMOS row in one n-well
# (S/D down, gates up); channel Q (PMOS gates). Every device terminal drops a straight Metal1 stub onto
# its net's Metal2 track; nets in more than one channel are joined by one straight Metal3 line each,
# in the margin between Cz and the rows (JOIN below).
import os, sys
P = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [P, P + "/pycell4klayout-api/source/python"]
import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# ---- sizes (the schematic's, one place each) ----
MF = ("10u", "0.13u", 2)     # follower: 2 fingers of 5 um
MZ = ("10u", "0.13u", 2)     # zero shunt: 2 fingers of 5 um
SINK = ("1u", "2u")          # sink unit Mk1..Mk4, one device each (each its own mismatch)
SINKS = "DKKKKD"             # the four units side by side, a dummy at each end
RG = ("0.5u", "10u")         # rhigh, ~30 kohm, VREFD to g
RZ = ("0.5u", "3.5u")        # rhigh, ~10 kohm, z to VSS
CDET, CZ, CF = "8.2u", "36.5u", "26u"   # MIM squares: 100 fF, 2 pF, 1 pF
PITCH = 0.6                  # Metal2 track pitch
TW = 0.3                     # Metal2 track width

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("detector")
L = {n: ly.layer(*ld) for n, ld in dict(
    ACT=(1, 0), POLY=(5, 0), CONT=(6, 0), M1=(8, 0), V1=(19, 0), M2=(10, 0), V2=(29, 0), M3=(30, 0),
    V3=(49, 0), M4=(50, 0), V4=(66, 0), M5=(67, 0), TV1=(125, 0), TM1=(126, 0), NW=(31, 0),
    PSD=(14, 0), M2T=(10, 25), M5T=(67, 25)).items()}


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
X0 = xz + um(CZ) + 7.0                                 # the rows' left edge, JOIN lines before it

# ---- channels, bottom to top ----
yG = channel("A", yA, ["VSS", "OUT", "z", "g", "VREFD"]) + 0.4
yN0 = channel("G", yG, ["VSS", "g", "ZERO", "EN", "enb", "vbg"]) + 0.8    # NMOS row's bottom
yN1 = yN0 + um(MF[0]) / MF[2] + 0.8
yP = channel("N", yN1, ["VSS", "OUT", "VDD", "z", "enb", "vbg", "VBD"])
yP = channel("P", yP + 0.6, ["VDD", "enb", "vbg", "VBD"])
yP0 = yP + 1.2                                         # PMOS row's bottom
yPr = yP0 + 1.0                                        # flipped PMOS hang below this
yQ = yPr + 1.0
channel("Q", yQ, ["EN", "enb"])

# ---- NMOS row (S/D up to N, gates down to G) ----
x = X0
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)        # substrate tie at the row's left end (LU.b)
drop("N", "VSS", x + 0.5, yN0 + 3.8)
x += 1.8
# Mf first, nearest the JOIN of g: the follower, drain VDD in the middle, source OUT outside
x = mos("nmos", MF[0], MF[1], MF[2], x, yN0, ["OUT", "VDD", "OUT"], "g", "N", "G") + 0.6
# Mz: the zero shunt, z in the middle (one drain junction on z: its off-state load on the gate net)
x = mos("nmos", MZ[0], MZ[1], MZ[2], x, yN0, ["VSS", "z", "VSS"], "ZERO", "N", "G") + 0.6
place("ptap1", {"w": "1u", "l": "4u"}, x, yN0)        # tie between the switches and the sink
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
xr_end = x + 1.5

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

# ---- resistors along x under channel A (rotated: body from x to x + l) ----
def rhigh(w, l, x, y, a, b):
    """rhigh lying along x, its ends dropped to nets a (left) and b (right) in channel A."""
    wf, lf = um(w), um(l)
    place("rhigh", {"w": w, "l": l, "b": "0", "ps": "0.18u"}, x, y + wf, rot=270)
    drop("A", a, x - 0.28, y + wf / 2)
    drop("A", b, x + lf + 0.28, y + wf / 2)

rhigh(*RG, X0 + 0.5, yA - 1.6, "g", "VREFD")          # Rg: the gate's DC path from VREFD, by Mf
rhigh(*RZ, X0 + um(RG[1]) + 3.0, yA - 1.6, "z", "VSS")  # Rz: holds Cz's switch side at VSS

# ---- MIM straps down to channel A: bottom plates on Metal5, top plates on TopMetal1 ----
def bottom_strap(xs, net):
    rect("M5", xs - 0.6, CH["A"][net] - 0.3, xs + 0.6, yc)
    stack(xs, CH["A"][net], net)

def top_strap(xs, net):
    y = CH["A"][net]
    rect("TM1", xs - 1.0, y - 1.0, xs + 1.0, yc + 1.0)
    sq("TV1", xs, y - 0.3, 0.21)
    rect("M5", xs - 0.4, y - 0.61, xs + 0.4, y + 0.2)
    stack(xs, y, net)

bottom_strap(xf + 2.0, "VSS")                          # Cf bottom
top_strap(xf + 10.0, "OUT")                            # Cf top
top_strap(xz + um(CZ) - 5.0, "g")                      # Cz top, near the rows
bottom_strap(xz + um(CZ) - 2.0, "z")                   # Cz bottom, near Mz and Rz
# Cdet above the rows at Cz's right shoulder; its top plate joined to Cz's by a TopMetal1 bridge
xd, yd = xz + um(CZ) + 2.0, yc + um(CZ) - um(CDET)
place("cmim", {"w": CDET, "l": CDET}, xd, yd)          # Cdet: top g, bottom IN
rect("TM1", xz + um(CZ) - 4.0, yd + 2.0, xd + 4.0, yd + 6.0)
# IN: a Metal5 tab off Cdet's bottom plate, where the RFOUT node's route lands
rect("M5", xd + um(CDET), yd + 3.0, xd + um(CDET) + 3.0, yd + 5.2)

# ---- Metal3 joins left of the rows, one line a net, and the Metal2 tracks ----
JOIN = ["g", "VSS", "OUT", "z", "VDD", "EN", "enb", "vbg", "VBD"]
for i, net in enumerate(JOIN):
    xj = X0 - 0.8 - i * 0.7
    ys = [CH[c][net] for c in CH if (c, net) in track_x]
    rect("M3", xj - 0.15, min(ys) - 0.15, xj + 0.15, max(ys) + 0.15)
    for c in CH:
        if (c, net) in track_x:
            sq("V2", xj, CH[c][net], 0.095)
            track_x[(c, net)].append(xj)
for (c, net), xs in track_x.items():
    y = CH[c][net]
    rect("M2", min(xs) - 0.2, y - TW / 2, max(max(xs) + 0.2, min(xs) + 0.4), y + TW / 2)  # >= 0.144 um^2

# ---- labels: the ports, and the gate net g, on their Metal2 tracks; IN on its Metal5 tab ----
for net, c in [("OUT", "N"), ("EN", "G"), ("ZERO", "G"), ("VBD", "N"), ("VREFD", "A"), ("VDD", "P"),
               ("VSS", "N"), ("g", "G")]:
    x = max(track_x[(c, net)]) + 0.1
    top.shapes(L["M2T"]).insert(db.DText(net, db.DTrans(x, CH[c][net])))
top.shapes(L["M5T"]).insert(db.DText("IN", db.DTrans(xd + um(CDET) + 1.5, yd + 4.1)))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
ly.write(sys.argv[1])
