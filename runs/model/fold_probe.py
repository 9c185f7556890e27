"""Signal currents of the folded mirror in the loop bench of stage4 at 30 kHz, on the schematic.

Run from the project's root with PDK_ROOT set:
    .venv/bin/python runs/model/fold_probe.py [CORNER [SIZING]]
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crisp import benches, model, netlist, simulate, sizing  # noqa: E402

PROBE_HZ = 30e3

# SENSING SOURCES
# (instance, drain net, sensed net): each drain moves to a new net, and a zero-volt source
# joins it back, so its branch current is the drain's signal current.
SENSED = (
    ("xbottom_source_a", "fa", "sense_bottom_a"),
    ("xbottom_source_b", "fo", "sense_bottom_b"),
    ("xpair_p", "fa", "sense_pair_p"),
    ("xpair_n", "fo", "sense_pair_n"),
    ("xbottom_cascode_b", "out", "sense_out_bottom"),
    ("xtop_cascode_b", "out", "sense_out_top"),
)


def sensed_cell(text):
    lines = []
    for line in text.splitlines():
        words = line.split()
        for instance, drain, sensed in SENSED:
            if words and words[0] == instance:
                if words[1] != drain:
                    raise simulate.SimulationError(f"{instance} drains into {words[1]}, not {drain}")
                line = " ".join([instance, sensed, *words[2:]])
        if line.startswith(".ends"):
            lines += [f"v{sensed} {drain} {sensed} 0" for _, drain, sensed in SENSED]
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(design):
    loop = benches.loop_deck(design, "runs/model/fold_probe.py")
    current = lambda sensed: f"i(v.xdut.v{sensed})"  # noqa: E731
    probes = [
        "let beta = mag(v(xdut.gn) / v(fb))",
        f"let mirror_gain = mag({current('sense_bottom_b')} / {current('sense_bottom_a')})",
        f"let delivered = mag(({current('sense_out_bottom')} - {current('sense_out_top')})"
        f" / ({current('sense_pair_n')} - {current('sense_pair_p')}))",
        f"meas ac feedback_factor find beta at={PROBE_HZ:g}",
        f"meas ac mirror_gain_30k find mirror_gain at={PROBE_HZ:g}",
        f"meas ac fold_factor find delivered at={PROBE_HZ:g}",
        'echo "feedback_factor = $&feedback_factor"',
        'echo "mirror_gain = $&mirror_gain_30k"',
        'echo "fold_factor = $&fold_factor"',
    ]
    marker = "set voltage_run = $curplot\n"
    if marker not in loop:
        raise simulate.SimulationError("the loop deck has no voltage run")
    return loop.replace(marker, marker + "\n".join(probes) + "\n", 1)


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    path = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "designs" / "stage4_hand.toml"
    design = sizing.load(path)
    folder = ROOT / "build" / "fold_probe" / path.stem / corner
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder.parent / "stage4.spice"
    cell.write_text(sensed_cell(netlist.emit(design, "runs/model/fold_probe.py")))
    names = ("feedback_factor", "mirror_gain", "fold_factor")
    try:
        figures = simulate.run(deck(design), folder, corner=corner, cells=[cell], expect=names)
    except simulate.SimulationError as error:
        raise SystemExit(f"fold_probe: {error}")
    predicted = model.predict(design, corner)
    print(f"{path.stem} loop bench at {corner}, {PROBE_HZ / 1e3:g} kHz, with sensing sources in the folded mirror")
    print(f"{'figure':18s}{'ngspice':>10s}{'model':>10s}")
    print(f"{'feedback_factor':18s}{figures['feedback_factor']:10.4f}{predicted['feedback_factor']:10.4f}")
    print(f"{'mirror_gain':18s}{figures['mirror_gain']:10.4f}{'':>10s}")
    print(f"{'fold_factor':18s}{figures['fold_factor']:10.4f}{predicted['fold_factor']:10.4f}")


if __name__ == "__main__":
    main()
