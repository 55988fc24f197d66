#!/usr/bin/env python3
"""Layout of the first integrator, qct_int1, drawn with gdstk."""
import argparse
import json
import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "qct_int1"

# sg13g2 layers
ACTIV, GATPOLY, CONT, METAL1, PSD, VIA1, METAL2 = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (19, 0), (10, 0)
SALBLOCK, VIA2, METAL3, NWELL, MIM, VIA3, METAL4 = (28, 0), (29, 0), (30, 0), (31, 0), (36, 0), (49, 0), (50, 0)
VIA4, METAL5, EXTBLOCK, TOPVIA1, TOPMETAL1, POLYRES, VMIM = (66, 0), (67, 0), (111, 0), (125, 0), (126, 0), (128, 0), (129, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

# rules used in drawing, um
GRID = 0.005
CONT_SIZE, CONT_PITCH = 0.16, 0.36
VIA_SIZE = 0.19
WIRE = 0.22                # metal2 stubs, metal3 tracks, metal4 trunks
PAD = 0.40                 # stacked-via landing, keeps the metal's minimum area
TRACK_PITCH = 0.70
TRUNK_PITCH = 0.70
BANK_PITCH = 0.50          # metal4 trunks inside the capacitor bank
SUPPLY_WIRE = 0.60


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        x, y = snap(x), snap(y)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(self, layer, x, y):
        self.centred(layer, x, y, VIA_SIZE)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    def stack(self, x, y, low, high):
        """Vias and landing pads from metal `low` up to metal `high` (1..5) at one point."""
        metals = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [None, VIA1, VIA2, VIA3, VIA4]
        for level in range(low, high + 1):
            self.centred(metals[level], x, y, PAD)
        for level in range(low, high):
            self.via(vias[level], x, y)


# netlist

def spice_cards(path):
    lines, cards = Path(path).read_text().splitlines(), []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2) or "", 1)


