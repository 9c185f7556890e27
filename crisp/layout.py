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
    from crisp import blocks, netlist, sizing as sizing_module
    from crisp.array import GP, ArrayError, arrange
    from crisp.draw import (CHANNEL_MARGIN, GATE_STUB, STUB, TIE, TRACK_PITCH, Canvas, Channel, Device, LayoutError, Stub, check_stubs,
                            dummy_tie, plan_trunks, ring, snap, stack, stubs, tie, trunk, via)
except ImportError as error:
    fail(f"cannot import crisp from {ROOT} ({error})")

# SPACING
DEVICE_GAP = 1.0
THICK_GAP = 1.6              # beside a thick-oxide device, so that ThickGateOx keeps its own space
ARRAY_GAP = 2.0              # between a dummy and its neighbour
SIDE_DROP_GAP = 3.0          # outer gaps that carry a Metal5 drop 0.6 um from the plates on either side
DUMMY_L = 16.0               # height of the dummy rows above and below the core
FENCED_GAP = 4.2             # between core units: room for a TopMetal1 fence with its space on each side
FENCE = 1.64                 # TopMetal1 fence on vss between core units, at its least width
TM1_SPACE = 1.64             # TM1.b: TopMetal1 space
TIE_TM1 = 1.3                # the dummy tie's TopMetal1 starts this far outside the MIM edge (draw.dummy_tie)
# the least inset of a unit's TopMetal1 plate from its MIM edge, so that the plate keeps TM1.b to the fences in the
# fenced gaps and to the dummy ties: 0.36 um
PLATE_INSET = max(TM1_SPACE - (FENCED_GAP - FENCE) / 2, TM1_SPACE - TIE_TM1)
MIM_LAYER = (36, 0)
ARRAY_MARGIN = 10.0          # array edge to the cell edge: supply trunks, in strap and dummy ties
TOP_STRAP = 2.0              # TopMetal2 straps, at their least width
STRAP_VIAS = (-2.0, 0.0, 2.0)    # TopVia2 cuts of a strap on a unit, about the unit's centre
# A strap runs this far past the outer cut of its last unit, so that TopMetal2 encloses the 0.9 um
# cut by 0.5 um (TV2.d). The kit's deck checks TV2.d only where a TopMetal2 edge crosses the cut,
# and passed the cuts that an earlier strap left wholly outside TopMetal2.
CUT_REACH = 0.45 + 0.5
STRAP_REACH = STRAP_VIAS[-1] + CUT_REACH
BOTTOM_STRAP = 2.0           # Metal4 bottom plate straps
TOP_GATE_LANE = 5.6          # least offset of a gate strap from its row's centre, clear of the dummy ties
BOTTOM_LANE = 8.0            # offset of the in and fb lanes under a row, at most BOTTOM_LANE_INSET inside the unit
BOTTOM_LANE_INSET = 3.0
WELL_MARGIN = 0.9            # n-well and ThickGateOx around an island of the gate bias
WELL_SPACE = 2.0             # between n-wells on different nets

# BOTTOM PLATE ON THE GATE
IN_OUTSIDE = 7.5             # the in strap's vertical, outside the array, clear of the side ties
BRIDGE = 4.0                 # Metal5 between the units of one column
DROP = 0.6                   # Metal4 from a column down to its bus
SIDE_DROP = 0.3              # Metal5 in an outer gap, from a top unit down to the core's bottom
BUS = 0.5                    # Metal3 buses of gp and gn under the bottom dummy row
BUS_HIGH, BUS_LOW = 10.0, 6.0      # gp's and gn's bus above the bottom dummy row's lower edge, clear of the vss hook
# The TopMetal2 straps of in, vss and fb run along the columns, so that each passes over units of
# its own gate only, and meet in the dummy rows. Heights are from the dummy row's lower edge: the
# headers keep the 2 um TopMetal2 space to the ties of the dummies, whose TopMetal2 reaches 3 um
# into the row, and vss lands on the bottom dummies' plates above the header.
HEADER_BOTTOM = 6.2
HEADER_TOP = 8.0
LANDING = (10.6, 12.6, 14.6)
SHARED_OFFSET = 3.0          # vss and fb straps of the one column, either side of its centre


class Floorplan:
    """The stage's canvas, its placed devices and the coordinates that one step hands to the next."""

    def __init__(self, sizes, block):
        self.sizes, self.block = sizes, block
        self.cap = sizes.capacitor
        self.canvas = Canvas(sizes.block)
        self.roles = {instance: role for instance, role, *_ in netlist.TRANSISTORS}
        self.terminals = {instance: dict(zip("DGSB", nets)) for instance, _, *nets in netlist.TRANSISTORS}
        self.devices = {}

        # nets
        self.vdd, self.vss, self.out = "vdd", "vss", "out"
        self.ibias = self.terminals["xreference"]["D"]
        self.vref = self.terminals["xpseudo_pa"]["S"]
        self.fb = self.terminals["xpseudo_na"]["S"]
        self.gp = self.terminals["xpair_p"]["G"]
        self.gn = self.terminals["xpair_n"]["G"]
        self.well_net = self.terminals["xpair_p"]["B"]

    def __getitem__(self, instance):
        return self.devices[instance]

    def make(self, instance, x=0):
        device = self.sizes.devices[self.roles[instance]]
        made = Device(self.canvas, instance, device.model, device.w, device.l, x, ng=device.ng)
        made.nets = dict(self.terminals[instance])
        self.devices[instance] = made
        return made

    def make_mirrored(self, instance, twin):
        """Make instance at the mirror image of twin about the array centre."""
        return self.make(instance, self.mirror(twin.x + twin.width))

    def mirror(self, x):
        return 2 * self.centre - x

    def half_width(self, devices):
        """How far the devices extend from the array centre on either side."""
        return max(max(self.centre - one.x, one.x + one.width - self.centre) for one in devices)

    def unit_box(self, c, r):
        x, y = self.x_array + self.column_x[c], self.y_array + self.row_y0[r]
        return (x, y, x + self.cap.w, y + self.row_l[r])

    def unit_x(self, c):
        return self.x_array + self.column_x[c] + self.cap.w / 2

    def row_y(self, r):
        return self.y_array + self.row_y0[r] + self.row_l[r] / 2

    def gap_x(self, c):
        """Centre of the gap right of column c."""
        return self.unit_box(c, 0)[2] + (self.column_x[c + 1] - self.column_x[c] - self.cap.w) / 2

    def gap_y(self, r):
        """Centre of the gap above row r."""
        return self.unit_box(0, r)[3] + (self.row_y0[r + 1] - self.row_y0[r] - self.row_l[r]) / 2


