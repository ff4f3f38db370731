#!/usr/bin/env python3
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met4": (71, 5)}

MIRROR = {"INP": "INN", "dn": "dp", "on": "op", "onb": "opb", "OUTN": "OUTP",
          "q": "qb", "s1": "s2", "d3": "d1"}
MIRROR.update({value: key for key, value in MIRROR.items()})

TRACK = 0.45         # routing pitch in every channel
STUB = 0.26          # met1 column and met2 track width, wide enough for via1
LENGTH = 0.15


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(db.DBox(
            snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    def save(self, folder):
        self.layout.write(os.path.join(folder, self.cell.name + ".gds"))


# TRANSISTORS

def contacts(start, stop, size, pitch):
    count = max(1, int((stop - start - size) / pitch + 1e-9) + 1)
    first = (start + stop) / 2 - (count - 1) * pitch / 2
    return [first + k * pitch for k in range(count)]


def mos(sheet, kind, width, x, edge, nets, lvt=False):
    """One finger; N devices hang below edge with the gate pad above it, P devices stand on it."""
    up = 1 if kind == "n" else -1
    low, high = (edge - width, edge) if kind == "n" else (edge, edge + width)
    reach = LENGTH / 2 + 0.29
    sheet.box("diff", x - reach, low, x + reach, high)
    near = high if kind == "n" else low

    # gate and its pad
    sheet.box("poly", x - LENGTH / 2, low - 0.13 if kind == "n" else high + 0.13, x + LENGTH / 2, near + up * 0.22)
    sheet.box("poly", x - 0.165, near + up * 0.22, x + 0.165, near + up * 0.55)
    pad = near + up * 0.385
    sheet.square("licon", x, pad, 0.17)
    sheet.box("li", x - 0.115, pad - 0.185, x + 0.115, pad + 0.185)
    sheet.square("mcon", x, pad, 0.17)
    sheet.box("met1", x - STUB / 2, pad - 0.145, x + STUB / 2, pad + 0.145)
    if lvt:
        sheet.box("lvtn", x - reach - 0.18, low - 0.18, x + reach + 0.18, high + 0.18)

    # source and drain columns
    ends = {}
    for side, net in zip((-1, 1), (nets[0], nets[2])):
        column = x + side * (LENGTH / 2 + 0.14)
        rows = contacts(low + 0.06, high - 0.06, 0.17, 0.34)
        for y in rows:
            sheet.square("licon", column, y, 0.17)
        li_low, li_high = rows[0] - 0.165, rows[-1] + 0.165
        sheet.box("li", column - 0.085, li_low, column + 0.085, li_high)
        for y in contacts(li_low, li_high, 0.17, 0.36):
            sheet.square("mcon", column, y, 0.17)
        far = li_low - 0.06 if kind == "n" else li_high + 0.06
        sheet.box("met1", column - STUB / 2, li_low - 0.06, column + STUB / 2, li_high + 0.06)
        ends[side] = (net, column, far)
    return {"gate": (nets[1], x, pad), "left": ends[-1], "right": ends[1], "low": low, "high": high,
            "span": (x - reach, x + reach)}


def via1(sheet, x, y):
    sheet.square("via1", x, y, 0.15)
    sheet.box("met1", x - STUB / 2, y - 0.16, x + STUB / 2, y + 0.16)


def rail(sheet, kind, y, left, right):
    """Supply rail on met1 over a tap strip; y is the rail's lower edge."""
    sheet.box("met1", left, y, right, y + 0.48)
    sheet.box("tap", left + 0.1, y + 0.035, right - 0.1, y + 0.445)
    sheet.box("li", left + 0.1, y + 0.065, right - 0.1, y + 0.415)
    for x in contacts(left + 0.2, right - 0.2, 0.17, 0.5):
        sheet.square("licon", x, y + 0.24, 0.17)
        sheet.square("mcon", x, y + 0.24, 0.17)
    sheet.box("psdm" if kind == "p" else "nsdm", left - 0.025, y - 0.09, right + 0.025, y + 0.57)


# CELLS OF TRANSISTORS

def transistor_cell(name, devices, jumpers, tracks, ports, screens=None):
    """Devices in an N row and a P row, gates joined in a middle channel, drains in outer channels.

    Every vertical wire is met1 and every horizontal one is met2, so wires of different nets
    cross freely. Each net owns its columns and, in each channel, one track. A net in screens
    has two middle tracks, joined at the axis and each reaching at least the given distance
    either side of it.
    """
    screens = screens or {}
    sheet = Sheet(name)
    for kind, width, x, nets, lvt in list(devices):
        if x < 0:
            swapped = tuple(MIRROR.get(net, net) for net in reversed(nets))
            devices.append((kind, width, -x, swapped, lvt))
    for net, x, channels in list(jumpers):
        if x < 0:
            jumpers.append((MIRROR.get(net, net), -x, channels))

    tallest_n = max(width for kind, width, *_ in devices if kind == "n")
    tallest_p = max(width for kind, width, *_ in devices if kind == "p")
    rows = {"bottom": 0.8}
    top_n = rows["bottom"] + (len(tracks["bottom"]) - 1) * TRACK + 0.45 + tallest_n
    rows["middle"] = top_n + 0.8
    bottom_p = rows["middle"] + (len(tracks["middle"]) - 1) * TRACK + 0.8
    rows["top"] = bottom_p + tallest_p + 0.45
    vdd = rows["top"] + (len(tracks["top"]) - 1) * TRACK + 0.3

    def track_y(channel, net, near=None):
        heights = [rows[channel] + index * TRACK for index, names in enumerate(tracks[channel]) if net in names]
        if not heights:
            raise KeyError(f"{name}: no {channel} track for {net}")
        return min(heights, key=lambda y: abs(y - near)) if near is not None else heights[0]

    vias = {}

    def connect(channel, net, x, y):
        vias.setdefault((channel, net, y), []).append(x)
        via1(sheet, x, y)

    drawn = [mos(sheet, kind, width, x, top_n if kind == "n" else bottom_p, nets, lvt)
             for kind, width, x, nets, lvt in devices]
    left = min(item["span"][0] for item in drawn) - 1.3
    right = max(item["span"][1] for item in drawn) + 1.3

    # source and drain stubs
    for (kind, *_), item in zip(devices, drawn):
        channel, supply = ("bottom", "VSS") if kind == "n" else ("top", "VDD")
        for net, column, far in (item["left"], item["right"]):
            if net == supply:
                target = 0.24 if kind == "n" else vdd + 0.24
            else:
                target = track_y(channel, net)
                connect(channel, net, column, target)
            sheet.box("met1", column - STUB / 2, far, column + STUB / 2, target)

    # gates
    columns = {}
    for (kind, *_), item in zip(devices, drawn):
        net, x, pad = item["gate"]
        columns.setdefault(x, []).append((net, pad))
    for x, pads in columns.items():
        if len({net for net, pad in pads}) > 1:
            raise ValueError(f"{name}: two gate nets in the column at {x}")
        net = pads[0][0]
        ends = [pad for _, pad in pads]
        if x == 0 and net in screens:             # the axis column joins both tracks
            for y in {track_y("middle", net, near) for near in (rows["middle"], bottom_p)}:
                ends.append(y)
                connect("middle", net, x, y)
        elif any(net in names for names in tracks["middle"]):
            ends.append(track_y("middle", net, pads[0][1]))
            connect("middle", net, x, ends[-1])
        else:
            ends.append(pads[0][1] + (0.3 if pads[0][1] < rows["middle"] else -0.3))
        sheet.box("met1", x - STUB / 2, min(ends) - 0.145, x + STUB / 2, max(ends) + 0.145)
        if net in ports:
            sheet.label("met1", net, x, pads[0][1])

    # jumpers between channels
    for net, x, channels in jumpers:
        ends = [track_y(channel, net) for channel in channels]
        for channel, y in zip(channels, ends):
            connect(channel, net, x, y)
        sheet.box("met1", x - STUB / 2, min(ends) - 0.16, x + STUB / 2, max(ends) + 0.16)
        if net in ports:
            sheet.label("met1", net, x, (min(ends) + max(ends)) / 2)

    # tracks
    for (channel, net, y), xs in vias.items():
        if channel == "middle" and net in screens:
            # Every landing on one track is repeated on the other, so both look alike from the
            # tracks between. Both run past the drain stubs' ends to screen them from those tracks.
            every = {x for (other, same, _), group in vias.items() if (other, same) == (channel, net) for x in group}
            for x in every - set(xs):
                via1(sheet, x, y)
            xs = list(every) + [-screens[net], screens[net]]
        sheet.box("met2", min(xs) - 0.16, y - STUB / 2, max(xs) + 0.16, y + STUB / 2)
        if net in ports and channel == "middle":
            sheet.label("met2", net, (min(xs) + max(xs)) / 2, y)

    # rails, wells, implants and poly contact cut
    rail(sheet, "p", 0, left, right)
    rail(sheet, "n", vdd, left, right)
    sheet.label("met1", "VSS", left + 0.3, 0.24)
    sheet.label("met1", "VDD", left + 0.3, vdd + 0.24)
    sheet.box("nwell", left - 0.2, bottom_p - 0.8, right + 0.2, vdd + 0.8)
    for kind, implant in (("n", "nsdm"), ("p", "psdm")):
        items = [item for (k, *_), item in zip(devices, drawn) if k == kind]
        sheet.box(implant, min(i["span"][0] for i in items) - 0.13, min(i["low"] for i in items) - 0.13,
                  max(i["span"][1] for i in items) + 0.13, max(i["high"] for i in items) + 0.13)
        pads = [item["gate"] for item in items]
        sheet.box("npc", min(x for _, x, _ in pads) - 0.2, pads[0][2] - 0.185,
                  max(x for _, x, _ in pads) + 0.2, pads[0][2] + 0.185)
    return sheet


def comparator():
    # kind, width, x, (left, gate, right) nets, lvt; devices left of the axis are mirrored
    devices = [
        ("n", 4, 0.0, ("VSS", "LATCH", "tail"), False),           # tail
        ("n", 4, -1.4, ("dn", "INP", "tail"), True),              # input pair
        ("n", 2, -3.6, ("on", "op", "dn"), False),                # cross-coupled NMOS
        ("n", 0.6, -5.6, ("VSS", "on", "onb"), False),            # buffers
        ("n", 1.5, -7.6, ("VSS", "onb", "OUTN"), False),
        ("p", 1, -0.7, ("dn", "LATCH", "VDD"), False),            # precharge
        ("p", 1, -2.0, ("VDD", "LATCH", "on"), False),
        ("p", 2, -3.6, ("on", "op", "VDD"), False),               # cross-coupled PMOS
        ("p", 1.2, -5.6, ("VDD", "on", "onb"), False),
        ("p", 3, -7.6, ("VDD", "onb", "OUTN"), False),
    ]
    jumpers = [
        ("dn", -2.75, ("bottom", "top")),
        ("on", -4.6, ("bottom", "middle", "top")),
        ("onb", -6.6, ("bottom", "middle", "top")),
        ("OUTN", -8.6, ("bottom", "top")),
    ]
    tracks = {
        "bottom": [["tail"], ["dn", "dp", "onb", "opb"], ["on", "op", "OUTN", "OUTP"]],
        "middle": [["LATCH", "onb", "opb"], ["on"], ["op"], ["LATCH"]],
        "top": [["dn", "dp", "onb", "opb"], ["on", "op", "OUTN", "OUTP"]],
    }
    # LATCH runs on both sides of the latch-node tracks and joins them only at the axis, so on
    # and op see the same neighbours and the same crossings
    return transistor_cell("comparator", devices, jumpers, tracks, {"INP", "INN", "LATCH", "OUTP", "OUTN"},
                           screens={"LATCH": 3.6})


def srlatch():
    devices = [
        ("n", 1, -0.9, ("s1", "qb", "VSS"), False),               # set NAND
        ("n", 1, -2.0, ("q", "OUTN", "s1"), False),
        ("p", 1, -0.9, ("q", "qb", "VDD"), False),
        ("p", 1, -2.0, ("VDD", "OUTN", "q"), False),
        ("n", 0.6, -4.0, ("d3", "q", "VSS"), False),              # load that balances the buffer on qb
        ("p", 1.2, -4.0, ("d3", "q", "VDD"), False),
        ("n", 1.5, 6.0, ("VSS", "d1", "d2"), False),              # output buffer
        ("p", 3, 6.0, ("VDD", "d1", "d2"), False),
        ("n", 4, 8.0, ("VSS", "d2", "DOUT"), False),
        ("p", 8, 8.0, ("VDD", "d2", "DOUT"), False),
    ]
    jumpers = [
        ("q", -3.0, ("bottom", "middle", "top")),
        ("d3", -5.0, ("bottom", "middle", "top")),
        ("d2", 7.0, ("bottom", "middle", "top")),
        ("DOUT", 9.0, ("bottom", "top")),
    ]
    tracks = {
        "bottom": [["s1", "s2", "d3", "d1", "d2", "DOUT"], ["q", "qb"]],
        "middle": [["q"], ["d3", "d1", "d2"], ["qb"]],
        "top": [["q", "qb", "d3", "d1", "d2", "DOUT"]],
    }
    return transistor_cell("srlatch", devices, jumpers, tracks, {"OUTP", "OUTN", "DOUT"})


# FEEDFORWARD CAPACITOR ARRAY

UNIT = 3.39
PITCH_X = UNIT + 2.0
PITCH_Y = UNIT + 1.6
TAB = 0.55
ARRAY = {                               # (row, column): (top plate, bottom plate), as xcRC in cells/ffcap.spice
    (1, 1): ("SP", "PAP"), (1, 2): ("SP", "PBP"), (1, 3): ("SN", "PAN"),
    (1, 4): ("SN", "PAN"), (1, 5): ("SN", "PBN"), (1, 6): ("SP", "PAP"),
    (2, 1): ("SP", "PBP"), (2, 2): ("SN", "PBN"), (2, 3): ("SP", "PXP"),
    (2, 4): ("SN", "PXN"), (2, 5): ("SN", "PBN"), (2, 6): ("SP", "PBP"),
    (3, 1): ("SP", "PAP"), (3, 2): ("SN", "PBN"), (3, 3): ("SN", "PAN"),
    (3, 4): ("SN", "PAN"), (3, 5): ("SP", "PBP"), (3, 6): ("SP", "PAP"),
}
BOTTOM_NETS = ["PXP", "PAP", "PBP", "VSS", "PBN", "PAN", "PXN"]     # mirrored about ground


def ffcap():
    sheet = Sheet("ffcap")

    def origin(row, column):
        return column * PITCH_X, (4 - row) * PITCH_Y

    def channel(upper_row):
        return origin(upper_row, 0)[1] - 0.8

    def track(row, net):
        return origin(row, 0)[1] + UNIT / 2 + (BOTTOM_NETS.index(net) - 3) * 0.5

    left = -TAB - 0.5
    right = 7 * PITCH_X + UNIT + TAB + 0.5
    gap_left = UNIT + 1.0
    gap_right = 6 * PITCH_X + UNIT + 1.0

    for row in range(5):
        for column in range(8):
            x, y = origin(row, column)
            top, bottom = ARRAY.get((row, column), ("VSS", "VSS"))
            outward = -1 if column <= 3 else 1
            edge = x if outward < 0 else x + UNIT
            sheet.box("capm", x, y, x + UNIT, y + UNIT)
            sheet.box("met3", x - 0.14, y - 0.14, x + UNIT + 0.14, y + UNIT + 0.14)
            sheet.box("met3", edge, y - 0.14, edge + outward * TAB, y + UNIT + 0.14)
            cx, cy = x + UNIT / 2, y + UNIT / 2
            for dx in (-0.2, 0.2):
                for dy in (-0.2, 0.2):
                    sheet.square("via3", cx + dx, cy + dy, 0.2)
            sheet.box("met4", cx - 0.365, cy - 0.365, cx + 0.365, cy + 0.365)

            # bottom plate down to its met1 track
            tab = edge + outward * 0.25
            ty = track(row, bottom)
            sheet.square("via2", tab, ty, 0.2)
            sheet.square("via1", tab, ty, 0.15)
            sheet.square("met2", tab, ty, 0.38)

            # top plate; a dummy ties it to its own bottom plate through the tab
            if top == "VSS":
                sheet.square("via3", tab, cy, 0.2)
                sheet.box("met4", cx, cy - 0.2, tab, cy + 0.2)
                sheet.box("met4", tab - 0.165, cy - 0.2, tab + 0.165, cy + 0.2)
            else:
                upward = (top == "SP") == (row in (1, 3))
                target = channel(row - 1) if upward else channel(row)
                sheet.box("met4", cx - 0.2, cy, cx + 0.2, target)

    # summing-node buses, turned by half a turn from SP to SN
    for upper, net in ((0, "SP"), (1, "SN"), (2, "SP"), (3, "SN")):
        y = channel(upper)
        if net == "SP":
            sheet.box("met4", gap_left - 0.2, y - 0.2, 6 * PITCH_X + UNIT / 2 + 0.2, y + 0.2)
        else:
            sheet.box("met4", PITCH_X + UNIT / 2 - 0.2, y - 0.2, gap_right + 0.2, y + 0.2)
    top_edge = origin(0, 0)[1] + UNIT + 1.0
    sheet.box("met4", gap_left - 0.2, channel(2) - 0.2, gap_left + 0.2, top_edge)
    sheet.box("met4", gap_right - 0.2, -1.0, gap_right + 0.2, channel(1) + 0.2)
    sheet.label("met4", "SP", gap_left, top_edge - 0.3)
    sheet.label("met4", "SN", gap_right, -0.7)

    # bottom-plate tracks, positive nets joined on the left and negative ones on the right
    columns = {}
    for side, names in ((-1, ["PXP", "PAP", "PBP", "VSS"]), (1, ["PXN", "PAN", "PBN", "VSS"])):
        for index, net in enumerate(names):
            columns[(net, side)] = (left - 0.6 - index * 0.6) if side < 0 else (right + 0.6 + index * 0.6)
    west, east = min(columns.values()) - 0.6, max(columns.values()) + 0.6
    for row in range(5):
        for net in (BOTTOM_NETS if row in (1, 2, 3) else ["VSS"]):
            y = track(row, net)
            sheet.box("met1", west, y - 0.13, east, y + 0.13)
    for (net, side), x in columns.items():
        rows = range(5) if net == "VSS" else range(1, 4)
        ys = [track(row, net) for row in rows]
        for y in ys:
            sheet.square("via1", x, y, 0.15)
        sheet.box("met2", x - 0.13, min(ys) - 0.16 - (1.2 if net == "VSS" else 0), x + 0.13, max(ys) + 0.16)
        sheet.label("met2", net, x, ys[0])

        # substrate tie under each ground column
        if net == "VSS":
            y = min(ys) - 1.2
            sheet.box("tap", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
            sheet.box("psdm", x - 0.43, y - 0.43, x + 0.43, y + 0.43)
            sheet.square("licon", x, y, 0.17)
            sheet.box("li", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            sheet.square("mcon", x, y, 0.17)
            sheet.box("met1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            sheet.square("via1", x, y, 0.15)
    return sheet


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(folder, exist_ok=True)
    for build in (comparator, srlatch, ffcap):
        build().save(folder)


if __name__ == "__main__":
    main()
