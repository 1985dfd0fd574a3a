#!/usr/bin/env python3
"""The channel's amplifier and bias cells, drawn from the kit's unit devices with the strings'
sheet, cut stacks and helpers (draw_dac.py)."""
import argparse
from pathlib import Path

import gdstk

from draw_dac import Sheet, write  # noqa: F401  (the helpers that every block shares)
from draw_dac import MET1, MET2, MET3, MET4, MET5, NWELL, PSDM, NSDM  # noqa: F401

UNITS = ["out_n1", "out_n2", "out_p05", "out_p2", "bias_n", "bias_p"]  # unit devices that the blocks below read, written by layout/units.tcl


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
OUT_PITCH = 1.6
OUT_P_BOTTOM = 3.4  # PMOS diffusion bottom; NMOS diffusion tops sit on y = 0
OUT_TRACK = 1.7  # signal track between the NMOS ring and the n-tap ring
OUT_GATE = -0.6  # gate line left of each column, clear of the drain line
OUT_N_RING = (-2.6, 0.95)
OUT_P_RING = (-1.1, 2.6)  # above OUT_P_BOTTOM
OUT_RING = (-3.7, 7.2)  # 1.1 um under the NMOS ring keeps the two psdm edges 0.44 um apart
OUT_SIDES = (-1.2, 1.0, -2.4, 2.2)  # inner and outer rings, from the end columns


def nfet_under(sheet, unit, x, width):
    """A unit nfet whose diffusion ends at y = 0; the gate contact of these units is above it."""
    sheet.place(unit, x, 0.155 - width / 2)


def pfet_over(sheet, unit, x, width, bottom):
    """A unit pfet whose diffusion starts at bottom; the gate contact is below it."""
    sheet.place(unit, x, bottom - 0.18 + width / 2)


def strip(sheet, x, y0, y1):
    """A source or drain strip of a 0.15 um unit carried on to y1."""
    sheet.box(MET1, x - 0.115, y0, x + 0.115, y1)


