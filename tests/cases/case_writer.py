import os

import pya


class Case:
    """One case file, drawn in a top cell named block on layers given by name."""

    def __init__(self, name, layers):
        self.name = name
        self.layers = layers
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("block")

    def box(self, layer, x0, y0, x1, y1, cell=None):
        cell = cell or self.top
        cell.shapes(self.layout.layer(*self.layers[layer])).insert(pya.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*self.layers[f"{layer}.label"])).insert(pya.DText(text, pya.DTrans(x, y)))

    def write(self, folder):
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))


def output_folder(values):
    """The folder given by -rd out to the writer that was run, made if missing."""
    folder = values.get("out") or "."
    os.makedirs(folder, exist_ok=True)
    return folder


def write_cases(values, cases):
    folder = output_folder(values)
    for case in cases:
        case.write(folder)
