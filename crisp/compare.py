"""The hand model against ngspice at tt, on the schematic of several sizings."""

import csv
import os
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from crisp import benches, margins, model, netlist, simulate, sizing

CORNER = "tt"
HELD = 0.15
GENERATOR = "python -m crisp compare"
# Sizings of different shape, each a file that no study writes: the hand-made sizing, the signed-off
# sizing (trial 249 of the study of the front), two trials of the study of record, and the
# hand-made sizing at a quarter and 2.5 times its bias current.
SIZINGS = ("designs/stage4_hand.toml", "runs/model/stage4_front249.toml", "runs/model/stage4_trial194.toml",
           "runs/model/stage4_trial85.toml", "runs/model/stage4_low.toml", "runs/model/stage4_high.toml")
MISSES = "runs/model/listed_misses.toml"
# A miss of these figures can never be listed, so that the planted fault of the doubled UT, which
# moves gm and every drop, is always caught.
NEVER_LISTED = ("supply_current", "gm", "bias_drop", "top_a_drop", "top_b_drop", "bottom_a_drop", "bottom_b_drop")
# At least this many sizings, or every sizing of a shorter comparison, must hold these figures with
# none of them listed.
WHOLE = ("supply_current", "gm", "crossover")
LEAST_WHOLE = 3
BENCHES = ("op", "ac", "loop", "gate_bias")

# (figure, unit, scale from SI, held to HELD, bench of the simulated figure)
# The op bench carries the margins probes, and the gate_bias bench runs without its transient.
# The closed-loop gain is in percent of the ideal gain, the number of units on a gate.
FIGURES = (
    ("supply_current", "nA", 1e9, True, "op"),
    ("gm", "uS", 1e6, True, "op"),
    ("crossover", "kHz", 1e-3, True, "loop"),
    ("loop_gain_200", "", 1.0, True, "loop"),
    ("bias_drop", "mV", 1e3, True, "op"),
    ("top_a_drop", "mV", 1e3, True, "op"),
    ("top_b_drop", "mV", 1e3, True, "op"),
    ("bottom_a_drop", "mV", 1e3, True, "op"),
    ("bottom_b_drop", "mV", 1e3, True, "op"),
    ("gain_ratio", "%", 100.0, False, "ac"),
    ("tail_current", "nA", 1e9, False, "op"),
    ("top_current", "nA", 1e9, False, "op"),
    ("unit_capacitance", "pF", 1e12, False, "gate_bias"),
    ("element_conductance", "pS", 1e12, False, "gate_bias"),
    ("fhp", "Hz", 1.0, False, "gate_bias"),
    ("dc_feedback_factor", "", 1.0, False, "gate_bias"),
    ("gate_current", "pA", 1e12, False, "op"),
)


class CompareError(RuntimeError):
    """A run or figure the comparison cannot use; the message names it."""


@dataclass
class Row:
    sizing: str
    figure: str
    unit: str
    predicted: float
    simulated: float
    held: bool
    run: str
    cause: str = ""          # the listed cause, for a held figure on the list of misses

    @property
    def difference(self):
        return (self.predicted - self.simulated) / self.simulated

    @property
    def passed(self):
        return abs(self.difference) <= HELD


# DECKS
def op_deck(design):
    deck = margins.op_deck(design, GENERATOR)
    probes = []
    for instance in ("xpair_n", "xtail", "xtop_source_b"):
        item = margins.device(design, instance)
        for name in ("gm", "ids"):
            probes += [f"let {name}_{instance} = @n.xdut.{instance}.n{item.model}[{name}]",
                       f'echo "{name}_{instance} = $&{name}_{instance}"']
    probes += ["let ige_xpair_n = @n.xdut.xpair_n.nsg13_lv_pmos[ige]",
               'echo "ige_xpair_n = $&ige_xpair_n"']
    marker = "\n.endc\n"
    if marker not in deck:
        raise CompareError("the op deck has no .endc line")
    return deck.replace(marker, "\n" + "\n".join(probes) + marker, 1)


def gate_bias_deck(design):
    """The gate_bias bench up to its driven transient, which this comparison does not need."""
    lines = benches.gate_bias_deck(design, GENERATOR).splitlines()
    start = lines.index("* DRIVE FOR 0.7 VPP AT THE OUTPUT")
    end = lines.index(".endc")
    return "\n".join(lines[:start] + lines[end:]) + "\n"


