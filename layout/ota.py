#!/usr/bin/env python3
"""Draws the thumbtrim chopper ota core (cells/ota.spice) with klayout.db.

The cell is rows of transistor arrays and a row of resistor segments, each row
inside its own guard ring. Below the diffusion of a row, inside its ring, run the
row's gate tracks (horizontal met2, one per gate net). Above each row runs a channel
of horizontal met2 tracks, one per drain or source net of that row: every drain and
source column rises on met1 to its net's track. Vertical met3 trunks on the left join
the tracks of each net, and carry the port labels. The Miller and CMFB capacitors
stand right of the rows, reached by tracks drawn out to them, and each switched Miller
capacitor stands beside the fixed one of its side.

The input pair is a common-centroid ABBA array with a dummy finger at each end and a
guard ring; the folding sources, sinks and second stages are interdigitated ABBA. In
the chopper rows the compensation switches of side b mirror those of side a.
Every coordinate is typed out by the rules below; there is no router.

Usage: python3 layout/ota.py [--out build/gds/ota.gds]
"""

import argparse
import os
import sys

import klayout.db as db

# GDS layers of the sky130 kit (drawing, label and pin purposes)
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
    "nsdm": (93, 44), "lvtn": (125, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
    "met3.label": (70, 5), "met3.pin": (70, 16),
}

# rule-derived dimensions, um
CT = 0.17            # licon and mcon size
SD = 0.29            # source/drain column: 0.06 to the gate, contact, 0.06
RING = 0.34          # guard-ring tap width
GAP = 0.5            # diffusion to ring tap
PITCH = 0.6          # met2 track pitch (0.3 wide, 0.3 apart)
TRACK = 0.3          # met2 track width
STRIP = 0.26         # met1 column width, holds a via1 with 0.055 on its sides
TRUNK = 0.4          # met3 trunk width
TRUNK_PITCH = 0.8
POWER_TRUNK = 1.0
ARRAY_GAP = 1.0      # diffusion to diffusion between arrays of a row
RES_W = 0.69         # res_high_po_0p69 width
RES_HEAD = 2.08      # poly beyond the body at each end (contact slot and margin)
RES_PITCH = 1.5      # segment pitch
MIM_PAD = 1.3        # bottom plate to other met3

GRID = 0.005


