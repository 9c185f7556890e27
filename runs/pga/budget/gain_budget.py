import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from crisp import simulate  # noqa: E402

NETLIST = ROOT / "build/netlist/pga.spice"
BENCH = ROOT / "build/benches/pga/ac.sp"
BUILD = ROOT / "build/pga_budget/gain_budget"
RESULTS = Path(__file__).with_name("gain_budget.txt")
COMMAND = ".venv/bin/python runs/pga/budget/gain_budget.py"
SEL = 4
NOMINAL = 4.0 ** SEL
SEEDS = range(2001, 2041)
MISMATCH_CORNERS = ("ff_cold", "ff_hot")
WORKERS = 4
STAGES = (1, 2, 3, 4)
INPUTS = {1: "in", 2: "xdut.s1", 3: "xdut.s2", 4: "xdut.s3"}

# Figure names avoid the word "error", which the runner reads as a failed run.
FIGURES = (["freq_low", "freq_mid", "chain_low", "chain_dev", "mux_dev"]
           + [f"{name}{stage}" for stage in STAGES
              for name in ("gain_low", "gain_mid", "dev_low", "dev_mid", "loss",
                           "gain_peak", "freq_peak", "peak_loss")])


def fail(message):
    raise SystemExit(f"gain_budget: {message}")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        fail("git rev-parse gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" (uncommitted changes in crisp, designs or benches)" if changed else "")


# DECKS
def preamble(path):
    """The bench up to its solver fallback, with the select set; its own analyses are dropped."""
    if not path.is_file():
        fail(f"{path}: no such bench")
    text = path.read_text()
    for line in ("xdut vdd 0 in out vref ibias sel0 sel1 pga", "vin in 0 dc 0.6 ac 1", "cload out 0 1p",
                 ".option ", "set num_threads=1", "optran "):
        if line not in text:
            fail(f"{path}: no line {line!r}")
    title, _, body = text.partition("\n")
    head, _, control = body.partition(".control\n")
    kept = []
    for line in control.splitlines():
        kept.append(line)
        if line.startswith("optran "):
            break
    return f"{title}\n.param sel={SEL}\n{head}.control\n" + "\n".join(kept) + "\n"


def budget_deck():
    # Exactly 200 Hz and 2 kHz are points 1 and 19 of this sweep.
    lines = ["ac lin 100 100 10000",
             "let freq_low = real(frequency[1])",
             "let freq_mid = real(frequency[19])"]
    for stage in STAGES:
        lines += [f"let stage{stage} = mag(v(xdut.s{stage}) / v({INPUTS[stage]}))",
                  f"let gain_low{stage} = stage{stage}[1]",
                  f"let gain_mid{stage} = stage{stage}[19]",
                  f"let dev_low{stage} = (gain_low{stage} / 4 - 1) * 100",
                  f"let dev_mid{stage} = (gain_mid{stage} / 4 - 1) * 100",
                  f"let loss{stage} = (gain_low{stage} / gain_mid{stage} - 1) * 100",
                  f"let gain_peak{stage} = vecmax(stage{stage})",
                  f"let freq_peak{stage} = vecmax((stage{stage} ge gain_peak{stage}) * real(frequency))",
                  f"let peak_loss{stage} = (gain_low{stage} / gain_peak{stage} - 1) * 100"]
    lines += ["let chain = mag(v(out) / v(in))",
              "let chain_low = chain[1]",
              f"let chain_dev = (chain_low / {NOMINAL:g} - 1) * 100",
              "let mux = mag(v(out) / v(xdut.s4))",
              "let mux_dev = (mux[1] - 1) * 100"]
    lines += [f'echo "{name} = $&{name}"' for name in FIGURES]
    return preamble(BENCH) + "\n".join(lines) + "\n.endc\n.end\n"


def bench_deck():
    title, _, body = BENCH.read_text().partition("\n")
    return f"{title}\n.param sel={SEL}\n{body}"


# RUNS
def solve(deck, folder, corner, seed, expect):
    """Figures of one run, or the log line that voided it; any other fault stops the study."""
    try:
        return simulate.run(deck, folder, corner, cells=[NETLIST], seed=seed, expect=expect), None
    except simulate.SimulationError as error:
        log = folder / "run.log"
        line = simulate.trouble(log.read_text(errors="replace")) if log.is_file() else None
        if line is None:
            fail(str(error))
        return None, line


def check(figures, where):
    if figures["freq_low"] != 200 or figures["freq_mid"] != 2000:
        fail(f"{where}: sweep points at {figures['freq_low']} Hz and {figures['freq_mid']} Hz")
    return figures


def run_all(jobs):
    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(lambda job: solve(*job), jobs))


