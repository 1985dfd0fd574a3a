#!/usr/bin/env python3
"""The channel's amplifier and bias cells, drawn from the kit's unit devices with the strings'
sheet, cut stacks and helpers (draw_dac.py)."""
import argparse
import math
from collections import namedtuple
from pathlib import Path

import gdstk

from draw_dac import Sheet, write  # noqa: F401  (the helpers that every block shares)
from draw_dac import MET1, MET2, MET3, MET4, MET5, NWELL, PSDM, NSDM  # noqa: F401
from draw_dac import TAP, LI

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
Finger = namedtuple("Finger", "strip low high gate")  # source strip from the drain, strip span, top gate pad

PREAMP_UNITS = {
    "preamp_pair": Finger(0.64, -7.43, 7.07, 7.39),
    "preamp_tail": Finger(1.29, -5.18, 4.82, 5.14),
    "preamp_mirror": Finger(3.29, -5.155, 4.845, 5.12),
    "preamp_stage_n": Finger(0.79, -2.155, 1.845, 2.12),
    "preamp_stage_p": Finger(1.29, -2.18, 1.82, 2.14),
}
UNITS += [*PREAMP_UNITS, "preamp_clamp"]

# row centres
Y_CLAMP = 7.0
CLAMP_PITCH = 3.0
Y_STAGE_N = 14.5
Y_MIRROR = 23.5
Y_PAIR = 41.3
Y_WELL_TAP = 49.9  # n-tap line between the pair and the tail
Y_TAIL = 56.3
Y_STAGE_P = 65.0

# tap rings, as (x, y0, y1) of their centre lines
RING_CELL = (31.0, 0.0, 70.2)
RING_NMOS = (29.5, 1.5, 30.0)
RING_WELL = (23.5, 32.1, 68.6)
Y_VDD = 71.2
TOP = Y_VDD + 0.5

# metal 3 trunks
TRUNK = {"vth": -2.0, "in": 2.0, "r": -4.0, "out": 4.0, "d1": -6.0, "n1": 6.0, "vbp": -14.0}
TAIL_TRUNKS = (-10.0, 10.0)


def place_mirrored(sheet, unit, x, y):
    sheet.cell.add(gdstk.Reference(sheet.units[unit], (x, y), x_reflection=True))


def place_turned(sheet, unit, x, y):
    sheet.cell.add(gdstk.Reference(sheet.units[unit], (x, y), rotation=math.pi / 2))


class Row:
    """Two-finger units side by side across x = 0, each on its own diffusion. A mirrored unit
    keeps the strips of the others and has its gate pads along the bottom."""

    def __init__(self, sheet, unit, y, pitch, devices, mirrored=(), implant=PSDM):
        self.sheet, self.finger, self.y, self.mirrored = sheet, PREAMP_UNITS[unit], y, mirrored
        count = len(devices)
        self.units = [(device, (index - (count - 1) / 2) * pitch) for index, device in enumerate(devices)]
        finger = self.finger
        for device, x in self.units:
            if device in mirrored:
                place_mirrored(sheet, unit, x, y + finger.low + finger.high)
            else:
                sheet.place(unit, x, y)
        edge = self.units[-1][1] + finger.strip + 0.27
        sheet.box(implant, -edge, y + finger.low - 0.125, edge, y + finger.high + 0.125)

    def xs(self, *devices):
        return [x for device, x in self.units if device in devices]

    def span(self):
        xs = [x for device, x in self.units if device != "dummy"]
        return min(xs) - self.finger.strip - 0.2, max(xs) + self.finger.strip + 0.2

    def gate(self, *devices):
        """The metal 1 bus through the gate pads of the devices, and its height."""
        finger = self.finger
        y = self.y + (finger.low + finger.high - finger.gate if devices[0] in self.mirrored else finger.gate)
        xs = self.xs(*devices)
        self.sheet.hline(MET1, y, min(xs) - finger.strip + 0.165, max(xs) + finger.strip - 0.165, 0.23)
        return y

    def bus(self, offset, xs, x0=None, x1=None):
        """A metal 2 bus at offset from the row centre, with a via on each strip in xs."""
        left, right = self.span()
        self.sheet.hline(MET2, self.y + offset, left if x0 is None else x0, right if x1 is None else x1, 0.4)
        for x in xs:
            self.sheet.via("via1", x, self.y + offset)
        return self.y + offset

    def drains(self, device, offset):
        return self.bus(offset, self.xs(device))

    def sources(self, offset, x0=None, x1=None, dummies=False):
        strips = [x + side * self.finger.strip for device, x in self.units if device != "dummy" for side in (-1, 1)]
        return self.bus(offset, strips + (self.xs("dummy") if dummies else []), x0, x1)

    def tie_dummies(self):
        """Short each dummy's gate, source and drain under one plate."""
        finger = self.finger
        for x in self.xs("dummy"):
            self.sheet.box(MET1, x - finger.strip - 0.115, self.y + finger.low,
                           x + finger.strip + 0.115, self.y + finger.gate + 0.115)
        return self.xs("dummy")


