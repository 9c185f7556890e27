import os
import sys

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)


def fail(message):
    sys.stderr.write(f"layout: {message}\n")
    sys.stdout.flush()
    sys.exit(1)


try:
    from crisp import netlist, sizing as sizing_module
except ImportError as error:
    fail(f"cannot import crisp from {ROOT} ({error})")

GRID = 0.005
LIBRARY = "SG13_dev"

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
LABEL, PIN = 25, 2

# RULES AND PITCHES
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.3
STUB = 0.16
GATE_STUB = 0.16
VIA_PAD = 0.29
CUT = 0.19
DEVICE_GAP = 1.0
TIE = 0.5
CHANNEL_MARGIN = 0.7
ARRAY_GAP = 2.0
CLEAR = 0.41


def snap(value):
    return round(value / GRID) * GRID


# DRAWING
class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.cells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 > x0 and y1 > y0:
            self.top.shapes(self.index[layer]).insert(pya.DBox(x0, y0, x1, y1))

    def centred(self, layer, x, y, width, height=None):
        height = width if height is None else height
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, layer, text, x, y, box):
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, PIN)
        self.top.shapes(pin).insert(pya.DBox(*(snap(v) for v in box)))
        mark = self.layout.layer(number, LABEL)
        self.top.shapes(mark).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                fail(f"the kit's library {LIBRARY} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y):
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))

    def shapes_of(self, cell, layer):
        region = pya.Region(cell.begin_shapes_rec(self.index[layer]))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()), key=lambda b: (b.left, b.bottom))


VIAS = {
    "Via1": ("Metal1", "Metal2", CUT, VIA_PAD, VIA_PAD),
    "Via2": ("Metal2", "Metal3", CUT, VIA_PAD, VIA_PAD),
    "Via3": ("Metal3", "Metal4", CUT, VIA_PAD, VIA_PAD),
    "Via4": ("Metal4", "Metal5", CUT, VIA_PAD, VIA_PAD),
    "TopVia1": ("Metal5", "TopMetal1", 0.42, 0.7, 1.7),
    "TopVia2": ("TopMetal1", "TopMetal2", 0.9, 2.0, 2.0),
}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def via(canvas, cut, x, y):
    lower, upper, size, lower_pad, upper_pad = VIAS[cut]
    canvas.centred(cut, x, y, size)
    canvas.centred(lower, x, y, lower_pad)
    canvas.centred(upper, x, y, upper_pad)


def stack(canvas, x, y, bottom, top):
    for cut in CUTS[STACK.index(bottom):STACK.index(top)]:
        via(canvas, cut, x, y)
    for layer in STACK[STACK.index(bottom) + 1:STACK.index(top)]:
        if layer in ("Metal2", "Metal3", "Metal4"):
            canvas.centred(layer, x, y, 0.4)


