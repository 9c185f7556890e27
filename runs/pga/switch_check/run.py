"""The switch bench's settling figures against the crossings read from its written waveform.

The bench's own figures come from out on a 1 us grid after linearize. Here the same run also
writes out at ngspice's own time points, and each change's settling is taken from that file: the
last time after the change that out is more than 1 mV from the mean of the last 100 us of its
hold. The two must agree within one grid step or 2% of the figure, whichever is larger: on a slow
tail a microvolt between the two means of the final level moves the crossing by microseconds.

    .venv/bin/python runs/pga/switch_check/run.py [--corner tt] [--seed N] > runs/pga/switch_check/CORNER_SEED.txt
"""
import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from crisp import chain, chain_benches, simulate  # noqa: E402

WAVEFORM = "out_raw.txt"


def deck(design):
    text = chain_benches.switch_deck(design, "runs/pga/switch_check/run.py")
    # Write the raw points before linearize replaces them.
    return text.replace("linearize out", f"wrdata {WAVEFORM} out\nlinearize out", 1)


def from_waveform(path):
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if len(fields) != 2:
            raise SystemExit(f"{path}:{number}: not a time and a value: {line!r}")
        rows.append((float(fields[0]), float(fields[1])))
    time, out = np.array(rows).T
    hold = chain_benches.HOLD_US * 1e-6
    final = chain_benches.FINAL_US * 1e-6
    band = chain_benches.SETTLE_MV * 1e-3
    settling = {}
    sequence = chain_benches.SEQUENCE
    for k in range(1, len(sequence)):
        start, end = k * hold, (k + 1) * hold
        window = (time >= start) & (time < end)
        tail = (time >= end - final) & (time < end)
        if not tail.any() or not window.any():
            raise SystemExit(f"{path}: no points in the hold after change {k}")
        # mean over the tail as a time average of the raw points
        level = np.trapezoid(out[tail], time[tail]) / (time[tail][-1] - time[tail][0])
        beyond = window & (np.abs(out - level) > band)
        late = (time[beyond].max() - start) * 1e6 if beyond.any() else 0.0
        settling[f"settling_{sequence[k - 1]}_{sequence[k]}"] = late
    return settling


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--seed", type=int, help="a mismatch sample of our own draw; none by default")
    args = parser.parse_args()
    design = chain.load(ROOT / "designs/pga.toml", ROOT)
    folder = ROOT / "build" / "pga_switch_check" / f"{args.corner}_{args.seed or 'nominal'}"
    names = [f"settling_{a}_{b}" for a, b in zip(chain_benches.SEQUENCE, chain_benches.SEQUENCE[1:])]
    figures = simulate.run(deck(design), folder, args.corner, cells=[ROOT / "build/netlist/pga.spice"],
                           expect=[*names, "settling"], seed=args.seed)
    read = from_waveform(folder / WAVEFORM)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    sample = f"mismatch seed {args.seed}" if args.seed else "no mismatch"
    print(f"# pga switch bench at {args.corner}, schematic, {sample}, at {commit}: "
          f"python runs/pga/switch_check/run.py --corner {args.corner}" + (f" --seed {args.seed}" if args.seed else ""))
    print("change        bench_us  waveform_us")
    step = chain_benches.SWITCH_STEP_US
    agree = True
    for name in names:
        allowed = max(step, 0.02 * read[name])
        difference = figures[name] - read[name]
        agree &= abs(difference) <= allowed
        print(f"{name:<13} {figures[name]:>8.1f} {read[name]:>12.2f}  difference {difference:+.2f} us, allowed {allowed:.2f}")
    print(f"settling (worst change) {figures['settling']:.1f} us, from the waveform {max(read.values()):.2f} us")
    print("the bench and the waveform " + ("agree" if agree else "DISAGREE"))
    return 0 if agree else 1


if __name__ == "__main__":
    sys.exit(main())
