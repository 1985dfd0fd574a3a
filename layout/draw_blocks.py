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
from draw_dac import TAP, LI, LICON, MCON

UNITS = []  # unit devices that the blocks below read, written by layout/units.tcl


def load_units(folder):
    units = {}
    for name in UNITS:
        library = gdstk.read_gds(str(folder / f"madstep_unit_{name}.gds"))
        units[name] = library.top_level()[0]
        units[name].filter([(235, 4)])  # the generator's cell boundary clashes once flattened
    return units


# FOLLOWER OTA
UNITS += ["ota_pair", "ota_tail", "ota_mirror", "ota_res", "mim"]

OTA_PAIR_PITCH = 5.6
OTA_TAIL_PITCH = 3.6
OTA_PAD = 10.14  # gate contact row of the pair
OTA_MIM_PITCH = (26.4, 23.9)  # every bottom plate 1.2 um clear of the next, filled where they share ref
OTA_MIM_ORIGIN = (24.78, 14.5)
OTA_Y_MIRROR = 110.0
OTA_Y_PAIR = 132.5
OTA_X_PAIR_RING = 23.0
OTA_RES_X = 31.0
OTA_RES_Y = 101.0
OTA_RES_PITCH = 1.6
OTA_TOP = 150.0
OTA_RIGHT = 181.56
OTA_RPM = (86, 20)  # poly resistor implant



def ota_dummy(sheet, x, y, reach, mirror):
    """Gate, source and drain of an end unit on one metal 1 plate, run out to its tap ring."""
    if mirror:
        sheet.box(MET1, x - 2.405, y - 6.235, x + 2.405, y + 6.155)
        sheet.box(MET1, x - 0.5, y, x + 0.5, reach)
    else:
        sheet.box(MET1, x - 2.405, y - 10.18, x + 2.405, y + 10.255)
        sheet.box(MET1, x, y - 0.5, reach, y + 0.5)


