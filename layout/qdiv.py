# Layout of the quadrature divider of circuits/qdiv.sp, drawn by make layout
import math
import os

import pya

# device sizes of circuits/qdiv.sp, w and l in um
BIAS = dict(w=4, l=0.5, ng=2)
LATCH_LOAD = dict(w=4, l=2.54)
TRACK = dict(w=18, l=0.13, ng=9)
HOLD = dict(w=36, l=0.13, ng=9)
CLOCK = dict(w=32, l=0.13, ng=8)
LATCH_TAIL = dict(w=320, l=0.3, ng=160)
AMP1_LOAD = dict(w=4, l=8.6)
AMP1_PAIR = dict(w=10, l=0.18, ng=4)
AMP1_TAIL = dict(w=56, l=0.3, ng=28)
AMP2_LOAD = dict(w=8, l=14.2)
AMP2_PAIR = dict(w=20, l=0.13, ng=10)
AMP2_TAIL = dict(w=72, l=0.3, ng=36)
CK_UP = dict(w=0.5, l=11)
CK_DOWN = dict(w=0.5, l=36.3)
CK_FEED = dict(w=0.5, l=9.4)
CK_DECAP = dict(w=10, l=10)
COUPLING = dict(w=18, l=18)
REF_UP = dict(w=0.5, l=21.5)
REF_DOWN = dict(w=0.5, l=30)
REPLICA_LOAD = dict(w=0.5, l=7.9)
REPLICA_INPUT = dict(w=2.22, l=0.13, ng=1)
REPLICA_TAIL = dict(w=8, l=0.3, ng=4)
OTA_LOAD = dict(w=4, l=0.5, ng=2, kind="pmos")
OTA_PAIR = dict(w=4, l=0.5, ng=2)
OTA_TAIL = dict(w=4, l=0.5, ng=2)
TB_DECAP = dict(w=10, l=10)

# fingers of one drawn unit in the interleaved pairs
TRACK_UNIT = 3
HOLD_UNIT = 3
CLOCK_UNIT = 4
AMP1_UNIT = 2
AMP2_UNIT = 5

# drawing, um
RAIL = 4.0
RING = 2.0
WIDE = 0.8
SIGNAL = 0.2
UNIT_GAP = 0.6
ROW_GAP = 0.5
GATE_LIFT = 0.3
GATE_PITCH = 1.2
CHANNEL_PITCH = 2.5
TOP_PITCH = 2.4
COLUMN_GAP = 1.2
CENTRE = 3.4
GRID = 0.005

OUTPUT = "build/gds/qdiv.gds"
PICTURE = "doc/plots/qdiv_layout.png"

LAYERS = {
    "Activ": (1, 0), "NWell": (31, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("qdiv")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / GRID) * GRID


class Pen:
    """Draws in the left half's coordinates; a pen with an axis mirrors everything about it."""

    def __init__(self, axis=None):
        self.axis = axis

    def x(self, x):
        return x if self.axis is None else 2 * self.axis - x

    def box(self, name, x1, y1, x2, y2):
        xa, xb = sorted((self.x(x1), self.x(x2)))
        ya, yb = sorted((y1, y2))
        top.shapes(layer[name]).insert(pya.DBox(snap(xa), snap(ya), snap(xb), snap(yb)))

    def place(self, cell, x, y):
        """Puts cell with its bounding box's lower left corner at x, y."""
        box = cell.dbbox()
        if self.axis is None:
            trans = pya.DTrans(snap(x - box.left), snap(y - box.bottom))
        else:
            trans = pya.DTrans(pya.DTrans.M90, snap(self.x(x - box.left)), snap(y - box.bottom))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return x - box.left, y - box.bottom

    def cuts(self, level, x, y, count_x=1, count_y=1, pad=0.29):
        """Cuts of Via<level> (1 to 4) centred on x, y, with pads on both metals."""
        pitch = 0.48
        half_x = (count_x - 1) * pitch / 2
        half_y = (count_y - 1) * pitch / 2
        for i in range(count_x):
            for j in range(count_y):
                cx = x - half_x + i * pitch
                cy = y - half_y + j * pitch
                self.box(CUTS[level - 1], cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        for name in (METALS[level - 1], METALS[level]):
            self.box(name, x - half_x - pad / 2, y - half_y - pad / 2, x + half_x + pad / 2, y + half_y + pad / 2)

    def stack(self, low, high, x, y):
        for level in range(low, high):
            self.cuts(level, x, y, pad=0.4)

    def hwire(self, name, x1, x2, y, width):
        self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.box(name, x - width / 2, y1, x + width / 2, y2)

    def label(self, name, net, x, y, size=0.1):
        number = LAYERS[name][0]
        x = self.x(x)
        top.shapes(layout.layer(number, 2)).insert(
            pya.DBox(snap(x - size), snap(y - size), snap(x + size), snap(y + size)))
        top.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(snap(x), snap(y))))


plain = Pen()


# kit cells

cache = {}


def kit_cell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        values = {k: (v * 1e-6 if k in ("w", "l") else v) for k, v in params.items()}
        cache[key] = layout.create_cell(kind, "SG13_dev", values)
    return cache[key]


def boxes(cell, name):
    region = pya.Region(cell.begin_shapes_rec(layer[name])).merged()
    return sorted((box.bbox().to_dtype(layout.dbu) for box in region.each()), key=lambda b: (b.left, b.bottom))


