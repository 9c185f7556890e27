import pya


class LayoutError(Exception):
    """A device, stub or track the generator cannot draw. The message names it."""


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
VIA_PITCH = CUT + 0.22             # Via1 width and V1.b space
TIE = 0.5
CHANNEL_MARGIN = 0.7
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
        self.text(layer, text, x, y)

    def text(self, layer, text, x, y):
        """A net name with no pin, for checks that look a net up in the GDS."""
        mark = self.layout.layer(LAYERS[layer][0], LABEL)
        self.top.shapes(mark).insert(pya.DText(text, pya.DTrans(snap(x), snap(y))))

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise LayoutError(f"the kit's library {LIBRARY} has no PCell {name}; is KLAYOUT_PATH set to the kit's klayout folder?")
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
CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


class Device:
    """A transistor PCell placed with its Activ's lower left corner at (x, y).

    Its pins are the contact strips and the gates: L, R and G on one finger, S0 to Sn and G0 to Gn-1 on n fingers.
    """

    def __init__(self, canvas, instance, model, w, l, x, cell_name=None, ng=1):
        if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
            raise LayoutError(f"{instance}: ng={ng!r} is not a whole number of fingers")
        finger = w / ng
        if abs(finger / GRID - round(finger / GRID)) > 1e-6:
            raise LayoutError(f"{instance}: w={w:g} um in {ng} fingers gives {finger:.4f} um a finger, off the {GRID * 1000:.0f} nm grid")
        self.instance, self.model, self.ng = instance, model, ng
        name = cell_name or CELLS[model]
        self.cell = canvas.pcell(name, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        activ = canvas.shapes_of(self.cell, "Activ")
        self.activ = pya.DBox()
        for one in activ:
            self.activ += one
        strips = canvas.shapes_of(self.cell, "Metal1")
        gates = canvas.shapes_of(self.cell, "GatPoly")
        contacts = canvas.shapes_of(self.cell, "Cont")
        bare = [strip for strip in strips if not any(strip.contains(contact.center()) for contact in contacts)]
        if len(strips) != ng + 1 or len(gates) != ng or bare:
            raise LayoutError(f"{instance}: the {name} PCell gave {len(strips)} contact strips ({len(bare)} without contacts) "
                              f"and {len(gates)} gates for w={w:g} l={l:g} ng={ng}; a finger under 0.3 um must be a multiple of 10 nm")
        self.strips, self.gates = strips, gates
        self.gate = gates[0]
        self.x, self.y = x, 0.0
        self.width = self.activ.width()
        self.pins = {}
        self.pads = {}

    def connect(self, pin, net, direction):
        self.pins[pin] = (net, direction)

    def gate_pins(self, direction):
        return [pin for pin, (_, way) in self.pins.items() if pin[0] == "G" and way == direction]

    @property
    def top(self):
        return self.activ.top + (0.6 if self.gate_pins("up") else 0)

    @property
    def bottom(self):
        return self.activ.bottom - (0.6 if self.gate_pins("down") else 0)

    def strip(self, pin):
        if pin in ("L", "R"):
            return self.strips[0 if pin == "L" else -1]
        return self.strips[int(pin[1:])]

    def gate_of(self, pin):
        return self.gates[int(pin[1:] or 0)]

    def pin_x(self, pin):
        """The pin's centre on the grid. A centre between grid points, as a length of an odd
        number of grid steps gives, would leave a stub one grid step narrower once its edges snap."""
        if pin[0] == "G":
            return snap(self.x + self.gate_of(pin).center().x)
        return snap(self.x + self.strip(pin).center().x)

    def pin_end(self, pin, direction):
        """Where a stub leaves the pin, in the device's own y."""
        if pin[0] == "G":
            return self.activ.top + 0.36 if direction == "up" else self.activ.bottom - 0.36
        strip = self.strip(pin)
        return strip.top if direction == "up" else strip.bottom

    def draw(self, canvas):
        canvas.place(self.cell, self.x, self.y)
        for pin, (net, direction) in self.pins.items():
            if pin[0] != "G":
                continue
            gate = self.gate_of(pin)
            x = self.pin_x(pin)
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
        self.under = {}              # net: the net whose track must lie above its own
        self.under_gap = 0           # tracks left empty between a net of under and the net above it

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
        for net, upper in self.under.items():
            if net in spans and upper in spans:
                above[net].add(upper)
        rank = {}

        def depth(net, trail=()):
            if net in trail:
                raise LayoutError(f"{self.name}: the stubs of {' and '.join(sorted(set(trail)))} cross; move a device")
            if net not in rank:
                rank[net] = 1 + max((depth(other, trail + (net,)) for other in above[net]), default=-1)
            return rank[net]

        for net in spans:
            depth(net)
        names = sorted(spans, key=lambda net: (rank[net], net not in self.order, self.order.index(net) if net in self.order else 0, spans[net][0]))
        tracks, placed = [], {}
        for net in names:
            low, high = spans[net]
            first = 1 + max((placed[other] + (self.under_gap if self.under.get(net) == other else 0) for other in above[net]),
                            default=-1)
            if net in self.order:
                first = max(first, len(tracks))
            while len(tracks) < first:
                tracks.append([])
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
        # Two stubs of one net that land closer than the via pitch share the first one's via, to
        # which the Metal1 bar below joins the second.
        landed = sorted(self.below + self.above, key=lambda stub: stub.x)
        last = {}
        for stub in landed:
            y = self.track_y(stub.net)
            run(canvas, stub.x, stub.y, y, stub.width, stub.bridges)
            if stub.net not in last or stub.x - last[stub.net] >= VIA_PITCH:
                via(canvas, "Via1", stub.x, y)
                last[stub.net] = stub.x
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


def stubs(device, channel_up, channel_down, bridges_up=(), bridges_down=(), skip=None):
    for pin, (net, direction) in device.pins.items():
        if net == skip:
            continue
        width = GATE_STUB if pin[0] == "G" else STUB
        stub = Stub(device.pin_x(pin), None, net, width, bridges_up if direction == "up" else bridges_down, device,
                    device.pin_end(pin, direction))
        if direction == "up" and channel_up is not None:
            channel_up.below.append(stub)
        elif direction == "down" and channel_down is not None:
            channel_down.above.append(stub)


def plan_trunks(channels, taken, skip, pairs=(), mirror=None):
    """Give every net that crosses channels a Metal3 trunk x, clear of the x values taken, and reach its tracks to it.

    Each pair (a, b) gets mirrored trunks: a's lies under the middle of its span in the last channel it crosses, b's at mirror of it.
    """
    for channel in channels:
        channel.assign()
    crossing = {}
    for channel in channels:
        for net in channel.spans:
            crossing.setdefault(net, []).append(channel)
    taken = list(taken)
    trunks = {}

    def put(net, x):
        taken.append(x)
        trunks[net] = (x, crossing[net])
        for channel in crossing[net]:
            channel.reach.append((net, x))

    # mirrored pairs
    for net, partner in pairs:
        if len(crossing.get(net, ())) < 2 or len(crossing.get(partner, ())) < 2:
            raise LayoutError(f"{net} and {partner} must each cross two channels to get mirrored trunks")
        low, high = crossing[net][-1].spans[net]
        x = free_x((low + high) / 2, taken, mirror)
        put(net, x)
        put(partner, mirror(x))

    # the others
    for net, crossed in sorted(crossing.items()):
        if len(crossed) < 2 or net in skip or net in trunks:
            continue
        spans = [channel.spans[net] for channel in crossed]
        low = max(span[0] for span in spans)
        high = min(span[1] for span in spans)
        target = (low + high) / 2 if low <= high else (spans[0][0] + spans[0][1]) / 2
        put(net, free_x(target, taken))
    for channel in channels:
        channel.assign()
    return trunks


def free_x(target, taken, mirror=None):
    """The x nearest target that is clear of the x values taken, and whose mirror image is too when mirror is given."""
    for k in range(400):
        for sign in (1, -1):
            x = snap(target + sign * k * 0.3)
            wanted = [x] if mirror is None else [x, snap(mirror(x))]
            clear = all(abs(one - t) > 0.8 for one in wanted for t in taken)
            if clear and (mirror is None or abs(wanted[0] - wanted[1]) > 0.8):
                return x
    raise LayoutError(f"no trunk x clear of the others within 120 um of {target:.2f} um")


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
        raise LayoutError("; ".join(problems[:6]))


# MIM DUMMIES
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

