#!/usr/bin/env python3
import argparse
import math
from pathlib import Path

import gdstk

# LAYERS
NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}
PIN = {layer: (layer[0], 16) for layer in (MET1, MET2, MET3, MET4, MET5)}  # Magic reads these as ports

# SWITCH BLOCK HEIGHTS
Y_PTAP = 1.8
Y_NMOS = 3.0
Y_MID = 4.855  # source and drain vias between the two rows
Y_PMOS = 6.735
Y_NTAP = 8.035
Y_TOP = 8.42  # top of the n-well
Y_EN = 2.3  # via on the nfet gate contact
Y_BUS_EVEN = Y_TOP + 1.0  # even bus (or vth) above the switch row, away from the gate lines
Y_BUS_ODD = Y_TOP + 2.2  # 0.8 um from the even bus
Y_RING = 0.7  # bottom side of the guard ring, under the vss rail

# CUT STACKS
# half sizes of the cut and of the metal around it
VIAS = {
    "mcon": ((MCON, 0.085), (MET1, 0.145)),
    "via1": ((VIA1, 0.075), (MET1, 0.16), (MET2, 0.16)),
    "via2": ((VIA2, 0.1), (MET2, 0.185), (MET3, 0.2)),
    "via3": ((VIA3, 0.1), (MET3, 0.2), (MET4, 0.2)),
    "via4": ((VIA4, 0.4), (MET4, 0.59), (MET5, 0.8)),
}

UNITS = ["res2p85", "res1p41", "nfet", "pfet", "mim"]


def snap(value):
    return round(value * 200) / 200


