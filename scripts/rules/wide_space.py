# Wide-line spacing: M1.e/f, M2-M5.e/f and TM2.bR
import klayout.db as db

from layout_check import box_text, dbu, flat, run

IND = (27, 0)

# name, layer, width above, parallel run above, space (um)
RULES = [("M1.e", (8, 0), 0.30, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.60)]
for number, layer in ((2, (10, 0)), (3, (30, 0)), (4, (50, 0)), (5, (67, 0))):
    RULES += [(f"M{number}.e", layer, 0.39, 1.0, 0.24), (f"M{number}.f", layer, 10.0, 10.0, 0.60)]
RULES.append(("TM2.bR", (134, 0), 5.0, 50.0, 5.0))


def wide_part(metal, layout, width):
    half = dbu(layout, width / 2)
    return metal.sized(-half).sized(half)


def rule_violations(layout, cell, name, layer, width, run_length, space):
    metal = flat(layout, cell, *layer)
    # inductors are exempt from TM2.bR
    wide = metal
    if name == "TM2.bR":
        wide = metal - flat(layout, cell, *IND)
    wide = wide_part(wide, layout, width)

    # Keep shielding off. The wide part lies on its own line, and with shielding on the
    # shared edges hide every gap; the kit deck checks it that way and misses all of them.
    # Without shielding, a line behind a nearer shape is flagged as well.
    # The run limit sits one grid step above the rule value, as in the kit deck.
    pairs = metal.separation_check(
        wide, dbu(layout, space), metrics=db.Metrics.Projection,
        min_projection=dbu(layout, run_length) + 1, shielded=False)

    # Two wide lines face each other twice (each as metal and as wide part), so
    # merge the pair outlines to report each gap once.
    markers = db.Region()
    for pair in pairs.each():
        markers.insert(pair.polygon(0))

    lines = []
    for marker in markers.merged().each():
        gap = min(pair.distance() for pair in pairs.each() if pair.bbox().overlaps(marker.bbox()))
        lines.append(f"{name} space {gap * layout.dbu:.3f} um < {space:g} um beside a line wider than "
                     f"{width:g} um over a run above {run_length:g} um: {box_text(marker.bbox(), layout)}")
    return lines


def check(layout, cell):
    violations = []
    for rule in RULES:
        violations += rule_violations(layout, cell, *rule)
    return violations


if __name__ == "__main__":
    run("wide-space", check)