def output_stage(units):
    sheet = Sheet("madstep_output", units)
    bottom = OUT_P_BOTTOM

    # columns: MN1/MP1, MN2/MP2, MN4/MP4, MN3/MP3, and MN5/MP5 over two
    columns = [
        ("out_n1", 1, "out_p05", 0.5),
        ("out_n1", 1, "out_p2", 2),
        ("out_n2", 2, "out_p2", 2),
        ("out_n2", 2, "out_p2", 2),
        ("out_n1", 1, "out_p2", 2),
        ("out_n1", 1, "out_p2", 2),
    ]
    xs = [index * OUT_PITCH for index in range(len(columns))]
    inv1, inv2, gate_en, gate_x2, drive_a, drive_b = xs
    n_ring_bottom, n_ring_top = OUT_N_RING
    p_ring_bottom, p_ring_top = (bottom + offset for offset in OUT_P_RING)
    ring_bottom, ring_top = OUT_RING
    inner_left, inner_right = xs[0] + OUT_SIDES[0], xs[-1] + OUT_SIDES[1]
    outer_left, outer_right = xs[0] + OUT_SIDES[2], xs[-1] + OUT_SIDES[3]
    left, right = outer_left - 0.33, outer_right + 0.33

    # DEVICES
    for x, (nfet, n_width, pfet, p_width) in zip(xs, columns):
        nfet_under(sheet, nfet, x, n_width)
        pfet_over(sheet, pfet, x, p_width, bottom)

    # sources to the rings, left strip of every column
    for x, (nfet, n_width, pfet, p_width) in zip(xs, columns):
        if x != gate_x2:
            strip(sheet, x - 0.22, n_ring_bottom, -n_width)
        strip(sheet, x - 0.22, bottom + p_width, p_ring_top)

    # GATES
    # Each column takes its gate on a metal 2 line left of it, since both rings cross
    # between the rows on metal 1.
    for x in (inv1, inv2, gate_en, gate_x2, drive_a):
        line = x + OUT_GATE
        sheet.box(MET1, line - 0.16, 0.16, x + 0.145, 0.56)
        sheet.via("via1", line, 0.4)
        sheet.box(MET1, line - 0.16, bottom - 0.605, x + 0.145, bottom - 0.205)
        sheet.via("via1", line, bottom - 0.445)
        sheet.vline(MET2, line, 0.4, bottom - 0.445, 0.2)
    sheet.box(MET1, drive_a, 0.16, drive_b + 0.145, 0.39)
    sheet.box(MET1, drive_a, bottom - 0.435, drive_b + 0.145, bottom - 0.205)

    # DRAINS
    for x, (nfet, n_width, pfet, p_width) in zip(xs, columns):
        if x == gate_en:
            continue
        drain = x + 0.22
        sheet.via("via1", drain, -n_width / 2)
        sheet.via("via1", drain, bottom + p_width / 2)
        sheet.vline(MET2, drain, -n_width / 2, bottom + p_width / 2, 0.2)

    # NAND: MN4 feeds MN3 through mid on metal 1; MP4 joins x3 on metal 2 in the PMOS row
    sheet.box(MET1, gate_en + 0.105, -1.16, gate_x2 - 0.105, -0.84)
    sheet.via("via1", gate_en + 0.22, bottom + 1.0)
    sheet.hline(MET2, bottom + 1.0, gate_en + 0.22, gate_x2 + 0.22, 0.2)

    # SIGNAL TRACK
    sheet.hline(MET2, OUT_TRACK, left, inv1 + OUT_GATE, 0.2)
    sheet.hline(MET2, OUT_TRACK, inv1 + 0.22, inv2 + OUT_GATE, 0.2)
    sheet.hline(MET2, OUT_TRACK, gate_x2 + 0.22, drive_a + OUT_GATE, 0.2)
    sheet.hline(MET2, OUT_TRACK, drive_a + 0.22, right, 0.2)
    # x2 hops over the en line on metal 3
    sheet.via("via2", inv2 + 0.22, OUT_TRACK)
    sheet.via("via2", gate_x2 + OUT_GATE, OUT_TRACK)
    sheet.hline(MET3, OUT_TRACK, inv2 + 0.22, gate_x2 + OUT_GATE, 0.4)
    # en enters from the bottom edge
    sheet.vline(MET2, gate_en + OUT_GATE, ring_bottom - 0.5, 0.4, 0.2)

    # TAPS AND WELL
    sheet.ring(inner_left, n_ring_bottom, inner_right, n_ring_top, PSDM)
    sheet.ring(inner_left, p_ring_bottom, inner_right, p_ring_top, NSDM)
    sheet.box(NWELL, inner_left - 0.385, p_ring_bottom - 0.385, inner_right + 0.385, p_ring_top + 0.385)
    sheet.ring(outer_left, ring_bottom, outer_right, ring_top, PSDM)
    for x in (inner_left, (inv2 + gate_en) / 2, inner_right):
        sheet.vline(MET1, x, ring_bottom, n_ring_bottom, 0.4)
    for x in (inv1 + 0.8, gate_en + 0.8, drive_a + 0.8):
        sheet.via("via1", x, p_ring_top)
        sheet.via("via1", x, ring_top + 1.0)
        sheet.vline(MET2, x, p_ring_top, ring_top + 1.0, 0.3)

    # PORTS
    sheet.rails(left, right, ring_bottom, ring_top + 1.0)
    sheet.pin(MET2, "in", left, OUT_TRACK - 0.15, left + 0.6, OUT_TRACK + 0.15)
    sheet.pin(MET2, "tot", right - 0.6, OUT_TRACK - 0.15, right, OUT_TRACK + 0.15)
    sheet.pin(MET2, "en", gate_en + OUT_GATE - 0.15, ring_bottom - 0.5, gate_en + OUT_GATE + 0.15, ring_bottom + 0.1)
    return sheet.cell


# BIAS
BIAS_N_PITCH = 3.2
BIAS_P_PITCH = 2.4
BIAS_P_BOTTOM = 3.2  # PMOS diffusion bottom; NMOS diffusion tops sit on y = 0
BIAS_TRACK = 1.5  # vbp out to the right edge
BIAS_N_RING = (-4.6, 0.9, 9.9)  # bottom, top, half width
BIAS_P_RING = (-0.95, 10.6, 5.0)  # above BIAS_P_BOTTOM
BIAS_RING = (-5.7, 15.1, 11.0)