def hook(device, left, right, gate):
    """Connect the strips and the gates. A strip is given as (terminal, direction); on fingers the even strips take left's."""
    if device.ng == 1:
        device.connect("L", device.nets[left[0]], left[1])
        device.connect("R", device.nets[right[0]], right[1])
        device.connect("G", device.nets["G"], gate)
        return
    for k in range(device.ng + 1):
        terminal, direction = left if k % 2 == 0 else right
        device.connect(f"S{k}", device.nets[terminal], direction)
    for k in range(device.ng):
        device.connect(f"G{k}", device.nets["G"], gate)


def link(source, cascode, flip):
    outer, inner = ("R", "L") if flip else ("L", "R")
    source.connect(outer, source.nets["S"], "up")
    source.connect("G", source.nets["G"], "up")
    cascode.connect(inner, cascode.nets["D"], "down")
    cascode.connect("G", cascode.nets["G"], "up")
    cascode.links = (source, cascode, flip)


# BUILD
def build(sizes, block, path):
    plan = Floorplan(sizes, block)
    place_array(plan)
    place_mirrors(plan)
    place_bias(plan)
    place_pair(plan)
    place_gate_bias(plan)
    plan_routing(plan)
    stack_rows(plan)
    settle_stubs(plan)

    draw_devices(plan)
    draw_wells(plan)
    draw_pair_block(plan)
    draw_islands(plan)
    draw_routing(plan)
    draw_array(plan)
    draw_pins(plan)

    # origin at the lower left corner
    canvas = plan.canvas
    box = canvas.top.dbbox()
    canvas.top.transform(pya.DTrans(-snap(box.left), -snap(box.bottom)))
    path_dir = os.path.dirname(os.path.abspath(path))
    os.makedirs(path_dir, exist_ok=True)
    canvas.layout.write(path)
    box = canvas.top.dbbox()
    print(f"layout: wrote {path}, {sizes.block} is {box.width():.2f} x {box.height():.2f} um ({box.width() * box.height():.0f} um2)")


# ARRAY GEOMETRY
def place_array(plan):
    cap = plan.cap
    try:
        arrangement = plan.arrangement = arrange(cap.units, cap.gate_plate, cap.w, cap.l, FENCED_GAP)
    except ArrayError as error:
        raise LayoutError(str(error)) from None
    if cap.w < 16.0 or cap.l < 16.0:
        fail(f"capacitor: {cap.w:g} x {cap.l:g} um units leave no room for the gate straps and dummy ties; draw 16 um or more")
    probe = Canvas("probe")
    for key, side in (("w", cap.w), ("l", cap.l)):
        inset = plate_inset(probe, side)
        if inset < PLATE_INSET - 1e-6:
            below, above = nearest_sides(probe, side)
            where = "inside" if inset >= 0 else "outside"
            fail(f"capacitor.{key}: the kit's cmim of {side:g} um draws its TopMetal1 plate {abs(inset):.3f} um {where} the MIM edge, "
                 f"and the fences and dummy ties need it {PLATE_INSET:.2f} um inside to keep TM1.b; {below:g} um and {above:g} um do")
    if plate_inset(probe, DUMMY_L) < PLATE_INSET - 1e-6:
        raise LayoutError(f"DUMMY_L: dummy rows of {DUMMY_L:g} um bring the kit's TopMetal1 plate within TM1.b of their ties")
    core_rows = plan.core_rows = arrangement.rows
    plan.columns, plan.rows = arrangement.columns + 2, core_rows + 2
    plan.row_l = [DUMMY_L] + [cap.l] * core_rows + [DUMMY_L]
    outer = SIDE_DROP_GAP if arrangement.side_drops else ARRAY_GAP
    plan.column_x, plan.row_y0 = offsets([cap.w] * plan.columns, outer), offsets(plan.row_l)
    plan.array_width = plan.column_x[-1] + cap.w
    plan.x_array = 0.0
    plan.centre = plan.x_array + plan.array_width / 2
    plan.x_gp = plan.x_array + plan.cap.w / 2 + 6.5
    plan.x_gn = plan.mirror(plan.x_gp)

    # gates of the core units, from the arrangement
    gp, gn = plan.gp, plan.gn
    plan.core = {key: gp if gate == GP else gn for key, gate in arrangement.core.items()}
    plan.gate_units = {net: [key for key, gate in plan.core.items() if gate == net] for net in (gp, gn)}

    # the other plate of each unit: in, vss or fb
    groups = {}
    for instance, gate, drive in netlist.capacitors(cap.units):
        groups.setdefault((gate, drive), []).append(instance)
    plan.in_net = next(drive for gate, drive in groups if gate == gp)
    fb_units = [(gate, drive) for gate, drive in groups if gate == gn and len(groups[(gate, drive)]) == 1]
    plan.fb_net = fb_units[0][1] if fb_units else plan.fb
    plan.drives = {}
    for key in plan.gate_units[gp]:
        plan.drives[key] = plan.in_net
    for key in plan.gate_units[gn]:
        plan.drives[key] = plan.vss
    plan.drives[arrangement.fb] = plan.fb_net


def plate_inset(probe, side):
    """Least inset of the TopMetal1 plate from the MIM edge of the kit's cmim, along a side of this length.

    The PCell centres its grid of TopVia1 on the MIM and draws the plate around that grid, so the inset
    changes with the length, from 0.06 um outside the edge to 0.57 um inside. The probe cells go in a
    canvas of their own, so that none of them is written with the block."""
    cell = probe.pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    mim, plate = (pya.Region(cell.begin_shapes_rec(index)).bbox().to_dtype(probe.layout.dbu)
                  for index in (probe.layout.layer(*MIM_LAYER), probe.index["TopMetal1"]))
    if mim.empty() or plate.empty():
        raise LayoutError(f"capacitor: the kit's cmim of {side:g} um has no MIM or no TopMetal1 shape")
    return round(min(plate.left - mim.left, mim.right - plate.right), 4)


