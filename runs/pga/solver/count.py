"""How ngspice reached the operating point in every mismatch sample of the chain's op and ac
benches, at the corners and settings of the chain's mismatch rows (offset: op at sel 1 and 4 at
ff_hot, ff_cold and sf_cold; gain_error_mismatch: ac at sel 4 at ff_cold and ff_hot), 40 samples
each: 240 op and 80 ac runs, signoff's own draw, on the schematic.

Each run is sorted by its log as runs/stage16/solver/count.py sorts it: Newton alone, dynamic
gmin stepping, true gmin stepping, source stepping, the transient fallback, or failed.

Usage: .venv/bin/python runs/pga/solver/count.py > runs/pga/solver/count.txt
"""
import importlib.util
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
spec = importlib.util.spec_from_file_location("stage_count", ROOT / "runs/stage16/solver/count.py")
stage_count = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_count)
KINDS, kind_of = stage_count.KINDS, stage_count.kind_of

SAMPLES = 40
RUNS = (("op", corner, sel) for corner in ("ff_hot", "ff_cold", "sf_cold") for sel in (1, 4))
RUNS = [*RUNS, ("ac", "ff_cold", 4), ("ac", "ff_hot", 4)]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"# pga, schematic, {SAMPLES} samples a corner and setting, at {commit}"
          + (" with uncommitted changes" if changed else "") + ": python runs/pga/solver/count.py")
    print("bench  corner   sel " + "  ".join(f"{kind:>12}" for kind in KINDS))
    failed = []
    totals = {}
    for bench, corner, sel in RUNS:
        words = ["signoff", "sim", "signoff/pga.toml", bench, "--corner", corner, "--samples", str(SAMPLES),
                 "--schematic", "--at", f"sel={sel}"]
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
        folder = ROOT / "build" / "signoff" / f"pga.sim.{bench}" / "spec" / bench
        runs = sorted(folder.glob(f"{corner}_sel_{sel}.0_sample_*/run.log"))
        if len(runs) != SAMPLES:
            sys.exit(f"count: {bench} at {corner} sel {sel} left {len(runs)} sample logs, not {SAMPLES}\n"
                     f"{result.stdout}{result.stderr}")
        counts = dict.fromkeys(KINDS, 0)
        for path in runs:
            kind = kind_of(path.read_text(errors="replace"))
            counts[kind] += 1
            if kind == "failed":
                failed.append(f"{bench} {path.parent.name}")
        for kind, count in counts.items():
            totals[(bench, kind)] = totals.get((bench, kind), 0) + count
        print(f"{bench:<6} {corner:<8} {sel:>3} " + "  ".join(f"{counts[kind]:>12}" for kind in KINDS), flush=True)
    for bench in ("op", "ac"):
        print(f"{bench:<6} {'all':<8} {'':>3} " + "  ".join(f"{totals[(bench, kind)]:>12}" for kind in KINDS))
    print("failed: " + ("none" if not failed else ", ".join(failed)))


if __name__ == "__main__":
    main()
