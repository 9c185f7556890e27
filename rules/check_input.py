import gzip
import os
import sys

import pya

GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"

# LAYERS
GATPOLY = (5, 0)
STACK = [(5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]
MIM_LINK = [(36, 0), (129, 0), (126, 0)]    # the MIM top plate, which never touches Metal5 across the dielectric
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
LABEL = 25


class CheckError(Exception):
    """A file, cell or argument the check cannot work on."""


# ARGUMENTS
def arguments(values, usage="give -rd gds=FILE.gds"):
    """The GDS path and the cell name, if any, from the -rd values of the script that was run."""
    path = values.get("gds")
    if not path:
        raise CheckError(usage)
    return path, values.get("cell")


# LAYOUT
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


def open_cell(path, name):
    layout = load(path)
    return layout, pick_cell(layout, path, name)


def connectivity(layout, cell):
    """A netlister of the metal stack from poly to TopMetal2 and the MIM top plate, with the labels on each
    metal, and the function that gives the conductor of a layer. The netlist is not extracted yet."""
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
    return netlister, conductor


def region(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


# VERDICT
def run(title, check):
    """Runs the check, which returns True when it passed, prints the verdict line and exits with it."""
    try:
        passed = check()
    except CheckError as error:
        print(f"FAIL {error}")
        passed = False
    except Exception as error:
        print(f"FAIL check stopped: {type(error).__name__}: {error}")
        passed = False
    print(f"{title} PASS" if passed else f"{title} FAIL")
    sys.stdout.flush()
    sys.exit(0 if passed else 1)