def mos_cell(spec, fingers):
    return kit_cell(spec.get("kind", "nmos"), w=spec["w"] / spec["ng"] * fingers, l=spec["l"], ng=fingers)


def mos_width(spec, fingers):
    return mos_cell(spec, fingers).dbbox().width()


def resistor_cell(spec):
    return kit_cell("rppd", w=spec["w"], l=spec["l"])


def cap_cell(spec):
    return kit_cell("cmim", w=spec["w"], l=spec["l"])


# transistor rows

class Row:
    """A row of transistor units on one active height. Source and drain nets run on Metal2
    buses over the active, gate nets on Metal2 buses above it, or below it for the nets in
    below. A bus is drawn once its trunks are known, and ends at its last via, to keep the
    coupling between buses low."""

    def __init__(self, pen, x0, x1, bottom, units, sd_nets, gate_nets, inner=False, below=(), tied=False):
        self.pen, self.x0, self.x1 = pen, x0, x1
        self.y0 = y0 = bottom + Row.margin(below, tied)
        self.tied = tied
        self.finger = finger = units[0][0]["w"] / units[0][0]["ng"]
        # narrow buses, spread over the active
        count = len(sd_nets)
        width = 0.5 if count == 2 else 0.2
        gap = (finger - 0.1 - count * width) / (count - 1)
        assert gap >= 0.25, "active too short for its buses"
        self.bus = {net: (y0 + 0.05 + width / 2 + index * (width + gap), width) for index, net in enumerate(sd_nets)}
        above = [net for net in gate_nets if net not in below]
        self.gate = {net: y0 + finger + 0.33 + GATE_LIFT + index * GATE_PITCH for index, net in enumerate(above)}
        self.gate.update({net: y0 - 0.33 - GATE_LIFT - index * GATE_PITCH for index, net in enumerate(below)})
        self.below = below
        self.top = y0 + finger + 0.33 + GATE_LIFT + (len(above) - 1) * GATE_PITCH + 0.2
        if tied:
            self.gate = {}
            self.top = y0 + finger + 0.74
        self.reach = {}

        # an inner row sits against the side towards the centre line, where its gates come from
        total = sum(mos_width(spec, fingers) for spec, fingers, *_ in units) + UNIT_GAP * (len(units) - 1)
        x = x1 - 0.3 - total if inner else x0 + (x1 - x0 - total) / 2
        for spec, fingers, drain, gate, source in units:
            self.unit(x, spec, fingers, drain, gate, source)
            x += mos_width(spec, fingers) + UNIT_GAP

    def draw(self, trunks):
        """Buses from the first to the last via or trunk; trunks maps a net to (x, width) pairs."""
        for net in list(self.bus) + list(self.gate):
            ends = [(x, 0.2) for x in self.reach.get(net, [])] + [(x, width / 2 + 0.1) for x, width in trunks.get(net, [])]
            x1 = min(x - half for x, half in ends)
            x2 = max(x + half for x, half in ends)
            # a short bus gets the Metal2 minimum area
            if x2 - x1 < 0.8:
                x1, x2 = (x1 + x2) / 2 - 0.4, (x1 + x2) / 2 + 0.4
            if net in self.bus:
                self.pen.hwire("Metal2", x1, x2, self.bus[net][0], self.bus[net][1])
            if net in self.gate:
                self.pen.hwire("Metal2", x1, x2, self.gate[net], SIGNAL)

    @staticmethod
    def margin(below, tied):
        if not below:
            return 0.2
        return 0.2 + (0.58 if tied else 1.03)

    @staticmethod
    def height(units, gate_nets, below=(), tied=False):
        finger = units[0][0]["w"] / units[0][0]["ng"]
        if tied:
            return Row.margin(below, tied) + finger + 0.74
        above = len([net for net in gate_nets if net not in below])
        return Row.margin(below, tied) + finger + 0.33 + GATE_LIFT + (above - 1) * GATE_PITCH + 0.2

    @staticmethod
    def width(units):
        return sum(mos_width(spec, fingers) for spec, fingers, *_ in units) + UNIT_GAP * (len(units) - 1)

    def unit(self, x, spec, fingers, drain, gate, source):
        pen, y0, finger = self.pen, self.y0, self.finger
        cell = mos_cell(spec, fingers)
        active = boxes(cell, "Activ")[0]
        ox, oy = pen.place(cell, x, y0 - (active.bottom - cell.dbbox().bottom))

        # source and drain strips down to their buses
        for index, strip in enumerate(boxes(cell, "Metal1")):
            net = source if index % 2 == 0 else drain
            y, width = self.bus[net]
            centre = ox + strip.center().x
            self.reach.setdefault(net, []).append(centre)
            count = max(1, int((width - 0.1 + 0.29) / 0.48))
            span = (count - 1) * 0.48
            pen.box("Metal1", centre - 0.105, y - span / 2 - 0.145, centre + 0.105, y + span / 2 + 0.145)
            for cut in range(count):
                cy = y - span / 2 + cut * 0.48
                pen.box("Via1", centre - 0.095, cy - 0.095, centre + 0.095, cy + 0.095)

        # gate bar, contacts and the stub to the gate bus
        polys = boxes(cell, "GatPoly")
        gates = [ox + poly.center().x for poly in polys]
        bar = y0 - 0.48 if gate in self.below else y0 + finger + 0.18
        pen.box("GatPoly", min(ox + polys[0].left, gates[0] - 0.15), bar,
                max(ox + polys[-1].right, gates[-1] + 0.15), bar + 0.30)
        for centre in gates:
            pen.box("Cont", centre - 0.08, bar + 0.07, centre + 0.08, bar + 0.23)
        pen.box("Metal1", gates[0] - 0.145, bar + 0.02, gates[-1] + 0.145, bar + 0.28)
        middle = (gates[0] + gates[-1]) / 2
        self.reach.setdefault(gate, []).append(middle)
        if self.tied:
            # the gate joins the drain bus of its own net next to the bar, with no gate bus
            via = bar + 0.10 if gate in self.below else bar + 0.19
            pen.box("Metal1", middle - 0.145, via - 0.18, middle + 0.145, via + 0.18)
            pen.box("Via1", middle - 0.095, via - 0.095, middle + 0.095, via + 0.095)
            y = self.bus[gate][0]
            pen.box("Metal2", middle - 0.145, min(y, via - 0.145), middle + 0.145, max(y, via + 0.145))
            return
        y = self.gate[gate]
        if gate in self.below:
            pen.box("Metal1", middle - 0.145, min(bar - 0.08, y - 0.145), middle + 0.145, bar + 0.28)
        else:
            pen.box("Metal1", middle - 0.145, bar + 0.02, middle + 0.145, max(bar + 0.36, y + 0.145))
        pen.box("Via1", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)


