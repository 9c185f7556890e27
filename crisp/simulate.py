"""Run one ngspice deck in batch, in a folder of its own, and read the figures it prints."""

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A run whose gmin and source stepping failed is voided even where the deck's transient fallback
# then converges, which is stricter than signoff. In one sample of stage16 drawn with the top
# plates on its gates, a fallback that ngspice reported as converged left the output 592 mV
# below vref; with the bottom plates on the gates the same sample solves by Newton at 0.86 mV.
TROUBLE = re.compile(r"error|stepping failed|singular matrix|timestep too small|no convergence",
                     re.IGNORECASE)

# CORNERS
# The seven corners of the specification: MOS process, MIM corner, temperature.
CORNERS = {
    "tt": ("tt", "typ", 27),
    "ss_cold": ("ss", "wcs", -20),
    "ss_hot": ("ss", "wcs", 85),
    "ff_cold": ("ff", "bcs", -20),
    "ff_hot": ("ff", "bcs", 85),
    "sf_cold": ("sf", "typ", -20),
    "fs_hot": ("fs", "typ", 85),
}


class SimulationError(RuntimeError):
    """ngspice failed, warned of a failed solution, or left a figure out."""


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SimulationError(f"{folder}: no such kit folder")
    return folder


def header(corner="tt", vdd=1.2, seed=None):
    """Models, temperature and supply of CORNER; with a SEED, the kit's mismatch models and that seed."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    if seed is not None and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise SimulationError(f"mismatch seed {seed!r} is not a whole number of at least 1")
    process, cap, temp = CORNERS[corner]
    models = kit_folder() / "models"
    mismatch = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models / 'cornerMOSlv.lib'} mos_{process}{mismatch}",
        f".lib {models / 'cornerMOShv.lib'} mos_{process}{mismatch}",
        f".lib {models / 'cornerCAP.lib'} cap_{cap}{mismatch}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def trouble(log):
    """The first line of an ngspice LOG that voids its run, or None. A printed figure is not
    trouble, though its name hold one of the words (gain_error)."""
    for line in log.splitlines():
        if TROUBLE.search(line) and not FIGURE.match(line):
            return line.strip()
    return None


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run(deck, folder, corner="tt", vdd=1.2, cells=(), expect=(), seed=None):
    """Run DECK (text with a title line) at CORNER in FOLDER; return its printed figures.

    With a SEED, the run is one mismatch sample, drawn as signoff draws its samples.
    CELLS are files copied into the folder and included after the header, in place of the
    deck's own .include lines, as signoff replaces a deck's copies of its cells. Every name in
    EXPECT must be printed, or the run fails.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    title, _, body = deck.partition("\n")
    if cells:
        body = "\n".join(line for line in body.split("\n") if not line.startswith(".include "))
    includes = []
    for cell in cells:
        target = folder / Path(cell).name
        shutil.copyfile(cell, target)
        includes.append(f".include {target.name}")
    text = "\n".join([title, header(corner, vdd, seed), *includes, body])
    (folder / "run.sp").write_text(text)

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(kit_folder()), OMP_NUM_THREADS="1")
    result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {result.returncode}")
    line = trouble(log)
    if line:
        raise SimulationError(f"{folder}: {line}")
    figures = parse_figures(log)
    missing = [name for name in expect if name not in figures]
    if missing:
        raise SimulationError(f"{folder}: no figure {missing[0]!r} in the log")
    return figures
