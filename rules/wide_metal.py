import os
import sys

import pya

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from check_input import arguments, open_cell, region, run  # noqa: E402

# LAYERS
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
INDUCTOR = (27, 0)

# RULES
# name, layers, wide means width over (um), parallel run over (um), least space (um)
RULES = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.6),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SEARCH = 2.0    # spaces are looked for up to this multiple of the rule's least space


# GEOMETRY
def kit_name(rule, layer):
    """The kit's name of a rule on one layer (M3.e for Mn.e on Metal3)."""
    if rule.startswith("Mn."):
        return f"M{layer[len('Metal'):]}{rule[2:]}"
    return rule


def width_at(metal, edge, reach):
    """Width of the metal behind an edge, measured inward from the edge's middle."""
    # Polygon hulls run clockwise, so the inside lies to the right of every edge.
    length = edge.length()
    if length == 0:
        return 0
    middle = pya.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
    step = pya.Vector(round(edge.dy() * reach / length), round(-edge.dx() * reach / length))
    inside = pya.Edges(pya.Edge(middle, middle + step)) & metal
    return max((part.length() for part in inside.each() if part.p1 == middle or part.p2 == middle), default=0)


def ends(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def centre(pair, dbu):
    box = pair.bbox()
    return (box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu


# CHECK
def measure(metal, source, width, run, space, dbu):
    """The wide parts of one layer and every facing space under the search range, least first."""
    half = round(width / 2 / dbu)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return wide, []

    # The run must be strictly over the threshold, hence one database unit more as the lower projection limit.
    # Shielding is off because the wide part's edge lies on its own line's edge and would otherwise shield two
    # wide lines from each other.
    reach = round(SEARCH * space / dbu)
    pairs = metal.separation_check(wide, reach, False, pya.Region.Euclidian, None, round(run / dbu) + 1, None,
                                   False)
    across = metal.bbox().width() + metal.bbox().height()
    found = []
    seen = set()
    for pair in pairs.each():

        # two wide lines give each space twice, once from either side
        key = frozenset(ends(edge) for edge in (pair.first, pair.second))
        if key in seen:
            continue
        seen.add(key)
        x, y = centre(pair, dbu)
        found.append((pair.distance() * dbu, x, y, width_at(metal, pair.second, across) * dbu,
                      width_at(metal, pair.first, across) * dbu))
    found.sort()
    return wide, found


def check(layout, cell, problems):
    dbu = layout.dbu

    # flatten, since the capacitor units and devices sit in PCell instances
    layout.flatten(cell.cell_index(), -1, True)
    metals = {name: region(layout, cell, spec).merged() for name, spec in METALS.items()}
    inductor = region(layout, cell, INDUCTOR).merged()
    counts = ", ".join(f"{name} {metal.count()}" for name, metal in metals.items())
    print(f"shapes: {counts}")
    if all(metal.is_empty() for metal in metals.values()):
        problems.append(f"no shape on {', '.join(METALS)} in cell {cell.name}")
        return 0

    measured = 0
    for rule, layers, width, run, space in RULES:
        print(f"rule {rule}: width over {width:.3f} um, run over {run:.3f} um, least space {space:.3f} um, "
              f"search {SEARCH * space:.3f} um")
        for layer in layers:
            name = kit_name(rule, layer)
            metal = metals[layer]

            # The kit leaves the inductor out of the wide TopMetal2, and so does this check.
            source = metal - inductor if layer == "TopMetal2" else metal
            wide, found = measure(metal, source, width, run, space, dbu)
            measured += 1
            if wide.is_empty():
                print(f"  {name} {layer}: no wide line")
                continue
            parts = f"{wide.count()} wide part{'' if wide.count() == 1 else 's'}"
            if not found:
                print(f"  {name} {layer}: {parts}, no facing shape within {SEARCH * space:.3f} um")
                continue
            least, x, y, own, other = found[0]
            print(f"  {name} {layer}: {parts}, least space {least:.3f} um at ({x:.3f}, {y:.3f}), "
                  f"widths {own:.3f} and {other:.3f} um")
            under = [item for item in found if item[0] < space - dbu / 2]
            if under:
                problems.append(f"{name} {layer}: {len(under)} space{'' if len(under) == 1 else 's'} under "
                                f"{space:.3f} um, least {least:.3f} um at ({x:.3f}, {y:.3f})")
    return measured


# MAIN
def main(values):
    path, cell_name = arguments(values)
    layout, cell = open_cell(path, cell_name)
    print(f"wide metal: cell {cell.name} of {path}")
    problems = []
    measured = check(layout, cell, problems)
    for problem in problems:
        print(f"FAIL {problem}")
    return not problems and measured > 0


run("WIDE METAL", lambda: main(globals()))
