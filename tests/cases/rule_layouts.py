# Small GDS layouts for the layout rule checks
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(left, bottom, right, top))

    def tie(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)
        self.box(PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)

    def nplus(self, x, y):
        self.box(ACTIV, x, y, x + 1, y + 1)

    def line_pair(self, layer, x, y, width, length, space, run=None):
        # two vertical lines, the second shifted so the lines share `run`
        run = length if run is None else run
        self.box(layer, x, y, x + width, y + length)
        right = x + width + space
        shift = length - run
        self.box(layer, right, y + shift, right + width, y + shift + length)

    def write(self, path):
        self.layout.write(str(path))


def lu_b_far():
    sheet = Sheet("lu_b_far")
    sheet.tie(0, 0)
    sheet.nplus(26, 0)
    return sheet


def lu_b_diagonal():
    # 20.5 um from the tie's corner on the diagonal, where a halo grown as a box reaches 28 um
    sheet = Sheet("lu_b_diagonal")
    sheet.tie(0, 0)
    sheet.nplus(1 + 14.496, 1 + 14.496)
    return sheet


def m1_e():
    sheet = Sheet("m1_e")
    sheet.line_pair(METAL1, 0, 0, 0.4, 3, 0.2)
    return sheet


def m2_e():
    sheet = Sheet("m2_e")
    sheet.line_pair(METAL2, 0, 0, 0.5, 4, 0.23, run=2)
    return sheet


def m3_f():
    sheet = Sheet("m3_f")
    sheet.line_pair(METAL3, 0, 0, 12, 12, 0.5)
    return sheet


def tm2_br():
    sheet = Sheet("tm2_br")
    sheet.line_pair(TOPMETAL2, 0, 0, 6, 60, 4)
    return sheet


def clean():
    sheet = Sheet("clean")

    # LU.b: N+ 19.5 um from a tie on axis, N+ in NWell far away
    sheet.tie(0, 0)
    sheet.nplus(19.5, 0)
    sheet.box(NWELL, 60, -5, 80, 15)
    sheet.nplus(70, 0)

    # Metal1: at the space limit, at the width limit, at the run limit
    sheet.line_pair(METAL1, 0, 100, 0.4, 3, 0.22)
    sheet.line_pair(METAL1, 10, 100, 0.3, 3, 0.2)
    sheet.line_pair(METAL1, 20, 100, 0.4, 3, 0.2, run=1)

    # Metal2: at the space limit, at the width limit
    sheet.line_pair(METAL2, 0, 200, 0.5, 4, 0.24, run=2)
    sheet.line_pair(METAL2, 10, 200, 0.39, 4, 0.22, run=2)

    # Metal3: wide and long at the space limit, 10 um wide below it
    sheet.line_pair(METAL3, 0, 300, 12, 12, 0.6)
    sheet.line_pair(METAL3, 40, 300, 10, 12, 0.5)

    # TopMetal2: at the space limit, at the run limit
    sheet.line_pair(TOPMETAL2, 0, 400, 6, 60, 5)
    sheet.line_pair(TOPMETAL2, 40, 400, 6, 60, 4, run=50)
    return sheet


def two_tops():
    sheet = Sheet("first")
    sheet.layout.create_cell("second")
    return sheet


LAYOUTS = [lu_b_far, lu_b_diagonal, m1_e, m2_e, m3_f, tm2_br, clean, two_tops]


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for make in LAYOUTS:
        make().write(folder / f"{make.__name__}.gds")
    (folder / "garbage.gds").write_text("this is not a stream file\n" * 20)


if __name__ == "__main__":
    main(sys.argv[1])
