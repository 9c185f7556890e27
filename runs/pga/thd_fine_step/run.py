"""THD of the chain's tran bench at settings 1 and 2 with the step held to 1 us, outside CI.

With a 10 us limit ngspice stopped on a timestep too small at these settings, where stages 3 and
4 are overdriven. Everything else is the bench's own deck, whose step at these settings is now
this one.

    .venv/bin/python runs/pga/thd_fine_step/run.py > runs/pga/thd_fine_step/results.txt
"""
import concurrent.futures
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
from crisp import chain, chain_benches, simulate  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
SETTINGS = (1, 2)
STEP_US = 1


def deck(design, sel):
    text = chain_benches.tran_deck(design, "runs/pga/thd_fine_step/run.py")
    bench_step = "0 $&max_step\n"
    if bench_step not in text:
        raise SystemExit("thd_fine_step: the bench's tran line has changed")
    title, _, body = text.replace(bench_step, f"0 {STEP_US}u\n", 1).partition("\n")
    return f"{title}\n.param sel={sel}\n{body}"


def one(job):
    corner, sel = job
    design = chain.load(ROOT / "designs/pga.toml", ROOT)
    folder = ROOT / "build" / "pga_thd_fine_step" / f"{corner}_sel{sel}"
    start = time.time()
    try:
        figures = simulate.run(deck(design, sel), folder, corner, cells=[ROOT / "build/netlist/pga.spice"],
                               expect=["thd", "output_vpp", "input_amplitude"])
    except simulate.SimulationError as error:
        figures = {"failed": str(error).split(": ", 1)[-1][:100]}
    return corner, sel, figures, time.time() - start


def main():
    jobs = [(corner, sel) for corner in CORNERS for sel in SETTINGS]
    with concurrent.futures.ProcessPoolExecutor(len(jobs)) as pool:
        results = list(pool.map(one, jobs))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    print(f"# pga tran bench with the step held to {STEP_US} us, schematic, no mismatch, at {commit}"
          + (" with uncommitted changes" if changed else "") + ": python runs/pga/thd_fine_step/run.py")
    print("corner   sel  input_mV  output_Vpp   thd_%   seconds")
    failed = 0
    for corner, sel, figures, seconds in results:
        if "failed" in figures:
            failed += 1
            print(f"{corner:<8} {sel:>3}  no figure: {figures['failed']} ({seconds:.0f} s)")
        else:
            print(f"{corner:<8} {sel:>3} {figures['input_amplitude']:>9.4f} {figures['output_vpp']:>10.4f}"
                  f" {figures['thd']:>8.4f} {seconds:>8.0f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
