import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crisp import optimise


def points(records):
    """(trial, worst-corner current) of the feasible and of the other trials with a current."""
    feasible, other = [], []
    for number, record in enumerate(records):
        try:
            trial = int(record["trial"])
            verdict = record["feasible"]
            current = float(record["objective"]) if record["objective"] else None
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"plot: line {number + 2} of the log is not a trial ({error})") from None
        if verdict not in ("yes", "no"):
            raise SystemExit(f"plot: line {number + 2}: feasible is {verdict!r}")
        if verdict == "yes" and current is None:
            raise SystemExit(f"plot: line {number + 2}: a feasible trial without its current")
        if current is not None:
            (feasible if verdict == "yes" else other).append((trial, current))
    return feasible, other


def plot(log, picture, reference=None):
    try:
        records = optimise.read_log(log)
    except OSError as error:
        raise SystemExit(f"plot: cannot read {log} ({error.strerror})") from None
    if not records:
        raise SystemExit(f"plot: {log} holds no trial")
    feasible, other = points(records)
    figure, axes = plt.subplots(figsize=(7, 4))
    if other:
        axes.scatter(*zip(*other), s=10, color="0.75", label="missed a row")
    if feasible:
        axes.scatter(*zip(*feasible), s=16, color="tab:blue", label="feasible")
        best, trace = None, []
        for trial, current in sorted(feasible):
            best = current if best is None else min(best, current)
            trace.append((trial, best))
        axes.step(*zip(*trace), where="post", color="tab:blue", linewidth=1, label="best feasible so far")
    if reference:
        axes.axhline(reference, color="tab:red", linestyle="--", linewidth=1, label="hand-made sizing")
    axes.set_xlabel("trial")
    axes.set_ylabel("worst-corner supply current (nA)")
    axes.set_ylim(bottom=0)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=110)
    print(f"plot: wrote {picture}, {len(feasible)} feasible of {len(records)} trials")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="worst-corner current of each trial of an optimiser log")
    parser.add_argument("log")
    parser.add_argument("picture")
    parser.add_argument("--reference", type=float, help="worst-corner current of the hand-made sizing, nA")
    arguments = parser.parse_args()
    plot(arguments.log, arguments.picture, arguments.reference)
