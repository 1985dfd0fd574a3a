#!/usr/bin/env python3
"""The channel's amplifier and bias cells, drawn from the kit's unit devices with the strings'
sheet, cut stacks and helpers (draw_dac.py)."""
import argparse
from pathlib import Path

import gdstk

from draw_dac import Sheet, write  # noqa: F401  (the helpers that every block shares)
from draw_dac import MET1, MET2, MET3, MET4, MET5, NWELL, PSDM, NSDM  # noqa: F401

UNITS = []  # unit devices that the blocks below read, written by layout/units.tcl


def load_units(folder):
    units = {}
    for name in UNITS:
        library = gdstk.read_gds(str(folder / f"madstep_unit_{name}.gds"))
        units[name] = library.top_level()[0]
        units[name].filter([(235, 4)])  # the generator's cell boundary clashes once flattened
    return units


# FOLLOWER OTA


# PREAMP


# OUTPUT STAGE


# BIAS


BLOCKS = []  # the draw functions above


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--units", default="build/gds/units", help="folder of the unit devices")
    parser.add_argument("--out", default="build/gds", help="folder for the cells")
    args = parser.parse_args()
    units = load_units(Path(args.units))
    for draw in BLOCKS:
        cell = draw(units)
        write(cell, Path(args.out) / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
