import os
import sys

import pya

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_input import GATPOLY, LABEL, METALS, CheckError, arguments, connectivity, open_cell, region, run  # noqa: E402

# LAYERS
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)


# INPUT
def net_arguments(values):
    usage = "give -rd gds=FILE.gds -rd nets=NET,NET"
    path, cell_name = arguments(values, usage)
    names = values.get("nets")
    if not names:
        raise CheckError(usage)
    wanted = []
    for name in names.split(","):
        name = name.strip()
        if name and name not in wanted:
            wanted.append(name)
    if not wanted:
        raise CheckError(f"no net names in nets={names!r}")
    return path, wanted, cell_name


# GEOMETRY
def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f})-({box.right:.3f}, {box.top:.3f}) um"


def rings(taps):
    """Every hole of a merged tap polygon, with the polygon's bounding box."""
    found = []

    # Shapes that meet only at a corner stay apart, so that a ring closed by a single point does not count.
    for polygon in taps.merged(True, 0).each():
        for hole in range(polygon.holes()):
            inside = pya.Polygon(list(polygon.each_point_hole(hole)))
            found.append((polygon.bbox(), pya.Region(inside)))
    return found


# CONNECTIVITY
def extract(layout, cell):
    netlister, conductor = connectivity(layout, cell)
    netlister.extract_netlist()
    circuit = netlister.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CheckError(f"cell {cell.name} gave no circuit")
    return netlister, circuit, conductor(GATPOLY)


def stray_labels(layout, cell, name):
    """Labels that carry the name but sit on no metal shape, so no net took them."""
    found = []
    for number, metal in METALS.items():
        index = layout.find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.begin_shapes_rec(index).each():
            if shape.shape().is_text() and shape.shape().text_string == name:
                point = shape.trans() * (shape.shape().text.trans * pya.Point())
                found.append(f"{metal} ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})")
    return found


# CHECK
def check(layout, cell, names, problems):
    dbu = layout.dbu

    def fail(message):
        problems.append(message)
        print(f"  FAIL {message}")

    # flatten, since the gates sit in PCell instances
    layout.flatten(cell.cell_index(), -1, True)
    netlister, circuit, gate_poly = extract(layout, cell)

    # taps and their closed rings
    activ, poly = region(layout, cell, ACTIV), region(layout, cell, GATPOLY)
    nwell, psd = region(layout, cell, NWELL), region(layout, cell, PSD)
    ntap = ((activ & nwell) - psd) - poly
    ptap = ((activ & psd) - nwell) - poly
    closed = {"ntap": rings(ntap), "ptap": rings(ptap)}
    print(f"closed rings: {len(closed['ntap'])} ntap, {len(closed['ptap'])} ptap")

    checked = 0
    for name in names:
        nets = [net for net in circuit.each_net() if name in net.name.split(",")]
        if not nets:
            print(f"{name}: no net")
            stray = stray_labels(layout, cell, name)
            if stray:
                fail(f"{name}: label on no metal shape at {', '.join(stray)}")
            else:
                fail(f"{name}: no label in cell {cell.name}")
            continue

        # gates on the net
        net_poly = pya.Region()
        for net in nets:
            net_poly += netlister.shapes_of_net(net, gate_poly, True)
        gates = sorted((net_poly & activ).merged().each(), key=lambda gate: (gate.bbox().left, gate.bbox().bottom))
        print(f"{name}: {len(gates)} gate{'' if len(gates) == 1 else 's'}")
        for net in nets:
            if net.name != name:
                fail(f"{name}: one net carries the labels {net.name}")
        if not gates:
            fail(f"{name}: no gate on the net")
            continue
        for gate in gates:
            print(f"  gate {place(gate.bbox(), dbu)}")

        # enclosing rings
        for kind in ("ntap", "ptap"):
            enclosed = {}
            for gate in gates:
                around = [k for k, (_, hole) in enumerate(closed[kind]) if not pya.Region(gate).inside(hole).is_empty()]
                if not around:
                    fail(f"{name}: gate {place(gate.bbox(), dbu)} is outside every closed {kind} ring")
                for k in around:
                    enclosed[k] = enclosed.get(k, 0) + 1
            for k, count in sorted(enclosed.items()):
                print(f"  {kind} ring {place(closed[kind][k][0], dbu)} encloses {count} of {len(gates)}")
        checked += len(gates)
    return checked


# MAIN
def main(values):
    path, names, cell_name = net_arguments(values)
    layout, cell = open_cell(path, cell_name)
    print(f"guard ring: cell {cell.name} of {path}, nets {', '.join(names)}")
    problems = []
    checked = check(layout, cell, names, problems)
    return not problems and checked > 0


run("GUARD RING", lambda: main(globals()))
