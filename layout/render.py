#!/usr/bin/env python3
import argparse
import os
from pathlib import Path

import klayout.lay as lay

CELLS = [
    "madstep_mainstring", "madstep_substring", "madstep_ota5t", "madstep_preamp", "madstep_output", "madstep_bias",
    "madstep_biasdist", "madstep_decap",
]
# implants, markers and cuts clutter the picture at this scale
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def render(gds, png, properties, width):
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gds", default="build/gds", help="folder of the drawn cells")
    parser.add_argument("--out", default="doc", help="folder for the pictures")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args()
    properties = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    for cell in CELLS:
        render(Path(args.gds) / f"{cell}.gds", Path(args.out) / f"{cell}.png", properties, args.width)


if __name__ == "__main__":
    main()