def subcircuits(paths):
    found = {}
    for path in paths:
        current = None
        for card in spice_cards(path):
            words = card.split()
            if words[0].lower() == ".subckt":
                current = found[words[1]] = {"ports": words[2:], "elements": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current["elements"].append(words)
    return found


TERMINALS = {"sg13_lv_nmos": "dgsb", "sg13_lv_pmos": "dgsb", "rppd": "abs", "cap_cmim": "tb"}


def flatten(library, name, prefix="", nets=None):
    """Devices of subcircuit name as {name: {model, nets, w, l, ng}}, children's nets as child.net."""
    circuit, nets = library[name], nets or {}
    devices = {}
    for words in circuit["elements"]:
        nodes = [w for w in words[1:] if "=" not in w]
        params = {k.lower(): v for k, v in (w.split("=", 1) for w in words[1:] if "=" in w)}
        model = nodes[-1]
        wired = [nets.get(n, n if n in ("vdd", "vss") or not prefix else prefix + n) for n in nodes[:-1]]
        instance = prefix + words[0]
        if words[0].lower().startswith("cw"):
            continue  # estimated wire load, replaced by the drawn wiring
        if model in library:
            child = library[model]
            devices.update(flatten(library, model, instance + ".", dict(zip(child["ports"], wired))))
        elif model in TERMINALS:
            if "m" in params:
                raise ValueError(f"{instance}: m= is not drawn")
            devices[instance] = {"model": model, "nets": dict(zip(TERMINALS[model], wired)),
                                 "w": value(params["w"]) * 1e6, "l": value(params["l"]) * 1e6,
                                 "ng": int(params.get("ng", "1"))}
        elif words[0][0].lower() == "c" and model not in TERMINALS:
            raise ValueError(f"{instance}: an ideal element is not drawn")
        else:
            raise ValueError(f"{instance}: unknown model {model}")
    return devices


# devices: each gives its extent and its terminals (net, x, side); its metal2 stubs reach the row's edge

class Item:
    def __init__(self, kind, width, bottom, top, draw, terminals, zone=None, tag=None):
        self.kind, self.width, self.bottom, self.top = kind, width, bottom, top
        self.draw, self.terminals, self.zone, self.tag = draw, terminals, zone, tag


OUTER, INNER = 0.34, 0.38          # source/drain stripe widths at a row end and between gates
BAR_LOW, BAR_HIGH = 0.20, 0.50     # gate poly bar above the diffusion


def mos(kind, fingers, width, length, nets, tag=None):
    """One diffusion island: stripes alternate source, drain from the left."""
    pitch = length + INNER
    total = 2 * OUTER + fingers * length + (fingers - 1) * INNER
    gates = [OUTER + k * pitch for k in range(fingers)]
    stripes = [0.15] + [g + length + 0.19 for g in gates]
    roles = ["s" if k % 2 == 0 else "d" for k in range(fingers + 1)]
    gate_x = stripes[0]
    top_of_gate = width + BAR_HIGH
    terminals = [(nets[r], x, "top" if r == "d" else "bottom") for r, x in zip(roles, stripes)]
    terminals.append((nets["g"], gate_x, "top"))

    def draw(canvas, x0, y0, bottom, top):
        canvas.box(ACTIV, x0, y0, x0 + total, y0 + width)
        bar_x0 = min(gates[0], gate_x - 0.15 + 0.07)
        bar_x1 = max(gates[-1] + length, gates[0] + 0.30)
        for g in gates:
            canvas.box(GATPOLY, x0 + g, y0 - 0.18, x0 + g + length, y0 + top_of_gate)
        canvas.box(GATPOLY, x0 + gates[0], y0 + width + BAR_LOW, x0 + bar_x1, y0 + top_of_gate)
        count = max(1, int((bar_x1 - gates[0] - 0.14 + 0.20) / CONT_PITCH))
        start = gates[0] + (bar_x1 - gates[0] - (count * CONT_PITCH - 0.20)) / 2
        for k in range(count):
            canvas.box(CONT, x0 + start + k * CONT_PITCH, y0 + width + 0.27, x0 + start + k * CONT_PITCH + CONT_SIZE, y0 + width + 0.43)
        canvas.box(METAL1, x0 + min(bar_x0, gate_x - 0.15), y0 + width + 0.22, x0 + bar_x1, y0 + width + 0.48)
        canvas.via(VIA1, x0 + gate_x, y0 + width + 0.35)
        canvas.box(METAL2, x0 + gate_x - WIRE / 2, y0 + width + 0.20, x0 + gate_x + WIRE / 2, y0 + top)
        rows = max(1, int((width - 0.14 + 0.20) / CONT_PITCH))
        first = (width - (rows * CONT_PITCH - 0.20)) / 2
        for role, x in zip(roles, stripes):
            for k in range(rows):
                canvas.centred(CONT, x0 + x, y0 + first + k * CONT_PITCH + 0.08, CONT_SIZE)
            canvas.box(METAL1, x0 + x - 0.105, y0, x0 + x + 0.105, y0 + width)
            if role == "d":
                canvas.via(VIA1, x0 + x, y0 + width - 0.145)
                canvas.box(METAL2, x0 + x - WIRE / 2, y0 + width - 0.29, x0 + x + WIRE / 2, y0 + top)
            else:
                canvas.via(VIA1, x0 + x, y0 + 0.145)
                canvas.box(METAL2, x0 + x - WIRE / 2, y0 + bottom, x0 + x + WIRE / 2, y0 + 0.29)

    item = Item(kind, total, -0.40, top_of_gate + 0.10, draw, terminals, tag=tag)
    item.shape = (ACTIV, 0, 0, total, width)
    return item


HEAD = 0.28                # rppd head contacts' centre beyond the body's end


def rppd_body(canvas, x0, y0, width, length):
    """An rppd's body from (x0, y0), with its heads up to their Via1; no Metal2."""
    contacts = max(1, int((width - 0.14 + 0.18) / (CONT_SIZE + 0.19)))
    spread = (width - 0.14 - CONT_SIZE) / max(1, contacts - 1)
    canvas.box(GATPOLY, x0, y0 - 0.43, x0 + width, y0 + length + 0.43)
    canvas.box(PSD, x0 - 0.18, y0 - 0.61, x0 + width + 0.18, y0 + length + 0.61)
    canvas.box(SALBLOCK, x0 - 0.20, y0, x0 + width + 0.20, y0 + length)
    canvas.box(POLYRES, x0, y0, x0 + width, y0 + length)
    canvas.box(EXTBLOCK, x0 - 0.20, y0 - 0.61, x0 + width + 0.20, y0 + length + 0.61)
    for head in (-HEAD, length + HEAD):
        for k in range(contacts):
            cx = 0.07 + CONT_SIZE / 2 + k * spread if contacts > 1 else width / 2
            canvas.centred(CONT, x0 + cx, y0 + head, CONT_SIZE)
        canvas.box(METAL1, x0 + 0.02, y0 + head - 0.15, x0 + width - 0.02, y0 + head + 0.15)
        canvas.via(VIA1, x0 + width / 2, y0 + head)


def rppd(width, length, nets, tag=None, lift=0.0):
    length = snap(length)

    def draw(canvas, x0, y0, bottom, top):
        x0, y0, bottom, top = x0 + 0.2, y0 + lift, bottom - lift, top - lift
        rppd_body(canvas, x0, y0, width, length)
        canvas.box(METAL2, x0 + width / 2 - WIRE / 2, y0 + bottom, x0 + width / 2 + WIRE / 2, y0 - 0.28 + 0.145)
        canvas.box(METAL2, x0 + width / 2 - WIRE / 2, y0 + length + 0.28 - 0.145, x0 + width / 2 + WIRE / 2, y0 + top)

    terminals = [(nets["a"], width / 2 + 0.2, "bottom"), (nets["b"], width / 2 + 0.2, "top")]
    item = Item("r", width + 0.4, lift - 0.61, lift + length + 0.61, draw, terminals, tag=tag)
    item.shape = (POLYRES, 0.2, lift, width + 0.2, lift + length)
    return item


VMIM_SIZE, VMIM_PITCH, VMIM_EDGE = 0.42, 1.26, 0.505


def mim_plates(canvas, x0, y0, width, length):
    canvas.box(MIM, x0, y0, x0 + width, y0 + length)
    canvas.box(METAL5, x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + length + 0.6)
    canvas.box(TOPMETAL1, x0 + 0.085, y0 + 0.085, x0 + width - 0.085, y0 + length - 0.085)
    across = int((width - 2 * VMIM_EDGE - VMIM_SIZE) / VMIM_PITCH) + 1
    up = int((length - 2 * VMIM_EDGE - VMIM_SIZE) / VMIM_PITCH) + 1
    ox = (width - (across - 1) * VMIM_PITCH - VMIM_SIZE) / 2
    oy = (length - (up - 1) * VMIM_PITCH - VMIM_SIZE) / 2
    for i in range(across):
        for j in range(up):
            canvas.box(VMIM, x0 + ox + i * VMIM_PITCH, y0 + oy + j * VMIM_PITCH,
                       x0 + ox + i * VMIM_PITCH + VMIM_SIZE, y0 + oy + j * VMIM_PITCH + VMIM_SIZE)


def cmim(width, length, nets, tag=None):
    """Top plate up through TopVia1 and a via stack; bottom plate down through a Metal5 tab."""
    centre = width / 2
    pad_y = length + 1.70

    def draw(canvas, x0, y0, bottom, top):
        x0 += 1.0
        mim_plates(canvas, x0, y0, width, length)
        canvas.box(TOPMETAL1, x0 + centre - 0.95, y0 + length - 1.0, x0 + centre + 0.95, y0 + pad_y + 0.85)
        canvas.centred(METAL5, x0 + centre, y0 + pad_y, 0.80)
        canvas.centred(TOPVIA1, x0 + centre, y0 + pad_y, 0.42)
        canvas.stack(x0 + centre, y0 + pad_y, 2, 5)
        canvas.box(METAL2, x0 + centre - WIRE / 2, y0 + pad_y, x0 + centre + WIRE / 2, y0 + top)
        canvas.box(METAL5, x0 + centre - 0.5, y0 - 1.6, x0 + centre + 0.5, y0)
        canvas.stack(x0 + centre, y0 - 1.2, 2, 5)
        canvas.box(METAL2, x0 + centre - WIRE / 2, y0 + bottom, x0 + centre + WIRE / 2, y0 - 1.2)

    terminals = [(nets["t"], centre + 1.0, "top"), (nets["b"], centre + 1.0, "bottom")]
    item = Item("c", width + 2.0, -1.8, pad_y + 1.0, draw, terminals, zone=(centre + 0.5, centre + 1.5), tag=tag)
    item.shape = (MIM, 1.0, 0, width + 1.0, length)
    return item


# rows

class Row:
    """Items in a line, their diffusion (or body) starting at y = 0, the centre block on the axis.
    Transistor rows have a tap strip along both edges, so no diffusion is 20 um from a tap (LU.a, LU.b).
    hang: a SnakedResistors row hung below this row's bottom channel, beside the rows under it."""

    def __init__(self, kind, centre=(), left=(), right=(), name="", hang=None):
        self.kind, self.name, self.hang = kind, name, hang
        self.left, self.centre, self.right = list(left), list(centre), list(right)
        self.placed = []  # (item, x)

    def place(self, axis, gap):
        block = sum(i.width for i in self.centre) + gap * max(0, len(self.centre) - 1)
        x = snap(axis - block / 2)
        for item in self.centre:
            self.placed.append((item, x))
            x = snap(x + item.width + gap)
        right = x - gap + (2 * gap if self.centre else 0)
        x = snap(axis - block / 2 - (2 * gap if self.centre else 0))
        for item in self.left:
            x = snap(x - item.width)
            self.placed.append((item, x))
            x = snap(x - gap)
        x = snap(right if self.centre else axis)
        for item in self.right:
            self.placed.append((item, x))
            x = snap(x + item.width + gap)
        self.x0 = min(x for _, x in self.placed) - 1.4
        self.x1 = max(x + i.width for i, x in self.placed) + 0.6
        self.tap_y = max(i.top for i, _ in self.placed) + 0.30 if self.kind in "np" else None
        self.bottom = min(i.bottom for i, _ in self.placed) - (1.3 if self.kind in "np" else 0.3)
        self.top = (self.tap_y + 0.36 + 0.6) if self.tap_y is not None else max(i.top for i, _ in self.placed) + 0.3

    def terminals(self):
        found = [(net, x + dx, side) for item, x in self.placed for net, dx, side in item.terminals]
        if self.kind in "np":
            rail = "vss" if self.kind == "n" else "vdd"
            found += [(rail, self.x0 + 0.4, "top"), (rail, self.x0 + 0.4, "bottom")]
        return found

    def draw(self, canvas, y0):
        for item, x in self.placed:
            item.draw(canvas, x, y0, self.bottom, self.top)
        if self.kind not in "np":
            return
        for ty, edge in ((y0 + self.tap_y, y0 + self.top), (y0 - 1.0, y0 + self.bottom)):
            canvas.box(ACTIV, self.x0 + 0.1, ty, self.x1 - 0.1, ty + 0.36)
            count = int((self.x1 - self.x0 - 0.34 + 0.2) / CONT_PITCH)
            for k in range(count):
                canvas.centred(CONT, self.x0 + 0.25 + k * CONT_PITCH, ty + 0.18, CONT_SIZE)
            canvas.box(METAL1, self.x0 + 0.1, ty + 0.05, self.x1 - 0.1, ty + 0.31)
            canvas.via(VIA1, self.x0 + 0.4, ty + 0.18)
            canvas.box(METAL2, self.x0 + 0.4 - WIRE / 2, ty + 0.03, self.x0 + 0.4 + WIRE / 2, ty + 0.33)
            canvas.box(METAL2, self.x0 + 0.4 - WIRE / 2, ty + 0.18, self.x0 + 0.4 + WIRE / 2, edge)
            if self.kind == "n":
                canvas.box(PSD, self.x0 + 0.05, ty - 0.05, self.x1 - 0.05, ty + 0.41)
        if self.kind == "p":
            high = max(i.top for i, _ in self.placed)
            canvas.box(PSD, self.x0 + 0.6, y0 - 0.30, self.x1 - 0.2, y0 + high)
            canvas.box(NWELL, self.x0 - 0.2, y0 - 1.31, self.x1 + 0.2, y0 + self.tap_y + 0.36 + 0.31)

    def zones(self, y0):
        """Where an item's own metal4 is, as (x0, y0, x1, y1): no trunk may cross it."""
        return [(x + i.zone[0] - 0.2, y0 + i.bottom, x + i.zone[1] + 0.2, y0 + i.top) for i, x in self.placed if i.zone]


# common-centroid patterns

def abba(length):
    return ["A" if k % 4 in (0, 3) else "B" for k in range(length)]


def centroid_pattern(units, rows):
    """Slots for two devices of `units` units each, in one or two rows; None is a dummy slot."""
    if rows == 1 and units % 2 == 0:
        pattern = [abba(2 * units)]
    elif rows == 2 and units % 2 == 0:
        first = abba(units)
        pattern = [first, ["B" if s == "A" else "A" for s in first]]
    elif rows == 2:
        pattern = odd_pattern(units)
    else:
        raise ValueError(f"no {rows}-row pattern for {units} units")
    sums = {}
    for j, row in enumerate(pattern):
        for k, slot in enumerate(row):
            if slot:
                x, y, n = sums.get(slot, (0.0, 0.0, 0))
                sums[slot] = (x + k - (len(row) - 1) / 2, y + j, n + 1)
    if sums["A"] != sums["B"] or sums["A"][2] != units:
        raise ValueError(f"no common-centroid pattern for {units} units")
    return pattern


def odd_pattern(units):
    """An odd count: one row of units + 1 and a copy of it with one A and one B slot left as dummies.
    The holes must sit 2 (sum B - sum A) apart, so the first row is ABBA with one pair swapped if needed."""
    length, middle = units + 1, units / 2
    trials = [abba(length)]
    for k in sorted(range(length - 1), key=lambda k: abs(k - middle)):
        swapped = abba(length)
        swapped[k], swapped[k + 1] = swapped[k + 1], swapped[k]
        trials.append(swapped)
    for first in trials:
        shift = 2 * (sum(k for k, s in enumerate(first) if s == "B") - sum(k for k, s in enumerate(first) if s == "A"))
        holes = [(i, i + shift) for i in range(length) if 0 <= i + shift < length and shift
                 and first[i] == "A" and first[i + shift] == "B"]
        if holes:
            i, j = min(holes, key=lambda h: abs(h[0] + h[1] - 2 * middle))
            second = list(first)
            second[i] = second[j] = None
            return [first, second]
    raise ValueError(f"no two-row pattern for {units} units")


# capacitor bank: a unit array with a ring of dummies; every column's wiring runs in the gap on its right

class Bank:
    def __init__(self, width, length, groups, name="bank"):
        """groups: [(group, member, top net, bottom net, [instances])]; a side's odd count pairs with the other side."""
        self.unit_w, self.unit_l, self.name = width, length, name
        names = {(g[0], g[1]): list(g[4]) for g in groups}
        groups = [(g[0], g[1], g[2], g[3], len(g[4])) for g in groups]
        total = sum(g[4] for g in groups)
        self.cols, self.rows = self.grid(total)
        cells = self.assign(groups)
        self.cells = {}
        for i in range(-1, self.cols + 1):
            for j in range(-1, self.rows + 1):
                self.cells[(i, j)] = cells.get((i, j), ("dummy", "dummy", "vss", "vss"))
        self.devices = {}
        for cell, (group, member, _, _) in sorted(self.cells.items(), key=lambda c: (c[0][1], c[0][0])):
            self.devices[cell] = names[(group, member)].pop(0) if group != "dummy" else "dummy"
        if any(names.values()):
            raise ValueError("bank lost a unit")
        self.gaps = []
        for i in range(-1, self.cols + 1):
            # the two sides swap places from one gap to the next, so that their tabs cross as many trunks
            side = (lambda n: n[:-1] + {"p": "n", "n": "p"}.get(n[-1], n[-1])) if i % 2 else (lambda n: n)
            column = [self.cells[(i, j)] for j in range(-1, self.rows + 1)]
            bottoms = {c[3] for c in column}
            nets = sorted(bottoms, key=side) + sorted({c[2] for c in column} - bottoms, key=side)
            self.gaps.append(nets)
        self.trunks = max(len(n) for n in self.gaps)
        self.plate = width + 1.2
        self.gap = snap(1.6 + (self.trunks - 1) * BANK_PITCH + 0.95 + 1.7)
        self.pitch_x = snap(self.plate + self.gap)
        self.pitch_y = snap(length + 1.2 + 2.0)
        self.width = (self.cols + 2) * self.pitch_x
        self.bottom, self.top = -3.0 - 0.6, (self.rows + 2) * self.pitch_y
        self.zone, self.tag, self.kind = (0.0, self.width), None, "c"
        self.terminals = [(net, self.trunk_x(i, net), "bottom") for i in range(-1, self.cols + 1) for net in self.gaps[i + 1]]

    @staticmethod
    def grid(total):
        best = None
        for rows in range(2, 12, 2):
            cols = -(-total // rows)
            cols += cols % 2
            score = (cols * rows - total, abs(cols - 2 * rows))
            if best is None or score < best[0]:
                best = (score, cols, rows)
        return best[1], best[2]

    def assign(self, groups):
        cols, rows = self.cols, self.rows
        mirror = lambda c: (cols - 1 - c[0], rows - 1 - c[1])
        centre = ((cols - 1) / 2, (rows - 1) / 2)
        reps = sorted((c for c in ((i, j) for i in range(cols) for j in range(rows)) if c < mirror(c)),
                      key=lambda c: ((c[0] - centre[0]) ** 2 + (c[1] - centre[1]) ** 2, c))
        pairs = []  # (first, second) unit records
        by_group = {}
        for group, member, top, bottom, count in groups:
            by_group.setdefault(group, []).append((member, top, bottom, count))
        for group, members in sorted(by_group.items(), key=lambda g: sum(m[3] for m in g[1])):
            odd = [m for m in members if m[3] % 2]
            if len(odd) == 2:
                # the odd unit of each side shares the pair nearest the centre, to keep each side's own
                # centroid as near it as the count allows
                a, b = odd
                pairs.append(((group, a[0], a[1], a[2]), (group, b[0], b[1], b[2]), None))
            elif odd:
                raise ValueError(f"{group}: one odd member cannot be centred")
            for member, top, bottom, count in members:
                pairs += [((group, member, top, bottom), (group, member, top, bottom), member)] * (count // 2)
        cells, free = {}, list(reps)
        for first, second, member in pairs:
            colour = None if member is None else (0 if member.endswith("p") else 1)
            pick = next((c for c in free if colour is None or (c[0] + c[1]) % 2 == colour), free[0])
            free.remove(pick)
            cells[pick], cells[mirror(pick)] = first, second
        return cells

    def column_x(self, i):
        return (i + 1) * self.pitch_x + 0.6

    def trunk_x(self, i, net):
        return self.column_x(i) + self.unit_w + 0.6 + 1.0 + self.gaps[i + 1].index(net) * BANK_PITCH

    def draw(self, canvas, x0, y0, bottom, top):
        w, l = self.unit_w, self.unit_l
        self.units = []
        exit_y = y0 - 2.2
        for (i, j), (group, member, tnet, bnet) in sorted(self.cells.items()):
            ux, uy = x0 + self.column_x(i), y0 + (j + 1) * self.pitch_y + 0.6
            mim_plates(canvas, ux, uy, w, l)
            self.units.append({"device": self.devices[(i, j)], "array": self.name, "row": j + 1, "col": i + 1,
                               "layer": list(MIM), "box": [snap(ux), snap(uy), snap(ux + w), snap(uy + l)]})
            bx, tx = self.trunk_x(i, bnet), self.trunk_x(i, tnet)
            canvas.box(METAL5, ux + w, uy + 0.4, x0 + bx + 0.4, uy + 1.4)
            canvas.centred(VIA4, x0 + bx, uy + 0.9, VIA_SIZE)
            pad_y = uy + l - 1.2
            canvas.box(TOPMETAL1, ux + w - 2.0, pad_y - 0.95, x0 + tx + 0.95, pad_y + 0.95)
            canvas.centred(METAL5, x0 + tx, pad_y, 0.80)
            canvas.centred(TOPVIA1, x0 + tx, pad_y, 0.42)
            canvas.centred(VIA4, x0 + tx, pad_y, VIA_SIZE)
        for i in range(-1, self.cols + 1):
            for net in self.gaps[i + 1]:
                x = x0 + self.trunk_x(i, net)
                rows = [j for j in range(-1, self.rows + 1) if net in self.cells[(i, j)][2:]]
                high = y0 + (max(rows) + 1) * self.pitch_y + 0.6 + l - 0.8
                canvas.box(METAL4, x - WIRE / 2, exit_y - 0.2, x + WIRE / 2, high)
                canvas.centred(METAL3, x, exit_y, WIRE, 0.70)
                canvas.via(VIA3, x, exit_y)
                canvas.via(VIA2, x, exit_y)
                canvas.box(METAL2, x - WIRE / 2, y0 + bottom, x + WIRE / 2, exit_y + 0.15)


# routing: a channel of metal3 tracks above and below every row, metal2 stubs into them,
# metal4 trunks between channels

class Router:
    def __init__(self, canvas):
        self.canvas = canvas
        self.channels = []   # {tracks: {net: y}, terminals: [(net, x)], hanging: [(net, x, y)], edge: y}
        self.zones = []

    @staticmethod
    def depth(terminals):
        nets = {t[0] for t in terminals}
        return 0.9 + len(nets) * TRACK_PITCH + 0.6 * len(nets & {"vdd", "vss"}) if nets else 0.0

    def channel(self, terminals, edge, side, hanging=()):
        """Lays tracks for terminals (net, x) along an edge of a row. Hanging terminals (net, x, y)
        come from beyond the channel (a row hung below it) on Metal2 from y: their nets take the
        tracks farthest from the row (shared nets first, then supplies, then their own), so that their
        stubs cross no other net's stub, which is checked."""
        hanging = list(hanging)
        if not terminals and not hanging:
            return
        every = list(terminals) + [(n, x) for n, x, _ in hanging]
        near, far = {n for n, _ in terminals}, {n for n, _, _ in hanging}
        group = lambda n: 0 if n not in far else 2 if n in ("vdd", "vss") else 1 if n in near else 3
        nets = sorted(near | far, key=lambda n: (group(n), min(x for m, x in every if m == n), n))
        tracks = {}
        step = 1 if side == "top" else -1
        y = edge + step * 0.8
        for net in nets:
            wide = net in ("vdd", "vss")
            y += step * (0.3 if wide else 0)
            tracks[net] = snap(y)
            y += step * (TRACK_PITCH + (0.3 if wide else 0))
        stubs = [(n, x, min(edge, tracks[n] - 0.16), max(edge, tracks[n] + 0.16), False) for n, x in terminals]
        stubs += [(n, x, min(y, tracks[n] - 0.16), max(y, tracks[n] + 0.16), True) for n, x, y in hanging]
        for k, (n1, x1, low1, high1, hung1) in enumerate(stubs):
            for n2, x2, low2, high2, hung2 in stubs[k + 1:]:
                if (hung1 or hung2) and n1 != n2 and abs(x1 - x2) < WIRE + 0.21 \
                        and low1 < high2 + 0.21 and low2 < high1 + 0.21:
                    raise RuntimeError(f"the stubs of {n1} and {n2} at x {x1:g} and {x2:g} meet")
        self.channels.append({"tracks": tracks, "terminals": list(terminals), "hanging": hanging, "edge": edge})

    def finish(self, ports):
        spans = {}
        for channel in self.channels:
            for net, y in channel["tracks"].items():
                spans.setdefault(net, []).append(y)
        xs = {}
        for channel in self.channels:
            for net, x in channel["terminals"] + [(n, x) for n, x, _ in channel["hanging"]]:
                xs.setdefault(net, []).append(x)
        trunks = {}
        placed = []
        for net in sorted((n for n in spans if len(spans[n]) > 1), key=lambda n: -(max(spans[n]) - min(spans[n]))):
            low, high = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            want = sorted(xs[net])[len(xs[net]) // 2]
            for k in range(0, 4000):
                x = snap(round((want + (k // 2 + 1) * TRUNK_PITCH * (1 if k % 2 else -1) * (k > 0)) / TRUNK_PITCH) * TRUNK_PITCH)
                if any(abs(x - px) < TRUNK_PITCH - 1e-6 and not (high + 0.4 < pl or low - 0.4 > ph) for px, pl, ph in placed):
                    continue
                if any(z[0] - 0.3 < x < z[2] + 0.3 and not (high < z[1] or low > z[3]) for z in self.zones):
                    continue
                break
            else:
                raise RuntimeError(f"no room for the trunk of {net}")
            placed.append((x, low, high))
            trunks[net] = x
            self.canvas.box(METAL4, x - WIRE / 2, low, x + WIRE / 2, high)
        labelled = set()
        for channel in self.channels:
            edge = channel["edge"]
            for net, y in channel["tracks"].items():
                width = SUPPLY_WIRE if net in ("vdd", "vss") else WIRE
                near = [x for n, x in channel["terminals"] if n == net] + [x for n, x, _ in channel["hanging"] if n == net]
                if net in trunks:
                    near.append(trunks[net])
                    self.canvas.via(VIA3, trunks[net], y)
                middle, half = (min(near) + max(near)) / 2, max((max(near) - min(near)) / 2 + 0.25, 0.5)
                self.canvas.box(METAL3, middle - half, y - width / 2, middle + half, y + width / 2)
                for x in (x for n, x in channel["terminals"] if n == net):
                    self.canvas.box(METAL2, x - WIRE / 2, min(edge, y - 0.16), x + WIRE / 2, max(edge, y + 0.16))
                    self.canvas.via(VIA2, x, y)
                for x, start in ((x, s) for n, x, s in channel["hanging"] if n == net):
                    self.canvas.box(METAL2, x - WIRE / 2, min(start, y - 0.16), x + WIRE / 2, max(start, y + 0.16))
                    self.canvas.via(VIA2, x, y)
                if net in ports and net not in labelled:
                    self.canvas.label(METAL3, net, min(near), y)
                    labelled.add(net)
        missing = set(ports) - labelled
        if missing:
            raise RuntimeError(f"ports with no wire: {sorted(missing)}")


# placement

def device_kind(device):
    return {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}[device["model"]]


def island(device, tag=None):
    return mos(device_kind(device), device["ng"], device["w"] / device["ng"], device["l"], device["nets"], tag)


def dummy_of(device, array):
    rail = "vss" if device_kind(device) == "n" else "vdd"
    finger = device["w"] / device["ng"]
    return mos(device_kind(device), 1, finger, device["l"], dict.fromkeys("dgsb", rail), (array, "dummy"))


def matched_rows(devices, first, second, array, rows):
    """Two devices split into one-finger units, common-centroid over `rows` rows, a dummy at each end."""
    a, b = devices[first], devices[second]
    if (a["w"], a["l"], a["ng"], a["model"]) != (b["w"], b["l"], b["ng"], b["model"]):
        raise ValueError(f"{first} and {second} differ")
    finger = a["w"] / a["ng"]
    lines = []
    for pattern in centroid_pattern(a["ng"], rows):
        line = [dummy_of(a, array)]
        for slot in pattern:
            name = {"A": first, "B": second}.get(slot)
            dev = devices[name] if name else None
            line.append(mos(device_kind(a), 1, finger, a["l"], dev["nets"], (array, name)) if dev else dummy_of(a, array))
        lines.append(line + [dummy_of(a, array)])
    return lines


def interleaved_resistors(devices, chains, array):
    """Series chains of equal length, interleaved A B C D D C B A ..., a dummy at each end."""
    depth = {len(c) for c in chains}
    if len(depth) != 1 or depth.pop() % 2:
        raise ValueError("resistor chains must have one even length")
    order = []
    for k in range(len(chains[0])):
        order += [chain[k] for chain in (chains if k % 2 == 0 else chains[::-1])]
    longest = max(snap(devices[n]["l"]) for n in order)
    lift = lambda n: snap((longest - snap(devices[n]["l"])) / 2)  # bodies share a middle, to a grid step
    first = max(order, key=lambda n: devices[n]["l"])
    dummy = lambda: rppd(devices[first]["w"], devices[first]["l"], dict.fromkeys("abs", "vss"), (array, "dummy"))
    return [dummy()] + [rppd(devices[n]["w"], devices[n]["l"], devices[n]["nets"], (array, n), lift(n)) for n in order] + [dummy()]


class SnakedResistors:
    """Series chains of one segment size in one row, interleaved as interleaved_resistors() does,
    a dummy at each end. Each chain snakes up and down the row, so that its inner nodes are Metal2
    links at the segments' heads (nested links on levels of their own) and both ends of every chain
    come out at the top, where the row hangs below another row's channel (Router.channel's hanging
    terminals). Dummies tie both heads to vss over their body."""

    LEVEL = 0.60           # link levels beyond a head, centre to centre

    def __init__(self, devices, chains, array, gap, reverse=False):
        depth = {len(c) for c in chains}
        if len(depth) != 1 or depth.pop() % 2:
            raise ValueError("resistor chains must have one even length, so that both ends come out on top")
        order = []
        for k in range(len(chains[0])):
            order += [chain[k] for chain in (chains if k % 2 == 0 else chains[::-1])]
        sizes = {(devices[n]["w"], snap(devices[n]["l"])) for n in order}
        if len(sizes) != 1:
            raise ValueError(f"{array}: snaked segments must share one size")
        self.w, self.l = sizes.pop()
        self.array = array
        self.slots = ["dummy"] + order + ["dummy"]
        if reverse:
            self.slots.reverse()
        self.pitch = snap(self.w + 0.4 + gap)
        self.width = snap(len(self.slots) * self.pitch - gap)
        pos = {name: i for i, name in enumerate(self.slots) if name != "dummy"}
        a_top = {n: k % 2 == 0 for chain in chains for k, n in enumerate(chain)}
        self.links = []    # [side, first slot, last slot, level]
        for chain in chains:
            for first, second in zip(chain, chain[1:]):
                if devices[first]["nets"]["b"] != devices[second]["nets"]["a"]:
                    raise ValueError(f"{first} and {second} are not in series")
                ends = sorted((pos[first], pos[second]))
                self.links.append(["bottom" if a_top[first] else "top", ends[0], ends[1], 0])
        self.external = [(devices[c[0]]["nets"]["a"], pos[c[0]]) for c in chains]
        self.external += [(devices[c[-1]]["nets"]["b"], pos[c[-1]]) for c in chains]
        self.external += [("vss", i) for i, name in enumerate(self.slots) if name == "dummy"]
        for link in sorted(self.links, key=lambda k: k[2] - k[1]):
            for other in self.links:
                if other is link or other[0] != link[0]:
                    continue
                if link[1] < other[1] < link[2] < other[2] or other[1] < link[1] < other[2] < link[2]:
                    raise ValueError(f"{array}: links cross")
                if link[1] < other[1] and other[2] < link[2]:
                    link[3] = max(link[3], other[3] + 1)
        for net, i in self.external:
            if any(side == "top" and a < i < b for side, a, b, _ in self.links):
                raise ValueError(f"{array}: {net} comes out under a link")
        self.levels = {side: 1 + max((k[3] for k in self.links if k[0] == side), default=-1) for side in ("top", "bottom")}
        self.bottom = min(-0.61, -HEAD - self.LEVEL * self.levels["bottom"] - WIRE / 2)
        self.top = max(self.l + 0.61, self.l + HEAD + self.LEVEL * self.levels["top"] + WIRE / 2)

    def centre_x(self, i):
        return i * self.pitch + 0.2 + self.w / 2

    def terminals(self, x0, y0):
        """(net, x, y): Metal2 from y up to a track reaches the chain's end or dummy."""
        return [(net, snap(x0 + self.centre_x(i)), snap(y0 + self.l + HEAD - 0.145)) for net, i in self.external]

    def draw(self, canvas, x0, y0, number):
        units = []
        for i, name in enumerate(self.slots):
            bx = x0 + i * self.pitch + 0.2
            rppd_body(canvas, bx, y0, self.w, self.l)
            units.append({"device": name, "array": self.array, "row": number, "x": snap(x0 + i * self.pitch),
                          "layer": list(POLYRES), "box": [snap(bx), snap(y0), snap(bx + self.w), snap(y0 + self.l)]})
            if name == "dummy":
                cx = x0 + self.centre_x(i)
                canvas.box(METAL2, cx - WIRE / 2, y0 - HEAD - 0.145, cx + WIRE / 2, y0 + self.l + HEAD + 0.145)
        for side, a, b, level in self.links:
            head = y0 - HEAD if side == "bottom" else y0 + self.l + HEAD
            step = -1 if side == "bottom" else 1
            y = head + step * self.LEVEL * (level + 1)
            xa, xb = x0 + self.centre_x(a), x0 + self.centre_x(b)
            canvas.box(METAL2, xa - WIRE / 2, y - WIRE / 2, xb + WIRE / 2, y + WIRE / 2)
            for x in (xa, xb):
                canvas.box(METAL2, x - WIRE / 2, head - step * 0.145, x + WIRE / 2, y)
        return units


MIM_AREA = 5625.0          # MIM.g, largest MIM of one device


def plain(devices, names):
    found = []
    for name in names:
        device = devices[name]
        if device["model"] == "rppd":
            found.append(rppd(device["w"], device["l"], device["nets"], ("plain", name)))
        elif device["model"] == "cap_cmim":
            split = math.ceil(math.sqrt(device["w"] * device["l"] / MIM_AREA))
            side = lambda v: snap(math.floor(v / split / GRID + 1e-6) * GRID)
            found += [cmim(side(device["w"]), side(device["l"]), device["nets"], ("plain", name))] * (split * split)
        else:
            found.append(island(device, ("plain", name)))
    return found


def flipped(devices, names):
    """Transistors drawn with drain and source exchanged (a switch's sides), so that the net
    named as source comes out at the top of the row."""
    return [island(dict(devices[n], nets=dict(devices[n]["nets"], d=devices[n]["nets"]["s"], s=devices[n]["nets"]["d"])),
                   ("plain", n)) for n in names]


def at_middle(items, inserted, gap=0.6):
    """items with inserted put where the row's middle falls, so that they sit on its axis."""
    widths = [i.width + gap for i in items]
    half = sum(widths) / 2
    k = min(range(len(items) + 1), key=lambda k: abs(sum(widths[:k]) - half))
    return items[:k] + inserted + items[k:]


def pick(devices, pattern):
    return sorted((n for n in devices if re.fullmatch(pattern, n)), key=lambda n: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)])


def floorplan(devices):
    """Rows from the bottom up."""
    chains = [pick(devices, p) for p in (r"XRIp\d+", r"XRDp\d+", r"XRIn\d+", r"XRDn\d+")]
    sinks = matched_rows(devices, "xota.XM3a", "xota.XM3b", "sinks", 2)
    pair = matched_rows(devices, "xota.XM1a", "xota.XM1b", "input_pair", 2)
    loads = matched_rows(devices, "xota.XMLa", "xota.XMLb", "loads", 2)
    sense = matched_rows(devices, "xcmfb.XMC1", "xcmfb.XMC2", "cmfb_pair", 1)[0]
    sense_loads = matched_rows(devices, "xcmfb.XMD1", "xcmfb.XMD2", "cmfb_loads", 1)[0]
    bank_units = {}
    for name in pick(devices, r"XC[FT]\d*[pn]\d+"):
        code, side = re.fullmatch(r"XC([FT]\d*)([pn])\d+", name).groups()
        group = "fixed" if code == "F" else "t" + code[1:]
        nets = devices[name]["nets"]
        bank_units.setdefault((group, "C" + code + side, nets["t"], nets["b"]), []).append(name)
    unit = {(devices[n]["w"], devices[n]["l"]) for names in bank_units.values() for n in names}
    if len(unit) != 1:
        raise ValueError("the bank needs one unit size")
    bank = Bank(*unit.pop(), [(*key, names) for key, names in sorted(bank_units.items())], "c1_bank")
    dac = [n for n in devices if n.startswith("xdac.")]
    miller_a, miller_b = plain(devices, pick(devices, r"xota\.XCca\d*")), plain(devices, pick(devices, r"xota\.XCcb\d*"))
    half = (len(miller_a) + 1) // 2
    trim = lambda kind: [n for n in pick(devices, r"X[SK][NP]\d[pn]") + pick(devices, r"XI[NP]\d") if device_kind(devices[n]) == kind]
    # Rg: the resonator's two chains, p and n interleaved, hung beside the DAC rows below the trim
    # rows, its virtual-ground ends (rgp, rgn) on the inner side. The mode switch sits in the middle of
    # the trim rows by the gp and gn trunks, so that the virtual grounds' own wires stay short; its
    # devices are drawn with drain and source exchanged, so that rgp and rgn come out at the bottom
    # of each trim row (where Rg's ends arrive) and gp and gn at the top; its inverter beside it
    rg = SnakedResistors(devices, [pick(devices, r"XRGp\d+"), pick(devices, r"XRGn\d+")], "rg", gap=0.5, reverse=True)
    mode = lambda kind: flipped(devices, [f"XSG{kind}p", f"XSG{kind}n"]) + plain(devices, [f"XI{kind}M"])
    return [
        Row("n", plain(devices, ["xota.XMBL", "xota.XMB0", "xota.XMTC", "xcmfb.XMT", "xcmfb.XMB0", "xcmfb.XMN"]), name="bias"),
        Row("n", sense, name="cmfb pair"),
        Row("n", sinks[0], name="sinks 1"),
        Row("n", sinks[1], name="sinks 2"),
        Row("r", plain(devices, ["xota.XRza", "xota.XRzb"] + pick(devices, r"xcmfb\.XRS\d+")),
            left=miller_a[:half], right=miller_b[:half], name="passives"),
        Row("r", plain(devices, ["xcmfb.XCS1", "xcmfb.XCS2"]), left=miller_a[half:], right=miller_b[half:], name="miller"),
        Row("p", plain(devices, ["xota.XM2a", "xota.XM2b"]), left=plain(devices, ["xota.XMLD"]),
            right=sense_loads + plain(devices, ["xcmfb.XMD3"]), name="second stage"),
        Row("p", loads[0], name="loads 1"),
        Row("p", loads[1], name="loads 2"),
        Row("n", pair[0], name="pair 1"),
        Row("n", pair[1], name="pair 2"),
        Row("r", interleaved_resistors(devices, chains, "rin_rd"), name="input resistors"),
        Row("n", plain(devices, [n for n in dac if device_kind(devices[n]) == "n"]), name="dac n"),
        Row("p", plain(devices, [n for n in dac if device_kind(devices[n]) == "p"]), name="dac p"),
        Row("n", at_middle(plain(devices, trim("n")), mode("N")), name="trim n", hang=rg),
        Row("p", at_middle(plain(devices, trim("p")), mode("P")), name="trim p"),
        Row("c", [bank], name="bank"),
    ], bank


def build(out_gds, out_map):
    library = subcircuits(sorted((ROOT / "ip").glob("*.sp")))
    devices = flatten(library, CELL)
    ports = library[CELL]["ports"]
    rows, bank = floorplan(devices)

    drawn = [i.tag[1] for row in rows for i in row.left + row.centre + row.right if i.tag and i.tag[1] != "dummy"]
    drawn += [d for d in bank.devices.values() if d != "dummy"]
    drawn += [d for row in rows if row.hang for d in row.hang.slots if d != "dummy"]
    missing = set(devices) - set(drawn)
    if missing:
        raise RuntimeError(f"not placed: {sorted(missing)}")

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    canvas = Canvas(cell)
    router = Router(canvas)
    units, cursor, extents = [], 0.0, []
    for number, row in enumerate(rows):
        row.place(0.0, 0.6 if row.kind != "r" else 0.8)
        below = [(n, x) for n, x, side in row.terminals() if side == "bottom"]
        above = [(n, x) for n, x, side in row.terminals() if side == "top"]
        hung = [(n, 0.0) for n, _ in row.hang.external] if row.hang else []
        y0 = snap(cursor + Router.depth(below + hung) - row.bottom)
        hanging = []
        if row.hang:
            # its top metal 0.3 um below the channel, its side 2 um clear of every row beside it
            hy = snap(cursor - 0.3 - row.hang.top)
            beside = [x1 for x0, x1, low, high in extents if low < hy + row.hang.top and high > hy + row.hang.bottom]
            hx = snap(max(beside, default=0.0) + 2.0)
            hanging = row.hang.terminals(hx, hy)
            units += row.hang.draw(canvas, hx, hy, number)
        row.draw(canvas, y0)
        router.channel(below, y0 + row.bottom, "bottom", hanging)
        router.channel(above, y0 + row.top, "top")
        router.zones += row.zones(y0)
        cursor = y0 + row.top + Router.depth(above) + 0.8
        extents.append((row.x0 - 0.2, row.x1 + 0.2, y0 + row.bottom - Router.depth(below + hung), cursor - 0.8))
        for item, x in row.placed:
            if item.tag and item.tag[0] != "plain":
                layer, bx0, by0, bx1, by1 = item.shape
                units.append({"device": item.tag[1], "array": item.tag[0], "row": number, "x": snap(x),
                              "layer": list(layer), "box": [snap(x + bx0), snap(y0 + by0), snap(x + bx1), snap(y0 + by1)]})
    router.finish(ports)
    units += bank.units

    out_gds.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(out_gds)
    out_map.write_text(json.dumps({"cell": CELL, "units": units}, indent=1) + "\n")


if __name__ == "__main__":
    argparse.ArgumentParser(
        description="Draws qct_int1 into build/layout/qct_int1.gds and writes where each matched "
                    "unit sits to build/layout/qct_int1.json. Sizes and connections are read from "
                    "ip/qct_int1.sp and the cells that it instantiates, and the script gives only "
                    "placement.").parse_args()
    build(ROOT / "build/layout/qct_int1.gds", ROOT / "build/layout/qct_int1.json")
