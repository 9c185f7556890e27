import gzip
import os
import sys

import pya

# LAYERS
ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
MIM_LINK = [(36, 0), (129, 0), (126, 0)]    # the MIM top plate, which never touches Metal5 across the dielectric
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
LABEL = 25

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class CheckError(Exception):
    """A file, cell or argument the check cannot work on."""


# INPUT
def arguments():
    path = globals().get("gds")
    names = globals().get("nets")
    if not path or not names:
        raise CheckError("give -rd gds=FILE.gds -rd nets=NET,NET")
    wanted = []
    for name in names.split(","):
        name = name.strip()
        if name and name not in wanted:
            wanted.append(name)
    if not wanted:
        raise CheckError(f"no net names in nets={names!r}")
    return path, wanted, globals().get("cell")


def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path}: no such file")
    with open(path, "rb") as stream:
        head = stream.read(4)
    if head.startswith(GZIP_MAGIC):
        with gzip.open(path, "rb") as stream:
            head = stream.read(4)
    if head != GDS_HEADER:
        raise CheckError(f"{path}: not a GDS file")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path}: cannot read ({error})")
    return layout


def pick_cell(layout, path, name):
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError(f"{path}: no cell {name}")
        return cell
    tops = list(layout.each_top_cell())
    if not tops:
        raise CheckError(f"{path}: no cells")
    if len(tops) > 1:
        names = ", ".join(layout.cell(index).name for index in tops)
        raise CheckError(f"{path}: several top cells ({names}); give -rd cell=NAME")
    return layout.cell(tops[0])


# GEOMETRY
def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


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
    netlister = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, cell, []))
    conductors = {}

    def conductor(spec):
        if spec not in conductors:
            conductors[spec] = netlister.make_layer(layout.layer(*spec), f"layer_{spec[0]}_{spec[1]}")
            netlister.connect(conductors[spec])
        return conductors[spec]

    for chain in (STACK, MIM_LINK):
        for lower, upper in zip(chain, chain[1:]):
            netlister.connect(conductor(lower), conductor(upper))
    for number in METALS:
        text = netlister.make_text_layer(layout.layer(number, LABEL), f"label_{number}")
        netlister.connect(conductor((number, 0)), text)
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
def main():
    problems = []
    checked = 0
    try:
        path, names, cell_name = arguments()
        layout = load(path)
        cell = pick_cell(layout, path, cell_name)
        print(f"guard ring: cell {cell.name} of {path}, nets {', '.join(names)}")
        checked = check(layout, cell, names, problems)
    except CheckError as error:
        problems.append(str(error))
        print(f"FAIL {error}")
    except Exception as error:
        problems.append(str(error))
        print(f"FAIL check stopped: {type(error).__name__}: {error}")
    passed = not problems and checked > 0
    print("GUARD RING PASS" if passed else "GUARD RING FAIL")
    sys.stdout.flush()
    sys.exit(0 if passed else 1)


main()