def nearest_sides(probe, side):
    """The nearest unit sides on the 5 nm grid, below and above, whose plate keeps PLATE_INSET."""
    found = []
    for sign in (-1, 1):
        for step in range(1, 400):
            trial = round(side + sign * step * 0.005, 3)
            if plate_inset(probe, trial) >= PLATE_INSET - 1e-6:
                found.append(trial)
                break
        else:
            raise LayoutError(f"capacitor: no unit side within 2 um of {side:g} um keeps the TopMetal1 plate "
                              f"{PLATE_INSET:.2f} um inside the MIM")
    return found


def offsets(sizes, outer=ARRAY_GAP):
    """Unit offsets along one axis: OUTER beside the dummies, fenced gaps between core units."""
    at, out, count = 0.0, [], len(sizes)
    for k, size in enumerate(sizes):
        out.append(at)
        inner = 1 <= k < count - 2
        at += size + (FENCED_GAP if inner else outer)
    return out


# MIRRORS
def place_mirrors(plan):
    centre = plan.centre

    # NMOS ROW
    bc_a = plan.make("xbottom_cascode_a")
    bc_a.x = centre - 0.8 - bc_a.width
    bs_a = plan.make("xbottom_source_a")
    bs_a.x = bc_a.x - DEVICE_GAP - bs_a.width
    bc_b = plan.make("xbottom_cascode_b", centre + 0.8)
    bs_b = plan.make("xbottom_source_b")
    bs_b.x = bc_b.x + bc_b.width + DEVICE_GAP
    hook(bs_a, ("S", "down"), ("D", "up"), "up")
    hook(bc_a, ("S", "up"), ("D", "up"), "up")
    hook(bc_b, ("D", "up"), ("S", "up"), "up")
    hook(bs_b, ("D", "up"), ("S", "down"), "up")
    plan.nmos_row = [bs_a, bc_a, bc_b, bs_b]

    # PMOS ROW
    tc_a = plan.make("xtop_cascode_a")
    tc_a.x = centre - 2.2 - tc_a.width
    ts_a = plan.make("xtop_source_a")
    ts_a.x = tc_a.x - 1.0 - ts_a.width
    tc_b = plan.make("xtop_cascode_b", centre + 2.2)
    ts_b = plan.make("xtop_source_b", tc_b.x + tc_b.width + 1.0)
    link(ts_a, tc_a, False)
    link(ts_b, tc_b, True)
    plan.pmos_row = [ts_a, tc_a, tc_b, ts_b]


# BIAS
def place_bias(plan):
    # reference and bias sink side by side, left of the bottom mirror
    x = plan["xbottom_source_a"].x - 2.0
    for instance in ("xbias_sink", "xreference"):
        one = plan.make(instance)
        x -= one.width
        one.x = x
        x -= THICK_GAP
        hook(one, ("S", "down"), ("D", "up"), "up")
        plan.nmos_row.insert(0, one)

    # pmos bias, left of the top sources
    ts_a, ts_b = plan["xtop_source_a"], plan["xtop_source_b"]
    bcas = plan.make("xbias_cascode")
    bcas.x = ts_a.x - 4.0 - bcas.width
    bsrc = plan.make("xbias_source")
    bsrc.x = bcas.x - 1.0 - bsrc.width
    link(bsrc, bcas, False)
    plan.pmos_row = [bsrc, bcas] + plan.pmos_row

    # n-well ties of the PMOS row
    right = ts_b.x + ts_b.width
    plan.pmos_ties = [(bsrc.x - 2.0, bsrc.x - 1.4), (ts_a.x - 1.6, ts_a.x - 1.0), (plan.centre - 0.3, plan.centre + 0.3),
                      (right + 1.0, right + 1.6)]


# PAIR ROW
def place_pair(plan):
    pair = plan.sizes.devices["pair"]
    finger = pair.w / pair.ng
    pattern = (["xpair_p", "xpair_n", "xpair_n", "xpair_p"] * pair.ng)[:2 * pair.ng]
    order = ["dummy"] + pattern + ["dummy"]
    probe = Device(plan.canvas, "xpair_p", pair.model, finger, pair.l, 0)
    step = probe.width + 0.8
    start = plan.centre - (len(order) * step - 0.8) / 2
    plan.fingers = []
    for k, name in enumerate(order):
        one = Device(plan.canvas, name, pair.model, finger, pair.l, start + k * step)
        if name == "dummy":
            for pin in ("L", "R", "G"):
                one.connect(pin, plan.well_net, "up")
        else:
            nets = plan.terminals[name]
            left_is_source = (k % 2 == 1)
            one.connect("L" if left_is_source else "R", nets["S"], "up")
            one.connect("R" if left_is_source else "L", nets["D"], "down")
            one.connect("G", nets["G"], "up")
        plan.fingers.append(one)
    tail = plan.make("xtail")

    # pair block frame, relative to the fingers' Activ bottom at 0
    inner_bottom, inner_top = -1.6, probe.activ.top + 1.6
    block_left, block_right = start - 1.4, start + len(order) * step - 0.8 + 1.4
    ntap_box = (block_left, inner_bottom - TIE, block_right, inner_top + TIE)
    well_box = (ntap_box[0] - 0.4, ntap_box[1] - 0.4, ntap_box[2] + 0.4, ntap_box[3] + 0.4)
    ptap_box = (well_box[0] - 0.6 - TIE, well_box[1] - 0.6 - TIE, well_box[2] + 0.6 + TIE, well_box[3] + 0.6 + TIE)
    plan.ntap_box, plan.well_box, plan.ptap_box = ntap_box, well_box, ptap_box
    plan.bands_up = [(ntap_box[3] - TIE, ptap_box[3])]
    plan.bands_down = [(ptap_box[1], ntap_box[1] + TIE)]
    plan.band_ptap = [(ptap_box[1], ptap_box[1] + TIE)]

    # tail in its own well, left of the block
    tail.x = ptap_box[0] - 3.0 - tail.width
    hook(tail, ("S", "down"), ("D", "down"), "down")
    plan.tail_tie = (tail.x - 1.6, tail.x - 1.0)


