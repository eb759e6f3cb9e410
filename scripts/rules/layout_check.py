# Shared command line and GDS loading for the layout rule checks
import sys
from pathlib import Path

import klayout.db as db


class CheckError(Exception):
    pass


def load(arguments):
    if len(arguments) not in (1, 2):
        raise CheckError("usage: GDS [TOP_CELL]")
    path = Path(arguments[0])
    if not path.is_file():
        raise CheckError(f"{path}: no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read: {error}") from None

    if len(arguments) == 2:
        cell = layout.cell(arguments[1])
        if cell is None:
            raise CheckError(f"{path}: no cell named {arguments[1]}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path}: give the top cell, the file has {len(tops)} ({names})")
    return layout, tops[0]


def flat(layout, cell, layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def dbu(layout, microns):
    return round(microns / layout.dbu)


def box_text(box, layout):
    box = box.to_dtype(layout.dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"


def run(name, check):
    # Any failure exits 2 with no count line, so a broken run can never read as clean.
    try:
        layout, cell = load(sys.argv[1:])
        violations = check(layout, cell)
    except CheckError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(2)
    except Exception as error:
        print(f"{name}: check failed: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(2)

    for line in violations:
        print(line)
    print(f"{name} violations = {len(violations)}")
    sys.exit(1 if violations else 0)
