"""Drain current of every transistor of stage4 at one corner, from the op bench on the schematic.

Run from the project's root with PDK_ROOT set:  .venv/bin/python runs/currents/currents.py [CORNER]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crisp import benches, netlist, simulate, sizing  # noqa: E402

CELL = ROOT / "netlist" / "stage4.spice"


def models(text):
    """Kit model of every transistor instance of the cell TEXT; an instance left out stops the run."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and len(words) > 5 and words[5].startswith("sg13_"):
            found[words[0]] = words[5]
    missing = [instance for instance, *_ in netlist.TRANSISTORS if instance not in found]
    if missing:
        raise simulate.SimulationError(f"no kit device for {', '.join(missing)} in the cell")
    return found


def deck(design, text):
    probes = []
    for instance, model in models(text).items():
        probes += [f"let current_{instance} = abs(@n.xdut.{instance}.n{model}[ids]) * 1e9",
                   f'echo "current_{instance} = $&current_{instance}"']
    op = benches.DECKS["op"](design, "runs/currents/currents.py")
    return op.replace("\nop\n", "\nop\n" + "\n".join(probes) + "\n", 1)


def expected():
    return [f"current_{instance}" for instance, *_ in netlist.TRANSISTORS] + ["supply_current"]


def table(corner, figures):
    lines = [f"stage4 at {corner}, drain currents (nA)"]
    for name in expected():
        lines.append(f"{name.removeprefix('current_'):24s} {figures[name]:8.2f}")
    return "\n".join(lines)


def currents(corner, cell=CELL, folder=None):
    design = sizing.load(ROOT / "designs" / "stage4.toml")
    folder = folder or ROOT / "build" / "currents" / corner
    return simulate.run(deck(design, Path(cell).read_text()), folder, corner=corner, cells=[cell],
                        expect=expected())


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    try:
        figures = currents(corner)
    except simulate.SimulationError as error:
        raise SystemExit(f"currents: {error}")
    print(table(corner, figures))


if __name__ == "__main__":
    main()
