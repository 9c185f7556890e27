import os
import sys

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_writer import Case, write_cases  # noqa: E402

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.label": (8, 25), "pSD": (14, 0),
          "Via1": (19, 0), "Metal2": (10, 0), "Metal2.label": (10, 25), "NWell": (31, 0)}
TIE = 0.5


# DRAWING
def gate(case, x, y, net, metal="Metal1"):
    """A PMOS-like gate in its own n-well, its poly brought up to a labelled Metal1 or Metal2 pad."""
    case.box("Activ", x, y, x + 2.0, y + 1.0)
    case.box("pSD", x - 0.2, y - 0.2, x + 2.2, y + 1.2)
    case.box("NWell", x - 0.5, y - 0.5, x + 2.5, y + 2.2)
    case.box("GatPoly", x + 0.75, y - 0.3, x + 1.25, y + 1.8)
    case.box("Cont", x + 0.92, y + 1.42, x + 1.08, y + 1.58)
    case.box("Metal1", x + 0.8, y + 1.3, x + 1.2, y + 1.7)
    if metal == "Metal2":
        case.box("Via1", x + 0.905, y + 1.405, x + 1.095, y + 1.595)
        case.box("Metal2", x + 0.8, y + 1.3, x + 1.2, y + 1.7)
    case.label(metal, net, x + 1.0, y + 1.5)


def ring(case, x0, y0, x1, y1, kind, gap=False):
    """A tie ring of width TIE inside the box given; with gap, its top side is cut in the middle."""
    middle = (x0 + x1) / 2
    top = [(x0, middle - 0.3), (middle + 0.3, x1)] if gap else [(x0, x1)]
    sides = [(x0, y0, x1, y0 + TIE), (x0, y0, x0 + TIE, y1), (x1 - TIE, y0, x1, y1)]
    sides += [(left, y1 - TIE, right, y1) for left, right in top]
    for side in sides:
        case.box("Activ", *side)
        if kind == "p":
            case.box("pSD", side[0] - 0.1, side[1] - 0.1, side[2] + 0.1, side[3] + 0.1)


def guarded(case, x, y, net, metal="Metal1", ntap_gap=False, ptap_gap=False):
    """A gate inside an n-well ntap ring, itself inside a ptap ring."""
    gate(case, x, y, net, metal)
    case.box("NWell", x - 2.5, y - 2.5, x + 4.5, y + 4.5)
    ring(case, x - 2.0, y - 2.0, x + 4.0, y + 4.0, "n", ntap_gap)
    ring(case, x - 4.0, y - 4.0, x + 6.0, y + 6.0, "p", ptap_gap)


# CASES
def cases():
    made = []

    case = Case("closed", LAYERS)
    guarded(case, 0, 0, "gp", "Metal2")
    case.box("Metal1", 10.0, 0.0, 12.0, 0.3)
    case.label("Metal1", "idle", 11.0, 0.15)
    case.label("Metal2", "loose", 11.0, 3.0)
    made.append(case)

    case = Case("ntap_gap", LAYERS)
    guarded(case, 0, 0, "gp", ntap_gap=True)
    made.append(case)

    case = Case("ptap_gap", LAYERS)
    guarded(case, 0, 0, "gp", ptap_gap=True)
    made.append(case)

    case = Case("no_ring", LAYERS)
    gate(case, 0, 0, "gp")
    made.append(case)

    case = Case("gn_outside", LAYERS)
    guarded(case, 0, 0, "gp", "Metal2")
    gate(case, 12.0, 0, "gn")
    made.append(case)

    case = Case("gp_outside", LAYERS)
    guarded(case, 0, 0, "gn")
    gate(case, 12.0, 0, "gp", "Metal2")
    made.append(case)
    return made


write_cases(globals(), cases())
