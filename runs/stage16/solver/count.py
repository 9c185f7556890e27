"""How ngspice reached the operating point in every mismatch sample of the op and ac benches.

Runs signoff sim with 40 samples at each corner, on the extracted netlist unless --schematic is
given, and sorts each run by its log: Newton alone, dynamic gmin stepping, true gmin stepping,
source stepping, the transient fallback, or failed (no figure printed, an ngspice error, or a
stepping that never completed). Prints a table and the runs that took more than gmin stepping.

Usage: python runs/stage16/solver/count.py [--schematic] [--block stage16] > OUT.txt
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from crisp import simulate  # noqa: E402

KINDS = ("newton", "dynamic gmin", "true gmin", "source", "transient", "failed")


def kind_of(log):
    if not log or re.search(r"^\s*Error", log, re.M) or "supply_current" not in log and "gain =" not in log:
        return "failed"
    if "Transient op" in log:
        return "transient"
    if "Source stepping completed" in log or "source stepping completed" in log:
        return "source"
    if "True gmin stepping completed" in log:
        return "true gmin"
    if "Dynamic gmin stepping completed" in log:
        return "dynamic gmin"
    if "stepping" in log:
        return "failed"
    return "newton"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--schematic", action="store_true")
    parser.add_argument("--block", default="stage16")
    parser.add_argument("--samples", type=int, default=40)
    args = parser.parse_args()
    netlist = "schematic" if args.schematic else "extracted"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    print(f"# {args.block}, {netlist} netlist, {args.samples} samples a corner, at {commit}"
          + (" with uncommitted changes" if changed else "") + ": python runs/stage16/solver/count.py"
          + (" --schematic" if args.schematic else ""))
    print("bench  corner    " + "  ".join(f"{kind:>12}" for kind in KINDS))
    unusual = []
    totals = {}
    for bench in ("op", "ac"):
        for corner in simulate.CORNERS:
            words = ["signoff", "sim", f"signoff/{args.block}.toml", bench, "--corner", corner, "--samples", str(args.samples)]
            if args.schematic:
                words.append("--schematic")
            result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
            folder = ROOT / "build" / "signoff" / f"{args.block}.sim.{bench}" / "spec" / bench
            runs = sorted(path for path in folder.glob(f"{corner}_sample_*/run.log"))
            if len(runs) != args.samples:
                sys.exit(f"count: {bench} at {corner} left {len(runs)} sample logs, not {args.samples}\n{result.stdout}{result.stderr}")
            counts = dict.fromkeys(KINDS, 0)
            for path in runs:
                kind = kind_of(path.read_text(errors="replace"))
                counts[kind] += 1
                if kind not in ("newton", "dynamic gmin"):
                    unusual.append(f"{bench} {path.parent.name}: {kind}")
            for kind, count in counts.items():
                totals[(bench, kind)] = totals.get((bench, kind), 0) + count
            print(f"{bench:<6} {corner:<9} " + "  ".join(f"{counts[kind]:>12}" for kind in KINDS), flush=True)
    for bench in ("op", "ac"):
        print(f"{bench:<6} {'all':<9} " + "  ".join(f"{totals[(bench, kind)]:>12}" for kind in KINDS))
    print("runs past dynamic gmin stepping: " + ("none" if not unusual else ", ".join(unusual)))


if __name__ == "__main__":
    main()