# GATE BIAS
def place_gate_bias(plan):
    place_feed(plan)
    place_followers(plan)
    place_islands(plan)

    # common node, replica gate and buffered copy run from the islands down to the nmos row
    leaving = (("xpseudo_pa", "D"), ("xpseudo_pa", "G"), ("xreplica_p", "S"))
    plan.trunk_pairs = [(plan[one].nets[pin], plan[twin_of(one)].nets[pin]) for one, pin in leaving]


def twin_of(instance):
    head, tail = instance.rsplit("_p", 1)
    return f"{head}_n{tail}"


def twin(plan, one, left, right, gate):
    """Hook one on the p side, then make its n twin at the mirror image and hook it as the mirror image."""
    other = plan.make_mirrored(twin_of(one.instance), one)
    hook(one, left, right, gate)
    if one.ng % 2:
        hook(other, right, left, gate)
    else:
        hook(other, left, right, gate)
    return other


def place_feed(plan):
    # shared feed, right of the bottom mirror and beyond the well tie of the top sources
    bs_b, ts_b, bsrc = plan["xbottom_source_b"], plan["xtop_source_b"], plan["xbias_source"]
    sink = plan.make("xfeed_sink", bs_b.x + bs_b.width + 2.0)
    hook(sink, ("D", "up"), ("S", "down"), "up")
    plan.nmos_row.append(sink)
    reference = plan.make("xfeed_reference", ts_b.x + ts_b.width + 2.6)
    hook(reference, ("D", "down"), ("S", "up"), "down")
    plan.pmos_row.append(reference)

    # a feed each side, beyond the well tie of the pmos bias, with its own tie further out
    half = max(plan.centre - bsrc.x + 3.0, plan.half_width(plan.pmos_row) + THICK_GAP)
    feed_p = plan.make("xfeed_p")
    feed_p.x = plan.centre - half - feed_p.width
    feed_n = twin(plan, feed_p, ("D", "down"), ("S", "up"), "down")
    plan.pmos_row = [feed_p] + plan.pmos_row + [feed_n]
    right = feed_n.x + feed_n.width
    plan.pmos_ties += [(feed_p.x - 1.6, feed_p.x - 1.0), (right + 1.0, right + 1.6)]


def place_followers(plan):
    """Level shifter, follower and the two sinks of each side, outward from the nmos bias."""
    x = plan.centre - plan.half_width(plan.nmos_row) - THICK_GAP
    left, right = [], []
    for instance, source, gap in (("xlevel_p", "up", DEVICE_GAP), ("xfollower_p", "up", THICK_GAP),
                                  ("xfollower_sink_p", "down", THICK_GAP), ("xreplica_sink_p", "down", 0)):
        one = plan.make(instance)
        x -= one.width
        one.x = x
        x -= gap
        left.insert(0, one)
        right.append(twin(plan, one, ("S", source), ("D", "up"), "up"))
    plan.nmos_row = left + plan.nmos_row + right


def place_islands(plan):
    """Pseudo-resistors in a well on their common node left of the gp strap, the replica in a well on its source right of it.

    The n side is the mirror image about the array centre, round the gn strap.
    """
    pa, pb, replica = plan.make("xpseudo_pa"), plan.make("xpseudo_pb"), plan.make("xreplica_p")
    pb.x = plan.x_gp - 2.0 - pb.width
    pa.x = pb.x - DEVICE_GAP - pa.width
    mid_tie = (pa.x - 1.6, pa.x - 1.0)
    start = pb.x + pb.width + 2 * WELL_MARGIN + WELL_SPACE
    buf_tie = (start, start + 0.6)
    replica.x = buf_tie[1] + 1.0
    twins = [twin(plan, pa, ("S", "down"), ("D", "down"), "down"), twin(plan, pb, ("S", "down"), ("D", "down"), "down"),
             twin(plan, replica, ("S", "down"), ("D", "down"), "down")]
    plan.gate_bias = [pa, pb, replica] + twins

    plan.islands = []
    for devices, (x0, x1) in (([pa, pb], mid_tie), ([replica], buf_tie)):
        others = [plan[twin_of(one.instance)] for one in devices]
        for group, tie_x in ((devices, (x0, x1)), (others, (plan.mirror(x1), plan.mirror(x0)))):
            net = group[0].nets["B"]
            plan.islands.append((f"{net}_tie", group, tie_x, net))


# CHANNELS
def plan_routing(plan):
    ch1, ch2, cht = plan.channels = (Channel("nmos-pmos"), Channel("pmos-pair"), Channel("pair-array"))
    cht.order = [plan.gp, plan.gn]
    cht.under_gap = plan.block.gate_track_gap
    for p_net, n_net in plan.trunk_pairs:
        cht.under.update({p_net: plan.gp, n_net: plan.gn})
    for one in plan.nmos_row:
        stubs(one, ch1, None)
    for one in plan.pmos_row:
        stubs(one, ch2, ch1)
    stubs(plan["xtail"], None, ch2)
    for one in plan.fingers:
        if one.instance != "dummy":
            stubs(one, cht, ch2, plan.bands_up, plan.bands_down, skip=plan.well_net)
    for one in plan.gate_bias:
        stubs(one, None, cht)

    # extra stubs: ties and rings
    vdd, vss = plan.vdd, plan.vss
    for x0, x1 in plan.pmos_ties:
        ch2.below.append(Stub((x0 + x1) / 2, None, vdd, STUB, (), "pmos_tie", None))
    ch2.above.append(Stub(sum(plan.tail_tie) / 2, None, vdd, STUB, (), "tail_tie", None))
    ring_tail_x = plan.fingers[0].x - 0.6
    ch2.above.append(Stub(ring_tail_x, None, plan.well_net, STUB, plan.band_ptap, "ntap_ring", None))
    ring_vss_x = plan.ptap_box[0] + 1.0
    ch2.above.append(Stub(ring_vss_x, None, vss, STUB, (), "ptap_ring", None))
    for name, _, (x0, x1), net in plan.islands:
        cht.above.append(Stub((x0 + x1) / 2, None, net, STUB, (), name, None))

    # cell edges, supplies and ports
    placed = list(plan.devices.values()) + plan.fingers
    array_right = plan.x_array + plan.array_width
    plan.left_edge = min(plan.x_array - ARRAY_MARGIN, min(one.x for one in placed) - 3.0)
    plan.right_edge = max(array_right + ARRAY_MARGIN, max(one.x + one.width for one in placed) + 3.0)
    plan.x_vdd = plan.left_edge + 0.5
    plan.x_vss = plan.left_edge + 1.7
    plan.x_fb = array_right + 5.0
    for channel in plan.channels:
        nets = {stub.net for stub in channel.below + channel.above}
        channel.reach += [(net, x) for net, x in ((vdd, plan.x_vdd), (vss, plan.x_vss)) if net in nets]
    ch1.reach += [(plan.ibias, plan.left_edge), (plan.out, plan.right_edge)]
    cht.reach += [(plan.vref, plan.left_edge), (plan.fb, plan.x_fb), (plan.gp, plan.x_gp), (plan.gn, plan.x_gn)]

    # nets that cross channels get a Metal3 trunk, mirrored for the two gate biases
    taken = [plan.x_vdd, plan.x_vss, plan.x_gp, plan.x_gn, plan.x_fb]
    plan.trunks = plan_trunks(plan.channels, taken, (vdd, vss), plan.trunk_pairs, plan.mirror)
    plan.vdd_channels = [channel for channel in plan.channels if vdd in channel.spans]
    plan.vss_channels = [channel for channel in plan.channels if vss in channel.spans]


