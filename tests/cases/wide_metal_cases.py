import os
import sys

import pya

# KLayout runs the script without its own folder on the module path.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from case_writer import output_folder  # noqa: E402

LAYERS = {"Activ": (1, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0), "IND": (27, 0)}

# RULE COLUMNS
# layer, wide means width over, run over, least space, neighbour width, space clean for a plain line but under
# the least space, all in um
COLUMNS = [("Metal1", 0.3, 1.0, 0.22, 0.16, 0.20)]
COLUMNS += [(f"Metal{n}", 0.39, 1.0, 0.24, 0.20, 0.22) for n in range(2, 6)]
COLUMNS += [("TopMetal2", 5.0, 50.0, 5.0, 2.0, 3.0)]

# The plain space of the .f columns sits past the .e search range, so that the .e rule finds nothing there.
COLUMNS += [("Metal1", 10.0, 10.0, 0.6, 0.16, 0.5)]
COLUMNS += [(f"Metal{n}", 10.0, 10.0, 0.6, 0.20, 0.5) for n in range(2, 6)]

KINDS = ["width_at", "width_over", "space_under", "space_over", "run_at", "run_over", "pair_near_left",
         "pair_near_right", "pair_under"]
APART = ["pair_under", "no_metal"]    # left out of the kit's run
COLUMN = 100.0    # x pitch of the rule columns
BAND = 100.0      # y pitch of the cases in the file for the kit
STEP = 0.01


def line_length(run):
    return run + 2.0 if run == 10.0 else run + 1.0


# DRAWING
def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(x0, y0, x1, y1))


def column(layout, cell, kind, x, rule):
    """One rule's case with its wide line's lower left corner at (x, 0)."""
    layer, width, run, space, narrow, plain = rule
    length = line_length(run)
    wide = width + STEP
    if kind.startswith("pair"):
        left, right = {"pair_near_left": (space + 2 * STEP, space + 6 * STEP),
                       "pair_near_right": (space + 6 * STEP, space + 2 * STEP),
                       "pair_under": (space - STEP, space - 3 * STEP)}[kind]
        box(layout, cell, layer, x - left - wide, 0, x - left, length)
        box(layout, cell, layer, x, 0, x + wide, length)
        box(layout, cell, layer, x + wide + right, 0, x + 2 * wide + right, length)
        return
    line, gap, facing = {
        "width_at": (width, plain, run + 0.5),
        "width_over": (wide, plain, run + 0.5),
        "space_under": (wide, space - STEP, run + 0.5),
        "space_over": (wide, space + STEP, run + 0.5),
        "run_at": (wide, space - STEP, run),
        "run_over": (wide, space - STEP, run + STEP),
        "inductor": (wide, space - STEP, run + 0.5),
    }[kind]
    bottom = (length - facing) / 2
    box(layout, cell, layer, x, 0, x + line, length)
    box(layout, cell, layer, x + line + gap, bottom, x + line + gap + narrow, bottom + facing)
    if kind == "inductor":
        box(layout, cell, "IND", x - 1.0, -1.0, x + line + gap + narrow + 1.0, length + 1.0)


# CASES
def cases(layout):
    made = []
    for kind in KINDS:
        cell = layout.create_cell(kind)
        for index, rule in enumerate(COLUMNS):
            column(layout, cell, kind, index * COLUMN, rule)
        made.append(cell)

    # A wide TopMetal2 pair under the inductor marker goes with the lines that are not wide.
    column(layout, made[0], "inductor", len(COLUMNS) * COLUMN, COLUMNS[5])

    cell = layout.create_cell("no_metal")
    box(layout, cell, "Activ", 0, 0, 2.0, 1.0)
    made.append(cell)
    return made


def write(layout, cell, path):
    options = pya.SaveLayoutOptions()
    options.select_cell(cell.cell_index())
    layout.write(path, options)


folder = output_folder(globals())
layout = pya.Layout()
layout.dbu = 0.001
made = cases(layout)
for cell in made:
    write(layout, cell, os.path.join(folder, f"{cell.name}.gds"))

# The kit runs once over every case, each in its own band of one top cell.
whole = layout.create_cell("cases")
banded = [cell for cell in made if cell.name not in APART]
for band, cell in enumerate(banded):
    whole.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, band * BAND)))
write(layout, whole, os.path.join(folder, "cases.gds"))
with open(os.path.join(folder, "bands.txt"), "w") as stream:
    stream.write("".join(f"{cell.name}\n" for cell in banded))
