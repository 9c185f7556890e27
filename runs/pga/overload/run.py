"""Input-overload recovery of the chain at sel 4 on the schematic, at tt, ss_cold and ff_hot
without mismatch: a 20 ms burst of 100 mV at 200 Hz on in after 50 ms at rest, then the return of
out, of every stage output and of every gate node to its level before the burst.

    .venv/bin/python runs/pga/overload/run.py
    .venv/bin/python runs/pga/overload/run.py --corners tt --after 0.13 --check - --results - --plot -
"""

import argparse
import concurrent.futures
import subprocess
import sys
import time
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib import ticker

from crisp import simulate

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

ROOT = Path(__file__).resolve().parents[3]
HERE = Path(__file__).resolve().parent
NETLIST = ROOT / "build/netlist/pga.spice"
BUILD = ROOT / "build/pga_overload"
CORNERS = ("tt", "ss_cold", "ff_hot")

REST = 50e-3  # s at rest before the burst
BURST = 20e-3
END = REST + BURST
FREQUENCY = 200.0
AMPLITUDE = 0.1
PERIOD = 1 / FREQUENCY
LIMIT = 10e-3  # V from the level before the burst
MAX_STEP = 20e-6
FINE_STEP = 1e-6
FINE_AFTER = 10e-3  # s of fine steps after the burst
AFTER = 1.5  # s simulated after the burst, doubled while out has not returned
LONGEST = 6.0
QUIET = 0.5  # s within the limit before the stop, or the run is doubled
CHECK_AFTER = 0.23

STAGES = (1, 2, 3, 4)
OUTPUTS = ["out", *(f"xdut.s{stage}" for stage in STAGES)]
GATES = [f"xdut.xstage{stage}.{gate}" for stage in STAGES for gate in ("gp", "gn")]
NODES = OUTPUTS + GATES
WAVE = "overload.txt"

DECK = """pga overload recovery at sel 4
.include ../../build/netlist/pga.spice
.param sel=4

* SUPPLY AND REFERENCES
vdd vdd 0 {{vdd}}
iref vdd ibias dc 20n
vref vref 0 dc 0.6
bin in 0 v = 0.6 + ((time > {start:g}) && (time < {end:g}) ? {amplitude:g} * sin(2 * pi * {frequency:g} * (time - {start:g})) : 0)

* GAIN SETTING: sel0 and sel1 carry sel - 1 in binary
vsel0 sel0 0 dc {{vdd * (sel - 1 - 2 * floor((sel - 1) / 2))}}
vsel1 sel1 0 dc {{vdd * floor((sel - 1) / 2)}}

* BLOCK
xdut vdd 0 in out vref ibias sel0 sel1 pga
cload out 0 1p
{breakpoints}
* SOLVER: as in the chain's benches
.option gmin=1e-15 itl1=1000 rshunt=1e14 pivrel=1e-2

.control
set num_threads=1
optran 1 1 1 1m 2 0

* REST, BURST AND RECOVERY
tran {max_step:g} {stop:g} 0 {max_step:g}
let points = length(time)
echo "points = $&points"
set wr_singlescale
set wr_vecnames
wrdata {wave} {vectors}
.endc
.end
"""

BREAKPOINTS = """
* BREAKPOINTS: a source of no effect with a corner every {step_us:g} us from the start of the burst
* to {after_ms:g} ms after its end. With a plain maximum step of 20 us, 5 us or 2 us the run aborts
* in the burst with timestep too small, because a Newton iterate on a slewing stage runs away to
* NaN (the PSP models carry no limiting). A maximum step of 1 us over the whole run also passes.
vbreak break 0 pwl({corners})
rbreak break 0 1k
"""


def breakpoints():
    first = round(REST / FINE_STEP)
    last = round((END + FINE_AFTER) / FINE_STEP)
    pairs = ["0 0", *(f"{index}u 0" for index in range(first, last + 1))]
    lines = [" ".join(pairs[index:index + 12]) for index in range(0, len(pairs), 12)]
    return BREAKPOINTS.format(step_us=FINE_STEP * 1e6, after_ms=FINE_AFTER * 1e3, corners="\n+ ".join(lines))