# RUNS
def run_one(design, bench, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / f"{design.block}.spice"
    cell.write_text(netlist.emit(design, GENERATOR))
    if bench == "op":
        deck, expect = op_deck(design), ("supply_current", "gm_xpair_n", "ids_xtail", "ids_xtop_source_b",
                                          "ige_xpair_n")
    elif bench == "ac":
        deck, expect = benches.ac_deck(design, GENERATOR), ("gain",)
    elif bench == "loop":
        deck, expect = benches.loop_deck(design, GENERATOR), ("crossover", "loop_gain_200")
    else:
        deck, expect = gate_bias_deck(design), ("fhp", "feedback_factor", "unit_pf", "conductance")
    figures = simulate.run(deck, folder / CORNER, corner=CORNER, cells=[cell], expect=expect)
    if bench == "op":
        log = (folder / CORNER / "run.log").read_text()
        nodes, currents = margins.parse_op(log)
        for net in margins.grounded_nets(deck):
            nodes[net] = 0.0
        figures["stacks"] = margins.corner_report(design, CORNER, nodes, currents)
    return figures


def simulated(bench_figures, ideal_gain):
    try:
        return _simulated(bench_figures, ideal_gain)
    except KeyError as error:
        raise CompareError(f"no simulated figure {error.args[0]}") from None


def _simulated(bench_figures, ideal_gain):
    op, loop, gate = bench_figures["op"], bench_figures["loop"], bench_figures["gate_bias"]
    figures = {
        "gain_ratio": bench_figures["ac"]["gain"] / ideal_gain,
        "supply_current": op["supply_current"] * 1e-9,
        "gm": abs(op["gm_xpair_n"]),
        "tail_current": abs(op["ids_xtail"]),
        "top_current": abs(op["ids_xtop_source_b"]),
        "gate_current": abs(op["ige_xpair_n"]),
        "crossover": loop["crossover"] * 1e3,
        "loop_gain_200": 10 ** (loop["loop_gain_200"] / 20),
        "unit_capacitance": gate["unit_pf"] * 1e-12,
        "element_conductance": gate["conductance"] * 1e-12,
        "fhp": gate["fhp"],
        "dc_feedback_factor": gate["feedback_factor"],
    }
    for stack in op["stacks"].stacks:
        figures[f"{stack.name}_drop"] = stack.simulated
    return figures


def predicted(figures):
    figures = dict(figures)
    for side in ("a", "b"):
        figures[f"top_{side}_drop"] = figures["top_drop"]
        figures[f"bottom_{side}_drop"] = figures["bottom_drop"]
    return figures


def compare(paths, build, data=None, workers=None, progress=None):
    """Rows of predicted against simulated figures for each sizing in PATHS."""
    data = data or model.load_fits()
    designs = {Path(path).stem: sizing.load(path) for path in paths}
    jobs = [(name, bench) for name in designs for bench in BENCHES]
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {job: pool.submit(run_one, designs[job[0]], job[1], Path(build) / job[0] / job[1])
                   for job in jobs}
        results = {}
        for number, job in enumerate(jobs, 1):
            results[job] = futures[job].result()
            if progress:
                progress(f"compare: {job[0]} {job[1]} ({number} of {len(jobs)})")

    rows = []
    for name, design in designs.items():
        expected = predicted(model.predict(design, CORNER, data))
        measured = simulated({bench: results[(name, bench)] for bench in BENCHES}, design.capacitor.units)
        for figure, unit, scale, held, bench in FIGURES:
            if figure not in expected or figure not in measured:
                raise CompareError(f"{name}: no figure {figure}")
            if measured[figure] == 0:
                raise CompareError(f"{name}: simulated {figure} is zero")
            run = f"{bench} at {CORNER}, {Path(build) / name / bench}"
            rows.append(Row(name, figure, unit, expected[figure] * scale, measured[figure] * scale, held, run))
    return rows


# LISTED MISSES
def load_misses(path=MISSES):
    """{(sizing, figure): cause} of the list of misses at PATH."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise CompareError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"{path}: not TOML ({error})") from None
    unknown = set(data) - {"miss"}
    if unknown:
        raise CompareError(f"{path}: unknown table {sorted(unknown)[0]!r}")
    misses = {}
    for number, entry in enumerate(data.get("miss", []), 1):
        if not isinstance(entry, dict) or set(entry) != {"sizing", "figure", "cause"} or \
                not all(isinstance(value, str) and value for value in entry.values()):
            raise CompareError(f"{path}: miss {number} needs a sizing, a figure and a cause, and nothing else")
        if entry["figure"] in NEVER_LISTED:
            raise CompareError(f"{path}: miss {number}: {entry['figure']} can never be listed")
        if entry["sizing"] not in (Path(name).stem for name in SIZINGS):
            raise CompareError(f"{path}: miss {number}: {entry['sizing']} is not a sizing of the comparison")
        key = (entry["sizing"], entry["figure"])
        if key in misses:
            raise CompareError(f"{path}: {entry['figure']} of {entry['sizing']} is listed twice")
        misses[key] = entry["cause"]
    return misses


def mark_listed(rows, misses):
    """Give each held row on the list its cause. A listed figure of a compared sizing that is no
    held row is an error; the entries of sizings left out of this run are passed over."""
    held = {(row.sizing, row.figure): row for row in rows if row.held}
    compared = {row.sizing for row in rows}
    for key, cause in misses.items():
        if key[0] not in compared:
            continue
        if key not in held:
            raise CompareError(f"the listed miss {key[1]} of {key[0]} is no held figure of this comparison")
        held[key].cause = cause
    return rows


# REPORT
def verdict_word(row):
    if not row.held:
        return "reported"
    if row.cause:
        return "listed" if not row.passed else "listed, but within"
    return "pass" if row.passed else "miss"


def format_rows(rows):
    width = max([len("sizing"), *(len(row.sizing) for row in rows)]) + 2
    lines = [f"{'sizing':{width}s}{'figure':22s}{'unit':>5s}{'model':>11s}{'ngspice':>11s}{'diff %':>9s}  verdict"]
    for row in rows:
        lines.append(f"{row.sizing:{width}s}{row.figure:22s}{row.unit:>5s}{row.predicted:11.4g}{row.simulated:11.4g}"
                     f"{row.difference * 100:+9.1f}  {verdict_word(row)}")
    listed = [row for row in rows if row.cause]
    if listed:
        lines += ["", "listed misses, left out of the verdict:"]
        lines += [f"  {row.figure} of {row.sizing}: {row.cause}" for row in listed]
    return "\n".join(lines)


def write_csv(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["sizing", "figure", "unit", "predicted", "simulated", "difference_pct", "held", "run"])
        for row in rows:
            writer.writerow([row.sizing, row.figure, row.unit, f"{row.predicted:.5g}", f"{row.simulated:.5g}",
                             f"{row.difference * 100:.2f}", "listed" if row.cause else "yes" if row.held else "no",
                             row.run])
    return path


def verdict(rows):
    held = [row for row in rows if row.held]
    if not held:
        return 1, "MODEL CHECK FAIL: no held figure"
    back = [row for row in held if row.cause and row.passed]
    if back:
        return 1, (f"MODEL CHECK FAIL: the listed miss {back[0].figure} of {back[0].sizing} is within {HELD:.0%} "
                   f"({back[0].difference * 100:+.1f}%); take it off the list")
    judged = [row for row in held if not row.cause]
    missed = [row for row in judged if not row.passed]
    if missed:
        worst = max(missed, key=lambda row: abs(row.difference))
        return 1, (f"MODEL CHECK FAIL: {len(missed)} of {len(judged)} held figures outside {HELD:.0%}, worst "
                   f"{worst.figure} of {worst.sizing} at {worst.difference * 100:+.1f}%")
    sizings = {row.sizing for row in held}
    whole = [name for name in sorted(sizings)
             if all(any(row.sizing == name and row.figure == figure and not row.cause for row in judged)
                    for figure in WHOLE)]
    least = min(LEAST_WHOLE, len(sizings))
    if len(whole) < least:
        return 1, (f"MODEL CHECK FAIL: {len(whole)} sizings hold {', '.join(WHOLE)} with nothing listed, "
                   f"fewer than {least}")
    worst = max(judged, key=lambda row: abs(row.difference))
    listed = len(held) - len(judged)
    return 0, (f"MODEL CHECK PASS: {len(judged)} held figures within {HELD:.0%}, worst {worst.figure} of "
               f"{worst.sizing} at {worst.difference * 100:+.1f}%; {listed} listed "
               f"{'miss' if listed == 1 else 'misses'}")


def main(paths, build="build/model", csv_path=None, stream=None, misses_path=MISSES):
    stream = stream or sys.stdout
    start = time.monotonic()
    try:
        misses = load_misses(misses_path)
        rows = mark_listed(compare(paths, build, progress=lambda line: print(line, file=sys.stderr, flush=True)),
                           misses)
    except (CompareError, model.ModelError, simulate.SimulationError, margins.MarginError,
            sizing.SizingError) as error:
        print(f"crisp compare: {error}", file=sys.stderr)
        print("MODEL CHECK FAIL: the comparison did not run", file=stream)
        return 2
    print(format_rows(rows), file=stream)
    if csv_path:
        write_csv(rows, csv_path)
    code, line = verdict(rows)
    print(f"compare: {len(rows)} rows in {time.monotonic() - start:.0f} s", file=sys.stderr)
    print(line, file=stream)
    return code