def bias(units):
    sheet = Sheet("madstep_bias", units)
    bottom = BIAS_P_BOTTOM
    n_ring_bottom, n_ring_top, n_ring_half = BIAS_N_RING
    p_ring_bottom, p_ring_top, p_ring_half = BIAS_P_RING
    p_ring_bottom, p_ring_top = bottom + p_ring_bottom, bottom + p_ring_top
    ring_bottom, ring_top, ring_half = BIAS_RING
    left, right = -ring_half - 0.33, ring_half + 0.33

    # NMOS MIRROR
    # MN0 takes the outer fingers and MN1 the inner ones (ABBA), so that both share one
    # centroid and a linear gradient cancels; a dummy at each end gives the end fingers the
    # same neighbours as the inner ones.
    pattern = "DABBAD"
    xs = [(index - 2.5) * BIAS_N_PITCH for index in range(len(pattern))]
    for x in xs:
        nfet_under(sheet, "bias_n", x, 4)
    sheet.box(NSDM, xs[0] - 1.415, -4.125, xs[-1] + 1.415, 0.125)  # the units' implants are 0.37 um apart

    # Every finger has its source on the left, so that any asymmetry of source and drain
    # is the same in both devices.
    for x, role in zip(xs, pattern):
        sheet.box(MET1, x - 1.26, n_ring_bottom, x - 1.03, -4)
        if role == "D":
            sheet.box(MET1, x + 1.03, n_ring_bottom, x + 1.26, -4)
            sheet.box(MET1, x - 0.145, 0.39, x + 0.145, n_ring_top)
        elif role == "A":
            sheet.box(MET1, x + 1.03, 0, x + 1.26, 0.16)  # MN0 drain onto its gate
        else:
            sheet.via("via1", x + 1.145, -2)
    active = [x for x, role in zip(xs, pattern) if role != "D"]
    sheet.box(MET1, active[0] - 0.98, 0.16, active[-1] + 1.26, 0.5)
    inner = [x + 1.145 for x, role in zip(xs, pattern) if role == "B"]
    sheet.hline(MET2, -2, inner[0], inner[-1], 0.2)

    # ibias leaves on metal 2 over the left dummy
    sheet.via("via1", active[0] - 0.6, 0.33)
    sheet.hline(MET2, 0.33, left, active[0] - 0.6, 0.2)

    # PMOS DIODE
    # The two fingers of MP0 sit between dummies, so that each has the neighbours that the
    # fingers of a tail have inside its array.
    p_pattern = "DPPD"
    p_xs = [(index - 1.5) * BIAS_P_PITCH for index in range(len(p_pattern))]
    for x, role in zip(p_xs, p_pattern):
        pfet_over(sheet, "bias_p", x, 10, bottom)
        sheet.box(MET1, x - 0.76, bottom + 10, x - 0.53, p_ring_top)
        if role == "D":
            sheet.box(MET1, x + 0.53, bottom + 10, x + 0.76, p_ring_top)
            sheet.box(MET1, x - 0.145, p_ring_bottom, x + 0.145, bottom - 0.435)
        else:
            sheet.box(MET1, x + 0.53, bottom - 0.205, x + 0.76, bottom)  # MP0 drain onto its gate
    fingers = [x for x, role in zip(p_xs, p_pattern) if role == "P"]
    sheet.box(MET1, fingers[0] - 0.48, bottom - 0.545, fingers[-1] + 0.76, bottom - 0.205)

    # vbp from the mirror to the diode and out
    sheet.via("via1", 0, bottom - 0.375)
    sheet.vline(MET2, 0, -2, bottom - 0.375, 0.3)
    sheet.hline(MET2, BIAS_TRACK, 0, right, 0.3)

    # TAPS AND WELL
    sheet.ring(-n_ring_half, n_ring_bottom, n_ring_half, n_ring_top, PSDM)
    sheet.ring(-p_ring_half, p_ring_bottom, p_ring_half, p_ring_top, NSDM)
    sheet.box(NWELL, -p_ring_half - 0.385, p_ring_bottom - 0.385, p_ring_half + 0.385, p_ring_top + 0.385)
    sheet.ring(-ring_half, ring_bottom, ring_half, ring_top, PSDM)
    for x in (-n_ring_half, 0, n_ring_half):
        sheet.vline(MET1, x, ring_bottom, n_ring_bottom, 0.4)
    for x in (-BIAS_P_PITCH, 0, BIAS_P_PITCH):
        sheet.via("via1", x, p_ring_top)
        sheet.via("via1", x, ring_top + 1.0)
        sheet.vline(MET2, x, p_ring_top, ring_top + 1.0, 0.3)

    # PORTS
    sheet.rails(left, right, ring_bottom, ring_top + 1.0)
    sheet.pin(MET2, "ibias", left, 0.18, left + 0.6, 0.48)
    sheet.pin(MET2, "vbp", right - 0.6, BIAS_TRACK - 0.15, right, BIAS_TRACK + 0.15)
    return sheet.cell


BLOCKS = [output_stage, bias]  # the draw functions above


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
