import os
import sys

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_writer import Case, write_cases  # noqa: E402

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "PWell:block": (46, 21)}


# DRAWING
def tie(case, x=0.0, y=0.0, cell=None):
    """A 2 um by 4 um substrate tie with its lower left corner at (x, y)."""
    case.box("Activ", x, y, x + 2.0, y + 4.0, cell)
    case.box("pSD", x - 0.2, y - 0.2, x + 2.2, y + 4.2, cell)


def nplus(case, x0, x1, y0=1.0, y1=3.0, cell=None):
    case.box("Activ", x0, y0, x1, y1, cell)


# CASES
def cases():
    made = []

    # The area is 5 nm wide, so its near and far edges lie on the same side of 20 um. There the kit's rule,
    # which passes an area when any part of it is within reach, agrees with the farthest point.
    case = Case("inside", LAYERS)
    tie(case)
    nplus(case, 21.985, 21.99)
    made.append(case)

    case = Case("past", LAYERS)
    tie(case)
    nplus(case, 22.005, 22.01)
    made.append(case)

    case = Case("near_first", LAYERS)
    tie(case)
    nplus(case, -12.0, -11.0)
    nplus(case, 16.0, 17.0)
    made.append(case)

    case = Case("far_first", LAYERS)
    tie(case)
    nplus(case, -15.0, -14.0)
    nplus(case, 13.0, 14.0)
    made.append(case)

    case = Case("strip", LAYERS)
    tie(case)
    nplus(case, 3.0, 33.0, 1.0, 2.0)
    made.append(case)

    case = Case("diagonal", LAYERS)
    tie(case)
    case.box("Activ", 13.0, 14.0, 14.0, 16.0)
    made.append(case)

    case = Case("outside_pwell", LAYERS)
    tie(case)
    nplus(case, 20.99, 21.99)
    nplus(case, 40.0, 41.0)
    case.box("NWell", 38.0, -1.0, 43.0, 5.0)
    nplus(case, -41.0, -40.0)
    case.box("PWell:block", -43.0, -1.0, -38.0, 5.0)
    made.append(case)

    case = Case("pplus_in_nwell", LAYERS)
    tie(case)
    nplus(case, 31.0, 32.0)
    case.box("Activ", 33.0, 1.0, 35.0, 3.0)
    case.box("pSD", 32.8, 0.8, 35.2, 3.2)
    case.box("NWell", 32.5, 0.0, 36.0, 4.0)
    made.append(case)

    case = Case("no_tie", LAYERS)
    nplus(case, 0.0, 1.0)
    made.append(case)

    case = Case("no_nplus", LAYERS)
    tie(case)
    made.append(case)

    case = Case("two_tops", LAYERS)
    tie(case)
    nplus(case, 10.0, 11.0)
    other = case.layout.create_cell("spare")
    tie(case, cell=other)
    made.append(case)
    return made


write_cases(globals(), cases())