# ROW HEIGHTS
def stack_rows(plan):
    ch1, ch2, cht = plan.channels
    tail = plan["xtail"]
    rail_top = 1.0
    nmos_y = rail_top + 1.2
    nmos_top = max(one.top for one in plan.nmos_row)
    ch1.y0 = nmos_y + nmos_top
    pmos_bottom = min(one.bottom for one in plan.pmos_row)
    pmos_y = ch1.y0 + ch1.height - pmos_bottom + 0.8
    pmos_top = max(one.top for one in plan.pmos_row)
    plan.well_pmos = (min(one.x for one in plan.pmos_row) - 2.6, pmos_y + pmos_bottom - 0.5,
                      max(one.x + one.width for one in plan.pmos_row) + 2.6, pmos_y + pmos_top + 0.5)
    ch2.y0 = plan.well_pmos[3] + 0.2
    pair_y = ch2.y0 + ch2.height - min(plan.ptap_box[1], tail.bottom - 0.6) + 0.4
    pair_top = pair_y + plan.ptap_box[3]
    cht.y0 = max(pair_top, pair_y + tail.top + 0.8) + 0.8
    side_y = cht.y0 + cht.height + 1.0
    for one in plan.gate_bias:
        one.y = side_y + 0.8 + (0.36 if one.gate_pins("down") else 0)
    side_top = max(one.y + one.activ.top for one in plan.gate_bias) + WELL_MARGIN
    plan.y_array = max(side_y + 4.0, side_top + 1.0)
    array_top = plan.y_array + plan.row_y0[-1] + plan.row_l[-1]
    plan.top_edge = array_top + 5.0
    plan.rail_top, plan.nmos_y, plan.pmos_y, plan.pmos_top = rail_top, nmos_y, pmos_y, pmos_top
    plan.pair_y, plan.side_y = pair_y, side_y

    for one in plan.nmos_row:
        one.y = nmos_y
    for one in plan.pmos_row:
        one.y = pmos_y
    for one in plan.fingers:
        one.y = pair_y
    tail.y = pair_y


def settle_stubs(plan):
    _, ch2, cht = plan.channels
    pair_y = plan.pair_y
    heights = {
        "pmos_tie": plan.pmos_y + plan.pmos_top,
        "tail_tie": pair_y,
        "ntap_ring": pair_y + plan.ntap_box[1] + TIE / 2,
        "ptap_ring": pair_y + plan.ptap_box[1] + TIE / 2,
    }
    for channel in plan.channels:
        for stub in channel.below + channel.above:
            if stub.y is not None:
                continue
            if isinstance(stub.row, Device):
                stub.y = stub.row.y + stub.rel
            else:
                stub.y = heights.get(stub.row, plan.side_y + 0.8)

    # bridges were given relative to the pair row
    for stub in ch2.above + cht.below:
        if stub.bridges:
            stub.bridges = [(pair_y + b0, pair_y + b1) for b0, b1 in stub.bridges]
    check_stubs(*plan.channels)


# DRAW DEVICES
def draw_devices(plan):
    canvas = plan.canvas
    for one in plan.nmos_row + plan.pmos_row + plan.fingers + [plan["xtail"]] + plan.gate_bias:
        one.draw(canvas)

    # local links on Metal1 between a source and its cascode
    pmos_y = plan.pmos_y
    for one in plan.pmos_row:
        if hasattr(one, "links"):
            source, cascode, flip = one.links
            if flip:
                x0 = cascode.x + cascode.strips[1].left
                x1 = source.x + source.strips[0].right
            else:
                x0 = source.x + source.strips[1].left
                x1 = cascode.x + cascode.strips[0].right
            height = min(source.activ.height(), cascode.activ.height())
            canvas.box("Metal1", x0, pmos_y, x1, pmos_y + max(height, 0.3))


def draw_wells(plan):
    canvas = plan.canvas
    tail = plan["xtail"]
    pair_y, rail_top = plan.pair_y, plan.rail_top

    # substrate rail and ties
    tie(canvas, plan.left_edge, 0.0, plan.right_edge, rail_top, "p")
    for one in plan.nmos_row:
        for pin, (net, direction) in one.pins.items():
            if direction == "down" and net == plan.vss:
                x = one.pin_x(pin)
                canvas.box("Metal1", x - STUB / 2, rail_top - 0.1, x + STUB / 2, plan.nmos_y + 0.1)

    # pmos well and ties
    canvas.box("NWell", *plan.well_pmos)
    for x0, x1 in plan.pmos_ties:
        tie(canvas, x0, plan.pmos_y, x1, plan.pmos_y + plan.pmos_top, "n")
    x0, x1 = plan.tail_tie
    tie(canvas, x0, pair_y, x1, pair_y + tail.activ.top, "n")
    canvas.box("NWell", x0 - 0.5, pair_y + tail.bottom - 0.4, tail.x + tail.width + 0.5, pair_y + tail.activ.top + 0.5)