def tie(canvas, x0, y0, x1, y1, kind):
    """A substrate (p) or well (n) tie drawn as plain shapes: Activ, a row of contacts and Metal1."""
    canvas.box("Activ", x0, y0, x1, y1)
    canvas.box("Metal1", x0, y0, x1, y1)
    if kind == "p":
        canvas.box("pSD", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    horizontal = (x1 - x0) >= (y1 - y0)
    length = (x1 - x0) if horizontal else (y1 - y0)
    count = max(1, int((length - 0.3) // 0.4) + 1)
    start = (length - (count - 1) * 0.4) / 2
    for k in range(count):
        if horizontal:
            canvas.centred("Cont", x0 + start + k * 0.4, (y0 + y1) / 2, 0.16)
        else:
            canvas.centred("Cont", (x0 + x1) / 2, y0 + start + k * 0.4, 0.16)


def ring(canvas, x0, y0, x1, y1, kind):
    """A closed tie ring of width TIE whose outer edge is the box given; sides meet without overlapping contacts."""
    tie(canvas, x0, y0, x1, y0 + TIE, kind)
    tie(canvas, x0, y1 - TIE, x1, y1, kind)
    tie(canvas, x0, y0 + TIE, x0 + TIE, y1 - TIE, kind)
    tie(canvas, x1 - TIE, y0 + TIE, x1, y1 - TIE, kind)


# DEVICES
class Device:
    """A transistor PCell placed with its Activ's lower left corner at (x, y); its pins are the two contact strips and the gate."""

    def __init__(self, canvas, instance, model, w, l, x, cell_name=None):
        self.instance, self.model = instance, model
        name = cell_name or {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_pmos": "pmosHV"}[model]
        self.cell = canvas.pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=1)
        activ = canvas.shapes_of(self.cell, "Activ")
        self.activ = pya.DBox()
        for one in activ:
            self.activ += one
        strips = canvas.shapes_of(self.cell, "Metal1")
        gates = canvas.shapes_of(self.cell, "GatPoly")
        if len(strips) != 2 or len(gates) != 1:
            fail(f"{instance}: the {name} PCell gave {len(strips)} contact strips and {len(gates)} gates for w={w} l={l}; "
                 "a finger under 0.3 um must be a multiple of 10 nm")
        self.strips, self.gate = strips, gates[0]
        self.x, self.y = x, 0.0
        self.width = self.activ.width()
        self.pins = {}
        self.pads = {}

    def connect(self, pin, net, direction):
        self.pins[pin] = (net, direction)

    @property
    def top(self):
        return self.activ.top + (0.6 if any(d == "up" for p, (n, d) in self.pins.items() if p == "G") else 0)

    @property
    def bottom(self):
        return self.activ.bottom - (0.6 if any(d == "down" for p, (n, d) in self.pins.items() if p == "G") else 0)

    def pin_x(self, pin):
        if pin == "G":
            return self.x + self.gate.center().x
        return self.x + self.strips[0 if pin == "L" else 1].center().x

    def pin_end(self, pin, direction):
        """Where a stub leaves the pin, in the device's own y."""
        if pin == "G":
            return self.activ.top + 0.36 if direction == "up" else self.activ.bottom - 0.36
        strip = self.strips[0 if pin == "L" else 1]
        return strip.top if direction == "up" else strip.bottom

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)
        gate = self.gate
        for pin, (net, direction) in self.pins.items():
            if pin != "G":
                continue
            x = self.x + gate.center().x
            if direction == "up":
                base = self.y + self.activ.top
                canvas.box("GatPoly", self.x + gate.left, self.y + gate.top - 0.01, self.x + gate.right, base + 0.56)
                y = base + 0.36
            else:
                base = self.y + self.activ.bottom
                canvas.box("GatPoly", self.x + gate.left, base - 0.56, self.x + gate.right, self.y + gate.bottom + 0.01)
                y = base - 0.36
            canvas.centred("Cont", x, y, 0.16)
            canvas.centred("Metal1", x, y, 0.3, 0.26)


# ROUTING
class Stub:
    def __init__(self, x, y, net, width, bridges=(), row=None, rel=None):
        self.x, self.y, self.net, self.width = x, y, net, width
        self.bridges = list(bridges)
        self.row, self.rel = row, rel


class Channel:
    """Horizontal Metal2 tracks between two rows; Metal1 stubs come in from below and above."""

    def __init__(self, name):
        self.name = name
        self.below, self.above = [], []
        self.reach = []
        self.tracks = {}
        self.count = 0
        self.y0 = 0.0
        self.order = []

    def nets(self):
        spans = {}
        for stub in self.below + self.above:
            low, high = spans.get(stub.net, (stub.x, stub.x))
            spans[stub.net] = (min(low, stub.x), max(high, stub.x))
        for net, x in self.reach:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        return spans

    def assign(self):
        """Pack the nets onto tracks. Where a stub from below and one from above share an x, the lower net's track must lie lower."""
        spans = self.nets()
        above = {net: set() for net in spans}
        for low_stub in self.below:
            for high_stub in self.above:
                if low_stub.net != high_stub.net and abs(low_stub.x - high_stub.x) < CLEAR:
                    above[low_stub.net].add(high_stub.net)
        rank = {}

        def depth(net, trail=()):
            if net in trail:
                fail(f"{self.name}: the stubs of {' and '.join(sorted(set(trail)))} cross; move a device")
            if net not in rank:
                rank[net] = 1 + max((depth(other, trail + (net,)) for other in above[net]), default=-1)
            return rank[net]

        for net in spans:
            depth(net)
        names = sorted(spans, key=lambda net: (rank[net], net not in self.order, self.order.index(net) if net in self.order else 0, spans[net][0]))
        tracks, placed = [], {}
        for net in names:
            low, high = spans[net]
            first = 1 + max((placed[other] for other in above[net]), default=-1)
            if net in self.order:
                first = max(first, len(tracks))
            for k in range(first, len(tracks) + 1):
                if k == len(tracks):
                    tracks.append([])
                if all(high + TRACK_PITCH + 0.3 < a or b + TRACK_PITCH + 0.3 < low for a, b in tracks[k]):
                    tracks[k].append((low, high))
                    placed[net] = k
                    break
        self.count = len(tracks)
        self.spans = spans
        self.index = placed

    @property
    def height(self):
        return 2 * CHANNEL_MARGIN + max(self.count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.y0 + CHANNEL_MARGIN + (self.count - 1 - self.index[net]) * TRACK_PITCH

    def draw(self, canvas):
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            canvas.box("Metal2", low - 0.3, y - TRACK_WIDTH / 2, high + 0.3, y + TRACK_WIDTH / 2)
        for stub in self.below + self.above:
            y = self.track_y(stub.net)
            run(canvas, stub.x, stub.y, y, stub.width, stub.bridges)
            via(canvas, "Via1", stub.x, y)
        landed = sorted(self.below + self.above, key=lambda stub: stub.x)
        for a, b in zip(landed, landed[1:]):
            if a.net == b.net and b.x - a.x < 0.8:
                y = self.track_y(a.net)
                canvas.box("Metal1", a.x, y - VIA_PAD / 2, b.x, y + VIA_PAD / 2)


def run(canvas, x, y_from, y_to, width, bridges):
    """A Metal1 stub that hops over each band in bridges on Metal2."""
    low, high = sorted((y_from, y_to))
    cuts = []
    for b0, b1 in sorted(bridges):
        canvas.box("Metal2", x - 0.15, b0 - 0.6, x + 0.15, b1 + 0.6)
        via(canvas, "Via1", x, b0 - 0.45)
        via(canvas, "Via1", x, b1 + 0.45)
        cuts.append((b0 - 0.45, b1 + 0.45))
    y = low
    for c0, c1 in cuts:
        canvas.box("Metal1", x - width / 2, y, x + width / 2, c0)
        y = c1
    canvas.box("Metal1", x - width / 2, y, x + width / 2, high)


def trunk(canvas, x, y_low, y_high, vias):
    canvas.box("Metal3", x - 0.15, y_low, x + 0.15, y_high)
    for y in vias:
        via(canvas, "Via2", x, y)


# BUILD
def build(sizes, path):
    canvas = Canvas(sizes.block)
    cap = sizes.capacitor
    sized = sizes.devices
    by_instance = {entry[0]: entry for entry in netlist.TRANSISTORS}

    def make(instance, x):
        _, role, drain, gate, source, bulk = by_instance[instance]
        device = sized[role]
        if device.ng > 1:
            fail(f"{instance}: ng={device.ng}, but only the input pair is drawn in fingers")
        made = Device(canvas, instance, device.model, device.w, device.l, x)
        made.nets = {"D": drain, "G": gate, "S": source, "B": bulk}
        return made

    # ARRAY GEOMETRY
    pitch_x, pitch_y = cap.w + ARRAY_GAP, cap.l + ARRAY_GAP
    columns, array_rows = cap.units + 2, 4
    array_width = columns * pitch_x - ARRAY_GAP
    left_edge = 0.5
    pseudo_p = make("xpseudo_p", 0)
    replica = make("xreplica", 0)
    pseudo_n = make("xpseudo_n", 0)
    side = 0.5 + 0.9 + 0.6 + 1.6 + replica.width + 1.5 + pseudo_p.width + 1.0
    x_array = snap(left_edge + side)
    centre = x_array + array_width / 2

    def mirror(x):
        return 2 * centre - x

    # NMOS ROW
    bc_a = make("xbottom_cascode_a", 0)
    bc_a.x = centre - 0.8 - bc_a.width
    bs_a = make("xbottom_source_a", 0)
    bs_a.x = bc_a.x - DEVICE_GAP - bs_a.width
    bc_b = make("xbottom_cascode_b", centre + 0.8)
    bs_b = make("xbottom_source_b", 0)
    bs_b.x = bc_b.x + bc_b.width + DEVICE_GAP
    bs_a.connect("L", bs_a.nets["S"], "down")
    bs_a.connect("R", bs_a.nets["D"], "up")
    bs_a.connect("G", bs_a.nets["G"], "up")
    bc_a.connect("L", bc_a.nets["S"], "up")
    bc_a.connect("R", bc_a.nets["D"], "up")
    bc_a.connect("G", bc_a.nets["G"], "up")
    bc_b.connect("L", bc_b.nets["D"], "up")
    bc_b.connect("R", bc_b.nets["S"], "up")
    bc_b.connect("G", bc_b.nets["G"], "up")
    bs_b.connect("L", bs_b.nets["D"], "up")
    bs_b.connect("R", bs_b.nets["S"], "down")
    bs_b.connect("G", bs_b.nets["G"], "up")
    x = bs_a.x - 2.0
    bias = []
    for instance in ("xreplica_sink", "xbias_sink", "xreference"):
        one = make(instance, 0)
        x -= one.width
        one.x = x
        x -= 1.6
        one.connect("L", one.nets["S"], "down")
        one.connect("R", one.nets["D"], "up")
        one.connect("G", one.nets["G"], "up")
        bias.append(one)
    nmos_row = bias + [bs_a, bc_a, bc_b, bs_b]

    # PMOS ROW
    tc_a = make("xtop_cascode_a", 0)
    tc_a.x = centre - 2.2 - tc_a.width
    ts_a = make("xtop_source_a", 0)
    ts_a.x = tc_a.x - 1.0 - ts_a.width
    tc_b = make("xtop_cascode_b", centre + 2.2)
    ts_b = make("xtop_source_b", tc_b.x + tc_b.width + 1.0)
    bcas = make("xbias_cascode", 0)
    bcas.x = ts_a.x - 4.0 - bcas.width
    bsrc = make("xbias_source", 0)
    bsrc.x = bcas.x - 1.0 - bsrc.width
    for source, cascode, flip in ((ts_a, tc_a, False), (ts_b, tc_b, True), (bsrc, bcas, False)):
        outer, inner = ("R", "L") if flip else ("L", "R")
        source.connect(outer, source.nets["S"], "up")
        source.connect("G", source.nets["G"], "up")
        cascode.connect(inner, cascode.nets["D"], "down")
        cascode.connect("G", cascode.nets["G"], "up")
        cascode.links = (source, cascode, flip)
    pmos_row = [bsrc, bcas, ts_a, tc_a, tc_b, ts_b]
    pmos_ties = [(bsrc.x - 2.0, bsrc.x - 1.4), (ts_a.x - 1.6, ts_a.x - 1.0), (centre - 0.3, centre + 0.3), (ts_b.x + ts_b.width + 1.0, ts_b.x + ts_b.width + 1.6)]

    # PAIR ROW
    pair = sized["pair"]
    finger = pair.w / pair.ng
    pattern = (["xpair_p", "xpair_n", "xpair_n", "xpair_p"] * pair.ng)[:2 * pair.ng]
    order = ["dummy"] + pattern + ["dummy"]
    fingers = []
    well_net = by_instance["xpair_p"][5]
    probe = Device(canvas, "probe", pair.model, finger, pair.l, 0)
    step = probe.width + 0.8
    start = centre - (len(order) * step - 0.8) / 2
    for k, name in enumerate(order):
        one = Device(canvas, name, pair.model, finger, pair.l, start + k * step)
        if name == "dummy":
            for pin in ("L", "R", "G"):
                one.connect(pin, well_net, "up")
        else:
            _, role, drain, gate, source, bulk = by_instance[name]
            left_is_source = (k % 2 == 1)
            one.connect("L" if left_is_source else "R", source, "up")
            one.connect("R" if left_is_source else "L", drain, "down")
            one.connect("G", gate, "up")
        fingers.append(one)
    tail = make("xtail", 0)

    # pair block frame, relative to the fingers' Activ bottom at 0
    inner_bottom, inner_top = -1.6, probe.activ.top + 1.6
    block_left, block_right = start - 1.4, start + len(order) * step - 0.8 + 1.4
    ntap_box = (block_left, inner_bottom - TIE, block_right, inner_top + TIE)
    well_box = (ntap_box[0] - 0.4, ntap_box[1] - 0.4, ntap_box[2] + 0.4, ntap_box[3] + 0.4)
    ptap_box = (well_box[0] - 0.6 - TIE, well_box[1] - 0.6 - TIE, well_box[2] + 0.6 + TIE, well_box[3] + 0.6 + TIE)
    tail.x = ptap_box[0] - 3.0 - tail.width
    tail.connect("L", tail.nets["S"], "down")
    tail.connect("R", tail.nets["D"], "down")
    tail.connect("G", tail.nets["G"], "down")
    bands_up = [(ntap_box[3] - TIE, ptap_box[3])]
    bands_down = [(ptap_box[1], ntap_box[1] + TIE)]
    band_ptap = [(ptap_box[1], ptap_box[1] + TIE)]

    # SIDE DEVICES
    pseudo_p.x = x_array - 1.0 - pseudo_p.width
    replica.x = pseudo_p.x - 1.5 - replica.width
    pseudo_n.x = mirror(pseudo_p.x + pseudo_p.width)
    pseudo_p.connect("L", pseudo_p.nets["S"], "down")
    pseudo_p.connect("R", pseudo_p.nets["D"], "down")
    pseudo_p.connect("G", pseudo_p.nets["G"], "down")
    pseudo_n.connect("L", pseudo_n.nets["D"], "down")
    pseudo_n.connect("R", pseudo_n.nets["S"], "down")
    pseudo_n.connect("G", pseudo_n.nets["G"], "down")
    replica.connect("L", replica.nets["S"], "down")
    replica.connect("R", replica.nets["D"], "down")
    replica.connect("G", replica.nets["G"], "down")
    side_ties = [("vref_tie", replica.x - 2.2, replica.x - 1.6, replica.nets["B"]),
                 ("fb_tie", pseudo_n.x + pseudo_n.width + 1.6, pseudo_n.x + pseudo_n.width + 2.2, pseudo_n.nets["B"])]

    # CHANNELS
    ch1, ch2, cht = Channel("nmos-pmos"), Channel("pmos-pair"), Channel("pair-array")
    cht.order = [by_instance["xpair_p"][3], by_instance["xpair_n"][3]]

    def stubs(device, channel_up, channel_down, bridges_up=(), bridges_down=(), skip=None):
        for pin, (net, direction) in device.pins.items():
            if net == skip:
                continue
            width = GATE_STUB if pin == "G" else STUB
            stub = Stub(device.pin_x(pin), None, net, width, bridges_up if direction == "up" else bridges_down, device, device.pin_end(pin, direction))
            if direction == "up" and channel_up is not None:
                channel_up.below.append(stub)
            elif direction == "down" and channel_down is not None:
                channel_down.above.append(stub)

    for one in nmos_row:
        stubs(one, ch1, None)
    for one in pmos_row:
        stubs(one, ch2, ch1)
    stubs(tail, None, ch2)
    for one in fingers:
        if one.instance != "dummy":
            stubs(one, cht, ch2, bands_up, bands_down, skip=well_net)
    for one in (pseudo_p, replica, pseudo_n):
        stubs(one, None, cht)

    # extra stubs: ties and rings
    vdd, vss = "vdd", "vss"
    for x0, x1 in pmos_ties:
        ch2.below.append(Stub((x0 + x1) / 2, None, vdd, STUB, (), "pmos_tie", None))
    tail_tie = (tail.x - 1.6, tail.x - 1.0)
    ch2.above.append(Stub(sum(tail_tie) / 2, None, vdd, STUB, (), "tail_tie", None))
    ring_tail_x = fingers[0].x - 0.6
    ch2.above.append(Stub(ring_tail_x, None, well_net, STUB, band_ptap, "ntap_ring", None))
    ring_vss_x = ptap_box[0] + 1.0
    ch2.above.append(Stub(ring_vss_x, None, vss, STUB, (), "ptap_ring", None))
    for name, x0, x1, net in side_ties:
        cht.above.append(Stub((x0 + x1) / 2, None, net, STUB, (), name, None))

    # trunks and edge reaches
    right_edge = side_ties[1][2] + 0.9 + 0.5
    x_vdd = left_edge + 0.5
    x_vss = left_edge + 1.7
    ch2.reach.append((vdd, x_vdd))
    ch2.reach.append((vss, x_vss))
    ibias = by_instance["xreference"][2]
    ch1.reach.append((ibias, left_edge))
    out = "out"
    ch1.reach.append((out, right_edge))
    vref, fb = replica.nets["S"], pseudo_n.nets["S"]
    cht.reach.append((vref, left_edge))
    x_fb = x_array + array_width + 5.0
    cht.reach.append((fb, x_fb))
    gp, gn = cht.order
    if cap.w < 16.0 or cap.l < 16.0:
        fail(f"capacitor: {cap.w:g} x {cap.l:g} um units leave no room for the gate straps and dummy ties; draw 16 um or more")
    x_gp = x_array + cap.w / 2 + 6.5
    x_gn = mirror(x_gp)
    cht.reach.append((gp, x_gp))
    cht.reach.append((gn, x_gn))

    # nets that cross channels get a Metal3 trunk
    for channel in (ch1, ch2, cht):
        channel.assign()
    crossing = {}
    for channel in (ch1, ch2, cht):
        for net in channel.spans:
            crossing.setdefault(net, []).append(channel)
    taken = [x_vdd, x_vss, x_gp, x_gn, x_fb]
    trunks = {}
    for net, channels in sorted(crossing.items()):
        if len(channels) < 2 or net in (vdd, vss):
            continue
        spans = [channel.spans[net] for channel in channels]
        low = max(span[0] for span in spans)
        high = min(span[1] for span in spans)
        target = (low + high) / 2 if low <= high else (spans[0][0] + spans[0][1]) / 2
        candidate = snap(target)
        for k in range(400):
            for sign in (1, -1):
                x = snap(target + sign * k * 0.3)
                if all(abs(x - t) > 0.8 for t in taken):
                    candidate = x
                    break
            else:
                continue
            break
        taken.append(candidate)
        trunks[net] = (candidate, channels)
        for channel in channels:
            channel.reach.append((net, candidate))
    for channel in (ch1, ch2, cht):
        channel.assign()
    vss_channels = [ch for ch in (ch1, ch2, cht) if vss in ch.spans]

    # ROW HEIGHTS
    rail_top = 1.0
    nmos_y = rail_top + 1.2
    nmos_top = max(one.top for one in nmos_row)
    ch1.y0 = nmos_y + nmos_top
    pmos_bottom = min(one.bottom for one in pmos_row)
    pmos_y = ch1.y0 + ch1.height - pmos_bottom + 0.8
    pmos_top = max(one.top for one in pmos_row)
    well_pmos = (min(one.x for one in pmos_row) - 2.6, pmos_y + pmos_bottom - 0.5,
                 max(one.x + one.width for one in pmos_row) + 2.6, pmos_y + pmos_top + 0.5)
    ch2.y0 = well_pmos[3] + 0.2
    pair_y = ch2.y0 + ch2.height - min(ptap_box[1], tail.bottom - 0.6) + 0.4
    pair_top = pair_y + ptap_box[3]
    cht.y0 = max(pair_top, pair_y + tail.top + 0.8) + 0.8
    side_y = cht.y0 + cht.height + 1.0
    y_array = side_y + 4.0
    array_top = y_array + array_rows * pitch_y - ARRAY_GAP
    top_edge = array_top + 5.0

    for one in nmos_row:
        one.y = nmos_y
    for one in pmos_row:
        one.y = pmos_y
    for one in fingers:
        one.y = pair_y
    tail.y = pair_y
    for one in (pseudo_p, replica, pseudo_n):
        one.y = side_y + 0.8 + (0.36 if one.pins["G"][1] == "down" else 0)

    def absolute(stub):
        if stub.y is not None:
            return
        if isinstance(stub.row, Device):
            stub.y = stub.row.y + stub.rel
        elif stub.row == "pmos_tie":
            stub.y = pmos_y + pmos_top
        elif stub.row == "tail_tie":
            stub.y = pair_y
        elif stub.row == "ntap_ring":
            stub.y = pair_y + ntap_box[1] + TIE / 2
        elif stub.row == "ptap_ring":
            stub.y = pair_y + ptap_box[1] + TIE / 2
        else:
            stub.y = side_y + 0.8

    for channel in (ch1, ch2, cht):
        for stub in channel.below + channel.above:
            absolute(stub)
        if channel is ch2:
            for stub in channel.above:
                if stub.bridges:
                    stub.bridges = [(pair_y + b0, pair_y + b1) for b0, b1 in stub.bridges]
        if channel is cht:
            for stub in channel.below:
                if stub.bridges:
                    stub.bridges = [(pair_y + b0, pair_y + b1) for b0, b1 in stub.bridges]
    check_stubs(ch1, ch2, cht)

    # DRAW DEVICES
    for one in nmos_row + pmos_row + fingers + [tail, pseudo_p, replica, pseudo_n]:
        one.draw(canvas)

    # local links on Metal1 between a source and its cascode
    for one in pmos_row:
        if hasattr(one, "links"):
            source, cascode, flip = one.links
            if flip:
                x0 = cascode.x + cascode.strips[1].left
                x1 = source.x + source.strips[0].right
            else:
                x0 = source.x + source.strips[1].left
                x1 = cascode.x + cascode.strips[0].right
            height = min(source.activ.height(), cascode.activ.height())
            canvas.box("Metal1", x0, pmos_y + 0.0, x1, pmos_y + max(height, 0.3))

    # substrate rail and ties
    rail_left, rail_right = left_edge, right_edge
    tie(canvas, rail_left, 0.0, rail_right, rail_top, "p")
    for stub_device in nmos_row:
        for pin, (net, direction) in stub_device.pins.items():
            if direction == "down" and net == vss:
                x = stub_device.pin_x(pin)
                canvas.box("Metal1", x - STUB / 2, rail_top - 0.1, x + STUB / 2, nmos_y + 0.1)
    canvas.label("Metal1", vss, (rail_left + rail_right) / 2, rail_top / 2, (rail_left, 0, rail_right, rail_top))

    # pmos well and ties
    canvas.box("NWell", *well_pmos)
    for x0, x1 in pmos_ties:
        tie(canvas, x0, pmos_y, x1, pmos_y + pmos_top, "n")
    tie(canvas, tail_tie[0], pair_y, tail_tie[1], pair_y + tail.activ.top, "n")
    canvas.box("NWell", tail_tie[0] - 0.5, pair_y + tail.bottom - 0.4, tail.x + tail.width + 0.5, pair_y + tail.activ.top + 0.5)

    # pair block
    ring(canvas, *(v + (pair_y if k % 2 else 0) for k, v in enumerate(ntap_box)), "n")
    canvas.box("NWell", well_box[0], pair_y + well_box[1], well_box[2], pair_y + well_box[3])
    ring(canvas, ptap_box[0], pair_y + ptap_box[1], ptap_box[2], pair_y + ptap_box[3], "p")
    ring_inner_top = pair_y + ntap_box[3] - TIE
    for one in fingers:
        for pin, (net, direction) in one.pins.items():
            if net == well_net:
                x = one.pin_x(pin)
                y = one.y + one.pin_end(pin, "up")
                width = GATE_STUB if pin == "G" else STUB
                canvas.box("Metal1", x - width / 2, y - 0.1, x + width / 2, ring_inner_top + 0.1)

    # side wells
    for devices_in, tie_name, net in (([replica, pseudo_p], "vref_tie", vref), ([pseudo_n], "fb_tie", fb)):
        _, x0, x1, _ = next(entry for entry in side_ties if entry[0] == tie_name)
        top = max(one.y + one.activ.top for one in devices_in)
        tie(canvas, x0, side_y + 0.8, x1, top, "n")
        left = min([x0] + [one.x for one in devices_in]) - 0.9
        right = max([x1] + [one.x + one.width for one in devices_in]) + 0.9
        canvas.box("NWell", left, side_y + 0.8 - 0.9 - 0.36, right, top + 0.9)
        canvas.box("ThickGateOx", left, side_y + 0.8 - 0.9 - 0.36, right, top + 0.9)

    # ROUTING
    ch1.draw(canvas)
    ch2.draw(canvas)
    cht.draw(canvas)
    for net, (x, channels) in trunks.items():
        ys = [channel.track_y(net) for channel in channels]
        trunk(canvas, x, min(ys) - 0.15, max(ys) + 0.15, ys)

    # supplies
    vdd_y = ch2.track_y(vdd)
    trunk(canvas, x_vdd, vdd_y - 0.15, top_edge, [vdd_y])
    canvas.label("Metal3", vdd, x_vdd, top_edge - 0.5, (x_vdd - 0.15, top_edge - 1.0, x_vdd + 0.15, top_edge))
    vss_ys = [channel.track_y(vss) for channel in vss_channels]
    trunk(canvas, x_vss, rail_top / 2, y_array + 2.0, vss_ys)
    stack(canvas, x_vss, rail_top / 2, "Metal1", "Metal3")

    # edge pins
    canvas.label("Metal2", ibias, left_edge + 0.3, ch1.track_y(ibias), (left_edge - 0.3, ch1.track_y(ibias) - 0.15, left_edge + 0.6, ch1.track_y(ibias) + 0.15))
    canvas.label("Metal2", vref, left_edge + 0.3, cht.track_y(vref), (left_edge - 0.3, cht.track_y(vref) - 0.15, left_edge + 0.6, cht.track_y(vref) + 0.15))
    canvas.label("Metal2", out, right_edge - 0.3, ch1.track_y(out), (right_edge - 0.6, ch1.track_y(out) - 0.15, right_edge + 0.3, ch1.track_y(out) + 0.15))

    # fb leaves beside out: Metal3 down from its track, then Metal2 to the edge
    y_fb = ch1.track_y(out) + 1.0
    canvas.box("Metal3", x_fb - 0.15, y_fb - 0.15, x_fb + 0.15, cht.track_y(fb))
    via(canvas, "Via2", x_fb, y_fb)
    canvas.box("Metal2", x_fb - 0.15, y_fb - 0.15, right_edge + 0.3, y_fb + 0.15)
    canvas.label("Metal2", fb, right_edge - 0.3, y_fb, (right_edge - 0.6, y_fb - 0.15, right_edge + 0.3, y_fb + 0.15))

    # CAPACITOR ARRAY
    draw_array(canvas, cap, x_array, y_array, pitch_x, pitch_y, columns, array_rows, x_gp, x_gn, cht, gp, gn,
               x_vss, x_fb, fb, left_edge, right_edge, top_edge)

    path_dir = os.path.dirname(os.path.abspath(path))
    os.makedirs(path_dir, exist_ok=True)
    canvas.layout.write(path)
    box = canvas.top.dbbox()
    print(f"layout: wrote {path}, {sizes.block} is {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2)")


def check_stubs(*channels):
    problems = []
    for channel in channels:
        items = []
        for stub in channel.below + channel.above:
            y = channel.track_y(stub.net)
            items.append((stub, min(stub.y, y), max(stub.y, y)))
        for k, (a, a0, a1) in enumerate(items):
            for b, b0, b1 in items[k + 1:]:
                if a.net != b.net and abs(a.x - b.x) < CLEAR and a0 < b1 + 0.3 and b0 < a1 + 0.3:
                    problems.append(f"{channel.name}: {a.net} and {b.net} stubs meet at x={a.x:.2f}")
    if problems:
        fail("; ".join(problems[:6]))


def draw_array(canvas, cap, x0, y0, pitch_x, pitch_y, columns, rows, x_gp, x_gn, cht, gp, gn, x_vss, x_fb, fb, left_edge, right_edge, top_edge):
    units = cap.units
    cell = canvas.pcell("cmim", w=f"{cap.w:g}u", l=f"{cap.l:g}u")
    plan = netlist.capacitors(units)
    core = {}
    # checkerboard on two rows: left-right mirroring swaps the two gates
    for k in range(units):
        for j in range(2):
            core[(k + 1, j + 1)] = gp if (k + j) % 2 == 1 else gn
    gate_units = {gp: [key for key, net in core.items() if net == gp], gn: [key for key, net in core.items() if net == gn]}
    bottoms = {}
    groups = {}
    for instance, top, bottom in plan:
        groups.setdefault((top, bottom), []).append(instance)
    in_net = next(bottom for top, bottom in groups if top == gp)
    fb_units = [(top, bottom) for top, bottom in groups if top == gn and len(groups[(top, bottom)]) == 1]
    fb_net = fb_units[0][1] if fb_units else fb
    centre_x = (columns - 1) / 2
    gn_keys = sorted(gate_units[gn], key=lambda key: (abs(key[0] - centre_x) + abs(key[1] - 1.5), -key[0], key[1]))
    for key in gate_units[gp]:
        bottoms[key] = in_net
    for key in gate_units[gn]:
        bottoms[key] = "vss"
    bottoms[gn_keys[0]] = fb_net

    def mim(c, r):
        return (x0 + c * pitch_x, y0 + r * pitch_y, x0 + c * pitch_x + cap.w, y0 + r * pitch_y + cap.l)

    for c in range(columns):
        for r in range(rows):
            canvas.place(cell, x0 + c * pitch_x, y0 + r * pitch_y)

    # dummy ring: Metal5 plates joined, each top plate tied to its own bottom plate outside the MIM
    ring_keys = [(c, r) for c in range(columns) for r in range(rows) if (c, r) not in core]
    for c, r in ring_keys:
        a = mim(c, r)
        for dc, dr in ((1, 0), (0, 1)):
            if (c + dc, r + dr) in ring_keys and (c + dc, r + dr) not in core:
                b = mim(c + dc, r + dr)
                if dc:
                    canvas.box("Metal5", a[2], a[1] - 0.6, b[0], a[3] + 0.6)
                else:
                    canvas.box("Metal5", a[0] - 0.6, a[3], a[2] + 0.6, b[1])
        if r == 0:
            direction = (0, -1)
        elif r == rows - 1:
            direction = (0, 1)
        elif c == 0:
            direction = (-1, 0)
        else:
            direction = (1, 0)
        dummy_tie(canvas, a, direction)

    # top plates: two TopMetal2 straps per core row, one vertical per gate at the sides
    strap = 3.0
    for j in (1, 2):
        row_y = y0 + j * pitch_y + cap.l / 2
        for net, offset, x_side in ((gp, -cap.l / 4, x_gp), (gn, cap.l / 4, x_gn)):
            keys = [key for key in gate_units[net] if key[1] == j]
            xs = [x0 + c * pitch_x + cap.w / 2 for c, _ in keys]
            y = row_y + offset
            canvas.box("TopMetal2", min(xs + [x_side]) - strap / 2, y - strap / 2, max(xs + [x_side]) + strap / 2, y + strap / 2)
            for x in xs:
                for dx in (-2.0, 0.0, 2.0):
                    canvas.centred("TopVia2", x + dx, y, 0.9)
    for net, x_side in ((gp, x_gp), (gn, x_gn)):
        offset = -cap.l / 4 if net == gp else cap.l / 4
        y_high = y0 + 2 * pitch_y + cap.l / 2 + offset
        y_low = cht.track_y(net)
        canvas.box("TopMetal2", x_side - strap / 2, y_low - 1.0, x_side + strap / 2, y_high + strap / 2)
        stack(canvas, x_side, y_low, "Metal2", "TopMetal2")

    # bottom plates: Metal4 straps under the core rows
    width = 2.0
    x_in = x0 - 6.0
    in_ys = []
    for j in (1, 2):
        row_y = y0 + j * pitch_y + cap.l / 2
        lanes = {in_net: row_y - 8.0, "vss": row_y, fb_net: row_y + 8.0}
        for net, y in lanes.items():
            keys = [key for key in core if key[1] == j and bottoms[key] == net]
            if not keys:
                continue
            xs = [x0 + c * pitch_x + cap.w / 2 for c, _ in keys]
            if net == in_net:
                xs.append(x_in)
                in_ys.append(y)
            elif net == "vss":
                xs += [x0 + cap.w / 2, x0 + (columns - 1) * pitch_x + cap.w / 2]
            else:
                xs.append(x_fb)
                fb_y = y
            canvas.box("Metal4", min(xs) - width / 2, y - width / 2, max(xs) + width / 2, y + width / 2)
            for x in xs:
                if net == in_net and x == x_in or net == fb_net and x == x_fb:
                    continue
                for dx in (-0.6, 0.0, 0.6):
                    via(canvas, "Via4", x + dx, y)
    canvas.box("Metal4", x_in - width / 2, min(in_ys) - width / 2, x_in + width / 2, max(in_ys) + width / 2)
    y_in = min(in_ys)
    canvas.box("Metal4", left_edge, y_in - width / 2, x_in, y_in + width / 2)
    canvas.label("Metal4", in_net, left_edge + 0.5, y_in, (left_edge, y_in - width / 2, left_edge + 1.0, y_in + width / 2))

    # fb: Metal3 from the strap down to its track
    y_track = cht.track_y(fb_net)
    canvas.box("Metal3", x_fb - 0.15, y_track - 0.15, x_fb + 0.15, fb_y)
    via(canvas, "Via2", x_fb, y_track)
    via(canvas, "Via3", x_fb, fb_y)

    # vss trunk reaches the bottom dummy row
    a = mim(0, 0)
    canvas.box("Metal3", x_vss - 0.15, y0 + 1.0, a[0] + 2.0, y0 + 2.3)
    x_hook = a[0] + 1.5
    via(canvas, "Via3", x_hook, y0 + 1.65)
    via(canvas, "Via4", x_hook, y0 + 1.65)
    canvas.centred("Metal4", x_hook, y0 + 1.65, 0.4)


def dummy_tie(canvas, mim_box, direction):
    """Tie a dummy's top plate to its bottom plate through a tab outside the MIM, on the side facing away from the core."""
    x0, y0, x1, y1 = mim_box
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    dx, dy = direction

    def put(layer, u0, v0, u1, v1):
        # u runs along the edge, v outwards from the MIM edge
        if dy:
            edge = y0 if dy < 0 else y1
            canvas.box(layer, cx + u0, edge + dy * v0, cx + u1, edge + dy * v1)
        else:
            edge = x0 if dx < 0 else x1
            canvas.box(layer, edge + dx * v0, cy + u0, edge + dx * v1, cy + u1)

    def at(u, v):
        if dy:
            edge = y0 if dy < 0 else y1
            return cx + u, edge + dy * v
        edge = x0 if dx < 0 else x1
        return edge + dx * v, cy + u

    put("Metal5", -3.2, -0.5, 3.2, 4.5)
    put("TopMetal1", -3.0, 1.3, 3.0, 4.3)
    x, y = at(-1.6, 2.8)
    canvas.centred("TopVia1", x, y, 0.42)
    x, y = at(1.6, 2.8)
    canvas.centred("TopVia2", x, y, 0.9)
    put("TopMetal2", 0.6, -3.0, 2.6, 3.8)
    x, y = at(1.6, -1.6)
    canvas.centred("TopVia2", x, y, 0.9)


# MAIN
def main():
    sizing_path = globals().get("sizing")
    gds_path = globals().get("gds")
    if not sizing_path or not gds_path:
        fail("give -rd sizing=SIZING.toml -rd gds=OUT.gds")
    try:
        sizes = sizing_module.load(sizing_path)
    except sizing_module.SizingError as error:
        fail(str(error))
    names = {role for _, role, *_ in netlist.TRANSISTORS}
    missing = names - set(sizes.devices)
    if missing:
        fail(f"{sizing_path}: no sizes for {sorted(missing)}")
    try:
        build(sizes, gds_path)
    except OSError as error:
        fail(f"cannot write {gds_path} ({error.strerror})")
    except RuntimeError as error:
        fail(f"cannot write {gds_path} ({error})")


main()
