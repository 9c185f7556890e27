"""Operating points of the op bench under three pivot settings of ngspice, over an own draw of mismatch samples.

Each deck is benches/stage4/op.sp with a corner's model lines, a seed and one netlist. The model lines are
copied from signoff's run folders into corners/, because signoff's decks also load the kit's resistor,
HBT and diode corners, which crisp.simulate.header leaves out. Runs one ngspice a core with one thread; a
run that leaves any figure out is counted as a failure.

Usage: python runs/solver/pivot.py OUT.csv NAME=NETLIST... [--seeds FIRST:COUNT] [--corners C,...] [--variants V,...]
       [-j CORES]
"""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))
from crisp import simulate  # noqa: E402

CORNERS = tuple(simulate.CORNERS)
BASE = ".option gmin=1e-15 itl1=1000 rshunt=1e14"
VARIANTS = {"pivtol=1e-13": BASE, "pivtol=1e-20": BASE + " pivtol=1e-20", "pivrel=1e-2": BASE + " pivrel=1e-2"}
COMMITTED = VARIANTS["pivrel=1e-2"]
FIGURES = ("supply_current", "offset", "gp_drop", "gn_drop")
TIME_OUT = 600


def deck(corner, seed, netlist, option):
    bench = (ROOT / "benches" / "stage4" / "op.sp").read_text()
    if COMMITTED not in bench or ".include ../../netlist/stage4.spice" not in bench:
        sys.exit("pivot: benches/stage4/op.sp has no option line or netlist include to replace")
    head = (HERE / "corners" / f"{corner}.txt").read_text().replace("$PDK_ROOT", os.environ["PDK_ROOT"])
    body = bench.split("\n", 1)[1].replace(".include ../../netlist/stage4.spice", f".include {netlist}")
    return head + f".option seed={seed}\n.param vdd=1.2\n" + body.replace(COMMITTED, option)


def run(job):
    corner, seed, name, netlist, variant = job
    environment = os.environ | {"PDK": simulate.KIT, "SPICE_USERINIT_DIR": str(simulate.kit_folder())}
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / "run.sp").write_text(deck(corner, seed, netlist, VARIANTS[variant]))
        try:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                                    text=True, timeout=TIME_OUT)
            text = result.stdout + result.stderr
        except subprocess.TimeoutExpired:
            text = ""
    return [corner, seed, name, variant] + figures_of(text)


def figures_of(text):
    """The bench's figures as printed, or blanks for all of them where any is left out."""
    figures = simulate.parse_figures(text)
    if any(figure not in figures for figure in FIGURES):
        return [""] * len(FIGURES)
    return [f"{figures[figure]:g}" for figure in FIGURES]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out")
    parser.add_argument("netlists", nargs="+", help="NAME=NETLIST")
    parser.add_argument("--seeds", default="1001:40")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--variants", default=",".join(VARIANTS))
    parser.add_argument("-j", type=int, default=len(os.sched_getaffinity(0)))
    args = parser.parse_args()
    first, count = (int(part) for part in args.seeds.split(":"))
    if first < 1 or count < 1:
        sys.exit(f"pivot: --seeds {args.seeds} has no seed; give FIRST:COUNT, both at least 1")
    netlists = [item.split("=", 1) for item in args.netlists]
    corners, variants = args.corners.split(","), args.variants.split(",")
    for name in corners:
        if name not in CORNERS:
            sys.exit(f"pivot: no corner {name}; the corners are {', '.join(CORNERS)}")
    for name in variants:
        if name not in VARIANTS:
            sys.exit(f"pivot: no option set {name}; the sets are {', '.join(VARIANTS)}")
    for name, path in netlists:
        if not Path(path).is_file():
            sys.exit(f"pivot: no netlist {path} for {name}")
    jobs = [(corner, seed, name, str(Path(path).resolve()), variant) for corner in corners
            for seed in range(first, first + count) for name, path in netlists for variant in variants]
    corner, seed, _, netlist, variant = jobs[0]
    deck(corner, seed, netlist, VARIANTS[variant])
    rows = []
    with ThreadPoolExecutor(args.j) as pool:
        for done, row in enumerate(pool.map(run, jobs), 1):
            rows.append(row)
            if done % 50 == 0 or done == len(jobs):
                print(f"pivot: {done} of {len(jobs)} runs", file=sys.stderr, flush=True)
    with open(args.out, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", "netlist", "options"] + list(FIGURES))
        writer.writerows(rows)

    # failures of each netlist and option set
    for name, _ in netlists:
        for variant in variants:
            failed = [row for row in rows if row[2] == name and row[3] == variant and not row[4]]
            print(f"{name:12s} {variant:14s} {len(failed)} of {len(jobs) // len(netlists) // len(variants)} failed"
                  + (": " + ", ".join(f"{row[0]} {row[1]}" for row in failed[:12]) if failed else ""))


if __name__ == "__main__":
    main()