def nm(v):
    """um to database units on the 5 nm manufacturing grid."""
    return int(round(v / GRID)) * 5


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {}

    def layer(self, name):
        if name not in self.index:
            lay, dt = LAYER[name]
            self.index[name] = self.layout.layer(lay, dt)
        return self.index[name]

    def box(self, name, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        b = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
        if b.width() <= 0 or b.height() <= 0:
            raise ValueError(f"empty {name} box {x0} {y0} {x1} {y1}")
        self.cell.shapes(self.layer(name)).insert(b)

    def square(self, name, x, y, size):
        h = size / 2
        self.box(name, x - h, y - h, x + h, y + h)

    def text(self, name, x, y, label):
        self.cell.shapes(self.layer(name)).insert(db.Text(label, db.Trans(nm(x), nm(y))))

    def write(self, path):
        self.layout.write(path)


def spread(lo, hi, size, space, inset):
    """Centres of a row of contacts of `size` between lo and hi, `inset` from each end."""
    room = hi - lo - 2 * inset
    if room < size - 1e-9:
        raise ValueError(f"no room for a contact between {lo} and {hi}")
    n = int((room - size) // (size + space) + 1e-9) + 1
    span = (n - 1) * (size + space)
    first = (lo + hi) / 2 - span / 2
    return [round((first + i * (size + space)) / GRID) * GRID for i in range(n)]


# ---------------------------------------------------------------- netlist of the drawing

class Array:
    """Fingers side by side on one diffusion: cols[i] is the net of column i,
    gates[i] the gate net of the finger between columns i and i+1."""

    def __init__(self, name, kind, w, l, cols, gates):
        assert len(cols) == len(gates) + 1, name
        if len(set(gates)) > 1 and l < 0.5:
            raise ValueError(f"{name}: gates of different nets need L of 0.5 um or more")
        self.name, self.kind, self.w, self.l = name, kind, w, l
        self.cols, self.gates = cols, gates

    @property
    def width(self):
        return len(self.gates) * (self.l + SD) + SD

    def col_x(self, i):
        return self.x + i * (self.l + SD) + SD / 2

    def gate_x(self, i):
        return self.x + i * (self.l + SD) + SD


def units(pattern, w, l, kind, name, source, devices):
    """An array of two-finger units sharing `source`; pattern letters name devices,
    devices maps a letter to (gate, drain)."""
    cols, gates = [source], []
    for letter in pattern:
        gate, drain = devices[letter]
        cols += [drain, source]
        gates += [gate, gate]
    return Array(name, kind, w, l, cols, gates)


class Resistor:
    """res_high_po_0p69 of total body length `length` between a and b, drawn as
    `segments` equal straight segments in series."""

    def __init__(self, name, a, b, length, segments):
        assert segments == 1 or segments % 2 == 0, name
        self.name, self.a, self.b = name, a, b
        self.segments = segments
        self.seg_l = round(length / segments / GRID) * GRID
        assert abs(self.seg_l * segments - length) < 1e-6, name

    @property
    def width(self):
        return self.segments * RES_PITCH - (RES_PITCH - RES_W)


class Row:
    def __init__(self, name, kind, items, extra=()):
        self.name, self.kind, self.items = name, kind, items
        self.extra = list(extra)   # nets drawn out along this row's channel (capacitors)


class Cap:
    """cap_mim_m3_1, top plate first as in the schematic."""

    def __init__(self, name, top, bottom, side, row):
        self.name, self.top, self.bottom, self.side, self.row = name, top, bottom, side, row


# ---------------------------------------------------------------- the ota

def ota_rows():
    nf, pf = "nfet_01v8", "pfet_01v8"
    nl, pl = "nfet_01v8_lvt", "pfet_01v8_lvt"
    res = Row("resistors", "r", [
        # 70 um segments keep this row about as wide as the sinks row
        Resistor("xrsa", "outp", "cms", 1680, 24),  # cmfb sense, 800 kohm each
        Resistor("xrsb", "outn", "cms", 1680, 24),
        Resistor("xrra", "vdd", "cmr", 420, 6),     # cmfb reference at half supply
        Resistor("xrrb", "cmr", "vss", 420, 6),
        Resistor("xrb1", "vdd", "pbcr", 116, 2),    # pmos cascode bias, 55 kohm
        Resistor("xrb0", "nbcr", "vss", 52, 2),     # nmos cascode bias, 25 kohm
        Resistor("xrza", "outp", "za", 1, 1),       # Miller nulling resistors
        Resistor("xrzb", "outn", "zb", 1, 1),
    ])
    # every mirror's outputs are drawn on fingers as wide as its reference's
    sinks = Row("sinks", "n", [
        # post-chopper sinks from the nbs diode, ABBAABBA on 2.8 um fingers, L 4 for matching
        units("ABBAABBA", 2.8, 4, nf, "xm9/xm10", "vss", {"A": ("nbs", "sna"), "B": ("nbs", "snb")}),
        Array("xmb8", nf, 2.8, 4, ["vss", "nbs", "vss", "nbs", "vss", "nbs"], ["nbs"] * 5),
    ])
    cmsinks = Row("cmsinks", "n", [
        # cmfb sinks and their cmo diode on 1.625 um fingers, CABBAC
        units("CABBAC", 1.625, 2, nf, "xm11/xm12/xm23", "vss",
              {"A": ("cmi", "folda"), "B": ("cmi", "foldb"), "C": ("cmo", "cmo")}),
    ])
    mirrors = Row("mirrors", "n", [
        # every ib mirror in one array of 2 um fingers at L 1
        units("ABCDDDDDDEE", 2, 1, nf, "xmb0/xmb1/xmb6/xmt/xm17", "vss",
              {"A": ("ib", "ib"), "B": ("ib", "pb"), "C": ("ib", "nbpcr"),
               "D": ("ib", "tail"), "E": ("ib", "cmt")}),
        units("A", 1.5, 0.5, nf, "xmb4", "nbcr", {"A": ("pbc", "pbc")}),
        units_single("xm18", nl, 4, 1, "cmt", "cms", "cmds"),
        units_single("xm19", nl, 4, 1, "cmt", "cmr", "cmdr"),
    ])
    second = Row("second", "n", [
        units("A", 5.5, 1, nf, "xm7", "sna", {"A": ("pbc", "o1a")}),
        units("A", 5.5, 1, nf, "xm8", "snb", {"A": ("pbc", "o1b")}),
        units("ABBA", 9.5, 1, nf, "xm13/xm14", "vss", {"A": ("o1a", "outp"), "B": ("o1b", "outn")}),
    ], extra=["o1a", "za", "xa"])
    pair = Row("pair", "n", [
        # ABBA with a dummy finger at each end, tied off to tail
        Array("xm1/xm2", nl, 8.5, 1,
              ["tail", "tail", "folda", "tail", "foldb", "tail", "foldb", "tail", "folda", "tail", "tail"],
              ["tail", "gp", "gp", "gn", "gn", "gn", "gn", "gp", "gp", "tail"]),
    ])
    nchop = Row("nchop", "n", [
        units_single("xsi1n", nl, 2, 0.15, "sump", "ph1", "gp"),
        units_single("xsi3n", nl, 2, 0.15, "sump", "ph2", "gn"),
        units_single("xsi2n", nl, 2, 0.15, "sumn", "ph1", "gn"),
        units_single("xsi4n", nl, 2, 0.15, "sumn", "ph2", "gp"),
        units_single("xso1n", nf, 1, 0.15, "folda", "po1", "dacp"),
        units_single("xso3n", nf, 1, 0.15, "folda", "po2", "dacn"),
        units_single("xso2n", nf, 1, 0.15, "foldb", "po1", "dacn"),
        units_single("xso4n", nf, 1, 0.15, "foldb", "po2", "dacp"),
        # compensation switches, the b side mirroring the a side
        units_single("xs2an", nl, 2, 0.15, "xa", "selb", "za"),
        units_single("xs5an", nl, 2, 0.15, "xa", "sel", "zb"),
        units_single("xs5bn", nl, 2, 0.15, "za", "sel", "xb"),
        units_single("xs2bn", nl, 2, 0.15, "zb", "selb", "xb"),
    ], extra=["o1b", "zb"])
    pchop = Row("pchop", "p", [
        units_single("xsi1p", pl, 2, 0.35, "sump", "ph1b", "gp"),
        units_single("xsi3p", pl, 2, 0.35, "sump", "ph2b", "gn"),
        units_single("xsi2p", pl, 2, 0.35, "sumn", "ph1b", "gn"),
        units_single("xsi4p", pl, 2, 0.35, "sumn", "ph2b", "gp"),
        units_single("xso1p", pf, 4, 0.15, "folda", "po1b", "dacp"),
        units_single("xso3p", pf, 4, 0.15, "folda", "po2b", "dacn"),
        units_single("xso2p", pf, 4, 0.15, "foldb", "po1b", "dacn"),
        units_single("xso4p", pf, 4, 0.15, "foldb", "po2b", "dacp"),
        units_single("xs2ap", pl, 4, 0.35, "xa", "sel", "za"),
        units_single("xs5ap", pl, 4, 0.35, "xa", "selb", "zb"),
        units_single("xs5bp", pl, 4, 0.35, "za", "selb", "xb"),
        units_single("xs2bp", pl, 4, 0.35, "zb", "sel", "xb"),
    ])
    pcas = Row("pcas", "p", [
        units("A", 15, 0.5, pf, "xm5", "dacp", {"A": ("nbpcr", "o1a")}),
        units("A", 15, 0.5, pf, "xm6", "dacn", {"A": ("nbpcr", "o1b")}),
        units("A", 2.25, 0.25, pf, "xmb7", "pbcr", {"A": ("nbpcr", "nbpcr")}),
        units("A", 9, 0.35, pf, "xm20", "vdd", {"A": ("cmds", "cmds")}),
        units("AB", 9, 0.35, pf, "xm21/xm22", "vdd", {"A": ("cmdr", "cmdr"), "B": ("cmdr", "cmo")}),
    ], extra=["outp", "cms"])
    loads = Row("loads", "p", [
        # second-stage loads CDDCCDDCCDDC on 10 um fingers at L 3, as wide as the pb diode's
        units("CDDCCDDCCDDC", 10, 3, pf, "xm15/xm16", "vdd", {"C": ("pb", "outp"), "D": ("pb", "outn")}),
    ], extra=["outn", "cms"])
    psrc = Row("psrc", "p", [
        # folding sources ABBAAB (their mismatch is chopped), then the pb diode and its copies
        units("ABBAAB", 10, 3, pf, "xm3/xm4", "vdd", {"A": ("pb", "folda"), "B": ("pb", "foldb")}),
        Array("xmb2/xmb3", pf, 10, 3, ["pb", "vdd", "pbc"], ["pb", "pb"]),
        units_single("xmb9", pf, 10, 3, "vdd", "pb", "nbs"),
    ])
    return [res, sinks, cmsinks, mirrors, second, pair, nchop, pchop, pcas, psrc, loads]


def units_single(name, kind, w, l, a, gate, b):
    """One finger from a to b."""
    return Array(name, kind, w, l, [a, b], [gate])


CAPS = [
    # name, top plate, bottom plate, side (um), row whose channel reaches it
    Cap("xcca", "za", "o1a", 20.3, "second"),
    Cap("xccb", "zb", "o1b", 20.3, "nchop"),
    Cap("xcxa", "xa", "o1a", 11.8, "second"),
    Cap("xcxb", "xb", "o1b", 11.8, "nchop"),
    Cap("xcsa", "outp", "cms", 8, "pcas"),
    Cap("xcsb", "outn", "cms", 8, "loads"),
]

# trunk order, left to right: the input nets nested as in the channels, the compensation
# nets nested between the outputs, the other pairs side by side, the clocks and the gain
# select last
TRUNKS = ["vss", "vdd", "sump", "gp", "gn", "sumn", "tail", "folda", "foldb", "dacp", "dacn",
          "o1a", "o1b", "outp", "za", "xa", "xb", "zb", "outn", "snb", "sna", "cms", "cmr",
          "cmi", "cmo", "cmt", "cmds", "cmdr", "ib", "pb", "pbc",
          "nbs", "nbcr", "nbpcr", "pbcr", "ph1", "ph2", "ph1b", "ph2b", "po1", "po2", "po1b", "po2b",
          "sel", "selb"]

# differential pairs: tracks of equal length, and neighbouring tracks and trunks unless a
# nested group stands between them
PAIRS = [("sump", "sumn"), ("gp", "gn"), ("folda", "foldb"), ("dacp", "dacn"), ("o1a", "o1b"),
         ("outp", "outn"), ("za", "zb"), ("xa", "xb"), ("sna", "snb"), ("ph1", "ph2"),
         ("ph1b", "ph2b"), ("po1", "po2"), ("po1b", "po2b"), ("sel", "selb")]


# nested groups: the input nets, so that each summing node has a gate net beside it, and
# the compensation nets, so that every neighbour of one side's net is its mirror's on the
# other side or a net of the same side
NESTED = [("sump", "gp", "gn", "sumn"), ("dacp", "za", "xa", "xb", "zb", "dacn"),
          ("za", "xa", "xb", "zb")]


def pair_order(nets):
    """Puts each net of a differential pair next to its partner, and each group of
    NESTED in its own order where all of the group is present."""
    for group in NESTED:
        if set(group) <= set(nets):
            k = min(nets.index(n) for n in group)
            rest = [n for n in nets if n not in group]
            return pair_order(rest[:k]) + list(group) + pair_order(rest[k:])
    out = []
    for n in nets:
        if n in out:
            continue
        out.append(n)
        for a, b in PAIRS:
            other = b if n == a else a if n == b else None
            if other and other in nets and other not in out:
                out.append(other)
    return out


PORTS = ["vdd", "vss", "sump", "sumn", "outp", "outn", "dacp", "dacn", "ph1", "ph1b",
         "ph2", "ph2b", "po1", "po1b", "po2", "po2b", "ib", "cmo", "cmi", "folda", "foldb",
         "sel", "selb"]


# ---------------------------------------------------------------- drawing

class Ota:
    def __init__(self):
        self.d = Drawing("ota")
        self.tracks = {}      # net -> list of [y, x_left, x_right] of the pins on a track
        self.rows = ota_rows()

    # -- tracks
    def track(self, net, y, x0, x1):
        self.tracks.setdefault(net, []).append([y, x0, x1])

    def via1(self, x, y):
        self.d.square("via1", x, y, 0.15)

    # -- transistor arrays
    def draw_array(self, a, yd, levels):
        d = self.d
        p = a.kind.startswith("pfet")
        lvt = a.kind.endswith("lvt")
        x0, x1 = a.x, a.x + a.width
        d.box("diff", x0, yd, x1, yd + a.w)
        d.box("psdm" if p else "nsdm", x0 - 0.125, yd - 0.125, x1 + 0.125, yd + a.w + 0.125)
        if lvt:
            d.box("lvtn", x0 - 0.18, yd - 0.18, x1 + 0.18, yd + a.w + 0.18)
        # source and drain columns: licon, li, mcon, met1 rising to the channel
        for i, net in enumerate(a.cols):
            cx = a.col_x(i)
            d.box("li", cx - CT / 2, yd, cx + CT / 2, yd + a.w)
            for y in spread(yd, yd + a.w, CT, CT, 0.1):
                d.square("licon", cx, y, CT)
            for y in spread(yd, yd + a.w, CT, 0.19, 0.1):
                d.square("mcon", cx, y, CT)
            self.columns.append((net, cx, yd))
        # gates: fingers run down to their net's level, joined there by a strap
        i = 0
        while i < len(a.gates):
            j = i
            while j + 1 < len(a.gates) and a.gates[j + 1] == a.gates[i]:
                j += 1
            net = a.gates[i]
            y = levels[net]
            ext = max(0.0, (0.33 - a.l) / 2)
            gl, gr = a.gate_x(i) - ext, a.gate_x(j) + a.l + ext
            d.box("poly", gl, y - 0.165, gr, y + 0.165)
            d.box("li", gl, y - 0.165, gr, y + 0.165)
            d.box("met1", gl, y - 0.16, gr, y + 0.16)
            for k in range(i, j + 1):
                gx = a.gate_x(k)
                d.box("poly", gx, y - 0.165, gx + a.l, yd + a.w + 0.13)
                fc = gx + a.l / 2
                d.square("licon", fc, y, CT)
                d.square("mcon", fc, y, CT)
                self.via1(fc, y)
            self.track(net, y, gl, gr)
            i = j + 1

    # -- resistor segments
    def draw_resistor(self, r, yd, levels):
        d = self.d
        heads = []
        for s in range(r.segments):
            x = r.x + s * RES_PITCH
            cx = x + RES_W / 2
            top = yd + r.seg_l + 2 * RES_HEAD
            d.box("poly", x, yd, x + RES_W, top)
            d.box("polyres", x, yd + RES_HEAD, x + RES_W, top - RES_HEAD)
            # heads: a 0.19 x 2.0 contact slot against the body, li, two mcon columns, met1
            for (c0, c1) in ((yd + 0.08, yd + RES_HEAD), (top - RES_HEAD, top - 0.08)):
                d.box("licon", cx - 0.095, c0, cx + 0.095, c1)
                d.box("li", x, c0 - 0.08, x + RES_W, c1 + 0.08)
                for mx in (cx - 0.18, cx + 0.18):
                    for my in spread(c0 - 0.08, c1 + 0.08, CT, 0.19, 0.09):
                        d.square("mcon", mx, my, CT)
                d.box("met1", x + 0.05, c0 - 0.055, x + RES_W - 0.05, c1 + 0.055)
            heads.append((cx, yd, top))
        # series links, alternately at the bottom and the top
        for s in range(r.segments - 1):
            (ca, _, ta), (cb, _, tb) = heads[s], heads[s + 1]
            if s % 2 == 0:
                d.box("met1", ca, yd + 0.03, cb, yd + RES_HEAD - 0.03)
            else:
                d.box("met1", ca, ta - RES_HEAD + 0.03, cb, ta - 0.03)
        ca, _, ta = heads[0]
        self.columns.append((r.a, ca, ta - RES_HEAD))
        cb, _, tb = heads[-1]
        if r.segments == 1:
            y = levels[r.b]
            d.box("met1", cb - STRIP / 2, y - 0.16, cb + STRIP / 2, yd + 0.5)
            self.via1(cb, y)
            self.track(r.b, y, cb - 0.2, cb + 0.2)
        else:
            self.columns.append((r.b, cb, tb - RES_HEAD))

    # -- rows
    def draw_row(self, row, yb, xl):
        d = self.d
        self.columns = []
        # gate nets (or bottom terminals) get levels inside the ring, in first-seen order
        if row.kind == "r":
            gnets = [r.b for r in row.items if r.segments == 1]
        else:
            gnets = []
            for a in row.items:
                for g in a.gates:
                    if g not in gnets:
                        gnets.append(g)
        levels = {net: yb + RING + 0.6 + k * PITCH for k, net in enumerate(gnets)}
        yd = yb + RING + 0.6 + max(len(gnets) - 1, 0) * PITCH + (0.6 if gnets else 0.0)
        if row.kind == "r":
            yd += 0.5
        # arrays left to right
        x = xl + RING + GAP + (0.5 if row.kind == "r" else 0.0)
        hmax = 0.0
        for item in row.items:
            item.x = x
            x += item.width + (ARRAY_GAP if row.kind != "r" else RES_PITCH - RES_W)
            h = item.w if row.kind != "r" else item.seg_l + 2 * RES_HEAD
            hmax = max(hmax, h)
        xr = x - (ARRAY_GAP if row.kind != "r" else RES_PITCH - RES_W) + GAP + RING
        if row.kind == "r":
            xr += 0.5
        for item in row.items:
            if row.kind == "r":
                self.draw_resistor(item, yd, levels)
            else:
                self.draw_array(item, yd, levels)
        if row.kind == "r":
            first, last = row.items[0].x, row.items[-1].x + row.items[-1].width
            top = yd + hmax
            d.box("rpm", first - 0.29, yd - 0.2, last + 0.29, top + 0.2)
            d.box("psdm", first - 0.11, yd - 0.11, last + 0.11, top + 0.11)
            d.box("npc", first - 0.095, yd - 0.095, last + 0.095, top + 0.095)
        elif gnets:
            d.box("npc", xl + RING + 0.2, yd - 0.6 - (len(gnets) - 1) * PITCH - 0.185,
                  xr - RING - 0.2, yd - 0.6 + 0.185)
        yt = yd + hmax + GAP + (0.5 if row.kind == "r" else 0.0)
        ytop = yt + RING
        # guard ring: tap, implant, li, with mcon where met1 stubs rise to the supply track
        supply = "vdd" if row.kind == "p" else "vss"
        imp = "nsdm" if row.kind == "p" else "psdm"
        for (a0, b0, a1, b1) in ((xl, yb, xr, yb + RING), (xl, yt, xr, ytop),
                                 (xl, yb, xl + RING, ytop), (xr - RING, yb, xr, ytop)):
            d.box("tap", a0, b0, a1, b1)
            d.box("li", a0, b0, a1, b1)
            d.box(imp, a0 - 0.125, b0 - 0.125, a1 + 0.125, b1 + 0.125)
        for y in spread(yb, ytop, CT, CT, 0.12 + RING):
            d.square("licon", xl + RING / 2, y, CT)
            d.square("licon", xr - RING / 2, y, CT)
        for (y0, y1) in ((yb, yb + RING), (yt, ytop)):
            for xx in spread(xl, xr, CT, CT, 0.12):
                d.square("licon", xx, (y0 + y1) / 2, CT)
        if row.kind == "p":
            d.box("nwell", xl - 0.18, yb - 0.18, xr + 0.18, ytop + 0.18)
        stubs = [xl + RING / 2, xr - RING / 2]
        items = row.items
        for a, b in zip(items, items[1:]):
            stubs.append((a.x + a.width + b.x) / 2)
        for sx in stubs:
            d.square("mcon", sx, yt + RING / 2, CT)
            self.columns.append((supply, sx, yt))
        # channel above: one track per net of the columns, supply first, then extras
        nets = [supply]
        for net, _, _ in self.columns:
            if net not in nets:
                nets.append(net)
        for net in row.extra:
            if net not in nets:
                nets.append(net)
        nets = pair_order(nets)
        ty = {net: ytop + 0.6 + k * PITCH for k, net in enumerate(nets)}
        for net, cx, y0 in self.columns:
            y = ty[net]
            d.box("met1", cx - STRIP / 2, y0, cx + STRIP / 2, y + 0.16)
            self.via1(cx, y)
            self.track(net, y, cx - 0.2, cx + 0.2)
        self.channel[row.name] = ty
        self.levels[row.name] = levels
        self.spans.append((yb, ytop, xr))
        return ytop + 0.6 + len(nets) * PITCH

    def draw(self):
        d = self.d
        trunks = [n for n in TRUNKS]
        wide = {"vdd", "vss"}
        xs, x = {}, 0.0
        for n in trunks:
            w = POWER_TRUNK if n in wide else TRUNK
            xs[n] = x + w / 2
            x += w + (TRUNK_PITCH - TRUNK)
        xl = x + 1.0
        self.channel, self.levels, self.spans = {}, {}, []
        y = 0.0
        for row in self.rows:
            y = self.draw_row(row, y, xl)
        ytop = y
        # capacitors right of the rows, each level with its row's channel, and right of
        # any capacitor placed before it at that height
        self.cap_boxes = []
        for c in CAPS:
            ty = self.channel[c.row]
            yb_, yt_ = ty[c.bottom], ty[c.top]
            mid = (yb_ + yt_) / 2
            y0 = mid - c.side / 2
            if not (y0 + 0.5 < min(yb_, yt_) and max(yb_, yt_) < y0 + c.side - 0.5):
                raise ValueError(f"{c.name}: its tracks fall outside its plate")
            xc = max(xr for (r0, r1, xr) in self.spans if r0 < y0 + c.side + 2 and r1 > y0 - 2) + 2.0
            for (_, p0, right, p1) in self.cap_boxes:
                if y0 - 0.2 < p1 + 1.5 and y0 + c.side + 0.2 > p0 - 1.5:
                    xc = max(xc, right + 2.0)
            right = self.draw_cap(c, xc, y0, yb_, yt_)
            self.cap_boxes.append((xc, y0, right, y0 + c.side))
            self.cap_right = max(getattr(self, "cap_right", 0.0), xc + c.side + 6.0)
        ytop = max(ytop, max(p1 for (_, _, _, p1) in self.cap_boxes) + 1.0)
        # the two nets of a differential pair run equally far along a channel
        for ty in list(self.channel.values()) + list(self.levels.values()):
            for a, b in PAIRS:
                if a in ty and b in ty:
                    far = max(seg[2] for n in (a, b) for seg in self.tracks[n] if seg[0] == ty[n])
                    for n in (a, b):
                        end = self.stub_end(ty[n], far)
                        self.track(n, ty[n], end - 0.4, end)
        # trunks: each net's tracks end on its trunk
        for net, segs in self.tracks.items():
            if net not in xs:
                raise ValueError(f"net {net} has no trunk")
            tx = xs[net]
            w = POWER_TRUNK if net in wide else TRUNK
            ys = [s[0] for s in segs]
            trunk = net in PORTS or len(set(ys)) > 1
            if trunk:
                d.box("met3", tx - w / 2, min(ys) - 0.3, tx + w / 2, max(ys) + 0.3)
            for yy in sorted(set(ys)):
                right = max(s[2] for s in segs if s[0] == yy)
                left = min(s[1] for s in segs if s[0] == yy)
                if trunk:
                    d.box("met2", tx - 0.2, yy - TRACK / 2, right, yy + TRACK / 2)
                    d.square("via2", tx, yy, 0.2)
                else:
                    d.box("met2", left, yy - TRACK / 2, right, yy + TRACK / 2)
            if net in PORTS:
                ly = (min(ys) + max(ys)) / 2
                d.text("met3.label", tx, ly, net)
                d.box("met3.pin", tx - w / 2, ly - 0.2, tx + w / 2, ly + 0.2)
        missing = [p for p in PORTS if p not in self.tracks]
        if missing:
            raise ValueError(f"ports never drawn: {missing}")
        right = max(max(xr for (_, _, xr) in self.spans), self.cap_right)
        d.box("boundary", -0.5, -0.5, right, ytop + 0.5)

    def stub_end(self, y, far):
        """Where a track drawn out to `far` for length matching must stop instead. It
        stops short of any capacitor in its way, because under another side's plate it
        would couple to that side's Miller node."""
        end = far
        for (x0, y0, _, y1) in self.cap_boxes:
            if y0 - 0.2 - TRACK < y < y1 + 0.2 + TRACK and x0 < far:
                end = min(end, x0 - 0.5)
        return end

    def draw_cap(self, c, x0, y0, yb_, yt_):
        d = self.d
        w = c.side
        # bottom plate reaches 1.0 um left of the capm to take its via2
        d.box("capm", x0 + 1.2, y0, x0 + 1.2 + w, y0 + w)
        d.box("met3", x0, y0 - 0.2, x0 + 1.2 + w + 0.2, y0 + w + 0.2)
        for xx in spread(x0 + 1.2, x0 + 1.2 + w, 0.2, 0.2, 0.2):
            for yy in spread(y0, y0 + w, 0.2, 0.2, 0.2):
                d.square("via3", xx, yy, 0.2)
        d.box("met4", x0 + 1.3, y0 + 0.1, x0 + 1.1 + w, y0 + w - 0.1)
        d.square("via2", x0 + 0.5, yb_, 0.2)
        self.track(c.bottom, yb_, x0 + 0.3, x0 + 0.7)
        # top plate: met4 out to a met3 island past the bottom plate, down to its track
        xi = x0 + 1.2 + w + 0.2 + MIM_PAD
        d.box("met4", x0 + 1.1 + w - 1.0, yt_ - 0.5, xi + 1.0, yt_ + 0.5)
        d.box("met3", xi, yt_ - 0.5, xi + 1.0, yt_ + 0.5)
        d.square("via3", xi + 0.5, yt_ + 0.2, 0.2)
        d.square("via3", xi + 0.5, yt_ - 0.2, 0.2)
        d.square("via2", xi + 0.5, yt_, 0.2)
        self.track(c.top, yt_, xi + 0.3, xi + 0.7)
        return xi + 1.0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds/ota.gds")
    args = ap.parse_args(argv)
    ota = Ota()
    ota.draw()
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    ota.d.write(args.out)
    bb = ota.d.cell.bbox()
    print(f"{args.out}: {bb.width() / 1000:.1f} x {bb.height() / 1000:.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
