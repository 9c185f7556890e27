"""Plot worst-corner supply current against worst-corner input noise for each trial of a study of
the front, mark the feasible front and the budget, and print the front's trials.

    .venv/bin/python runs/optimise/plot_front.py LOG PICTURE [--budget NA]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crisp import optimise  # noqa: E402

CURRENT, NOISE = "objective.supply_current", "objective.noise"


def points(records):
    """(trial, current, noise) of the feasible trials and of the others that have both figures."""
    feasible, other = [], []
    for number, record in enumerate(records):
        where = f"line {number + 2} of the log"
        try:
            trial = int(record["trial"])
            verdict = record["feasible"]
            figures = [float(record[name]) if record[name] else None for name in (CURRENT, NOISE)]
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"plot_front: {where} is not a trial of a front ({error})") from None
        if verdict not in ("yes", "no"):
            raise SystemExit(f"plot_front: {where}: feasible is {verdict!r}")
        if verdict == "yes" and None in figures:
            raise SystemExit(f"plot_front: {where}: a feasible trial without its current and noise")
        if None not in figures and figures[0] < optimise.MISSING and figures[1] < optimise.MISSING:
            (feasible if verdict == "yes" else other).append((trial, *figures))
    return feasible, other


def front_of(feasible):
    """The feasible trials on the front, in order of current."""
    kept = optimise.front([(current, noise) for _, current, noise in feasible])
    return sorted((feasible[index] for index in kept), key=lambda point: point[1])


def plot(log, picture, budget=None):
    try:
        records = optimise.read_log(log)
    except OSError as error:
        raise SystemExit(f"plot_front: cannot read {log} ({error.strerror})") from None
    if not records:
        raise SystemExit(f"plot_front: {log} holds no trial")
    feasible, other = points(records)
    front = front_of(feasible)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    if other:
        axes.scatter([point[1] for point in other], [point[2] for point in other], s=8, color="0.75",
                     label="missed a row or its margin")
    if feasible:
        axes.scatter([point[1] for point in feasible], [point[2] for point in feasible], s=14, color="tab:blue",
                     label="feasible")
    if front:
        axes.step([point[1] for point in front], [point[2] for point in front], where="post", color="tab:red",
                  linewidth=1)
        axes.scatter([point[1] for point in front], [point[2] for point in front], s=30, facecolors="none",
                     edgecolors="tab:red", label="front")
    if budget:
        axes.axvline(budget, color="tab:green", linestyle="--", linewidth=1, label=f"budget {budget:g} nA")
    axes.axhline(40, color="0.4", linestyle=":", linewidth=1, label="noise stretch row, 40 uVrms")
    axes.set_xlabel("worst-corner supply current (nA)")
    axes.set_ylabel("worst-corner input noise, 1 Hz to 10 kHz (uVrms)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(picture, dpi=100)
    print(f"plot_front: wrote {picture}, {len(feasible)} feasible of {len(records)} trials, {len(front)} on the front")
    for trial, current, noise in front:
        note = "" if budget is None or current <= budget else ", over the budget"
        print(f"front: trial {trial}, {current:.1f} nA, {noise:.1f} uVrms{note}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="current against noise of each trial of a study of the front")
    parser.add_argument("log")
    parser.add_argument("picture")
    parser.add_argument("--budget", type=float, help="the study's budget of worst-corner supply current, nA")
    arguments = parser.parse_args()
    plot(arguments.log, arguments.picture, arguments.budget)
