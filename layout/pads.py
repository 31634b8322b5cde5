"""The drawing set-up that the pad ESD and rail clamp layouts share (IHP SG13G2): the kit's PCell
library, the layers they draw on by the kit's names (sg13g2.lyp), and three drawing steps. A script
calls begin() with its cell's name and draws into that cell with box, label and place."""
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

L = {  # GDS layers of the kit's map (sg13g2.lyp)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopMetal2": (134, 0), "NWell": (31, 0),
    "Metal1.text": (8, 25), "Metal3.text": (30, 25), "TopMetal1.text": (126, 25),
    "TopMetal2.text": (134, 25),
}

ly = db.Layout()
ly.dbu = 0.001
top = None


def begin(name):
    global top
    top = ly.create_cell(name)
    return top


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*L[layer])).insert(db.DBox(x1, y1, x2, y2))


def label(layer, text, x, y):
    top.shapes(ly.layer(*L[layer + ".text"])).insert(db.DText(text, x, y))


def place(name, params, x, y, rot=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rot, False, x, y)))
    return cell