class Sheet:
    def __init__(self, name, units):
        self.cell = gdstk.Cell(name)
        self.units = units

    def box(self, layer, x0, y0, x1, y1):
        corner0 = (snap(min(x0, x1)), snap(min(y0, y1)))
        corner1 = (snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.add(gdstk.rectangle(corner0, corner1, layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def place(self, unit, x, y):
        self.cell.add(gdstk.Reference(self.units[unit], (x, y)))

    def place_mirrored(self, unit, x, y):
        self.cell.add(gdstk.Reference(self.units[unit], (x, y), x_reflection=True))

    def place_turned(self, unit, x, y):
        self.cell.add(gdstk.Reference(self.units[unit], (x, y), rotation=math.pi / 2))

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x, y), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def via(self, stack, x, y):
        for layer, half in VIAS[stack]:
            self.square(layer, x, y, half)

    def stack(self, x, y, bottom, top):
        """Cuts from metal BOTTOM up to metal TOP at one point."""
        for level in range(bottom, top):
            self.via(f"via{level}", x, y)
            if level > bottom and level == 3:
                self.square(MET3, x, y, 0.25)  # a bare via2 and via3 landing is under the metal 3 area rule

    def strip(self, x, y0, y1):
        """A source or drain strip of a 0.15 um unit carried on to y1."""
        self.box(MET1, x - 0.115, y0, x + 0.115, y1)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def hline(self, layer, y, x0, x1, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    # PORTS
    def pin(self, layer, name, x0, y0, x1, y1):
        """A port: metal, the same box on the pin purpose, and its label, which Magic makes a port."""
        self.box(layer, x0, y0, x1, y1)
        self.box(PIN[layer], x0, y0, x1, y1)
        x, y = snap((x0 + x1) / 2), snap((y0 + y1) / 2)
        self.cell.add(gdstk.Label(name, (x, y), layer=PIN[layer][0], texttype=PIN[layer][1]))

    def rails(self, x0, x1, y_vss, y_vdd, width=1.0):
        """Metal 1 vss and vdd rails across the whole cell, each a pin along its length."""
        self.pin(MET1, "vss", x0, y_vss - width / 2, x1, y_vss + width / 2)
        self.pin(MET1, "vdd", x0, y_vdd - width / 2, x1, y_vdd + width / 2)

    # TAPS AND WELL
    def ring(self, x0, y0, x1, y1, implant, gaps=()):
        """A tap ring on the outline x0..x1, y0..y1 (tap centre lines), contacted to metal 1
        at every 0.51 um all round: p-tap on psdm as a guard ring, n-tap on nsdm as a well tie.
        Each gap (x0, y0, x1, y1) keeps metal 1 and its contacts out of a box where another
        net crosses the ring on metal 1; the tap and li run on under it."""
        def clear(x, y):
            return all(not (gx0 - 0.3 < x < gx1 + 0.3 and gy0 - 0.3 < y < gy1 + 0.3) for gx0, gy0, gx1, gy1 in gaps)

        for hx0, hy0, hx1, hy1 in ((x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)):
            self.box(TAP, hx0 - 0.205, hy0 - 0.205, hx1 + 0.205, hy1 + 0.205)
            self.box(LI, hx0 - 0.165, hy0 - 0.165, hx1 + 0.165, hy1 + 0.165)
            self.box(implant, hx0 - 0.33, hy0 - 0.33, hx1 + 0.33, hy1 + 0.33)
            side = gdstk.rectangle((snap(hx0 - 0.165), snap(hy0 - 0.165)), (snap(hx1 + 0.165), snap(hy1 + 0.165)))
            holes = [gdstk.rectangle((gx0 - 0.14, gy0 - 0.14), (gx1 + 0.14, gy1 + 0.14)) for gx0, gy0, gx1, gy1 in gaps]
            self.cell.add(*gdstk.boolean(side, holes, "not", layer=MET1[0], datatype=MET1[1]))
            length = max(hx1 - hx0, hy1 - hy0)
            count = int((length - 0.6) / 0.51) + 1
            for index in range(count):
                t = (length - (count - 1) * 0.51) / 2 + index * 0.51
                x, y = (snap(hx0 + t), hy0) if hy0 == hy1 else (hx0, snap(hy0 + t))
                self.square(LICON, x, y, 0.085)
                if clear(x, y):
                    self.square(MCON, x, y, 0.085)

    def tap_strip(self, x0, x1, y, implant):
        """A tap line strapped on metal 1 at every contact, so no switch sits more than 0.26 um
        of li from metal."""
        self.box(TAP, x0, y - 0.205, x1, y + 0.205)
        self.box(LI, x0, y - 0.165, x1, y + 0.165)
        self.box(MET1, x0, y - 0.145, x1, y + 0.145)
        self.box(implant, x0 - 0.125, y - 0.33, x1 + 0.125, y + 0.33)
        count = int((x1 - x0 - 0.41) / 0.51) + 1
        start = snap((x0 + x1) / 2 - (count - 1) * 0.255)
        for index in range(count):
            self.square(LICON, start + index * 0.51, y, 0.085)
            self.square(MCON, start + index * 0.51, y, 0.085)

    def switch_taps(self, x0, x1):
        self.tap_strip(x0, x1, Y_PTAP, PSDM)
        self.tap_strip(x0, x1, Y_NTAP, NSDM)
        self.box(NWELL, x0 - 0.18, Y_PMOS - 0.99, x1 + 0.18, Y_TOP)

    # SWITCHES
    def switch(self, x, side, bus_y, enable, complement):
        """One complementary pair; side +1 puts the source on the right."""
        self.place("nfet", x, Y_NMOS)
        self.place("pfet", x, Y_PMOS)
        for sign in (side, -side):
            self.box(MET1, x + sign * 0.105, Y_NMOS + 0.6, x + sign * 0.335, Y_PMOS - 0.6)
            self.box(MET1, x + sign * 0.105, Y_MID - 0.16, x + sign * 0.755, Y_MID + 0.16)
            self.via("via1", x + sign * 0.755, Y_MID)
        drain = x - side * 0.755
        self.vline(MET2, drain, Y_MID, bus_y, 0.3)
        self.via("via2", drain, bus_y)

        # Both gate lines go down to the bottom edge on metal 2, so metal 1 is free for the
        # tap strap and the guard ring that they cross. The en via steps aside under the nfet,
        # since an enb jog there would pass over the drain.
        self.box(MET1, x - 0.61, Y_NMOS - 0.735, x + 0.145, Y_NMOS - 0.505)
        self.via("via1", x - 0.45, Y_EN)
        self.vline(MET2, x - 0.45, 0.3, Y_EN, 0.2)
        self.pin(MET2, enable, x - 0.55, 0, x - 0.35, 0.3)
        self.via("via1", x, Y_PMOS + 0.64)
        self.vline(MET2, x, 0.3, Y_PMOS + 0.64, 0.2)
        self.pin(MET2, complement, x - 0.1, 0, x + 0.1, 0.3)

    def dummy_switch(self, x, strap):
        """A pair held off on the strapped taps; strap takes vss up to the string dummies."""
        self.place("nfet", x, Y_NMOS)
        self.place("pfet", x, Y_PMOS)
        self.box(MET1, x - 0.335, Y_PMOS - 0.68, x + 0.335, Y_NTAP + 0.145)
        self.box(MET1, x - 0.335, Y_NMOS - 1.345, x + 0.335, Y_NMOS + 0.655)
        self.box(MET1, x, Y_NMOS - 0.16, strap, Y_NMOS + 0.16)
        self.via("via1", strap, Y_NMOS)

    # STRING
    def head(self, columns, pitch, half_width, head_y, via_x, via_y):
        """Join the contact heads of one or two segments and drop a via on them."""
        left = min(min(columns) * pitch - half_width, via_x - 0.16)
        right = max(max(columns) * pitch + half_width, via_x + 0.16)
        self.box(MET1, left, head_y[0], right, head_y[1])
        self.via("via1", via_x, via_y)


def enclose(sheet, x0, x1, top):
    """Guard ring, rails and the switch-row strap for a string cell whose devices lie within
    x0..x1 and under top. Returns the cell's left and right edges."""
    # The ring keeps 1.2 um from the n-well and every device. It is the strings' substrate tie,
    # together with the switch-row p-tap strap that joins it at both sides.
    left, right = snap(x0 - 1.2), snap(x1 + 1.2)
    edge_left, edge_right = left - 0.6, right + 0.6
    rail = (Y_NTAP - 0.3, Y_NTAP + 0.3)
    sheet.ring(left, Y_RING, right, top, PSDM, gaps=[(left - 1, rail[0], left + 1, rail[1]), (right - 1, rail[0], right + 1, rail[1])])
    sheet.hline(MET1, Y_PTAP, left, right, 0.29)

    # vss on the ring's bottom side; vdd over the switch-row n-tap, crossing the ring's sides
    # in its metal gaps
    sheet.pin(MET1, "vss", edge_left, Y_RING - 0.5, edge_right, Y_RING + 0.5)
    sheet.pin(MET1, "vdd", edge_left, rail[0], edge_right, rail[1])
    return edge_left, edge_right


def load_units(folder):
    units = {}
    for name in UNITS:
        library = gdstk.read_gds(str(folder / f"madstep_unit_{name}.gds"))
        units[name] = library.top_level()[0]
        units[name].filter([(235, 4)])  # the generator's cell boundary clashes once flattened
    return units


# MAIN STRING
MAIN_PITCH = 4.86  # 2.85 um segments with 2 um gaps; two tap lines fit in each gap
MAIN_HEAD = (8.125, 10.17)
MAIN_VIA = 9.15
ROW_A = 20.35
ROW_B = 43.21


def main_string(units):
    sheet = Sheet("madstep_mainstring", units)
    pitch = MAIN_PITCH

    def gap(boundary):
        return (boundary - 0.5) * pitch

    # A dummy column at each end of each row gives the end segments the same neighbours in etch.
    for row in (ROW_A, ROW_B):
        for column in range(-1, 17):
            sheet.place("res2p85", column * pitch, row)

    # Fold the string: row A holds segments 0..15 left to right and row B segments 16..31 right
    # to left, so taps k and 32-k share a gap. Under a gradient along the rows the two halves stay
    # equal, tap 16 stays exact, and the bow of the tap errors is a quarter of one row of 32.
    taps = []
    for boundary in range(17):
        columns = [c for c in (boundary - 1, boundary) if 0 <= c <= 15]
        end = 1 if boundary % 2 == 0 else -1
        taps.append((boundary, ROW_A, end, columns, gap(boundary) - 0.46, +1))
        if boundary < 16:
            taps.append((32 - boundary, ROW_B, -end, columns, gap(boundary) + 0.46, -1))
    for tap, row, end, columns, line, side in taps:
        head = sorted(row + end * h for h in MAIN_HEAD)
        sheet.head(columns, pitch, 1.405, head, line, row + end * MAIN_VIA)
        sheet.vline(MET2, line, Y_MID, row + end * MAIN_VIA, 0.3)
        bus = Y_BUS_EVEN if tap % 2 == 0 else Y_BUS_ODD
        sheet.switch(line - side * 0.755, side, bus, f"en{tap}", f"enb{tap}")
    sheet.box(MET1, 15 * pitch - 1.405, ROW_A + MAIN_HEAD[0], 15 * pitch + 1.405, ROW_B - MAIN_HEAD[0])

    # The switch row ends in a dummy pair on each side for the same reason, and its vss strap
    # ties the string dummies.
    for strap, switch in ((-pitch - 0.3, gap(0) - 0.75 * pitch), (16 * pitch + 0.3, gap(16) + 0.25 * pitch)):
        sheet.dummy_switch(switch, strap)
        sheet.vline(MET2, strap, Y_NMOS, ROW_B + MAIN_VIA, 0.3)
        for row in (ROW_A, ROW_B):
            for end in (-1, 1):
                sheet.via("via1", strap, row + end * MAIN_VIA)
    left, right = gap(0) - 0.75 * pitch - 0.6, gap(16) + 0.25 * pitch + 0.6
    sheet.switch_taps(left, right)
    box = sheet.cell.bounding_box()
    edge_left, edge_right = enclose(sheet, box[0][0], box[1][0], box[1][1] + 1.2)

    # The buses run above the switch row, so that no gate line passes under them, and leave
    # at the right edge towards the followers.
    even = [line - side * 1.51 for tap, row, end, columns, line, side in taps if tap % 2 == 0]
    odd = [line - side * 1.51 for tap, row, end, columns, line, side in taps if tap % 2 == 1]
    for name, y, drains in (("bus_even", Y_BUS_EVEN, even), ("bus_odd", Y_BUS_ODD, odd)):
        sheet.hline(MET3, y, min(drains) - 0.2, edge_right, 0.4)
        sheet.pin(MET3, name, edge_right - 1.0, y - 0.2, edge_right, y + 0.2)

    # references out at the left edge
    for name, line, y in (("vrefl", gap(0) - 0.46, Y_BUS_ODD + 1.0), ("vrefh", gap(0) + 0.46, Y_BUS_ODD + 1.8)):
        sheet.via("via2", line, y)
        sheet.hline(MET3, y, edge_left, line + 0.2, 0.4)
        sheet.pin(MET3, name, edge_left, y - 0.2, edge_left + 1.0, y + 0.2)
    return sheet.cell


# SUB-STRING
SUB_PITCH = 3.0  # 1.41 um segments with 1.6 um gaps for the node line
SUB_HEAD = (53.615, 55.72)
SUB_VIA = 54.665
ROW_SUB = 65.935
MIM_X = 42.0
MIM_PITCH = 23.61  # capm plates 1.4 um apart over one merged bottom plate


def sub_string(units):
    sheet = Sheet("madstep_substring", units)
    pitch = SUB_PITCH

    def gap(boundary):
        return (boundary - 0.5) * pitch

    # dummy column at each end, as in the main string
    for column in range(-1, 9):
        sheet.place("res1p41", column * pitch, ROW_SUB)

    # node k in the gap left of segment k, its switch to the right so the source via sits in the gap
    for node in range(9):
        columns = [c for c in (node - 1, node) if 0 <= c <= 7]
        end = -1 if node % 2 == 0 else 1
        head = sorted(ROW_SUB + end * h for h in SUB_HEAD)
        sheet.head(columns, pitch, 0.655, head, gap(node), ROW_SUB + end * SUB_VIA)
        sheet.vline(MET2, gap(node), Y_MID, ROW_SUB + end * SUB_VIA, 0.3)
        sheet.switch(gap(node) + 0.755, -1, Y_BUS_EVEN, f"ensub{node}", f"ensubb{node}")

    # dummy pair at each end of the switch row
    for strap, switch in ((-pitch - 0.6, gap(-1) + 0.755), (8 * pitch + 0.6, gap(9) + 0.755)):
        sheet.dummy_switch(switch, strap)
        sheet.vline(MET2, strap, Y_NMOS, ROW_SUB + SUB_VIA, 0.3)
        for end in (-1, 1):
            sheet.via("via1", strap, ROW_SUB + end * SUB_VIA)
    left, right = gap(-1) + 0.755 - 0.6, gap(9) + 0.755 + 0.6
    sheet.switch_taps(left, right)

    # Hold capacitor: two units stacked in one array, so that both see the same edges, on
    # one metal 3 bottom plate (vrefl) with the top plates (vth) joined on metal 4.
    bottom = 12.805  # plates clear of the guard ring
    for index in range(2):
        sheet.place("mim", MIM_X, bottom + index * MIM_PITCH)
    sheet.box(MET4, MIM_X - 11.64, bottom + 10.91, MIM_X + 10.18, bottom + MIM_PITCH - 10.91)
    sheet.box(MET4, MIM_X + 11.535, bottom + 11.245, MIM_X + 12.015, bottom + MIM_PITCH - 11.245)
    sheet.box(MET3, MIM_X - 12.035, bottom + 11.305, MIM_X + 12.035, bottom + MIM_PITCH - 11.305)

    # The metal 5 shield over both plates sits on vrefl, the threshold's own reference, so a
    # wire of the level above couples to vrefl and not to vth.
    middle = bottom + MIM_PITCH / 2
    sheet.box(MET4, MIM_X + 11.535, middle - 0.59, MIM_X + 13.2, middle + 0.59)
    sheet.via("via4", MIM_X + 12.61, middle)
    sheet.box(MET5, MIM_X - 12.4, bottom - 11.7, MIM_X + 13.41, bottom + MIM_PITCH + 11.7)

    box = sheet.cell.bounding_box()
    top = box[1][1] + 1.2
    edge_left, edge_right = enclose(sheet, box[0][0], box[1][0], top)

    # vth runs above the switch row, clear of the gate lines, enters the lower top plate from
    # the left, and leaves at the left edge towards the preamp
    entry = MIM_X - 13.535  # 1.3 um from the bottom plate and 1.5 um from capm
    sheet.hline(MET3, Y_BUS_EVEN, edge_left, entry + 0.2, 0.4)
    sheet.via("via3", entry, Y_BUS_EVEN)
    sheet.hline(MET4, Y_BUS_EVEN, entry - 0.2, MIM_X - 11.0, 0.4)
    sheet.pin(MET3, "vth", edge_left, Y_BUS_EVEN - 0.2, edge_left + 1.0, Y_BUS_EVEN + 0.2)

    # bottom plate out at the right edge; string ends out at the top
    sheet.box(MET3, MIM_X + 12.0, bottom - 0.5, edge_right, bottom + 0.5)
    sheet.pin(MET3, "vrefl", edge_right - 1.0, bottom - 0.5, edge_right, bottom + 0.5)
    for name, node in (("top_even", 0), ("top_odd", 8)):
        sheet.via("via2", gap(node), Y_BUS_ODD + 0.4)
        sheet.vline(MET3, gap(node), Y_BUS_ODD + 0.2, top + 0.6, 0.4)
        sheet.pin(MET3, name, gap(node) - 0.2, top - 0.4, gap(node) + 0.2, top + 0.6)
    return sheet.cell


def write(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--units", default="build/gds/units", help="folder of the unit devices")
    parser.add_argument("--out", default="build/gds", help="folder for the cells")
    args = parser.parse_args()
    units = load_units(Path(args.units))
    for draw in (main_string, sub_string):
        cell = draw(units)
        write(cell, Path(args.out) / f"{cell.name}.gds")


if __name__ == "__main__":
    main()