# TABLES
def product(figures):
    """Chain deviation rebuilt from the stage gains and the multiplexer, in %."""
    gain = 1 + figures["mux_dev"] / 100
    for stage in STAGES:
        gain *= figures[f"gain_low{stage}"] / 4
    return (gain - 1) * 100


def nominal_tables(results, bench):
    stage_lines = ["corner    stage  gain_200Hz  dev_200Hz_%  gain_2kHz  dev_2kHz_%  hp_loss_%  "
                   "gain_peak  f_peak_Hz  peak_loss_%"]
    chain_lines = ["corner    sum_stage_%  mux_%       sum+mux_%  product_%  chain_%    ac_bench_%"]
    for corner, (figures, line) in results.items():
        if figures is None:
            stage_lines.append(f"{corner:<9} unsolved: {line}")
            chain_lines.append(f"{corner:<9} unsolved: {line}")
            continue
        for stage in STAGES:
            stage_lines.append(f"{corner:<9} {stage:>5}  {figures[f'gain_low{stage}']:10.5f}  "
                               f"{figures[f'dev_low{stage}']:11.4f}  {figures[f'gain_mid{stage}']:9.5f}  "
                               f"{figures[f'dev_mid{stage}']:10.4f}  {figures[f'loss{stage}']:9.4f}  "
                               f"{figures[f'gain_peak{stage}']:9.5f}  {figures[f'freq_peak{stage}']:9.0f}  "
                               f"{figures[f'peak_loss{stage}']:11.4f}")
        total = sum(figures[f"dev_low{stage}"] for stage in STAGES)
        bench_figures, bench_line = bench[corner]
        checked = f"unsolved: {bench_line}" if bench_figures is None else f"{bench_figures['gain_error']:10.4f}"
        chain_lines.append(f"{corner:<9} {total:11.4f}  {figures['mux_dev']:10.6f}  {total + figures['mux_dev']:9.4f}  "
                           f"{product(figures):9.4f}  {figures['chain_dev']:9.4f}  {checked:>10}")
    return stage_lines, chain_lines


def mismatch_tables(samples):
    rows = {name: [] for name in ("samples", "solved", "unsolved", "chain mean %", "chain min %", "chain max %",
                                  "largest hp loss %", "  at seed, stage", "largest peak loss %",
                                  "  at seed, stage ", "worst sample, seed",
                                  "  sum of stage devs %", "  mux %", "  sum + mux %", "  chain %")}
    listing = ["corner   seed  dev1_%    dev2_%    dev3_%    dev4_%    mux_%      chain_%   "
               "loss1_%   loss2_%   loss3_%   loss4_%"]
    unsolved = []
    for corner in MISMATCH_CORNERS:
        solved = {seed: figures for seed, (figures, line) in samples[corner].items() if figures is not None}
        unsolved += [f"{corner} seed {seed}: {line}" for seed, (figures, line) in samples[corner].items()
                     if figures is None]
        for seed, figures in solved.items():
            listing.append(f"{corner:<8} {seed}  " + "  ".join(
                f"{figures[name]:8.4f}" for name in ("dev_low1", "dev_low2", "dev_low3", "dev_low4"))
                + f"  {figures['mux_dev']:9.6f}  " + "  ".join(
                f"{figures[name]:8.4f}" for name in ("chain_dev", "loss1", "loss2", "loss3", "loss4")))
        rows["samples"].append(str(len(SEEDS)))
        rows["solved"].append(str(len(solved)))
        rows["unsolved"].append(str(len(SEEDS) - len(solved)))
        if not solved:
            for name, values in rows.items():
                if len(values) < len(rows["samples"]):
                    values.append("no sample")
            continue
        chain = [figures["chain_dev"] for figures in solved.values()]
        loss, loss_seed, loss_stage = min((figures[f"loss{stage}"], seed, stage)
                                          for seed, figures in solved.items() for stage in STAGES)
        worst = max(solved, key=lambda seed: abs(solved[seed]["chain_dev"]))
        figures = solved[worst]
        total = sum(figures[f"dev_low{stage}"] for stage in STAGES)
        rows["chain mean %"].append(f"{statistics.mean(chain):.4f}")
        rows["chain min %"].append(f"{min(chain):.4f}")
        rows["chain max %"].append(f"{max(chain):.4f}")
        rows["largest hp loss %"].append(f"{loss:.4f}")
        rows["  at seed, stage"].append(f"{loss_seed}, {loss_stage}")
        loss, loss_seed, loss_stage = min((figures[f"peak_loss{stage}"], seed, stage)
                                          for seed, figures in solved.items() for stage in STAGES)
        rows["largest peak loss %"].append(f"{loss:.4f}")
        rows["  at seed, stage "].append(f"{loss_seed}, {loss_stage}")
        rows["worst sample, seed"].append(str(worst))
        rows["  sum of stage devs %"].append(f"{total:.4f}")
        rows["  mux %"].append(f"{figures['mux_dev']:.6f}")
        rows["  sum + mux %"].append(f"{total + figures['mux_dev']:.4f}")
        rows["  chain %"].append(f"{figures['chain_dev']:.4f}")
    summary = [f"{'':<22}" + "".join(f"{corner:>12}" for corner in MISMATCH_CORNERS)]
    summary += [f"{name:<22}" + "".join(f"{value:>12}" for value in values) for name, values in rows.items()]
    return summary, listing, unsolved


