"""THD of the chain's tran bench at its own length and at others against the same bench run for
240 periods (1.2 s), and at setting 4 against the bench with reltol=1e-4, on the schematic without
mismatch.

    .venv/bin/python runs/pga/thd_length/run.py > runs/pga/thd_length/results.txt
    .venv/bin/python runs/pga/thd_length/run.py --settings 1 --lengths 20 240 > runs/pga/thd_length/setting1.txt
"""
import argparse
import concurrent.futures
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from crisp import chain, chain_benches, simulate  # noqa: E402

CORNERS = ("ss_cold", "ff_hot")
SETTINGS = (1, 4)
LONG_PERIODS = 240
LENGTHS = sorted({10, chain_benches.TRAN_PERIODS, 40, 80, LONG_PERIODS})
AGREE = 0.02  # % absolute
TIGHT = ".option reltol=1e-4"


def deck(design, sel, periods, tight=False):
    text = chain_benches.tran_deck(design, "runs/pga/thd_length/run.py", periods)
    title, _, body = text.partition("\n")
    extra = f"\n{TIGHT}" if tight else ""
    return f"{title}\n.param sel={sel}{extra}\n{body}"


def one(job):
    design, corner, sel, kind = job
    periods = chain_benches.TRAN_PERIODS if kind == "tight" else kind
    folder = ROOT / "build" / "pga_thd_length" / f"{corner}_sel{sel}_{kind}"
    start = time.time()
    try:
        figures = simulate.run(deck(design, sel, periods, kind == "tight"), folder, corner,
                               cells=[ROOT / "build/netlist/pga.spice"], expect=["thd", "output_vpp", "input_amplitude"])
    except simulate.SimulationError as error:
        figures = {"failed": str(error).split(": ", 1)[-1][:90]}
    return job[1:], figures, time.time() - start


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settings", type=int, nargs="+", default=list(SETTINGS))
    parser.add_argument("--lengths", type=int, nargs="+", default=LENGTHS,
                        help=f"periods; {chain_benches.TRAN_PERIODS} and {LONG_PERIODS} must be among them")
    args = parser.parse_args()
    if chain_benches.TRAN_PERIODS not in args.lengths or LONG_PERIODS not in args.lengths:
        parser.error(f"--lengths must hold {chain_benches.TRAN_PERIODS} and {LONG_PERIODS}")
    lengths = sorted(set(args.lengths))
    design = chain.load(ROOT / "designs/pga.toml", ROOT)
    jobs = [(design, corner, sel, periods) for corner in CORNERS for sel in args.settings for periods in lengths]
    jobs += [(design, corner, 4, "tight") for corner in CORNERS if 4 in args.settings]
    with concurrent.futures.ProcessPoolExecutor(min(6, len(jobs))) as pool:
        results = {key: (figures, seconds) for key, figures, seconds in pool.map(one, jobs)}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"# pga tran bench, schematic, no mismatch, at {commit}" + (" with uncommitted changes" if changed else "")
          + ": python runs/pga/thd_length/run.py")
    print(f"# the bench's length is {chain_benches.TRAN_PERIODS} periods; tight is that length with reltol=1e-4; "
          f"settings {' '.join(map(str, args.settings))}, lengths {' '.join(map(str, lengths))}")
    print("corner   sel  periods  input_mV  output_Vpp   thd_%   seconds")
    worst = 0.0
    undecided = []
    for corner in CORNERS:
        for sel in args.settings:
            for kind in (*lengths, "tight"):
                if (corner, sel, kind) not in results:
                    continue
                figures, seconds = results[(corner, sel, kind)]
                if "failed" in figures:
                    print(f"{corner:<8} {sel:>3}  {kind!s:<7} no figure: {figures['failed']} ({seconds:.0f} s)")
                    continue
                print(f"{corner:<8} {sel:>3}  {kind!s:<7} {figures['input_amplitude']:>9.4f} {figures['output_vpp']:>10.4f}"
                      f" {figures['thd']:>8.4f} {seconds:>8.0f}")
            long = results[(corner, sel, LONG_PERIODS)][0]
            for periods in lengths[:-1]:
                short = results[(corner, sel, periods)][0]
                if "thd" not in long or "thd" not in short:
                    print(f"{corner:<8} {sel:>3}  {periods} periods - {LONG_PERIODS}: not compared, a run gave no figure")
                    if periods == chain_benches.TRAN_PERIODS:
                        undecided.append(f"{corner} sel {sel}")
                    continue
                difference = short["thd"] - long["thd"]
                print(f"{corner:<8} {sel:>3}  {periods} periods - {LONG_PERIODS}: {difference:+.4f} % absolute")
                if periods == chain_benches.TRAN_PERIODS:
                    worst = max(worst, abs(difference))
    verdict = "agree" if worst <= AGREE else "DISAGREE"
    print(f"worst |{chain_benches.TRAN_PERIODS} periods - {LONG_PERIODS}| {worst:.4f} % against {AGREE} %: {verdict}"
          + (f"; not decided at {', '.join(undecided)}" if undecided else ""))
    return 0 if worst <= AGREE and not undecided else 1


if __name__ == "__main__":
    sys.exit(main())
