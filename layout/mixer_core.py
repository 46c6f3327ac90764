#!/usr/bin/env python3
"""Draws the mixer core (quad, transconductor pair, bleed pair) from the device sizes in circuits/mixer_core.sp."""

import argparse
import re
import sys
from datetime import datetime
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELL = "mixer_core"

# IHP SG13G2 layers (number, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL_PURPOSE = 25

# rule values
GRID = 0.005
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_IN_ACTIV = 0.07
CONT_TO_GATE = 0.11
GATE_ENDCAP = 0.18
VIA_SIZE = 0.19
VIA_SPACE = 0.29

# drawing choices
STRAP_WIDTH = 0.24
STRAP_OVERHANG = 0.10
BAR_GAP = 0.20
BAR_HEIGHT = 0.30
BAR_METAL = 0.26
PAD_HALF = 0.15
ROW_GAP = 0.50
BAND_SPACE = 0.25
STRIPE_WIDTH = 1.8
STRIPE_PITCH = 2.3
TRUNK_WIDTH = 1.0
TAP_WIDTH = 0.6
TAP_MARGIN = 1.0
WELL_MARGIN = 0.5
BLOCK_GAP = 1.5
PLATE_GAP = 1.0

# block arrangement
QUAD = ["XMq1", "XMq2", "XMq3", "XMq4"]
GM = ["XMg_p", "XMg_n"]
BLEED = ["XMb_p", "XMb_n"]
GM_ROWS = 4
BLEED_ROWS = 8
QUAD_ROWS = 4


def fail(message):
    sys.exit(f"mixer_core layout: {message}")


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        fail(f"cannot read the value '{text}'")
    return float(match[1]) * scale.get(match[2] or "", 1)


# schematic