def main():
    for path in (NETLIST, BENCH):
        if not path.is_file():
            fail(f"{path}: no such file")
    deck = budget_deck()
    corners = list(simulate.CORNERS)

    # NOMINAL CORNERS
    jobs = [(deck, BUILD / f"nominal_{corner}", corner, None, FIGURES) for corner in corners]
    jobs += [(bench_deck(), BUILD / f"bench_{corner}", corner, None, ["gain_error"]) for corner in corners]
    outcomes = run_all(jobs)
    nominal = dict(zip(corners, outcomes[:len(corners)]))
    bench = dict(zip(corners, outcomes[len(corners):]))
    for corner, (figures, _) in nominal.items():
        if figures is not None:
            check(figures, corner)

    # MISMATCH
    jobs = [(deck, BUILD / f"{corner}_seed_{seed}", corner, seed, FIGURES)
            for corner in MISMATCH_CORNERS for seed in SEEDS]
    outcomes = iter(run_all(jobs))
    samples = {corner: {seed: next(outcomes) for seed in SEEDS} for corner in MISMATCH_CORNERS}
    for corner in MISMATCH_CORNERS:
        for seed, (figures, _) in samples[corner].items():
            if figures is not None:
                check(figures, f"{corner} seed {seed}")

    stage_lines, chain_lines = nominal_tables(nominal, bench)
    summary, listing, unsolved = mismatch_tables(samples)
    text = [f"# pga gain budget at sel {SEL} on the schematic {NETLIST.relative_to(ROOT)}, ac from "
            f"{BENCH.relative_to(ROOT)}'s preamble, at {commit()}: {COMMAND}",
            "",
            "STAGE GAINS INSIDE THE CHAIN, NOMINAL",
            "Stage gain is |v(sK)/v(sK-1)| with s0 = in and its deviation is taken against 4. hp_loss is",
            "gain(200 Hz)/gain(2 kHz) - 1. The gain at 2 kHz is already past the stages' flat top, which lies",
            "near 500 Hz to 700 Hz, and stage 4 (loaded by the multiplexer and 1 pF) falls most by 2 kHz, so",
            "its hp_loss comes out positive. gain_peak is the largest gain of a 100 Hz to 10 kHz sweep in",
            "100 Hz steps, at f_peak, and peak_loss is gain(200 Hz)/gain_peak - 1, a cleaner measure of",
            "the gate-bias high-pass.",
            *stage_lines,
            "",
            "CHAIN AND MULTIPLEXER AT 200 HZ, NOMINAL",
            "mux is |v(out)/v(s4)| - 1 and chain is |v(out)/v(in)|/256 - 1. The product column rebuilds the",
            "chain from the stage gains and mux, and ac_bench is the gain_error of the unmodified ac bench",
            "(interpolated from its 100-a-decade sweep). Both are checks of the chain column.",
            *chain_lines,
            "",
            f"MISMATCH, SEEDS {SEEDS[0]} TO {SEEDS[-1]}",
            "A run whose log reports a failed gmin or source stepping, or other solver trouble, is unsolved",
            "and carries no figure, even where the transient fallback then converged. The worst sample has",
            "the largest |chain|. The largest hp_loss and peak_loss are the most negative of any stage and",
            "sample.",
            *summary,
            "",
            "Unsolved samples:",
            *([f"  {line}" for line in unsolved] or ["  none"]),
            "",
            "Solved samples (200 Hz deviations and hp_loss, %):",
            *listing,
            "",
            "COUPLING",
            "The coupling of a later stage's output back to stage 1's gates is a layout quantity. The",
            "schematic holds no coupling capacitance, so its share here is exactly zero.",
            ""]
    RESULTS.write_text("\n".join(text))
    print("\n".join(text), end="")


if __name__ == "__main__":
    main()
