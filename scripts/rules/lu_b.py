# LU.b: N+ Activ in PWell within 20 um of a substrate tie
import math

import klayout.db as db

from layout_check import box_text, dbu, flat, run

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

TIE_REACH = 20.0
HALO_POINTS = 64


def check(layout, cell):
    def layer(pair):
        return flat(layout, cell, *pair)

    # PWell, with the kit's 1 nm cut along DigiSub edges so both agree on what is PWell
    chip = db.Region(cell.bbox())
    digisub = layer(DIGISUB)
    digisub_rim = digisub - digisub.sized(-dbu(layout, 0.001))
    pwell = chip - layer(PWELL_BLOCK) - layer(NWELL) - digisub_rim

    # N+ and substrate ties
    activ = layer(ACTIV)
    psd = layer(PSD)
    nplus = (activ - (psd + layer(NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell

    # The halo is a 64-gon inscribed in the 20 um circle, so it never reaches past 20 um.
    # The kit's octagon reaches 21.6 um at its corners, which is looser than the rule.
    radius = dbu(layout, TIE_REACH)
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / HALO_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / HALO_POINTS))) for k in range(HALO_POINTS)]
    reach = ptap.minkowski_sum(db.Polygon(points)).merged()

    # Every leftover piece counts, not only N+ shapes that miss the halo entirely.
    far = (nplus - reach).merged()
    return [f"LU.b N+ farther than {TIE_REACH:g} um from a substrate tie: {box_text(polygon.bbox(), layout)}"
            for polygon in far.each()]


if __name__ == "__main__":
    run("LU.b", check)