def draw_pair_block(plan):
    canvas = plan.canvas
    pair_y = plan.pair_y
    ntap_box, well_box, ptap_box = plan.ntap_box, plan.well_box, plan.ptap_box

    # pair block
    ring(canvas, ntap_box[0], pair_y + ntap_box[1], ntap_box[2], pair_y + ntap_box[3], "n")
    canvas.box("NWell", well_box[0], pair_y + well_box[1], well_box[2], pair_y + well_box[3])
    ring(canvas, ptap_box[0], pair_y + ptap_box[1], ptap_box[2], pair_y + ptap_box[3], "p")
    ring_inner_top = pair_y + ntap_box[3] - TIE
    for one in plan.fingers:
        for pin, (net, direction) in one.pins.items():
            if net == plan.well_net:
                x = one.pin_x(pin)
                y = one.y + one.pin_end(pin, "up")
                width = GATE_STUB if pin[0] == "G" else STUB
                canvas.box("Metal1", x - width / 2, y - 0.1, x + width / 2, ring_inner_top + 0.1)


def draw_islands(plan):
    canvas = plan.canvas
    bottom = plan.side_y + 0.8
    for _, devices, (x0, x1), _ in plan.islands:
        top = max(one.y + one.activ.top for one in devices)
        tie(canvas, x0, bottom, x1, top, "n")
        left = min([x0] + [one.x for one in devices]) - WELL_MARGIN
        right = max([x1] + [one.x + one.width for one in devices]) + WELL_MARGIN
        for layer in ("NWell", "ThickGateOx"):
            canvas.box(layer, left, bottom - WELL_MARGIN - 0.36, right, top + WELL_MARGIN)


# ROUTING
def draw_routing(plan):
    canvas = plan.canvas
    ch1, _, cht = plan.channels
    for channel in plan.channels:
        channel.draw(canvas)
    for net, (x, channels) in plan.trunks.items():
        ys = [channel.track_y(net) for channel in channels]
        trunk(canvas, x, min(ys) - 0.15, max(ys) + 0.15, ys)

    # supplies
    vdd_ys = [channel.track_y(plan.vdd) for channel in plan.vdd_channels]
    trunk(canvas, plan.x_vdd, min(vdd_ys) - 0.15, plan.top_edge, vdd_ys)
    vss_ys = [channel.track_y(plan.vss) for channel in plan.vss_channels]
    trunk(canvas, plan.x_vss, plan.rail_top / 2, plan.y_array + 2.0, vss_ys)
    stack(canvas, plan.x_vss, plan.rail_top / 2, "Metal1", "Metal3")

    # fb leaves beside out, a pitch above the top track of its channel: Metal3 down from its track, then Metal2 to the edge
    x_fb = plan.x_fb
    y_fb = plan.y_fb = ch1.y0 + CHANNEL_MARGIN + ch1.count * TRACK_PITCH
    canvas.box("Metal3", x_fb - 0.15, y_fb - 0.15, x_fb + 0.15, cht.track_y(plan.fb))
    via(canvas, "Via2", x_fb, y_fb)
    canvas.box("Metal2", x_fb - 0.15, y_fb - 0.15, plan.right_edge + 0.3, y_fb + 0.15)


# PINS
def draw_pins(plan):
    canvas = plan.canvas
    ch1, _, cht = plan.channels
    left, right, top = plan.left_edge, plan.right_edge, plan.top_edge
    canvas.label("Metal1", plan.vss, (left + right) / 2, plan.rail_top / 2, (left, 0, right, plan.rail_top))
    canvas.label("Metal3", plan.vdd, plan.x_vdd, top - 0.5, (plan.x_vdd - 0.15, top - 1.0, plan.x_vdd + 0.15, top))

    # edge pins
    for net, y in ((plan.ibias, ch1.track_y(plan.ibias)), (plan.vref, cht.track_y(plan.vref))):
        canvas.label("Metal2", net, left + 0.3, y, (left - 0.3, y - 0.15, left + 0.6, y + 0.15))
    for net, y in ((plan.out, ch1.track_y(plan.out)), (plan.fb, plan.y_fb)):
        canvas.label("Metal2", net, right - 0.3, y, (right - 0.6, y - 0.15, right + 0.3, y + 0.15))
    y_in, (layer, width) = plan.y_in, plan.in_pin
    canvas.label(layer, plan.in_net, left + 0.5, y_in, (left, y_in - width / 2, left + 1.0, y_in + width / 2))


# CAPACITOR ARRAY
def draw_array(plan):
    draw_units(plan)
    if plan.cap.gate_plate == "top":
        draw_top_gates(plan)
        draw_bottom_drives(plan)
    else:
        draw_bottom_gates(plan)
        draw_top_drives(plan)


def draw_units(plan):
    canvas, cap = plan.canvas, plan.cap
    for c in range(plan.columns):
        for r in range(plan.rows):
            x, y, _, _ = plan.unit_box(c, r)
            cell = canvas.pcell("cmim", w=f"{cap.w:g}u", l=f"{plan.row_l[r]:g}u")
            canvas.place(cell, x, y)

    # dummy ring: Metal5 plates joined, each top plate tied to its own bottom plate outside the MIM
    ring_keys = [(c, r) for c in range(plan.columns) for r in range(plan.rows) if (c, r) not in plan.core]
    for c, r in ring_keys:
        a = plan.unit_box(c, r)
        for dc, dr in ((1, 0), (0, 1)):
            if (c + dc, r + dr) in ring_keys:
                b = plan.unit_box(c + dc, r + dr)
                if dc:
                    canvas.box("Metal5", a[2], a[1] - 0.6, b[0], a[3] + 0.6)
                else:
                    canvas.box("Metal5", a[0] - 0.6, a[3], a[2] + 0.6, b[1])
        if r == 0:
            direction = (0, -1)
        elif r == plan.rows - 1:
            direction = (0, 1)
        elif c == 0:
            direction = (-1, 0)
        else:
            direction = (1, 0)
        dummy_tie(canvas, a, direction)
    draw_fences(plan)


