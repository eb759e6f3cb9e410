#!/usr/bin/env python3
"""Draws doc/dac_array_layout.png from the DAC array's GDS (run with $PYTHON_EXE, which has klayout)."""

import argparse
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# GDS layer, fill, frame, dither pattern; drawn bottom up
LAYERS = [
    ((67, 0), "#7f7fff", "#4040c0", 2),   # Metal5, the bottom plates
    ((10, 0), "#40a0ff", "#0060c0", 0),   # Metal2 tracks
    ((50, 0), "#ff4040", "#c00000", 0),   # Metal4 tracks
    ((30, 0), "#40c040", "#008000", 0),   # Metal3 buses
    ((36, 0), "#ffd040", "#c09000", 3),   # MIM
    ((126, 0), "#c060ff", "#8020c0", 5),  # TopMetal1 fingers and vss lines
    ((134, 0), "#ff9020", "#c05000", 9),  # TopMetal2 spines and exits
    ((133, 0), "#000000", "#000000", 0),  # TopVia2
    ((134, 25), "#000000", "#000000", 1), # top-plate and vss labels
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default=ROOT / "build/gds/dac_array.gds", type=Path)
    parser.add_argument("--png", default=ROOT / "doc/dac_array_layout.png", type=Path)
    parser.add_argument("--width", default=900, type=int)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(args.gds), False)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), fill, frame, dither in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = int(fill[1:], 16)
        properties.frame_color = int(frame[1:], 16)
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    box = layout.top_cell().dbbox()
    view.zoom_box(box.enlarged(2, 2))
    height = round(args.width * (box.height() + 4) / (box.width() + 4))
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.width, height)


if __name__ == "__main__":
    main()
