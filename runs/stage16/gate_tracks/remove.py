"""The gain of one ac run of signoff sim with groups of extracted capacitors left out.

FOLDER is a run folder of signoff sim's ac bench (run.sp and cells.spice, the extracted netlist).
Each group is a pair of nets, or a set of nets of which one end of a capacitor must be; the deck
is run with those capacitors left out, in a folder of its own under FOLDER/left_out/.

    python runs/stage16/gate_tracks/remove.py FOLDER
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from crisp import simulate  # noqa: E402

GROUPS = [
    ("none", None),
    ("every capacitor", lambda nets: True),
    ("gn to buf_n", lambda nets: nets == {"gn", "buf_n"}),
    ("gn to vpr_n", lambda nets: nets == {"gn", "vpr_n"}),
    ("gp to buf_p", lambda nets: nets == {"gp", "buf_p"}),
    ("fb to gn", lambda nets: nets == {"fb", "gn"}),
    ("in to gp", lambda nets: nets == {"in", "gp"}),
    ("gp to gn", lambda nets: nets == {"gp", "gn"}),
]


def nets_of(line):
    words = line.split()
    return {words[1].split("__")[0], words[2].split("__")[0]}


def main(folder):
    folder = Path(folder)
    deck, cells = (folder / "run.sp").read_text(), (folder / "cells.spice").read_text().splitlines()
    environment = os.environ | {"PDK": simulate.KIT, "SPICE_USERINIT_DIR": str(simulate.kit_folder())}
    for name, chosen in GROUPS:
        kept = [line for line in cells if not (line[:1] in "Cc" and chosen and chosen(nets_of(line)))]
        run = folder / "left_out" / name.replace(" ", "_")
        run.mkdir(parents=True, exist_ok=True)
        (run / "run.sp").write_text(deck)
        (run / "cells.spice").write_text("\n".join(kept) + "\n")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True, env=environment)
        gain = re.findall(r"^gain = (\S+)$", result.stdout, re.M)
        if len(gain) != 1:
            sys.exit(f"remove: {name}: the run printed no gain\n{result.stdout[-400:]}{result.stderr[-400:]}")
        print(f"  {name:<16} left out: {len(cells) - len(kept):>4} capacitors, gain {float(gain[0]):.4f} V/V")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python runs/stage16/gate_tracks/remove.py FOLDER")
    main(sys.argv[1])