def follower_ota(units):
    sheet = Sheet("madstep_ota5t", units)
    y_pair, y_mirror = OTA_Y_PAIR, OTA_Y_MIRROR
    pitch_x, pitch_y = OTA_MIM_PITCH

    # INPUT PAIR
    # Twenty active units in ABBA order, so that XM1 and XM2 share one centroid under a gradient
    # along the row, with a dummy unit at each end so that the end fingers see the same etch.
    ring_left = OTA_X_PAIR_RING
    pair_x = [ring_left + 3.19 + index * OTA_PAIR_PITCH for index in range(22)]
    ring_right = pair_x[-1] + 3.19
    centre = (pair_x[0] + pair_x[-1]) / 2
    sides = ["ABBA"[index % 4] for index in range(20)]
    for x in pair_x:
        sheet.place("ota_pair", x, y_pair)
    sheet.ring(ring_left, y_pair - 11.5, ring_right, y_pair + 11.5, NSDM)  # the tie of the well node
    sheet.box(NWELL, ring_left - 0.5, y_pair - 12.0, ring_right + 0.5, y_pair + 12.0)  # joins the units' wells
    ota_dummy(sheet, pair_x[0], y_pair, ring_left, False)
    ota_dummy(sheet, pair_x[-1], y_pair, ring_right, False)

    y_tail, y_d1, y_out, y_inn = y_pair - 7.0, y_pair - 2.0, y_pair + 3.0, y_pair + 13.0
    for x, side in zip(pair_x[1:-1], sides):
        for sign in (-1, 1):
            sheet.via("via1", x + sign * 2.29, y_tail)
        sheet.via("via1", x, y_d1 if side == "A" else y_out)
        sheet.box(MET1, x - 2.125, y_pair + 10.025, x + 2.125, y_pair + 10.255)
        sheet.via("via1", x, y_pair + OTA_PAD)
        if side == "A":
            sheet.via("via2", x, y_pair + OTA_PAD)
        else:
            sheet.vline(MET2, x, y_pair + OTA_PAD, y_inn, 0.3)
    a_units = [x for x, side in zip(pair_x[1:-1], sides) if side == "A"]
    b_units = [x for x, side in zip(pair_x[1:-1], sides) if side == "B"]
    sheet.hline(MET2, y_d1, a_units[0] - 0.25, a_units[-1] + 0.25, 0.5)
    sheet.hline(MET2, y_out, b_units[0] - 0.25, b_units[-1] + 0.25, 0.5)
    sheet.hline(MET3, y_pair + OTA_PAD, 0, a_units[-1] + 0.2, 0.4)
    sheet.hline(MET2, y_inn, 0, b_units[-1] + 0.15, 0.4)
    sheet.pin(MET3, "inp", 0, y_pair + OTA_PAD - 0.2, 1.0, y_pair + OTA_PAD + 0.2)
    sheet.pin(MET2, "inn", 0, y_inn - 0.2, 1.0, y_inn + 0.2)

    # TAIL
    # Eight units of the bias block's diode in their own vdd well beside the pair.
    tail_left = ring_right + 2.4  # the two wells 1.4 um apart
    tail_x = [tail_left + 2.19 + index * OTA_TAIL_PITCH for index in range(8)]
    tail_right = tail_x[-1] + 2.19
    for x in tail_x:
        sheet.place("ota_tail", x, y_pair - 5.0)
        for sign in (-1, 1):
            sheet.box(MET1, x + sign * 1.29 - 0.115, y_pair - 11.5, x + sign * 1.29 + 0.115, y_pair - 10.18)
        sheet.via("via1", x, y_tail)
    sheet.ring(tail_left, y_pair - 11.5, tail_right, y_pair + 11.5, NSDM)
    sheet.box(NWELL, tail_left - 0.5, y_pair - 12.0, tail_right + 0.5, y_pair + 12.0)
    sheet.box(MET1, tail_x[0] - 1.125, y_pair + 0.025, tail_x[-1] + 1.125, y_pair + 0.255)
    sheet.hline(MET2, y_tail, pair_x[1] - 2.5, tail_x[-1] + 0.25, 0.5)

    # MIRROR
    # XM3 and XM4 in ABBA order with a dummy at each end, centred under the pair, so that a
    # gradient along the rows moves both halves of the mirror alike, as it does the pair.
    mirror_x = [centre + (index - 2.5) * OTA_PAIR_PITCH for index in range(6)]
    mirror_left, mirror_right = mirror_x[0] - 3.19, mirror_x[-1] + 3.19
    mirror_top = y_mirror + 7.3
    for x in mirror_x:
        sheet.place("ota_mirror", x, y_mirror)
    sheet.ring(mirror_left, y_mirror - 7.3, mirror_right, mirror_top, PSDM)
    ota_dummy(sheet, mirror_x[0], y_mirror, mirror_top, True)
    ota_dummy(sheet, mirror_x[-1], y_mirror, mirror_top, True)
    y_gate = y_mirror - 6.28
    sheet.box(MET1, mirror_x[1] - 2.125, y_mirror - 6.55, mirror_x[4] + 2.125, y_mirror - 6.005)
    for x, side in zip(mirror_x[1:5], "ABBA"):
        for sign in (-1, 1):
            sheet.box(MET1, x + sign * 2.29 - 0.115, y_mirror + 6.0, x + sign * 2.29 + 0.115, mirror_top)
        if side == "A":
            sheet.box(MET1, x - 0.115, y_mirror - 6.1, x + 0.115, y_mirror - 5.8)
        else:
            sheet.via("via1", x, y_mirror + 2.0)

    # d1 and out down from the pair
    x_d1 = mirror_x[1] - 1.145
    sheet.stack(x_d1, y_gate, 1, 3)
    sheet.via("via2", x_d1, y_d1)
    sheet.vline(MET3, x_d1, y_gate, y_d1, 0.4)
    x_out = mirror_x[2] - 2.2
    sheet.via("via2", x_out, y_mirror + 2.0)
    sheet.via("via2", x_out, y_out)
    sheet.vline(MET3, x_out, y_mirror + 2.0, y_out, 0.4)

    # CAPACITOR ARRAY
    # Twelve units in the four middle columns of a 6 x 4 array, with dummy columns at both ends
    # and dummies at the free places, so that every unit sees the same neighbours along the
    # rows. Each column's top plates meet in the gaps between its rows and leave upwards on
    # metal 4 beside the column from the middle gap, clear of the bottom contacts. The tap bus
    # and the output take four and six units, since the extracted well and wiring bring supply
    # ripple onto the bus, which three and two did not hold under 1 mV.
    x0, y0 = OTA_MIM_ORIGIN
    columns = [x0 + index * pitch_x for index in range(6)]
    rows = [y0 + index * pitch_y for index in range(4)]
    mirrored = 3  # the well column, flipped so that its tail contacts face a free channel
    active = {(1, 0): "out", (1, 1): "out", (1, 2): "out", (1, 3): "out", (2, 0): "inp", (2, 1): "inp", (2, 2): "inp",
              (2, 3): "inp", (3, 1): "well", (3, 2): "well", (4, 1): "out", (4, 2): "out"}
    for column, x in enumerate(columns):
        for row, y in enumerate(rows):
            flip = -1 if column == mirrored else 1
            if flip < 0:
                sheet.cell.add(gdstk.Reference(units["mim"], (x, y), rotation=math.pi, x_reflection=True))
            else:
                sheet.place("mim", x, y)
            if (column, row) not in active:
                sheet.box(MET4, x + flip * 10.0, y - 5.0, x + flip * 11.7, y + 5.0)  # dummy top plate on ref

    gap = rows[1] + 11.95
    joins = [(1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (2, 2), (3, 1), (4, 1)]  # column and the row below the gap
    for column, row in joins:
        left, right = (-10.18, 11.64) if column == mirrored else (-11.64, 10.18)
        sheet.box(MET4, columns[column] + left, rows[row] + 10.9, columns[column] + right, rows[row + 1] - 10.9)
    sheet.box(MET4, columns[4] + 8.0, rows[1] + 10.9, columns[4] + 10.18, gap + 0.3)
    channels = {
        "out_left": columns[1] + 13.1,
        "inp": columns[3] - 13.735,  # 0.4 um from the strips that join a large plate
        "tail": columns[3] - 12.885,
        "well": columns[3] + 13.2,
        "out_right": columns[4] + 13.1,
    }
    for name, column in (("out_left", 1), ("inp", 2), ("well", 3), ("out_right", 4)):
        start = columns[column] + (11.64 if column == mirrored else 10.18) - 0.5
        sheet.hline(MET4, gap, start, channels[name] + 0.2, 0.6)
    for row in (1, 2):
        sheet.box(MET4, channels["tail"] - 0.2, rows[row] - 5.0, columns[3] - 11.6, rows[row] + 5.0)
    array_top = rows[3] + 11.305

    # risers to the amplifier
    sheet.vline(MET4, channels["out_left"], gap - 0.3, y_mirror + 2.2, 0.4)
    sheet.vline(MET4, channels["out_right"], gap - 0.3, y_mirror + 2.2, 0.4)
    for name in ("out_left", "out_right"):
        sheet.stack(channels[name], y_mirror + 2.0, 2, 4)
    sheet.vline(MET4, channels["inp"], gap - 0.3, y_pair + OTA_PAD + 0.2, 0.4)
    sheet.via("via3", channels["inp"], y_pair + OTA_PAD)
    sheet.vline(MET4, channels["tail"], rows[1] - 5.0, y_tail + 0.2, 0.4)
    sheet.stack(channels["tail"], y_tail, 2, 4)
    sheet.vline(MET4, channels["well"], gap - 0.3, y_pair - 11.3, 0.4)
    sheet.stack(channels["well"], y_pair - 11.5, 1, 4)
    sheet.hline(MET2, y_mirror + 2.0, channels["out_left"] - 0.3, OTA_RIGHT, 0.5)
    sheet.pin(MET2, "out", OTA_RIGHT - 1.0, y_mirror + 1.75, OTA_RIGHT, y_mirror + 2.25)

    # Bottom plates: one metal 3 plate on ref under every unit but the two well units, which
    # share a tail plate inside a clearance of at least 1.2 um.
    outline = (columns[0] - 12.035, rows[0] - 11.305, columns[-1] + 12.035, array_top)
    hole = (columns[3] - 14.365, rows[1] - 12.595, columns[3] + 14.365, rows[2] + 12.595)
    sheet.box(MET3, outline[0], outline[1], hole[0], outline[3])
    sheet.box(MET3, hole[2], outline[1], outline[2], outline[3])
    sheet.box(MET3, hole[0], outline[1], hole[2], hole[1])
    sheet.box(MET3, hole[0], hole[3], hole[2], outline[3])
    sheet.box(MET3, columns[3] - 12.035, rows[1], columns[3] + 12.035, rows[2])
    sheet.pin(MET3, "ref", columns[0] - 0.5, 0, columns[0] + 0.5, outline[1] + 0.5)

    # The top plates carry the well, the tap bus and the output, so a metal 5 plate on ref covers
    # the whole array, tied through the corner dummies.
    sheet.box(MET5, *outline)
    for column in (0, 5):
        for row in (0, 3):
            flip = -1 if column == mirrored else 1
            sheet.via("via4", columns[column] - flip * 2.0, rows[row])

    # WELL RESISTOR
    # Ten 50 um units in series, laid across, with a dummy line above and below on vss so that
    # the end units see the same neighbours in etch.
    res_y = [OTA_RES_Y + index * OTA_RES_PITCH for index in range(12)]
    for y in res_y:
        sheet.place_turned("ota_res", OTA_RES_X, y)
    sheet.box(OTA_RPM, OTA_RES_X - 27.28, res_y[0] - 0.635, OTA_RES_X + 27.28, res_y[-1] + 0.635)
    for y in (res_y[0], res_y[-1]):
        sheet.box(MET1, 0.6, y - 0.15, OTA_RES_X + 27.05, y + 0.15)
    for index in range(9):
        side = -1 if index % 2 == 0 else 1
        lower, upper = res_y[index + 1], res_y[index + 2]
        sheet.box(MET1, OTA_RES_X + side * 24.945, lower - 0.125, OTA_RES_X + side * 27.05, upper + 0.125)
    res_end = OTA_RES_X + 26.0
    sheet.via("via1", res_end, res_y[10])
    sheet.vline(MET2, res_end, res_y[10], y_pair - 11.5, 0.3)
    sheet.via("via1", res_end, y_pair - 11.5)
    sheet.stack(res_end, res_y[1], 1, 4)
    sheet.vline(MET4, res_end, res_y[1] - 0.2, OTA_TOP - 0.5, 0.4)
    sheet.stack(res_end, OTA_TOP - 0.5, 1, 4)

    # SUPPLIES AND OUTER RING
    sheet.ring(0.6, 0.6, OTA_RIGHT - 0.6, OTA_TOP - 2.5, PSDM)
    sheet.rails(0, OTA_RIGHT, 0.5, OTA_TOP - 0.5)
    sheet.via("via1", mirror_left + 1.0, y_mirror - 7.3)
    sheet.vline(MET2, mirror_left + 1.0, 0.6, y_mirror - 7.3, 0.3)
    sheet.via("via1", mirror_left + 1.0, 0.6)
    sheet.via("via1", tail_left + 1.0, y_pair + 11.5)
    sheet.vline(MET2, tail_left + 1.0, y_pair + 11.5, OTA_TOP - 0.5, 0.3)
    sheet.via("via1", tail_left + 1.0, OTA_TOP - 0.5)
    sheet.via("via1", tail_x[-1], y_pair + 0.14)
    sheet.hline(MET2, y_pair + 0.14, tail_x[-1], OTA_RIGHT, 0.4)
    sheet.pin(MET2, "vbp", OTA_RIGHT - 1.0, y_pair - 0.06, OTA_RIGHT, y_pair + 0.34)
    return sheet.cell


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
                sheet.place_mirrored(unit, x, y + finger.low + finger.high)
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
        sheet.place_turned("preamp_clamp", 0.0, Y_CLAMP + index * CLAMP_PITCH)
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
UNITS += ["out_n1", "out_n2", "out_p05", "out_p2"]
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
            sheet.strip(x - 0.22, n_ring_bottom, -n_width)
        sheet.strip(x - 0.22, bottom + p_width, p_ring_top)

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
UNITS += ["bias_n", "bias_p"]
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


# BIAS DISTRIBUTION
UNITS += ["biasdist_n", "biasdist_nc", "biasdist_p", "biasdist_pc", "biasdist_res"]
DIST_PITCH = 13.4  # 0.82 um between the diffusions of neighbouring 12 um gates
DIST_CASCODE = 5.0  # a cascode sits this far right of its mirror unit, so their right strips line up
DIST_RING = 6.9  # ring centre line from the centre of an end unit
DIST_LEFT = 1.3  # inner rings' left sides; the outer ring's is at 0
DIST_Y_N = 5.9
DIST_N_ROWS = 9.51  # 1.2 um between the NMOS diffusions
DIST_P_ROWS = 22.36  # 2 um between the PMOS diffusions, for the n-tap line
DIST_Y_R0 = 5.0
DIST_Y_R1 = 9.0
DIST_HEAD = 11.0  # head contacts of a resistor unit from its centre
DIST_N_PATTERN = "DABBAD"  # A is MN0 with MC0, B is MN1 with MC1
DIST_P_PATTERN = [None, 4, 3, 2, 1, 0, 0, 1, 2, 3, 4, None]  # k is MPk with MQk; None is a dummy
DIST_P_DRAINS = ["vbp", "ibias0", "ibias1", "ibias2", "ibias3"]  # of MQ0 to MQ4


def dummy_plate(sheet, x, y0, y1, half, side, y_reach):
    """Gate, source and drain of an end unit on one metal 1 plate, run out to the ring side."""
    sheet.box(MET1, x - half, y0, x + half, y1)
    sheet.box(MET1, side, y_reach - 0.5, x, y_reach + 0.5)


def source_rail(sheet, y, x0, x1, strips):
    """A metal 2 rail from ring side to ring side, with a via at both ends and on every source strip."""
    sheet.hline(MET2, y, x0, x1, 0.3)
    for x in (x0, x1, *strips):
        sheet.via("via1", x, y)


def li_tap_line(sheet, x0, x1, y):
    """An n-tap line contacted on li alone, so metal 1 crosses it freely. Its ends run into the
    ring sides at x0 and x1, and its contacts stop short of the ring's."""
    sheet.box(TAP, x0, y - 0.205, x1, y + 0.205)
    sheet.box(LI, x0, y - 0.165, x1, y + 0.165)
    sheet.box(NSDM, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
    count = int((x1 - x0 - 1.2) / 0.51) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.255
    for index in range(count):
        sheet.square(LICON, start + index * 0.51, y, 0.085)


def bias_distribution(units):
    sheet = Sheet("madstep_biasdist", units)
    pitch, shift = DIST_PITCH, DIST_CASCODE
    x_left = DIST_LEFT

    # NMOS rows
    y_n = DIST_Y_N
    y_nc = y_n + DIST_N_ROWS
    n_xs = [x_left + DIST_RING + index * pitch for index in range(len(DIST_N_PATTERN))]
    n_right = n_xs[-1] + DIST_RING
    n_bottom, n_top = y_n - 4.8, y_nc + 4.8

    # PMOS rows
    w_bottom = n_top + 2.0
    y_pc = w_bottom + 10.9
    y_p = y_pc + DIST_P_ROWS
    w_top = y_p + 10.9
    p_xs = [x_left + DIST_RING + index * pitch for index in range(len(DIST_P_PATTERN))]
    w_right = p_xs[-1] + DIST_RING

    # outer ring, edges and the vertical routes on metal 3
    outer_right, outer_top = w_right + 1.3, w_top + 1.3
    left, right = -0.33, outer_right + 0.33
    x_vgn = n_right + 2.5
    x_vcp = x_vgn + 3.0
    x_ib = x_vgn + 2 * DIST_HEAD
    x_vbp = x_vcp + 2 * DIST_HEAD

    # INPUT MIRROR
    # MN0 takes the outer columns and MN1 the inner ones (ABBA), so both share one centroid
    # and a linear gradient cancels, with a dummy at each end for the same etch on every
    # active column. Every mirror unit has its source on the left, so a source and drain
    # asymmetry is the same in both devices. Each cascode sits over its own mirror unit with
    # its source on the right, above the mirror drain.
    active = []
    for x, role in zip(n_xs, DIST_N_PATTERN):
        sheet.place("biasdist_n", x, y_n)
        if role == "D":
            side = x_left if x < n_xs[2] else n_right
            dummy_plate(sheet, x, y_n - 4.235, y_n + 4.155, 6.26, side, y_n)
            continue
        active.append((x, role))
        sheet.place("biasdist_nc", x + shift, y_nc)
        sheet.box(MET1, x + 6.03, y_n + 4.155, x + 6.26, y_nc - 4.155)  # drain up to the cascode source
    sheet.box(MET1, active[0][0] - 5.98, y_n - 4.235, active[-1][0] + 5.98, y_n - 4.005)
    sheet.box(MET1, active[0][0] + shift - 0.98, y_nc + 4.005, active[-1][0] + shift + 0.98, y_nc + 4.235)

    # sources, the two cascode nodes and the cascode drains
    source_rail(sheet, y_n - 2.0, x_left, n_right, [x - 6.145 for x, role in active])
    tracks = {"A": (y_n, y_nc - 2.0, x_vgn), "B": (y_n + 2.0, y_nc + 1.0, x_vcp)}
    for role, (y_source, y_drain, x_out) in tracks.items():
        strips = [x + 6.145 for x, other in active if other == role]
        sheet.hline(MET2, y_source, strips[0] - 0.16, strips[-1] + 0.16, 0.3)
        drains = [x + shift - 1.145 for x, other in active if other == role]
        sheet.hline(MET2, y_drain, drains[0] - 0.16, x_out + 0.2, 0.3)
        for x in strips:
            sheet.via("via1", x, y_source)
        for x in drains:
            sheet.via("via1", x, y_drain)
        sheet.via("via2", x_out, y_drain)

    # vgn from the mirror gates out under the dummy
    y_gate = y_n - 4.12
    sheet.via("via1", active[-1][0] + 4.0, y_gate)
    sheet.hline(MET2, y_gate, active[-1][0] + 4.0, x_vgn + 0.2, 0.3)
    sheet.via("via2", x_vgn, y_gate)

    # ibias from the left edge along the cascode gates to R0
    y_ibias = y_nc + 4.12
    sheet.via("via1", active[-1][0] + shift, y_ibias)
    sheet.hline(MET2, y_ibias, left, x_ib + 0.2, 0.3)
    sheet.via("via2", x_ib, y_ibias)

    # RESISTORS
    # R0 and R1 only set the cascodes' headroom, so they are neither matched nor given dummies.
    for x, y in ((x_vgn + DIST_HEAD, DIST_Y_R0), (x_vcp + DIST_HEAD, DIST_Y_R1)):
        sheet.place_turned("biasdist_res", x, y)
        for end in (-DIST_HEAD, DIST_HEAD):
            sheet.stack(x + end, y, 1, 3)
    sheet.vline(MET3, x_vgn, y_gate - 0.2, tracks["A"][1] + 0.2, 0.4)
    sheet.vline(MET3, x_ib, DIST_Y_R0 - 0.2, y_ibias + 0.2, 0.4)

    # OUTPUT MIRROR
    # Each device takes two columns placed symmetrically about the centre, MP0 in the middle
    # two, so that all five share one centroid and each copy sees the gradient that its diode
    # sees. A dummy at each end gives the end columns the same neighbours in etch. The cascode
    # row has no dummies, since a cascode's threshold reaches the copy only through the small
    # change that it makes in VSD.
    columns = []
    for x, device in zip(p_xs, DIST_P_PATTERN):
        sheet.place("biasdist_p", x, y_p)
        if device is None:
            side = x_left if x < p_xs[5] else w_right
            dummy_plate(sheet, x, y_p - 10.18, y_p + 10.255, 6.26, side, y_p + 5.0)
            continue
        columns.append((x, device))
        sheet.place("biasdist_pc", x + shift, y_pc)
        sheet.box(MET1, x + 6.03, y_pc + 10.18, x + 6.26, y_p - 10.18)  # drain down to the cascode source
    sheet.box(MET1, columns[0][0] - 5.98, y_p + 10.025, columns[-1][0] + 5.98, y_p + 10.255)
    sheet.box(MET1, columns[0][0] + shift - 0.98, y_pc - 10.255, columns[-1][0] + shift + 0.98, y_pc - 10.025)

    # The rows are over 15 um from the ring between them (LU.3), so an n-tap line runs there.
    li_tap_line(sheet, x_left, w_right, y_pc + 11.18)

    # sources on vdd, the five cascode nodes and the drains
    source_rail(sheet, y_p - 8.0, x_left, w_right, [x - 6.145 for x, device in columns])
    for device, name in enumerate(DIST_P_DRAINS):
        xs = [x for x, other in columns if other == device]
        y_node = y_p - 6.0 + 2.0 * device
        y_drain = y_pc - 6.0 + 3.0 * device
        sheet.hline(MET2, y_node, xs[0] + 5.985, xs[-1] + 6.305, 0.3)
        end = x_vbp + 0.2 if device == 0 else right
        sheet.hline(MET2, y_drain, xs[0] + 3.695, end, 0.3)
        for x in xs:
            sheet.via("via1", x + 6.145, y_node)
            sheet.via("via1", x + shift - 1.145, y_drain)
        if device == 0:
            sheet.via("via2", x_vbp, y_drain)
        else:
            sheet.pin(MET2, name, right - 0.6, y_drain - 0.15, right, y_drain + 0.15)

    # vcp and vbp up from R1 to the gate lines
    y_vcp_gate, y_vbp_gate = y_pc - 10.14, y_p + 10.14
    sheet.stack(x_vcp, y_vcp_gate, 1, 3)
    sheet.stack(x_vbp, y_vbp_gate, 1, 3)
    sheet.vline(MET3, x_vcp, DIST_Y_R1 - 0.2, y_vcp_gate + 0.2, 0.4)
    sheet.vline(MET3, x_vbp, DIST_Y_R1 - 0.2, y_vbp_gate + 0.2, 0.4)

    # TAPS AND WELL
    sheet.ring(x_left, n_bottom, n_right, n_top, PSDM)
    sheet.ring(x_left, w_bottom, w_right, w_top, NSDM)
    sheet.box(NWELL, x_left - 0.385, w_bottom - 0.385, w_right + 0.385, w_top + 0.385)
    sheet.ring(0, 0, outer_right, outer_top, PSDM)
    for x in (x_left, (x_left + n_right) / 2, n_right):
        sheet.vline(MET1, x, 0, n_bottom, 0.4)
    for x in (x_left + 20.0, (x_left + w_right) / 2, w_right - 20.0):
        sheet.via("via1", x, w_top)
        sheet.via("via1", x, outer_top + 1.0)
        sheet.vline(MET2, x, w_top, outer_top + 1.0, 0.3)

    # PORTS
    sheet.rails(left, right, 0, outer_top + 1.0)
    sheet.pin(MET2, "ibias", left, y_ibias - 0.15, left + 0.6, y_ibias + 0.15)
    sheet.label(MET3, "vbp", x_vbp, y_p)
    sheet.label(MET3, "vcp", x_vcp, y_nc)
    sheet.label(MET3, "vgn", x_vgn, y_n)
    return sheet.cell


# DECOUPLING
UNITS += ["decap"]
DECAP_PITCH = 4.29  # units abut, each end strip shared with the next unit
DECAP_COLUMNS = 25
DECAP_PAIRS = 10
DECAP_CONTACT = 2.62  # gate contact line above a unit's origin; the row above mirrors about it
DECAP_LOW = -2.655  # diffusion bottom from a unit's origin
DECAP_EDGE = 2.29  # half width of a unit's diffusion
DECAP_TAP = 0.605  # tap line centre from the diffusion edge that it faces
DECAP_RING = 0.7  # ring side centre from the end diffusions
DECAP_PAIR_PITCH = 2 * (DECAP_CONTACT - DECAP_LOW + DECAP_TAP)
DECAP_RISER_EVERY = 4  # a vdd riser over every fourth gate, a vss riser over every fourth strip


def decap_tap_line(sheet, x0, x1, y):
    """A p-tap line on metal 1 whose ends join the ring sides at x0 and x1. Its contacts stop
    short of the ring's own."""
    sheet.box(TAP, x0, y - 0.205, x1, y + 0.205)
    sheet.box(LI, x0, y - 0.165, x1, y + 0.165)
    sheet.box(MET1, x0, y - 0.145, x1, y + 0.145)
    sheet.box(PSDM, x0, y - 0.33, x1, y + 0.33)
    count = int((x1 - x0 - 1.2) / 0.51) + 1
    start = (x0 + x1) / 2 - (count - 1) * 0.255
    for index in range(count):
        sheet.square(LICON, start + index * 0.51, y, 0.085)
        sheet.square(MCON, start + index * 0.51, y, 0.085)


def decoupling(units):
    sheet = Sheet("madstep_decap", units)
    pitch = DECAP_PITCH
    xs = [DECAP_RING + DECAP_EDGE + index * pitch for index in range(DECAP_COLUMNS)]
    strips = [xs[0] - pitch / 2 + index * pitch for index in range(DECAP_COLUMNS + 1)]
    ring_right = xs[-1] + DECAP_EDGE + DECAP_RING
    rows = [DECAP_TAP - DECAP_LOW + index * DECAP_PAIR_PITCH for index in range(DECAP_PAIRS)]
    taps = [0.0] + [y + 2 * DECAP_CONTACT - DECAP_LOW + DECAP_TAP for y in rows]
    ring_top = taps[-1]
    left, right = -0.33, ring_right + 0.33

    # UNITS
    # Every unit is the same finger on one regular pitch, so the array is a plain repeat that
    # needs no matching and no dummies. Rows come in pairs mirrored about their shared gate
    # contact, and a p-tap line runs between pairs, so every diffusion edge that is not a gate
    # contact faces a tap 0.4 um away and the source and drain strips drop straight onto it.
    for y in rows:
        bottom, top = y + DECAP_LOW, y + 2 * DECAP_CONTACT - DECAP_LOW
        for x in xs:
            sheet.place("decap", x, y)
            sheet.place_mirrored("decap", x, y + 2 * DECAP_CONTACT)
        sheet.box(NSDM, xs[0] - 2.415, bottom - 0.125, xs[-1] + 2.415, top + 0.125)  # bridges the gap over the gate contacts
        sheet.hline(MET1, y + DECAP_CONTACT, xs[0] - 1.98, xs[-1] + 1.98, 0.23)  # gate bar on vdd
        for x in strips:
            sheet.box(MET1, x - 0.115, bottom - DECAP_TAP, x + 0.115, bottom + 0.2)
            sheet.box(MET1, x - 0.115, top - 0.2, x + 0.115, top + DECAP_TAP)

    # TAPS
    # The ring's bottom and top sides close the first and last pair; the lines between pairs
    # join its sides.
    sheet.ring(0, 0, ring_right, ring_top, PSDM)
    for y in taps[1:-1]:
        decap_tap_line(sheet, 0, ring_right, y)

    # RISERS
    # vdd rises on metal 3 from every gate bar to the top rail and vss on metal 2 from every tap
    # line to the ring, so no current runs far along a 0.23 um bar or strip.
    vdd_y = ring_top + 1.0
    for x in xs[::DECAP_RISER_EVERY]:
        for y in rows:
            sheet.stack(x, y + DECAP_CONTACT, 1, 3)
        sheet.stack(x, vdd_y, 1, 3)
        sheet.vline(MET3, x, rows[0] + DECAP_CONTACT - 0.5, vdd_y + 0.5, 1.0)
    for x in strips[DECAP_RISER_EVERY // 2::DECAP_RISER_EVERY]:
        for y in taps:
            sheet.via("via1", x, y)
        sheet.vline(MET2, x, -0.2, ring_top + 0.2, 0.4)

    # PORTS
    sheet.rails(left, right, 0, vdd_y)
    return sheet.cell


BLOCKS = [follower_ota, preamp, output_stage, bias, bias_distribution, decoupling]  # the draw functions above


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