def read_devices(path):
    lines, inside, devices = [], False, {}
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == CELL:
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X":
            nets = [word for word in words[1:] if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5 or not nets[4].startswith("sg13_lv_"):
                fail(f"{words[0]} is not a four-terminal sg13_lv device")
            try:
                w, l, ng = number(params["w"]) * 1e6, number(params["l"]) * 1e6, int(number(params.get("ng", "1")))
            except KeyError as missing:
                fail(f"{words[0]} has no {missing}")
            devices[words[0]] = dict(name=words[0], drain=nets[0], gate=nets[1], source=nets[2], bulk=nets[3],
                                     model=nets[4], w=w, l=l, ng=ng, finger=w / ng)
    if not devices:
        fail(f"no subcircuit {CELL} with devices in {path}")
    for name in QUAD + GM + BLEED:
        if name not in devices:
            fail(f"{name} is missing from {path}")
    if extra := sorted(set(devices) - set(QUAD + GM + BLEED)):
        fail(f"{path} has devices that this layout does not place: {', '.join(extra)}")
    return devices


def abba(units):
    return ("ABBA" * units)[:units]


def same_size(devices, block):
    first = devices[0]
    for device in devices:
        for key in ("model", "l", "finger", "ng", "bulk"):
            if device[key] != first[key]:
                fail(f"{device['name']} differs from {first['name']} in {key}, so the {block} can't be interdigitated")
    if abs(first["finger"] - snap(first["finger"])) > 1e-6:
        fail(f"the {block} finger width {first['finger']:.4f} um is off the {GRID} um grid")


def units_per_row(device, rows, block):
    """Two-finger units of one device in each row, the spare ones in the middle rows so that the centroid stays central."""
    if device["ng"] % 2 or device["ng"] < 2 * rows:
        fail(f"{device['name']} has ng={device['ng']}, which the {block} pattern can't split into "
             f"{rows} rows of two-finger units")
    base, spare = divmod(device["ng"] // 2, rows)
    middle_first = sorted(range(rows), key=lambda r: abs(r - (rows - 1) / 2))
    return [base + (r in middle_first[:spare]) for r in range(rows)]


def pair_rows(a, b, rows, block):
    """Both devices in every row, mirrored about the array's centre."""
    if a["source"] != b["source"]:
        fail(f"{a['name']} and {b['name']} have different sources, so the {block} can't share diffusions")
    counts = units_per_row(a, rows, block)
    return [dict(a=a, b=b, pattern=abba(2 * count) if r < rows // 2 else abba(2 * count)[::-1])
            for r, count in enumerate(counts)]


def quad_rows(devices):
    quad = [devices[name] for name in QUAD]
    same_size(quad, "quad")
    top, bottom = quad[0]["gate"], quad[1]["gate"]
    groups = {}
    for device in quad:
        groups.setdefault(device["source"], []).append(device)
    if len(groups) != 2 or any(len(group) != 2 for group in groups.values()):
        fail("the quad devices must form two pairs that share a source")
    pairs = []
    for group in groups.values():
        a = next((d for d in group if d["gate"] == top), None)
        b = next((d for d in group if d["gate"] == bottom), None)
        if not a or not b or a is b:
            fail(f"each quad pair needs one device on {top} and one on {bottom}")
        pairs.append((a, b))
    # Rows 0 and 3 hold one pair, rows 1 and 2 the other, so the array is point-symmetric.
    first, second = (pair_rows(a, b, QUAD_ROWS // 2, "quad") for a, b in pairs)
    return [first[0], second[0], second[-1], first[-1]]


# drawing helpers

class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        # The centre is snapped first, so both edges land on the grid and the cut keeps its exact size.
        x, y = snap(x), snap(y)
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LABEL_PURPOSE))

    def cuts(self, layer, x0, y0, x1, y1, size, space, inset, inset_x=None):
        """An array of square cuts centred in the box, at least inset from its edges."""
        pitch = size + space
        inset_x = inset if inset_x is None else inset_x
        columns = int((x1 - x0 - 2 * inset_x + space) / pitch + 1e-6)
        rows = int((y1 - y0 - 2 * inset + space) / pitch + 1e-6)
        if columns < 1 or rows < 1:
            fail(f"no room for a cut on layer {layer[0]} in ({x0:.3f}, {y0:.3f}) to ({x1:.3f}, {y1:.3f})")
        left = (x0 + x1 - columns * pitch + space) / 2
        bottom = (y0 + y1 - rows * pitch + space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = snap(left + i * pitch), snap(bottom + j * pitch)
                self.rect(layer, x, y, x + size, y + size)

    def vias(self, lower, upper, x0, y0, x1, y1):
        """Via stack from metal level lower to upper over the box."""
        layers = {1: (METAL1, VIA1), 2: (METAL2, VIA2), 3: (METAL3, VIA3), 4: (METAL4, None)}
        # The caller owns the lowest and highest metal, so only the ones between are drawn here.
        for level in range(lower, upper):
            self.cuts(layers[level][1], x0, y0, x1, y1, VIA_SIZE, VIA_SPACE, 0.05)
            if level + 1 < upper:
                self.rect(layers[level + 1][0], x0, y0, x1, y1)


# rows

class Row:
    """One row of two-finger units that share their outer diffusions, with a dummy gate at each end."""

    def __init__(self, spec, y, flip=False):
        self.a, self.b, self.pattern, self.y, self.flip = spec["a"], spec["b"], spec["pattern"], y, flip
        self.finger, self.length = self.a["finger"], self.a["l"]
        self.pitch = snap(self.length + 2 * CONT_TO_GATE + CONT_SIZE)
        self.gates = 2 * len(self.pattern) + 2
        self.width = self.gates * self.pitch
        self.bands = {"top": self.a["drain"], "middle": self.a["source"], "bottom": self.b["drain"]}
        self.bar = self.finger + GATE_ENDCAP + BAR_GAP

    def span(self, low, high):
        """Absolute y of a span given from the bottom of the Activ; a flipped row has its A bar below."""
        if self.flip:
            return self.y + self.finger - high, self.y + self.finger - low
        return self.y + low, self.y + high

    def diffusion_x(self, x0, index):
        return x0 + index * self.pitch

    def gate_owner(self, index):
        if index in (0, self.gates - 1):
            return None
        return "A" if self.pattern[(index - 1) // 2] == "A" else "B"

    def diffusion_net(self, index):
        if index <= 1 or index >= self.gates - 1 or index % 2:
            return self.a["source"]
        return self.a["drain"] if self.pattern[index // 2 - 1] == "A" else self.b["drain"]

    def band_y(self):
        height = snap((self.finger - 2 * BAND_SPACE) / 3 - GRID / 2)
        if height < VIA_SIZE + 0.04:
            fail(f"{self.finger} um fingers leave no room for three metal2 bands")
        return {"top": self.span(self.finger - height, self.finger),
                "middle": self.span((self.finger - height) / 2, (self.finger + height) / 2),
                "bottom": self.span(0, height)}

    def bar_y(self, side):
        if side == "top":
            return self.span(self.bar, self.bar + BAR_HEIGHT)
        return self.span(-self.bar + self.finger - BAR_HEIGHT, -self.bar + self.finger)

    @property
    def bottom(self):
        return self.y - self.bar + self.finger - BAR_HEIGHT

    @property
    def top(self):
        return self.y + self.bar + BAR_HEIGHT

    def draw(self, art, x0, left_end, right_end):
        xs = [self.diffusion_x(x0, i) for i in range(self.gates + 1)]
        half = CONT_SIZE / 2
        inset = (BAR_HEIGHT - BAR_METAL) / 2
        art.rect(ACTIV, xs[0] - half - CONT_IN_ACTIV, self.y, xs[-1] + half + CONT_IN_ACTIV, self.y + self.finger)

        # diffusion straps and contacts
        for i, x in enumerate(xs):
            reach = self.bar + BAR_HEIGHT - inset if i in (0, self.gates) else self.finger + STRAP_OVERHANG
            low, high = self.span(-STRAP_OVERHANG, reach)
            art.rect(METAL1, x - STRAP_WIDTH / 2, low, x + STRAP_WIDTH / 2, high)
            art.cuts(CONT, x - half, self.y, x + half, self.y + self.finger, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV, 0)

        # gates, bars and dummies
        bars = {"A": [], "B": []}
        for g in range(self.gates):
            x = x0 + (g + 0.5) * self.pitch
            owner = self.gate_owner(g)
            if owner == "A":
                low, high = self.span(-GATE_ENDCAP, self.bar)
            elif owner == "B":
                low, high = self.span(self.finger - self.bar, self.finger + GATE_ENDCAP)
            else:
                self.draw_dummy(art, x, xs[0] if g == 0 else xs[-1])
                continue
            art.rect(GATPOLY, x - self.length / 2, low, x + self.length / 2, high)
            bars[owner].append(x)
        for owner, side in (("A", "top"), ("B", "bottom")):
            low, high = self.bar_y(side)
            first, last = min(bars[owner]), max(bars[owner])
            art.rect(GATPOLY, first - PAD_HALF, low, last + PAD_HALF, high)
            art.rect(METAL1, first - PAD_HALF, low + inset, last + PAD_HALF, high - inset)
            for x in bars[owner]:
                art.square(CONT, x, (low + high) / 2, CONT_SIZE)
            for i, x in enumerate(xs):
                if i % 2 and first - PAD_HALF + 0.05 <= x - VIA_SIZE / 2 and x + VIA_SIZE / 2 <= last + PAD_HALF - 0.05:
                    art.square(VIA1, x, (low + high) / 2, VIA_SIZE)
            end = left_end if owner == "A" or self.a["gate"] == self.b["gate"] else right_end
            art.rect(METAL2, min(end, first - PAD_HALF), low, max(end, last + PAD_HALF), high)

        # metal2 bands over the diffusions
        for band, (low, high) in self.band_y().items():
            net = self.bands[band]
            art.rect(METAL2, xs[0] - STRAP_WIDTH / 2, low, xs[-1] + STRAP_WIDTH / 2, high)
            for i, x in enumerate(xs):
                if self.diffusion_net(i) == net:
                    art.square(VIA1, x, (low + high) / 2, VIA_SIZE)
        return xs[0] - STRAP_WIDTH / 2, xs[-1] + STRAP_WIDTH / 2

    def draw_dummy(self, art, x, outer):
        """The dummy's gate meets its outer diffusion strap at the A bar's height, so all its terminals are the source."""
        inset = (BAR_HEIGHT - BAR_METAL) / 2
        low, high = self.span(-GATE_ENDCAP, self.bar + BAR_HEIGHT)
        art.rect(GATPOLY, x - self.length / 2, low, x + self.length / 2, high)
        low, high = self.bar_y("top")
        art.rect(GATPOLY, x - PAD_HALF, low, x + PAD_HALF, high)
        art.square(CONT, x, (low + high) / 2, CONT_SIZE)
        art.rect(METAL1, min(x - PAD_HALF, outer - STRAP_WIDTH / 2), low + inset, max(x + PAD_HALF, outer + STRAP_WIDTH / 2), high - inset)


class Block:
    def __init__(self, name, specs, y, well=False):
        self.name, self.well = name, well
        self.rows = []
        for spec in specs:
            pitch = spec["a"]["finger"] + 2 * (GATE_ENDCAP + BAR_GAP + BAR_HEIGHT) + ROW_GAP
            # Every other row is flipped, so facing bars carry the same gate net.
            row = Row(spec, 0, flip=len(self.rows) % 2 == 1)
            row.y = snap(y - row.bottom + len(self.rows) * pitch)
            self.rows.append(row)
        self.bottom, self.top = self.rows[0].bottom, self.rows[-1].top
        self.half = max(row.width for row in self.rows) / 2 + 0.4
        self.nets = {net for row in self.rows for net in row.bands.values()}

    @property
    def band_span(self):
        edges = [y for row in self.rows for band in row.band_y().values() for y in band]
        return min(edges), max(edges)

    @property
    def gate_nets(self):
        row = self.rows[0]
        return row.a["gate"], row.b["gate"]

    def draw(self, art, left_end, right_end):
        self.extent = [row.draw(art, -row.width / 2, left_end, right_end) for row in self.rows]
        if self.well:
            art.rect(PSD, -self.half - 0.1, self.bottom - 0.3, self.half + 0.1, self.top + 0.3)
        self.band_left = max(left for left, _ in self.extent)
        self.band_right = min(right for _, right in self.extent)


# whole core

def stripe_slots(blocks, shared):
    """Metal3 stripes on a grid symmetric about x = 0: the two tails on mirrored slots, local nets between them."""
    slots = []
    for block in blocks:
        order = [row.bands[band] for row in block.rows for band in ("top", "middle", "bottom")]
        locals_ = sorted(block.nets - set(shared), key=order.index)
        if not locals_:
            fail(f"the {block.name} has no net of its own for its stripes")
        nets = {0: locals_[0], 1: shared[0], 2: locals_[-1], 3: shared[1]}
        reach = int(block.band_right / STRIPE_PITCH) + 1
        for k in range(-reach, reach + 1):
            x = k * STRIPE_PITCH
            if block.band_left <= x - STRIPE_WIDTH / 2 and x + STRIPE_WIDTH / 2 <= block.band_right:
                slots.append((block, k, nets[k % 4]))
        for row in block.rows:
            for net in row.bands.values():
                if not any(b is block and n == net for b, _, n in slots):
                    fail(f"the {block.name} row at y = {row.y:.2f} has no stripe for {net}; widen the rows")
        block.locals = locals_
    return slots


def tap_ring(art, x0, y0, x1, y1, well):
    """A tie ring of Activ with one column of contacts, strapped in Metal1; x0..y1 is its inner edge."""
    width = TAP_WIDTH
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for n, (a, b, c, d) in enumerate(sides):
        art.rect(ACTIV, a, b, c, d)
        art.rect(METAL1, a, b, c, d)
        if n < 2:
            art.cuts(CONT, a + 0.1, b, c - 0.1, d, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV + 0.1)
        else:
            art.cuts(CONT, a, b + 0.1, c, d - 0.1, CONT_SIZE, CONT_SPACE, CONT_IN_ACTIV + 0.1)
    if not well:
        art.rect(PSD, x0 - width - 0.1, y0 - width - 0.1, x1 + width + 0.1, y0 + 0.1)
        art.rect(PSD, x0 - width - 0.1, y1 - 0.1, x1 + width + 0.1, y1 + width + 0.1)
        art.rect(PSD, x0 - width - 0.1, y0, x0 + 0.1, y1)
        art.rect(PSD, x1 - 0.1, y0, x1 + width + 0.1, y1)


def build(schematic):
    devices = read_devices(schematic)
    quad = quad_rows(devices)
    gm_a, gm_b = (devices[name] for name in GM)
    bleed_a, bleed_b = (devices[name] for name in BLEED)
    same_size([gm_a, gm_b], "transconductor")
    same_size([bleed_a, bleed_b], "bleed pair")
    if not gm_a["model"].endswith("nmos") or not bleed_a["model"].endswith("pmos"):
        fail("the transconductor must be NMOS and the bleed pair PMOS")
    substrate, well_net = gm_a["bulk"], bleed_a["bulk"]
    if quad[0]["a"]["bulk"] != substrate or gm_a["source"] != substrate or bleed_a["source"] != well_net:
        fail("the layout ties the quad and transconductor bodies and sources to one ground, and the bleed sources to the well")
    shared = [gm_a["drain"], gm_b["drain"]]
    for name in QUAD + BLEED:
        if not {devices[name]["source"], devices[name]["drain"]} & set(shared):
            fail(f"{name} does not reach a tail ({', '.join(shared)})")

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell(CELL)
    art = Drawing(cell)

    # floor plan, bottom to top
    quad_block = Block("quad", quad, 0)
    gm_block = Block("transconductor", pair_rows(gm_a, gm_b, GM_ROWS, "transconductor"), quad_block.top + BLOCK_GAP)
    nmos_half = max(quad_block.half, gm_block.half)
    ring_top = gm_block.top + TAP_MARGIN
    well_bottom = ring_top + TAP_WIDTH + 1.0
    bleed_start = well_bottom + WELL_MARGIN + TAP_WIDTH + TAP_MARGIN
    bleed_block = Block("bleed pair", pair_rows(bleed_a, bleed_b, BLEED_ROWS, "bleed pair"), bleed_start, well=True)
    blocks = [quad_block, gm_block, bleed_block]

    outer = max(nmos_half + TAP_MARGIN + TAP_WIDTH, bleed_block.half + TAP_MARGIN + TAP_WIDTH + WELL_MARGIN)
    left_trunk, right_trunk = -outer - 1.0 - TRUNK_WIDTH, outer + 1.0 + TRUNK_WIDTH
    for block in blocks:
        block.draw(art, left_trunk, right_trunk)

    # gate trunks in Metal3
    for block in blocks:
        top_net, bottom_net = block.gate_nets
        sides = {top_net: [], bottom_net: []}
        for row in block.rows:
            sides[top_net].append(row.bar_y("top"))
            sides[bottom_net].append(row.bar_y("bottom"))
        for net, bars in sides.items():
            x = left_trunk if net == top_net or top_net == bottom_net else right_trunk - TRUNK_WIDTH
            low, high = min(b[0] for b in bars), max(b[1] for b in bars)
            art.rect(METAL3, x, low, x + TRUNK_WIDTH, high)
            for a, b in bars:
                art.cuts(VIA2, x, a, x + TRUNK_WIDTH, b, VIA_SIZE, VIA_SPACE, 0.05)
            art.label(METAL3, net, x + TRUNK_WIDTH / 2, (low + high) / 2)

    # substrate and well rings
    tap_ring(art, -nmos_half - TAP_MARGIN, quad_block.bottom - TAP_MARGIN, nmos_half + TAP_MARGIN, ring_top, well=False)
    bleed_inner = (-bleed_block.half - TAP_MARGIN, bleed_start - TAP_MARGIN, bleed_block.half + TAP_MARGIN, bleed_block.top + TAP_MARGIN)
    tap_ring(art, *bleed_inner, well=True)
    art.rect(NWELL, bleed_inner[0] - TAP_WIDTH - WELL_MARGIN, bleed_inner[1] - TAP_WIDTH - WELL_MARGIN,
             bleed_inner[2] + TAP_WIDTH + WELL_MARGIN, bleed_inner[3] + TAP_WIDTH + WELL_MARGIN)

    # Metal3 stripes
    slots = stripe_slots(blocks, shared)
    spans = {}
    for block, k, net in slots:
        low, high = block.band_span
        if net == substrate:
            high = ring_top + TAP_WIDTH
        if net == well_net:
            low = bleed_inner[1] - TAP_WIDTH
        key = (k, net) if net in shared else (k, net, block.name)
        old = spans.get(key, (low, high))
        spans[key] = (min(old[0], low), max(old[1], high))
        x0, x1 = k * STRIPE_PITCH - STRIPE_WIDTH / 2, k * STRIPE_PITCH + STRIPE_WIDTH / 2
        for row in block.rows:
            for band, (a, b) in row.band_y().items():
                if row.bands[band] == net:
                    art.cuts(VIA2, x0, a, x1, b, VIA_SIZE, VIA_SPACE, 0.05)
        if net == substrate:
            art.vias(1, 3, x0, ring_top, x1, ring_top + TAP_WIDTH)
        if net == well_net:
            art.vias(1, 3, x0, bleed_inner[1] - TAP_WIDTH, x1, bleed_inner[1])
    for key, (low, high) in spans.items():
        x = key[0] * STRIPE_PITCH
        art.rect(METAL3, x - STRIPE_WIDTH / 2, low, x + STRIPE_WIDTH / 2, high)
    for net in shared:
        k = min((key[0] for key in spans if key[1] == net), key=abs)
        low, high = spans[(k, net)]
        art.label(METAL3, net, k * STRIPE_PITCH, (low + high) / 2)

    # Metal4 plates
    for block in blocks:
        low, high = block.band_span
        share = (high - low - PLATE_GAP * (len(block.locals) - 1)) / len(block.locals)
        for n, net in enumerate(block.locals):
            a = low + n * (share + PLATE_GAP)
            b = a + share
            x0 = min(k for bl, k, _ in slots if bl is block) * STRIPE_PITCH - STRIPE_WIDTH / 2
            x1 = max(k for bl, k, _ in slots if bl is block) * STRIPE_PITCH + STRIPE_WIDTH / 2
            art.rect(METAL4, x0, a, x1, b)
            for bl, k, stripe_net in slots:
                if bl is block and stripe_net == net:
                    art.cuts(VIA3, k * STRIPE_PITCH - STRIPE_WIDTH / 2, a, k * STRIPE_PITCH + STRIPE_WIDTH / 2, b,
                             VIA_SIZE, VIA_SPACE, 0.05)
            art.label(METAL4, net, (x0 + x1) / 2, (a + b) / 2)
    return lib


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", default=ROOT / "circuits" / "mixer_core.sp", type=Path)
    parser.add_argument("--output", default=ROOT / "build" / "layout" / "mixer_core.gds", type=Path)
    args = parser.parse_args()
    lib = build(args.schematic)
    args.output.parent.mkdir(parents=True, exist_ok=True)
    # A fixed date gives the same bytes from the same sources, so a sign-off run can be matched to them.
    lib.write_gds(args.output, timestamp=datetime(2000, 1, 1))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