def gate_tap(sheet, x, y, trunk):
    """From a gate bus at x up to a metal 3 trunk, on a metal 2 jog where they are apart."""
    sheet.via("via1", x, y)
    if x != trunk:
        sheet.hline(MET2, y, x, trunk, 0.32)
    sheet.via("via2", trunk, y)


def trunk(sheet, net, y0, y1, taps):
    x = TRUNK[net]
    sheet.vline(MET3, x, y0, y1, 0.4)
    for y in taps:
        sheet.via("via2", x, y)


def preamp(units):
    sheet = Sheet("madstep_preamp", units)
    x_nmos, x_well = RING_NMOS[0], RING_WELL[0]

    # CLAMP RESISTOR
    # The clamp lies between two dummy bodies held on vss, so that its edges see the same
    # neighbours in etch on both sides.
    for index in (-1, 0, 1):
        place_turned(sheet, "preamp_clamp", 0.0, Y_CLAMP + index * CLAMP_PITCH)
    for index in (-1, 1):
        for side in (-1, 1):
            sheet.box(MET1, side * 25.415, Y_CLAMP + index * CLAMP_PITCH - 0.655,
                      side * x_nmos, Y_CLAMP + index * CLAMP_PITCH + 0.655)
    for side, net in ((-1, "d1"), (1, "n1")):
        sheet.via("via1", side * 26.47, Y_CLAMP)
        sheet.hline(MET2, Y_CLAMP, side * 26.47, TRUNK[net], 0.4)

    # SECOND STAGE, NMOS
    # M5 and M7 interleaved, so that the replica sees the gradients of the device it copies.
    stage_n = Row(sheet, "preamp_stage_n", Y_STAGE_N, 2.6, ["dummy", "M5", "M7", "M7", "M5", "dummy"],
                  mirrored=("M7",), implant=NSDM)
    stage_n.tie_dummies()
    y_vss_n = stage_n.sources(-1.3, -x_nmos, x_nmos, dummies=True)
    y_out_n = stage_n.drains("M5", 1.0)
    y_r_n = stage_n.drains("M7", -0.1)
    y_gate_m5 = stage_n.gate("M5")
    y_gate_m7 = stage_n.gate("M7")
    for side in (-1, 1):
        sheet.via("via1", side * x_nmos, y_vss_n)
    gate_tap(sheet, 4.3, y_gate_m5, TRUNK["n1"])
    gate_tap(sheet, 0.0, y_gate_m7, TRUNK["d1"])

    # MIRROR
    # M3 and M4 in ABBA on the pair's axis, so that a gradient across the cell loads d1 and n1
    # alike, with a dummy at each end.
    mirror = Row(sheet, "preamp_mirror", Y_MIRROR, 7.5, ["dummy", "M3", "M4", "M4", "M3", "dummy"], implant=NSDM)
    mirror.tie_dummies()
    y_vss_m = mirror.sources(-3.5, -x_nmos, x_nmos, dummies=True)
    y_d1_m = mirror.drains("M3", 2.5)
    y_n1_m = mirror.drains("M4", 0.5)
    y_gate_mirror = mirror.gate("M3", "M4")
    for side in (-1, 1):
        sheet.via("via1", side * x_nmos, y_vss_m)
    gate_tap(sheet, TRUNK["d1"], y_gate_mirror, TRUNK["d1"])

    # INPUT PAIR
    # ABBA across 20 units, so that both devices share one centroid on the row, with dummies at
    # the ends to give the outer units the same neighbours. M2 is mirrored for a second gate bus.
    pair = Row(sheet, "preamp_pair", Y_PAIR, 2.0, ["dummy", *["M1", "M2", "M2", "M1"] * 5, "dummy"],
               mirrored=("M2",))
    for x in pair.tie_dummies():
        side = 1 if x > 0 else -1
        sheet.box(MET1, x + side * 0.7, Y_PAIR - 1.0, side * x_well, Y_PAIR + 1.0)
    y_tail_p = pair.sources(-4.0)
    y_d1_p = pair.drains("M1", 4.0)
    y_n1_p = pair.drains("M2", 1.5)
    y_vth = pair.gate("M1")
    y_in = pair.gate("M2")
    gate_tap(sheet, TRUNK["vth"], y_vth, TRUNK["vth"])
    gate_tap(sheet, TRUNK["in"], y_in, TRUNK["in"])

    # TAIL
    # Ten copies of the bias cell's diode unit, in a row beside the pair and with a dummy at
    # each end, so that the tail current is ten times the diode's.
    tail = Row(sheet, "preamp_tail", Y_TAIL, 3.4, ["dummy", *["MT"] * 10, "dummy"])
    tail.tie_dummies()
    y_vdd_t = tail.sources(-2.5, -x_well, x_well, dummies=True)
    y_tail_t = tail.drains("MT", 2.0)
    y_vbp = tail.gate("MT")
    gate_tap(sheet, TRUNK["vbp"], y_vbp, TRUNK["vbp"])
    for x in TAIL_TRUNKS:
        sheet.vline(MET3, x, y_tail_p, y_tail_t, 0.4)
        sheet.via("via2", x, y_tail_p)
        sheet.via("via2", x, y_tail_t)

    # SECOND STAGE, PMOS
    # M8 and M6 interleaved, so that the load copies the replica's current under one gradient.
    stage_p = Row(sheet, "preamp_stage_p", Y_STAGE_P, 3.4, ["dummy", "M8", "M6", "M6", "M8", "dummy"])
    stage_p.tie_dummies()
    y_vdd_s = stage_p.sources(-1.2, -x_well, x_well, dummies=True)
    y_r_p = stage_p.drains("M8", 0.0)
    y_out_p = stage_p.drains("M6", 1.0)
    y_gate_load = stage_p.gate("M8", "M6")
    gate_tap(sheet, TRUNK["r"], y_gate_load, TRUNK["r"])
    for y in (y_vdd_t, y_vdd_s):
        for side in (-1, 1):
            sheet.via("via1", side * x_well, y)

    # TRUNKS
    trunk(sheet, "d1", Y_CLAMP, y_d1_p, [Y_CLAMP, y_gate_m7, y_d1_m, y_d1_p])
    trunk(sheet, "n1", Y_CLAMP, y_n1_p, [Y_CLAMP, y_gate_m5, y_n1_m, y_n1_p])
    trunk(sheet, "r", y_r_n, y_gate_load, [y_r_n, y_r_p])
    trunk(sheet, "out", y_out_n, TOP, [y_out_n, y_out_p])
    trunk(sheet, "vth", y_vth, TOP, [])
    trunk(sheet, "in", y_in, TOP, [])
    trunk(sheet, "vbp", y_vbp, TOP, [])

    # TAPS AND WELL
    x_cell, y_cell0, y_cell1 = RING_CELL
    sheet.ring(-x_cell, y_cell0, x_cell, y_cell1, PSDM)
    sheet.ring(-x_nmos, RING_NMOS[1], x_nmos, RING_NMOS[2], PSDM)
    sheet.ring(-x_well, RING_WELL[1], x_well, RING_WELL[2], NSDM)
    sheet.box(NWELL, -x_well - 0.6, RING_WELL[1] - 0.6, x_well + 0.6, RING_WELL[2] + 0.6)

    # The tail sits over 15 um from the ring (LU.3), so an n-tap line runs under it. Its
    # contacts stop short of the ring's, and bare tap joins the two.
    sheet.tap_strip(-x_well + 0.6, x_well - 0.6, Y_WELL_TAP, NSDM)
    for side in (-1, 1):
        for layer, half in ((TAP, 0.205), (LI, 0.165), (NSDM, 0.33)):
            sheet.box(layer, side * (x_well - 0.7), Y_WELL_TAP - half, side * x_well, Y_WELL_TAP + half)
    for side in (-1, 1):
        for y in (10.0, 20.0):
            sheet.box(MET1, side * x_nmos, y - 0.5, side * x_cell, y + 0.5)
        sheet.box(MET1, side * 20.0 - 0.5, y_cell0, side * 20.0 + 0.5, RING_NMOS[1])
    for x in (-20.0, -12.0, 12.0, 20.0):
        sheet.vline(MET2, x, RING_WELL[2], Y_VDD, 0.32)
        sheet.via("via1", x, RING_WELL[2])
        sheet.via("via1", x, Y_VDD)

    # PORTS
    edge = x_cell + 0.33
    sheet.rails(-edge, edge, y_cell0, Y_VDD)
    for net in ("vbp", "vth", "in", "out"):
        sheet.pin(MET3, net, TRUNK[net] - 0.2, TOP - 1.0, TRUNK[net] + 0.2, TOP)
    sheet.label(MET2, "tail", 0.0, y_tail_p)
    sheet.label(MET2, "r", 0.0, y_r_n)
    sheet.label(MET3, "d1", TRUNK["d1"], Y_MIRROR)
    sheet.label(MET3, "n1", TRUNK["n1"], Y_MIRROR)
    return sheet.cell


# OUTPUT STAGE


# BIAS


BLOCKS = [preamp]  # the draw functions above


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