def draw_fences(plan):
    """TopMetal1 fences on vss in the gaps between core units, joined to the dummy ring at both ends.

    A gate plate's edge then faces the fence and its own bottom plate, not the bottom plate of a unit of the
    other gate: Magic's fringe from a TopMetal1 edge reaches Metal5 up to the facing TopMetal1 edge.
    """
    canvas = plan.canvas
    last_c, last_r = plan.columns - 1, plan.rows - 1
    for c in range(1, plan.columns - 2):
        x, y0, y1 = plan.gap_x(c), plan.row_y(0), plan.row_y(last_r)
        canvas.box("TopMetal1", x - FENCE / 2, y0 - FENCE / 2, x + FENCE / 2, y1 + FENCE / 2)
        for y in (y0, y1):
            fence_via(canvas, x, y)
    for r in range(1, plan.rows - 2):
        y, x0, x1 = plan.gap_y(r), plan.unit_x(0), plan.unit_x(last_c)
        canvas.box("TopMetal1", x0 - FENCE / 2, y - FENCE / 2, x1 + FENCE / 2, y + FENCE / 2)
        for x in (x0, x1):
            fence_via(canvas, x, y)


def fence_via(canvas, x, y):
    """A TopVia1 from a fence down to the dummy ring's Metal5; the fence is its TopMetal1 pad."""
    canvas.centred("TopVia1", x, y, 0.42)
    canvas.centred("Metal5", x, y, 0.7)


def draw_top_gates(plan):
    canvas, cap = plan.canvas, plan.cap
    _, _, cht = plan.channels
    offset = max(cap.l / 4, TOP_GATE_LANE)
    sides = ((plan.gp, -offset, plan.x_gp), (plan.gn, offset, plan.x_gn))
    strap = TOP_STRAP

    # top plates: two TopMetal2 straps per core row, one vertical per gate at the sides
    for j in range(1, plan.core_rows + 1):
        row_y = plan.row_y(j)
        for net, offset, x_side in sides:
            keys = [key for key in plan.gate_units[net] if key[1] == j]
            xs = [plan.unit_x(c) for c, _ in keys]
            y = row_y + offset
            low = min([x - STRAP_REACH for x in xs] + [x_side - strap / 2])
            high = max([x + STRAP_REACH for x in xs] + [x_side + strap / 2])
            canvas.box("TopMetal2", low, y - strap / 2, high, y + strap / 2)
            for x in xs:
                for dx in STRAP_VIAS:
                    canvas.centred("TopVia2", x + dx, y, 0.9)
    for net, offset, x_side in sides:
        y_high = plan.row_y(plan.core_rows) + offset
        y_low = cht.track_y(net)
        canvas.box("TopMetal2", x_side - strap / 2, y_low - 1.0, x_side + strap / 2, y_high + strap / 2)
        stack(canvas, x_side, y_low, "Metal2", "TopMetal2")
        canvas.text("Metal2", net, x_side, y_low)


def draw_bottom_drives(plan):
    canvas, cap = plan.canvas, plan.cap
    _, _, cht = plan.channels
    in_net, fb_net, vss = plan.in_net, plan.fb_net, plan.vss
    x_fb, width = plan.x_fb, BOTTOM_STRAP
    lane = min(BOTTOM_LANE, cap.l / 2 - BOTTOM_LANE_INSET)

    # bottom plates: Metal4 straps under the core rows
    x_in = plan.x_array - 6.0
    in_ys = []
    for j in range(1, plan.core_rows + 1):
        row_y = plan.row_y(j)
        lanes = {in_net: row_y - lane, vss: row_y, fb_net: row_y + lane}
        for net, y in lanes.items():
            keys = [key for key in plan.core if key[1] == j and plan.drives[key] == net]
            if not keys:
                continue
            xs = [plan.unit_x(c) for c, _ in keys]
            if net == in_net:
                xs.append(x_in)
                in_ys.append(y)
            elif net == vss:
                xs += [plan.unit_x(0), plan.unit_x(plan.columns - 1)]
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
    plan.y_in = y_in = min(in_ys)
    plan.in_pin = ("Metal4", width)
    canvas.box("Metal4", plan.left_edge, y_in - width / 2, x_in, y_in + width / 2)

    # fb: Metal3 from the strap down to its track
    y_track = cht.track_y(fb_net)
    canvas.box("Metal3", x_fb - 0.15, y_track - 0.15, x_fb + 0.15, fb_y)
    via(canvas, "Via2", x_fb, y_track)
    via(canvas, "Via3", x_fb, fb_y)
    draw_vss_hook(plan)


def draw_vss_hook(plan):
    """The vss trunk reaches the bottom dummy row."""
    canvas = plan.canvas
    x0, y0, _, _ = plan.unit_box(0, 0)
    canvas.box("Metal3", plan.x_vss - 0.15, y0 + 1.0, x0 + 2.0, y0 + 2.3)
    x_hook = x0 + 1.5
    via(canvas, "Via3", x_hook, y0 + 1.65)
    via(canvas, "Via4", x_hook, y0 + 1.65)
    canvas.centred("Metal4", x_hook, y0 + 1.65, 0.4)