def tail_rows(pen, x0, x1, bottom, spec, drain, gate):
    """The tail as one-unit rows stacked up from bottom, as few as fit between x0 and x1."""
    per_row = spec["ng"]
    while mos_width(spec, per_row) > x1 - x0 - 0.6:
        per_row -= 1
    count = math.ceil(spec["ng"] / per_row)
    rows = []
    for index in range(count):
        fingers = spec["ng"] // count + (1 if index < spec["ng"] % count else 0)
        row = Row(pen, x0, x1, bottom, [(spec, fingers, drain, gate, "vss")], ["vss", drain], [gate])
        rows.append(row)
        bottom = row.top + ROW_GAP
    return rows


def interleave(count):
    """Unit order of a pair with count units a side, common-centroid where count allows."""
    if count % 2 == 0:
        return "ABBA" * (count // 2)
    return "AB" + "BAAB" * (count // 2)


def pair_units(spec, fingers, a, b, source):
    count = spec["ng"] // fingers
    assert count * fingers == spec["ng"], "unit fingers must divide ng"
    return [(spec, fingers) + (a if letter == "A" else b) + (source,) for letter in interleave(count)]


# Metal3 trunks

class Tracks:
    """Vertical Metal3 positions of one column, kept apart by their widths."""

    def __init__(self, x0, x1):
        self.x0, self.x1 = x0, x1
        self.taken = []

    def free(self, x, width):
        return all(abs(x - other) >= (width + other_width) / 2 + 0.35 for other, other_width in self.taken)

    def near(self, x, width=SIGNAL):
        step = 0.05
        for offset in range(int((self.x1 - self.x0) / step) + 1):
            for candidate in (snap(x + offset * step), snap(x - offset * step)):
                if self.x0 + width / 2 <= candidate <= self.x1 - width / 2 and self.free(candidate, width):
                    self.taken.append((candidate, width))
                    return candidate
        raise RuntimeError("no room for a trunk")


def trunk(pen, x, vias2=(), vias3=(), width=SIGNAL):
    """A Metal3 trunk at x from its lowest to its highest via."""
    ys = list(vias2) + list(vias3)
    pen.vwire("Metal3", x, min(ys) - 0.2, max(ys) + 0.2, width)
    count = max(1, int((width - 0.1 + 0.29) / 0.48))
    for y in vias2:
        pen.cuts(2, x, y, count_x=count)
    for y in vias3:
        pen.cuts(3, x, y, count_x=count)


def head_pad(pen, head):
    """Via1 row on a resistor head and a Metal2 pad over it."""
    count = max(1, int((head.width() - 0.1 + 0.29) / 0.48))
    span = (count - 1) * 0.48
    x, y = head.center().x, head.center().y
    for index in range(count):
        cx = x - span / 2 + index * 0.48
        pen.box("Via1", cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
    half = max(span / 2 + 0.145, 0.25)
    pen.box("Metal2", x - half, y - 0.15, x + half, y + 0.15)


def resistor(pen, spec, x, y):
    """A vertical rppd with its bounding box's lower left corner at x, y; returns its lower and upper heads."""
    cell = resistor_cell(spec)
    ox, oy = pen.place(cell, x, y)
    moved = [head.moved(pya.DVector(ox, oy)) for head in boxes(cell, "Metal1")]
    return min(moved, key=lambda b: b.bottom), max(moved, key=lambda b: b.bottom)


def top_head(spec):
    cell = resistor_cell(spec)
    return max(head.bottom for head in boxes(cell, "Metal1")) - cell.dbbox().bottom


def load_pair(pen, spec, x0, x1, y, rail_y):
    """Two loads centred in x0..x1 and standing on y, the out_p load on the left;
    their upper heads reach up to the supply rail at rail_y on Metal1."""
    width = resistor_cell(spec).dbbox().width()
    middle = (x0 + x1) / 2
    left = resistor(pen, spec, middle - 0.4 - width, y)
    right = resistor(pen, spec, middle + 0.4, y)
    for low, high in (left, right):
        head_pad(pen, low)
        pen.box("Metal1", high.left, high.bottom, high.right, rail_y + 0.5)
    return left[0], right[0]


def load_width(spec):
    return 2 * resistor_cell(spec).dbbox().width() + 0.8


# columns

class Column:
    """A CML stage: its tail at the bottom, the pair rows over it and the loads under the supply rail.
    With a top given, the pair rows end there, close to the channel, and only the tail trunks are long."""

    def __init__(self, pen, x0, x1, bottom, load, tail, rows, nets, top=None, split=False):
        self.pen, self.x0, self.x1, self.load, self.nets = pen, x0, x1, load, nets
        self.tails = tail_rows(pen, x0, x1, bottom, tail, nets["tail"], "tb")
        bottom = self.tails[-1].top + ROW_GAP
        if top is not None:
            height = sum(Row.height(units, gate_nets, gate_nets[1:] if split else (), set(gate_nets) <= set(sd_nets))
                         + ROW_GAP for units, sd_nets, gate_nets, _ in rows) - ROW_GAP
            bottom = max(bottom, top - height)
        self.rows = []
        for units, sd_nets, gate_nets, inner in rows:
            tied = set(gate_nets) <= set(sd_nets)
            row = Row(pen, x0, x1, bottom, units, sd_nets, gate_nets, inner, below=gate_nets[1:] if split else (),
                      tied=tied)
            self.rows.append(row)
            bottom = row.top + ROW_GAP
        self.top = self.rows[-1].top
        self.tracks = Tracks(x0, x1)

    def centre(self, net):
        xs = [x for row in self.rows for x in row.reach.get(net, [])]
        return sum(xs) / len(xs)

    def taps(self, net):
        rows = self.rows + self.tails
        return [row.bus[net][0] for row in rows if net in row.bus] + [row.gate[net] for row in rows if net in row.gate]

    def wire(self, load_bottom, load_top, channel, top_channel, tb_y, rail_y):
        """Draws the loads, every trunk and the buses. channel and top_channel map a net
        to the height of its Metal4 line."""
        pen, nets, tracks = self.pen, self.nets, self.tracks
        low_p, low_n = load_pair(pen, self.load, self.x0, self.x1, load_bottom, load_top)
        lines = dict(channel, **top_channel)
        trunks = {}

        def run(net, x, width=SIGNAL, vias2=(), vias3=()):
            trunk(pen, x, vias2=self.taps(net) + list(vias2), vias3=vias3, width=width)
            trunks.setdefault(net, []).append((x, width))

        for net, head in ((nets["out_p"], low_p), (nets["out_n"], low_n)):
            run(net, tracks.near(head.center().x), vias2=[head.center().y], vias3=[channel[net]] if net in channel else [])
        # clock trunks keep to the outer side, away from the outputs
        for index, net in enumerate(nets["gates"]):
            x = self.x0 + 0.6 + 2.0 * (index % 2) if net in top_channel else self.centre(net)
            run(net, tracks.near(x), vias3=[lines[net]])
        for net in nets["inner"]:
            run(net, tracks.near(self.centre(net)))

        wide = max(2, min(3, int((self.x1 - self.x0) / 6)))
        for index in range(wide):
            run(nets["tail"], tracks.near(self.x0 + (self.x1 - self.x0) * (index + 0.5) / wide, WIDE), WIDE)
            run("vss", tracks.near(self.x0 + (self.x1 - self.x0) * (index + 0.75) / wide, WIDE), WIDE, vias2=[rail_y])
        run("tb", tracks.near(self.x0 + 0.6), vias3=[tb_y])

        for row in self.rows + self.tails:
            row.draw(trunks)
        return {net: xs[0][0] for net, xs in trunks.items() if net not in (nets["tail"], "vss")}


def latch(pen, x0, x1, bottom, nets):
    n = nets
    track = pair_units(TRACK, TRACK_UNIT, (n["out_n"], n["track_a"]), (n["out_p"], n["track_b"]), n["track"])
    hold = pair_units(HOLD, HOLD_UNIT, (n["out_n"], n["out_p"]), (n["out_p"], n["out_n"]), n["hold"])
    clock = pair_units(CLOCK, CLOCK_UNIT, (n["track"], n["clock_a"]), (n["hold"], n["clock_b"]), n["tail"])
    # The second gate net of each pair row runs under its row, so the gate buses of a
    # differential pair lie a row apart. The hold gates join their own drain buses directly.
    rows = [
        (clock, [n["track"], n["tail"], n["hold"]], [n["clock_a"], n["clock_b"]], False),
        (hold, [n["out_n"], n["hold"], n["out_p"]], [n["out_p"], n["out_n"]], False),
        (track, [n["out_n"], n["track"], n["out_p"]], [n["track_a"], n["track_b"]], True),
    ]
    nets = dict(nets, gates=[n["track_a"], n["track_b"], n["clock_a"], n["clock_b"]], inner=[n["track"], n["hold"]])
    return Column(pen, x0, x1, bottom, LATCH_LOAD, LATCH_TAIL, rows, nets, split=True)


def latch_width():
    rows = [pair_units(spec, fingers, ("a", "a"), ("b", "b"), "s")
            for spec, fingers in ((TRACK, TRACK_UNIT), (HOLD, HOLD_UNIT), (CLOCK, CLOCK_UNIT))]
    return max([load_width(LATCH_LOAD)] + [Row.width(units) for units in rows]) + 0.6


def amplifier(pen, x0, x1, bottom, load, pair, fingers, tail, nets, top):
    n = nets
    units = pair_units(pair, fingers, (n["out_n"], n["in_a"]), (n["out_p"], n["in_b"]), n["tail"])
    rows = [(units, [n["out_n"], n["tail"], n["out_p"]], [n["in_a"], n["in_b"]], True)]
    nets = dict(nets, gates=[n["in_a"], n["in_b"]], inner=[])
    return Column(pen, x0, x1, bottom, load, tail, rows, nets, top, split=True)


def amplifier_width(load, pair, fingers):
    units = pair_units(pair, fingers, ("a", "a"), ("b", "b"), "s")
    return max(load_width(load), Row.width(units)) + 0.6


# substrate ties

def ptap(x0, y0, x1, y1):
    cell = kit_cell("ptap1", w=snap(x1 - x0), l=snap(y1 - y0))
    plain.place(cell, x0, y0)


def rail(x0, x1, y0, y1):
    """Metal1 and Metal2 bands joined by a Via1 array."""
    plain.box("Metal1", x0, y0, x1, y1)
    plain.box("Metal2", x0, y0, x1, y1)
    # on one grid for every rail, so that the cuts of crossing rails coincide
    pitch = 0.96
    for i in range(math.ceil((x0 + 0.3) / pitch), math.floor((x1 - 0.3) / pitch) + 1):
        for j in range(math.ceil((y0 + 0.3) / pitch), math.floor((y1 - 0.3) / pitch) + 1):
            plain.box("Via1", i * pitch - 0.095, j * pitch - 0.095, i * pitch + 0.095, j * pitch + 0.095)


# clock coupling and its bias above the supply rail

def rotated(cell):
    return cell.dbbox().transformed(pya.DTrans(pya.DTrans.R90))


def clock_strip_height():
    feed = resistor_cell(CK_FEED).dbbox().height()
    return max(feed, cap_cell(COUPLING).dbbox().height()) + 1.0 + rotated(resistor_cell(CK_DOWN)).height() + 2.0


def clock_strip(axis, width, vdd_top, strip, top_channel, points, ring_top):
    decap = cap_cell(CK_DECAP)
    feed = resistor_cell(CK_FEED)
    coupling = cap_cell(COUPLING)
    up = resistor_cell(CK_UP)
    bias_y = strip + max(feed.dbbox().height(), coupling.dbbox().height()) + 0.5

    # decoupling cap in the middle, its top plate to ckbias and its bottom plate to vss
    x = axis - decap.dbbox().width() / 2
    plain.place(decap, x, strip)
    plain.box("Metal5", axis - 1.0, top_channel["vss"] - 0.3, axis + 1.0, strip + 0.6)
    plain.cuts(4, axis, top_channel["vss"], count_x=3)
    plate = boxes(decap, "TopMetal1")[0]
    plain.box("TopMetal1", axis - 1.0, strip + 0.6 + plate.top - 1.0, axis + 1.0, bias_y + 0.8)
    plain.box("TopVia1", axis - 0.21, bias_y - 0.21, axis + 0.21, bias_y + 0.21)
    plain.box("Metal5", axis - 0.5, bias_y - 0.5, axis + 1.6, bias_y + 0.5)
    plain.cuts(4, axis + 1.3, bias_y)
    plain.hwire("Metal4", 0, width, top_channel["vss"], 0.4)
    for x in (RING / 2, width - RING / 2):
        plain.stack(2, 4, x, top_channel["vss"])

    # coupling caps and their bias resistors, mirrored
    reach = []
    for pen, net, port in ((Pen(), "ckgp", "ckp"), (Pen(axis), "ckgn", "ckn")):
        x_feed = axis - decap.dbbox().width() / 2 - 1.0 - feed.dbbox().width()
        low, high = resistor(pen, CK_FEED, x_feed, strip)
        head_pad(pen, low)
        head_pad(pen, high)
        trunk(pen, low.center().x, vias2=[low.center().y], vias3=[top_channel[net]])
        trunk(pen, high.center().x, vias2=[high.center().y], vias3=[bias_y])
        reach += [pen.x(low.center().x), pen.x(high.center().x)]

        x_cap = x_feed - 1.0 - coupling.dbbox().width()
        pen.place(coupling, x_cap, strip)
        right = x_cap + coupling.dbbox().width()
        pen.box("Metal5", right - 2.6, top_channel[net] - 0.3, right - 0.6, strip + 0.6)
        pen.cuts(4, right - 1.6, top_channel[net], count_x=3)
        xs = points[net] + [pen.x(low.center().x), pen.x(right - 1.6)]
        plain.hwire("Metal4", min(xs) - 0.6, max(xs) + 0.6, top_channel[net], 0.4)
        pen.label("TopMetal1", port, x_cap + coupling.dbbox().width() / 2, strip + coupling.dbbox().height() / 2)

    # upper leg of the divider on the left, its foot on the supply rail
    x_up = axis - decap.dbbox().width() / 2 - 2.0 - feed.dbbox().width() - 1.0 - coupling.dbbox().width() \
        - up.dbbox().width()
    low, high = resistor(plain, CK_UP, x_up, strip)
    plain.box("Metal1", low.left, vdd_top - 0.5, low.right, low.top)
    head_pad(plain, high)
    trunk(plain, high.center().x, vias2=[high.center().y], vias3=[bias_y])

    # lower leg across the top, to the ring
    down = resistor_cell(CK_DOWN)
    box = rotated(down)
    y_down = bias_y + 0.5
    trans = pya.DTrans(pya.DTrans.R90, snap(axis - box.width() / 2 - box.left), snap(y_down - box.bottom))
    top.insert(pya.DCellInstArray(down.cell_index(), trans))
    heads = sorted((head.transformed(trans) for head in boxes(down, "Metal1")), key=lambda b: b.left)
    head_pad(plain, heads[0])
    trunk(plain, heads[0].center().x, vias2=[heads[0].center().y], vias3=[bias_y])
    plain.box("Metal1", heads[1].left, heads[1].bottom, heads[1].right, ring_top + 0.5)

    plain.hwire("Metal4", high.center().x - 0.4, max(reach) + 0.4, bias_y, 0.4)
    return dict(bias_y=bias_y, cap_edge=2 * axis - x_cap, down_edge=axis + box.width() / 2)


# replica bias, right of the clock strip

def nwell_row(x0, x1, bottom, units, sd_nets, gate_nets):
    """A pmos row in its own NWell with an ntap strip above; returns the row and the tap's Metal1 centre."""
    row = Row(plain, x0, x1, bottom + 0.4, units, sd_nets, gate_nets)
    tap_y = row.top + 0.5
    cell = kit_cell("ntap1", w=snap(x1 - x0 - 1.0), l=1.0)
    plain.place(cell, x0 + 0.5, tap_y)
    plain.box("NWell", x0, bottom, x1, tap_y + 1.0 + 0.5)
    return row, (x0 + x1) / 2, tap_y + 0.5


def clock_strip_half():
    """From the centre line to the outer edge of a coupling cap."""
    return cap_cell(CK_DECAP).dbbox().width() / 2 + 2.0 + resistor_cell(CK_FEED).dbbox().width() \
        + cap_cell(COUPLING).dbbox().width()


def bias_width():
    return 1.2 + 7.0 + COLUMN_GAP + 4.6 + 1.0 + cap_cell(TB_DECAP).dbbox().width()


def replica_bias(strip_marks, width, strip, top_channel, vdd_y, tb_y, vref_y):
    bias_y = strip_marks["bias_y"]
    x0 = strip_marks["cap_edge"] + 1.2
    x1 = width - RING - 0.5
    trunks = {}

    # OTA and bias diode, pmos loads on top
    ota_x1 = x0 + 7.0
    low = Row(plain, x0, ota_x1, strip, [(BIAS, 2, "ib", "ib", "vss"), (OTA_TAIL, 2, "otas", "ib", "vss")],
              ["ib", "vss", "otas"], ["ib"])
    pair = Row(plain, x0, ota_x1, low.top + ROW_GAP,
               [(OTA_PAIR, 2, "otad", "rep", "otas"), (OTA_PAIR, 2, "tb", "vref", "otas")],
               ["otad", "otas", "tb"], ["rep", "vref"])
    loads, tap_x, tap_y = nwell_row(x0, ota_x1, pair.top + 0.6,
                                    [(OTA_LOAD, 2, "otad", "otad", "vdd"), (OTA_LOAD, 2, "tb", "otad", "vdd")],
                                    ["otad", "vdd", "tb"], ["otad"])
    ota_rows = [low, pair, loads]

    # replica half amplifier
    rep_x0 = ota_x1 + COLUMN_GAP
    rep_x1 = rep_x0 + 4.6
    tail = Row(plain, rep_x0, rep_x1, strip, [(REPLICA_TAIL, 4, "reptail", "tb", "vss")], ["vss", "reptail"], ["tb"])
    device = Row(plain, rep_x0, rep_x1, tail.top + ROW_GAP, [(REPLICA_INPUT, 1, "rep", "vdd", "reptail")],
                 ["reptail", "rep"], ["vdd"])
    load_width = resistor_cell(REPLICA_LOAD).dbbox().width()
    load_low, load_high = resistor(plain, REPLICA_LOAD, (rep_x0 + rep_x1 - load_width) / 2, device.top + 0.8)
    head_pad(plain, load_low)
    head_pad(plain, load_high)
    replica_rows = [tail, device]

    # tb decoupling cap in the corner, bottom plate down to the vss line
    decap = cap_cell(TB_DECAP)
    decap_x = x1 - decap.dbbox().width()
    plain.place(decap, decap_x, strip)
    middle = decap_x + decap.dbbox().width() / 2
    plain.box("Metal5", middle - 1.0, top_channel["vss"] - 0.3, middle + 1.0, strip + 0.6)
    plain.cuts(4, middle, top_channel["vss"], count_x=3)
    plate = boxes(decap, "TopMetal1")[0]
    line_y = strip + decap.dbbox().height() + 0.8
    plain.box("TopMetal1", middle - 1.0, strip + 0.6 + plate.top - 1.0, middle + 1.0, line_y + 0.8)
    plain.box("TopVia1", middle - 0.21, line_y - 0.21, middle + 0.21, line_y + 0.21)
    plain.box("Metal5", middle - 0.5, line_y - 0.5, middle + 1.6, line_y + 0.5)
    plain.cuts(4, middle + 1.3, line_y)

    # ties for the nmos under the vss line
    plain_tap_y = top_channel["vss"]
    ptap(x0, plain_tap_y - 0.39, x1, plain_tap_y + 0.39)
    for x in (middle - 3.0, middle + 3.0):
        plain.stack(1, 4, x, plain_tap_y)

    # trunks of the OTA column
    def taps(rows, net):
        return [row.bus[net][0] for row in rows if net in row.bus] + [row.gate[net] for row in rows if net in row.gate]

    def run(tracks, rows, net, x, vias2=(), vias3=()):
        x = tracks.near(x)
        trunk(plain, x, vias2=taps(rows, net) + list(vias2), vias3=vias3)
        trunks.setdefault(net, []).append((x, SIGNAL))
        return x

    rep_y = load_low.center().y
    tracks = Tracks(x0, ota_x1)
    ib_x = run(tracks, ota_rows, "ib", x0 + 0.5)
    run(tracks, ota_rows, "otas", x0 + 3.5)
    run(tracks, ota_rows, "otad", x0 + 2.0)
    ota_tb = run(tracks, ota_rows, "tb", x0 + 5.0, vias3=[line_y])
    ota_rep = run(tracks, ota_rows, "rep", x0 + 2.5, vias3=[rep_y])
    ota_vref = run(tracks, ota_rows, "vref", x0 + 4.0, vias3=[vref_y])
    run(tracks, ota_rows, "vss", x0 + 6.5, vias3=[top_channel["vss"]])
    run(tracks, ota_rows, "vdd", x0 + 6.0, vias2=[tap_y, vdd_y])
    plain.cuts(1, tap_x, tap_y, count_x=3)
    plain.hwire("Metal2", tap_x - 0.5, max(x for x, _ in trunks["vdd"]) + 0.2, tap_y, 0.4)
    for row in ota_rows:
        row.draw(trunks)

    # trunks of the replica column
    trunks.clear()
    tracks = Tracks(rep_x0, rep_x1)
    run(tracks, replica_rows, "vss", rep_x0 + 0.5, vias3=[top_channel["vss"]])
    run(tracks, replica_rows, "reptail", rep_x0 + 2.3)
    replica_tb = run(tracks, replica_rows, "tb", rep_x0 + 4.0, vias3=[line_y])
    replica_rep = run(tracks, replica_rows, "rep", load_low.center().x, vias2=[rep_y], vias3=[rep_y])
    replica_vdd = run(tracks, replica_rows, "vdd", load_high.center().x + 1.0, vias2=[load_high.center().y, vdd_y])
    for head, x in ((load_low, replica_rep), (load_high, replica_vdd)):
        plain.hwire("Metal2", min(x, head.center().x) - 0.25, max(x, head.center().x) + 0.25, head.center().y, 0.3)
    for row in replica_rows:
        row.draw(trunks)

    plain.hwire("Metal4", ota_rep - 0.2, replica_rep + 0.2, rep_y, SIGNAL)

    # tb to the decap and down the right ring on Metal5 to the tail line
    down_x = width - RING / 2
    plain.hwire("Metal4", ota_tb - 0.2, down_x + 0.2, line_y, SIGNAL)
    plain.vwire("Metal5", down_x, tb_y - 0.3, line_y + 0.3, 0.6)
    plain.cuts(4, down_x, line_y)
    plain.cuts(4, down_x, tb_y)

    # lower leg of the vref divider lies across the top, right of the clock divider
    ref_down = resistor_cell(REF_DOWN)
    box = rotated(ref_down)
    y_down = bias_y + 0.5
    trans = pya.DTrans(pya.DTrans.R90, snap(strip_marks["down_edge"] + 1.5 - box.left), snap(y_down - box.bottom))
    top.insert(pya.DCellInstArray(ref_down.cell_index(), trans))
    heads = sorted((head.transformed(trans) for head in boxes(ref_down, "Metal1")), key=lambda b: b.left)
    head_pad(plain, heads[0])
    trunk(plain, heads[0].center().x, vias2=[heads[0].center().y], vias3=[vref_y])
    plain.box("Metal1", heads[1].left, heads[1].bottom, heads[1].right, vref_y + 2.0)

    plain.label("Metal3", "ib", ib_x, strip + 0.3)
    return ota_vref


def reference_up(vdd_top, vref_y, vref_x):
    """Upper leg of the vref divider, standing on the supply rail at the left edge."""
    low, high = resistor(plain, REF_UP, RING + 1.5, vdd_top + 0.6)
    plain.box("Metal1", low.left, vdd_top - 0.5, low.right, low.top)
    head_pad(plain, high)
    trunk(plain, high.center().x, vias2=[high.center().y], vias3=[vref_y])
    plain.hwire("Metal4", high.center().x - 0.2, vref_x + 0.2, vref_y, SIGNAL)


# the block

def half_nets(side):
    p = side.lower()
    if side == "I":
        latch_nets = dict(out_p="mp", out_n="mn", track="mtrack", hold="mhold", tail="mtail",
                          track_a="sn", track_b="sp", clock_a="ckgn", clock_b="ckgp")
    else:
        latch_nets = dict(out_p="sp", out_n="sn", track="strack", hold="shold", tail="stail",
                          track_a="mp", track_b="mn", clock_a="ckgp", clock_b="ckgn")
    first = dict(out_p=p + "a1p", out_n=p + "a1n", tail=p + "a1tail",
                 in_a=latch_nets["out_p"], in_b=latch_nets["out_n"])
    second = dict(out_p=p + "p", out_n=p + "n", tail=p + "a2tail", in_a=p + "a1n", in_b=p + "a1p")
    return latch_nets, first, second


def build():
    w_latch = snap(latch_width())
    w_first = snap(amplifier_width(AMP1_LOAD, AMP1_PAIR, AMP1_UNIT))
    w_second = snap(amplifier_width(AMP2_LOAD, AMP2_PAIR, AMP2_UNIT))

    # columns of the left half from the ring inwards; the right half mirrors it
    centre = CENTRE
    half = RING + 1.0 + w_second + COLUMN_GAP + w_first + COLUMN_GAP + w_latch + COLUMN_GAP + centre / 2
    # the outer margins grow when the replica bias needs more room beside the clock strip
    x_second = RING + 1.0 + max(0.0, clock_strip_half() + bias_width() + RING + 0.5 - half)
    x_first = x_second + w_second + COLUMN_GAP
    x_latch = x_first + w_first + COLUMN_GAP
    axis = x_latch + w_latch + COLUMN_GAP + centre / 2
    width = 2 * axis

    tb_y = RAIL + 0.6
    bottom = RAIL + 1.2
    halves = []
    for side, pen in (("I", Pen()), ("Q", Pen(axis))):
        latch_nets, first_nets, second_nets = half_nets(side)
        core = latch(pen, x_latch, x_latch + w_latch, bottom, latch_nets)
        columns = [
            core,
            amplifier(pen, x_first, x_first + w_first, bottom, AMP1_LOAD, AMP1_PAIR, AMP1_UNIT, AMP1_TAIL, first_nets,
                      core.top),
            amplifier(pen, x_second, x_second + w_second, bottom, AMP2_LOAD, AMP2_PAIR, AMP2_UNIT, AMP2_TAIL,
                      second_nets, core.top),
        ]
        halves.append((side, pen, columns))

    # heights above the rows
    rows_top = max(column.top for _, _, columns in halves for column in columns)
    channel_order = ["mp", "sp", "mn", "sn", "a1p", "a1n"]
    channel_y = {net: rows_top + 1.0 + index * CHANNEL_PITCH for index, net in enumerate(channel_order)}
    channel = dict(channel_y, ia1p=channel_y["a1p"], ia1n=channel_y["a1n"], qa1p=channel_y["a1p"], qa1n=channel_y["a1n"])
    load_bottom = rows_top + 1.9
    load_top = max(load_bottom + top_head(spec) for spec in (LATCH_LOAD, AMP1_LOAD, AMP2_LOAD))
    load_top = max(load_top, channel_y[channel_order[-1]] + 0.5)
    vdd_top = load_top + RAIL
    top_channel = {"vss": vdd_top + 0.9, "ckgn": vdd_top + 0.9 + TOP_PITCH, "ckgp": vdd_top + 0.9 + 2 * TOP_PITCH}
    strip = top_channel["ckgp"] + 0.9

    # Metal3 trunks and Metal4 lines of both halves
    points = {}
    for side, pen, columns in halves:
        for column in columns:
            reached = column.wire(load_bottom, load_top, channel, top_channel, tb_y, RAIL / 2)
            for net, x in reached.items():
                points.setdefault(net, []).append(pen.x(x))
    for net, xs in points.items():
        if net in channel:
            plain.hwire("Metal4", min(xs) - 0.2, max(xs) + 0.2, channel[net], SIGNAL)
    plain.hwire("Metal4", min(points["tb"]) - 0.2, width - RING / 2 + 0.2, tb_y, SIGNAL)

    # supply rails, ring and the ties under the channel
    ring_top = strip + clock_strip_height()
    rail(0, width, 0, RAIL)
    ptap(RING + 0.5, RAIL / 2 - 0.39, width - RING - 0.5, RAIL / 2 + 0.39)
    rail(RING + 0.6, width - RING - 0.6, load_top, vdd_top)
    for x0 in (0, width - RING):
        rail(x0, x0 + RING, 0, ring_top + RING)
        ptap(x0 + RING / 2 - 0.39, RAIL + 0.5, x0 + RING / 2 + 0.39, ring_top - 0.5)
    rail(0, width, ring_top, ring_top + RING)
    ptap(RING + 0.5, ring_top + RING / 2 - 0.39, width - RING - 0.5, ring_top + RING / 2 + 0.39)
    tie_y = rows_top + 0.7

    # The latch tails stack eight rows high, so the pair rows in the middle are more than
    # 20 um from the ring (LU.b). A tie runs up the centre line between the two latches.
    ptap(axis - 0.39, RAIL - 0.5, axis + 0.39, rows_top)
    ptap(RING + 0.5, tie_y, width - RING - 0.5, tie_y + 0.78)
    plain.box("Metal1", 0, tie_y + 0.09, width, tie_y + 0.69)

    marks = clock_strip(axis, width, vdd_top, strip, top_channel, points, ring_top)
    vref_y = ring_top - 0.9
    vref_x = replica_bias(marks, width, strip, top_channel, (load_top + vdd_top) / 2, tb_y, vref_y)
    reference_up(vdd_top, vref_y, vref_x)

    # labels
    for net in ("ip", "in", "qp", "qn"):
        plain.label("Metal3", net, points[net][0], rows_top + 0.5)
    plain.label("Metal2", "vss", width / 2, RAIL / 2)
    plain.label("Metal2", "vdd", width / 2, (load_top + vdd_top) / 2)
    return width, ring_top + RING


def picture(path):
    view = pya.LayoutView()
    view.load_layout(OUTPUT, True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, 1200, 760)


def main():
    if pya.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("no SG13_dev PCell library: set KLAYOUT_PATH to the kit's libs.tech/klayout")
    width, height = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print("qdiv: %.1f x %.1f um, %.0f um2" % (width, height, width * height))
    if globals().get("plot"):
        picture(globals().get("plot") if str(globals().get("plot")).endswith(".png") else PICTURE)


main()
