"""Operating points of the chain's op bench over mismatch seeds of our own (1001 on), for bench
option variants: how many samples each variant leaves unsolved. A study of the solver options;
signoff's own draw is counted apart (count.py).

    .venv/bin/python runs/pga/solver/options.py --corner tt --sel 2 --seeds 12 > runs/pga/solver/options.txt

A run that leaves a figure but warned of a failed stepping on its way, as one rescued by the
transient fallback does, is counted as solved here, because signoff keeps it.
"""

import argparse
import concurrent.futures
import sys
from pathlib import Path

from crisp import simulate

ROOT = Path(__file__).resolve().parents[3]
BASE = ".option gmin=1e-15 itl1=1000 rshunt=1e14 pivrel=1e-2"
FALLBACK = "optran 1 1 1 1m 2 0"
VARIANTS = {
    "bench": (BASE, FALLBACK),
    "pivrel_1e-3": (BASE.replace("pivrel=1e-2", "pivrel=1e-3"), FALLBACK),
    "klu": (BASE + "\n.option klu", FALLBACK),
    "gminsteps_100": (BASE + "\n.option gminsteps=100", FALLBACK),
    "transient_10u": (BASE, "optran 1 1 1 10u 2 0"),
}


def one(deck, variant, corner, seed, build):
    option, fallback = VARIANTS[variant]
    text = deck.replace(BASE, option).replace(FALLBACK, fallback)
    folder = build / f"{variant}_{corner}_{seed}"
    try:
        figures = simulate.run(text, folder, corner, cells=[ROOT / "build/netlist/pga.spice"], seed=seed,
                               expect=["offset"])
        return variant, seed, figures["offset"]
    except simulate.SimulationError:
        log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
        for line in log.splitlines():
            if line.startswith("offset = "):
                try:
                    return variant, seed, float(line.split("=")[1])
                except ValueError:
                    break
        return variant, seed, None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--sel", type=int, default=2)
    parser.add_argument("--seeds", type=int, default=24)
    parser.add_argument("--first", type=int, default=1001)
    parser.add_argument("--only", type=int, nargs="*", help="these seeds alone")
    parser.add_argument("--variants", nargs="*", default=list(VARIANTS))
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--bench", default="build/benches/pga/op.sp")
    args = parser.parse_args()
    deck = (ROOT / args.bench).read_text()
    title, _, body = deck.partition("\n")
    deck = f"{title}\n.param sel={args.sel}\n{body}"
    build = ROOT / "build/pga_solver"
    jobs = [(variant, seed) for variant in args.variants for seed in (args.only or range(args.first, args.first + args.seeds))]
    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.workers) as pool:
        for variant, seed, offset in pool.map(lambda job: one(deck, job[0], args.corner, job[1], build), jobs):
            results.setdefault(variant, []).append((seed, offset))
            print(f"{variant} {seed} {offset}", file=sys.stderr, flush=True)
    print(f"# op bench, {args.corner}, sel {args.sel}, seeds {args.first} to {args.first + args.seeds - 1}")
    for variant in args.variants:
        rows = sorted(results[variant])
        failed = [seed for seed, offset in rows if offset is None]
        print(f"{variant}: {len(failed)} of {len(rows)} unsolved {failed}")
    print("offset (mV) of each seed")
    seeds = sorted({seed for rows in results.values() for seed, _ in rows})
    print("variant         " + " ".join(f"{seed:>8}" for seed in seeds))
    for variant in args.variants:
        found = dict(results[variant])
        print(f"{variant:<15} " + " ".join(f"{found[seed]:>8.2f}" if found[seed] is not None else f"{'-':>8}"
                                          for seed in seeds))
    return 0


if __name__ == "__main__":
    sys.exit(main())