def draw_bottom_gates(plan):
    """Bottom plates on the gates: each column's units join on Metal5, and each column leaves its
    lowest unit on Metal4 for its gate's Metal3 bus under the bottom dummy row. Nothing on Metal1 to
    Metal4 passes under a gate unit, where it would couple into the gate through the bottom plate."""
    canvas = plan.canvas
    _, _, cht = plan.channels
    y_bottom = plan.unit_box(1, 1)[1]
    y_drop = y_bottom - 0.3
    y_array = plan.y_array
    drops = {plan.gp: [], plan.gn: []}

    # columns
    for c in range(1, plan.columns - 1):
        for r in range(1, plan.core_rows):
            if plan.core[(c, r)] != plan.core[(c, r + 1)]:
                continue
            low, high = plan.unit_box(c, r), plan.unit_box(c, r + 1)
            x = plan.unit_x(c)
            canvas.box("Metal5", x - BRIDGE / 2, low[3], x + BRIDGE / 2, high[1])
        if (c, 1) not in plan.arrangement.side_drops:
            x = plan.unit_x(c)
            for dx in (-0.6, 0.0, 0.6):
                via(canvas, "Via4", x + dx, y_drop)
            canvas.box("Metal4", x - 0.75, y_drop - 0.145, x + 0.75, y_drop + 0.145)
            drops[plan.core[(c, 1)]].append(x)

    # top units of a two-by-two core: a strip in the outer gap, 0.6 um from the plates beside it
    for c, r in plan.arrangement.side_drops:
        box = plan.unit_box(c, r)
        if c == 1:
            edge = box[0] - 0.6
            x0, x1 = edge - 0.6 - SIDE_DROP, edge - 0.6
        else:
            edge = box[2] + 0.6
            x0, x1 = edge + 0.6, edge + 0.6 + SIDE_DROP
        canvas.box("Metal5", min(x0, edge), box[1] + 1.0, max(x1, edge), box[3] - 1.0)
        canvas.box("Metal5", x0, y_bottom - 0.6, x1, box[3] - 1.0)
        x = (x0 + x1) / 2
        via(canvas, "Via4", x, y_drop)
        drops[plan.core[(c, r)]].append(x)

    # buses and the way down to the gate's track
    for net, x_side in ((plan.gp, plan.x_gp), (plan.gn, plan.x_gn)):
        y_bus = y_array + (BUS_HIGH if net == plan.gp else BUS_LOW)
        xs = drops[net]
        for x in xs:
            canvas.box("Metal4", x - DROP / 2, y_bus - DROP / 2, x + DROP / 2, y_drop)
            via(canvas, "Via3", x, y_bus)
        canvas.box("Metal3", min(xs + [x_side]) - BUS / 2, y_bus - BUS / 2, max(xs + [x_side]) + BUS / 2, y_bus + BUS / 2)
        via(canvas, "Via3", x_side, y_bus)
        y_low = cht.track_y(net)
        canvas.box("Metal4", x_side - DROP / 2, y_low - DROP / 2, x_side + DROP / 2, y_bus + DROP / 2)
        stack(canvas, x_side, y_low, "Metal2", "Metal4")
        canvas.text("Metal2", net, x_side, y_low)


def draw_top_drives(plan):
    """Top plates on in, vss and fb. Each unit's plate leaves along its column, up or down to a dummy
    row, over units of its own gate only, so that no strap of in passes over gn or of fb over gp.
    in and fb gather in headers across a dummy row and leave at the sides; vss lands on the bottom
    dummies."""
    canvas = plan.canvas
    _, _, cht = plan.channels
    in_net, fb_net, vss = plan.in_net, plan.fb_net, plan.vss
    strap = TOP_STRAP
    y_low_row, y_high_row = plan.unit_box(0, 0)[1], plan.unit_box(0, plan.rows - 1)[1]
    headers = {"down": y_low_row + HEADER_BOTTOM, "up": y_high_row + HEADER_TOP}
    uniform = not plan.arrangement.side_drops

    # straps along the columns
    reach = {}
    for c in range(1, plan.columns - 1):
        groups = {}
        for r in range(1, plan.core_rows + 1):
            net = plan.drives[(c, r)]
            if uniform:
                way = "up" if net == in_net else "down"
            else:
                way = "up" if r == plan.core_rows else "down"
            groups.setdefault((net, way), []).append(r)
        nets = {net for net, _ in groups}
        for (net, way), rows in groups.items():
            x = plan.unit_x(c)
            if len(nets) > 1 and uniform:
                x += SHARED_OFFSET if net == fb_net else -SHARED_OFFSET
            ys = [plan.row_y(r) + dy for r in rows for dy in STRAP_VIAS]
            for y in ys:
                canvas.centred("TopVia2", x, y, 0.9)
            if net == vss:
                if way != "down":
                    raise LayoutError(f"column {c}: vss leaves upwards, where no dummy takes it")
                landing = [y_low_row + height for height in LANDING]
                for y in landing:
                    canvas.centred("TopVia2", x, y, 0.9)
                canvas.box("TopMetal2", x - strap / 2, min(landing) - CUT_REACH, x + strap / 2, max(ys) + CUT_REACH)
                continue
            header = headers[way]
            canvas.box("TopMetal2", x - strap / 2, min(ys + [header]) - CUT_REACH, x + strap / 2, max(ys + [header]) + CUT_REACH)
            reach.setdefault((net, way), []).append(x)

    # headers and the ways out
    x_in, x_fb = plan.x_array - IN_OUTSIDE, plan.x_fb
    in_ys = []
    for (net, way), xs in reach.items():
        y = headers[way]
        if net == in_net:
            xs = xs + [x_in]
            in_ys.append(y)
        else:
            xs = xs + [x_fb]
            plan.y_fb_header = y
        canvas.box("TopMetal2", min(xs) - strap / 2, y - strap / 2, max(xs) + strap / 2, y + strap / 2)
    canvas.box("TopMetal2", x_in - strap / 2, min(in_ys) - strap / 2, x_in + strap / 2, max(in_ys) + strap / 2)
    plan.y_in = y_in = min(in_ys)
    plan.in_pin = ("TopMetal2", strap)
    canvas.box("TopMetal2", plan.left_edge, y_in - strap / 2, x_in, y_in + strap / 2)

    # fb: down from its header to Metal3 beside the array, then to its track
    fb_y = plan.y_fb_header
    y_track = cht.track_y(fb_net)
    stack(canvas, x_fb, fb_y, "Metal3", "TopMetal2")
    canvas.box("Metal3", x_fb - 0.15, min(y_track, fb_y) - 0.15, x_fb + 0.15, max(y_track, fb_y))
    via(canvas, "Via2", x_fb, y_track)
    draw_vss_hook(plan)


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
        block = blocks.find(sizes.block, os.path.join(ROOT, blocks.TABLE))
    except blocks.BlockError as error:
        fail(str(error))
    try:
        build(sizes, block, gds_path)
    except LayoutError as error:
        fail(str(error))
    except OSError as error:
        fail(f"cannot write {gds_path} ({error.strerror})")
    except RuntimeError as error:
        fail(f"cannot write {gds_path} ({error})")


main()