def deck(after, uniform=False):
    return DECK.format(start=REST, end=END, amplitude=AMPLITUDE, frequency=FREQUENCY,
                       breakpoints="" if uniform else breakpoints(), max_step=FINE_STEP if uniform else MAX_STEP,
                       stop=round(END + after, 6), wave=WAVE, vectors=" ".join(f"v({node})" for node in NODES))


class RunError(RuntimeError):
    """A run that left no usable figure, named by its corner."""


# WAVEFORM FILE

def read_wave(path):
    if not path.is_file():
        raise simulate.SimulationError(f"{path}: not written")
    lines = path.read_text().splitlines()
    expected = ["time", *(f"v({node})" for node in NODES)]
    if not lines or lines[0].split() != expected:
        raise simulate.SimulationError(f"{path}: header is not the one asked for")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise simulate.SimulationError(f"{path}:{number}: unparsed line {line[:60]!r}") from None
        if len(row) != len(expected):
            raise simulate.SimulationError(f"{path}:{number}: {len(row)} columns, not {len(expected)}")
        rows.append(row)
    table = np.array(rows)
    if len(rows) < 2 or not np.all(np.isfinite(table)):
        raise simulate.SimulationError(f"{path}: too few rows or a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise simulate.SimulationError(f"{path}: time does not rise")
    return table[:, 0], {node: table[:, column] for column, node in enumerate(NODES, start=1)}


# FIGURES

def cycle_means(times, values, first, last):
    """(end, mean) of every whole period from FIRST to LAST, by the trapezoid rule on the solver's points."""
    count = int(np.floor((last - first) / PERIOD + 1e-6))
    edges = first + PERIOD * np.arange(count + 1)
    integral = np.concatenate([[0.0], np.cumsum(np.diff(times) * (values[1:] + values[:-1]) / 2)])
    return edges[1:], np.diff(np.interp(edges, times, integral)) / PERIOD


def last_outside(moments, values, level):
    outside = np.flatnonzero(np.abs(values - level) > LIMIT)
    return None if outside.size == 0 else float(moments[outside[-1]])


def figures(times, waves):
    """Level, recovery and extremes of every node. A recovery of 0 means the node lay within the
    limit from the end of the burst on."""
    stop = times[-1]
    burst = (times >= REST) & (times <= END)
    after = times >= END
    result = {}
    for node in NODES:
        values = waves[node]
        rest = cycle_means(times, values, 0.0, REST)[1]
        level = rest[-1]
        record = {"level": level, "rest_wander": np.ptp(rest)}
        if node in OUTPUTS:
            ends, means = cycle_means(times, values, END, stop)
            moment = last_outside(ends, means, level)
            record.update(ends=ends, means=means, final=means[-1] - level)
        else:
            moment = last_outside(times[after], values[after], level)
            record.update(low=values[burst].min(), high=values[burst].max(),
                          low_after=values[after].min(), high_after=values[after].max(),
                          final=values[-1] - level)
        record["recovery"] = 0.0 if moment is None else moment - END
        record["returned"] = abs(record["final"]) <= LIMIT
        result[node] = record
    return result


# RUNS

def one(corner, after, uniform=False):
    folder = BUILD / (f"{corner}_{after:g}s" + ("_uniform" if uniform else ""))
    began = time.monotonic()
    printed = simulate.run(deck(after, uniform), folder, corner, cells=[NETLIST], expect=["points"])
    wall = time.monotonic() - began
    times, waves = read_wave(folder / WAVE)
    if len(times) != round(printed["points"]):
        raise simulate.SimulationError(f"{folder}: {len(times)} rows in {WAVE}, {printed['points']:g} points")
    if times[-1] < END + after - MAX_STEP:
        raise simulate.SimulationError(f"{folder}: the run stops at {times[-1]:g} s")
    return {"corner": corner, "after": after, "uniform": uniform, "stop": times[-1], "points": len(times),
            "wall": wall, "folder": folder, "nodes": figures(times, waves)}


def corner_runs(corner, after, longest):
    """Runs of CORNER, each twice as long as the last, until out has stayed within the limit for
    QUIET before the stop or LONGEST would be passed."""
    runs = []
    try:
        while True:
            runs.append(one(corner, after))
            out = runs[-1]["nodes"]["out"]
            if (out["returned"] and out["recovery"] <= after - QUIET) or after * 2 > longest:
                return runs
            after *= 2
    except simulate.SimulationError as error:
        raise RunError(f"{corner}: {error}") from None


def check_run(corner):
    try:
        return [one(corner, CHECK_AFTER, uniform=True)]
    except simulate.SimulationError as error:
        raise RunError(f"{corner} check: {error}") from None


def truncated(run, stop):
    """Figures of RUN's waveform up to STOP, to compare with a shorter run."""
    times, waves = read_wave(run["folder"] / WAVE)
    keep = times <= stop + 1e-9
    return figures(times[keep], {node: values[keep] for node, values in waves.items()})


# RESULTS

def millivolts(value):
    return f"{value * 1e3:.1f}"


def recovery_text(record, stop):
    if not record["returned"]:
        return f">{(stop - END) * 1e3:.0f}"
    return f"{record['recovery'] * 1e3:.1f}"


def short(node):
    return node.removeprefix("xdut.").replace("xstage", "stage")


def table(head, rows):
    widths = [max(len(str(row[column])) for row in [head, *rows]) for column in range(len(head))]
    lines = ["  ".join(str(cell).rjust(width) if column else str(cell).ljust(width)
                       for column, (cell, width) in enumerate(zip(row, widths)))
             for row in [head, *rows]]
    return [line.rstrip() for line in lines]


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise RunError("git rev-parse gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return commit + (" with uncommitted changes in crisp, designs or blocks.toml" if changed else "")


def report(results, check, command, wall):
    lines = [f"# pga at sel 4 on the schematic (build/netlist/pga.spice), no mismatch: {BURST * 1e3:g} ms burst of "
             f"{AMPLITUDE * 1e3:g} mV at {FREQUENCY:g} Hz on in after {REST * 1e3:g} ms at rest; at {provenance()}; "
             f"{command}",
             f"# Transient maximum step {MAX_STEP * 1e6:g} us, with a breakpoint every {FINE_STEP * 1e6:g} us from the "
             f"start of the burst to {FINE_AFTER * 1e3:g} ms after its end. Levels are means over the "
             f"{PERIOD * 1e3:g} ms before the burst, and rest wander is the spread of the {PERIOD * 1e3:g} ms means "
             f"over the rest.",
             f"# Output recovery runs from the end of the burst to the end of the last {PERIOD * 1e3:g} ms cycle whose "
             f"mean lies more than {LIMIT * 1e3:g} mV from the level, gate recovery to the last point more than "
             f"{LIMIT * 1e3:g} mV from it. 0 means within the limit from the end of the burst on, >N means not "
             f"returned by the stop, and final is the last cycle mean (outputs) or point (gates) from the level.",
             ""]

    rows = []
    for run in [run for runs in results.values() for run in runs] + check:
        rows.append([run["corner"], "1 us throughout" if run["uniform"] else "as above", f"{run['after']:g}",
                     run["points"], f"{run['wall']:.0f}", recovery_text(run["nodes"]["out"], run["stop"])])
    lines += table(["corner", "steps", "after_s", "points", "wall_s", "out_recovery_ms"], rows)
    lines += [f"# {len(rows)} runs, three at a time, in {wall / 60:.0f} min", ""]

    rows = []
    for corner, runs in results.items():
        run = runs[-1]
        for node in OUTPUTS:
            record = run["nodes"][node]
            rows.append([corner, short(node), millivolts(record["level"]), f"{record['rest_wander'] * 1e3:.2f}",
                         recovery_text(record, run["stop"]), f"{record['final'] * 1e3:.2f}"])
    lines += table(["corner", "output", "level_mV", "rest_wander_mV", "recovery_ms", "final_mV"], rows) + [""]

    rows = []
    for corner, runs in results.items():
        run = runs[-1]
        for node in GATES:
            record = run["nodes"][node]
            rows.append([corner, short(node), millivolts(record["level"]), millivolts(record["low"]),
                         millivolts(record["high"]), recovery_text(record, run["stop"]),
                         millivolts(record["low_after"]), millivolts(record["high_after"]),
                         f"{record['final'] * 1e3:.2f}"])
    lines += table(["corner", "gate", "level_mV", "burst_min_mV", "burst_max_mV", "recovery_ms", "after_min_mV",
                    "after_max_mV", "final_mV"], rows)

    for reference in check:
        main = truncated(results[reference["corner"]][-1], reference["stop"])
        lines += ["", f"# Step check at {reference['corner']}: the run above cut at {reference['stop']:g} s against "
                      f"a run with a maximum step of {FINE_STEP * 1e6:g} us throughout and no breakpoints. Difference "
                      f"is the largest gap between the cycle means after the burst (outputs) or between the "
                      f"extremes in the burst (gates)."]
        rows = []
        for node in NODES:
            ours, theirs = main[node], reference["nodes"][node]
            if node in OUTPUTS:
                count = min(len(ours["means"]), len(theirs["means"]))
                gap = np.abs(ours["means"][:count] - theirs["means"][:count]).max()
            else:
                gap = max(abs(ours["low"] - theirs["low"]), abs(ours["high"] - theirs["high"]))
            rows.append([short(node), millivolts(ours["level"]), millivolts(theirs["level"]),
                         recovery_text(ours, reference["stop"]), recovery_text(theirs, reference["stop"]),
                         f"{gap * 1e3:.2f}"])
        lines += table(["node", "level_mV", "level_check_mV", "recovery_ms", "recovery_check_ms",
                        "difference_mV"], rows)
    return "\n".join(lines) + "\n"


def plot(results, path):
    figure, axes = pyplot.subplots(figsize=(8, 4.5))
    for corner, runs in results.items():
        record = runs[-1]["nodes"]["out"]
        axes.plot((record["ends"] - END) * 1e3, (record["means"] - record["level"]) * 1e3, marker=".",
                  markersize=3, label=corner)
    for bound in (-LIMIT, LIMIT):
        axes.axhline(bound * 1e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("symlog", linthresh=LIMIT * 1e3)
    plain = ticker.FuncFormatter(lambda value, position: f"{value:g}")
    axes.xaxis.set_major_formatter(plain)
    axes.yaxis.set_major_formatter(plain)
    axes.set_xlabel(f"time after the burst at the end of each {PERIOD * 1e3:g} ms cycle (ms)")
    axes.set_ylabel("cycle mean of out from its level before the burst (mV)")
    axes.set_title("pga at sel 4, recovery from a 100 mV burst at 200 Hz")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, dpi=120)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(simulate.CORNERS))
    parser.add_argument("--after", type=float, default=AFTER, help="s simulated after the burst in the first run")
    parser.add_argument("--longest", type=float, default=LONGEST, help="s after the burst beyond which no run is made")
    parser.add_argument("--check", default="tt", help="corner of the step check, or - for none")
    parser.add_argument("--results", default=str(HERE / "results.txt"), help="table file, or - for stdout")
    parser.add_argument("--plot", default=str(HERE / "recovery.png"), help="PNG file, or - for none")
    args = parser.parse_args()
    if not NETLIST.is_file():
        sys.exit(f"overload: {NETLIST} is missing, run make netlist")
    if args.check not in ("-", *args.corners):
        sys.exit(f"overload: the check corner {args.check} is not among the corners run")
    command = ".venv/bin/python " + " ".join([str(Path(sys.argv[0]).resolve().relative_to(ROOT)), *sys.argv[1:]])

    began = time.monotonic()
    results = {}
    check = []
    failed = []
    with concurrent.futures.ProcessPoolExecutor(max_workers=3) as pool:
        futures = {pool.submit(corner_runs, corner, args.after, args.longest): corner for corner in args.corners}
        if args.check != "-":
            futures[pool.submit(check_run, args.check)] = "check"
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                runs = future.result()
            except RunError as error:
                failed.append(str(error))
                print(f"overload: failed at {error}", file=sys.stderr, flush=True)
                continue
            if name == "check":
                check = runs
            else:
                results[name] = runs
            for run in runs:
                print(f"overload: {run['folder'].relative_to(ROOT)} done in {run['wall']:.0f} s, out recovery "
                      f"{recovery_text(run['nodes']['out'], run['stop'])} ms", file=sys.stderr, flush=True)
    if failed:
        sys.exit("overload: no results written, failed at " + "; ".join(failed))

    results = {corner: results[corner] for corner in args.corners}
    text = report(results, check, command, time.monotonic() - began)
    if args.results == "-":
        sys.stdout.write(text)
    else:
        Path(args.results).write_text(text)
    if args.plot != "-":
        plot(results, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
