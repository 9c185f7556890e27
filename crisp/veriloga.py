"""Parameters of stage4's behavioural model from a sign-off record, and the model against the transistor netlist."""

import csv
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from crisp import benches, margins, netlist, records, simulate, sizing

GENERATOR = "python -m crisp veriloga"
BLOCK = "stage4"
MODULE = "stage4"                    # the Verilog-A module, the device type of the .model card
RECORD = "runs/stage4/signoff/"
DESIGN = "designs/stage4.toml"
WINDOW = "runs/margins/stage4.csv"
PARAMETERS = "veriloga/stage4_corners.toml"
OSDI = "build/veriloga/stage4.osdi"
BUILD = "build/veriloga/check"
HELD = 0.10
VERDICT = "VERILOGA CHECK"
SHOWN = 4                            # problems named in the verdict line

# (parameter, bench, figure, scale) of the recorded figures
FIGURES = (
    ("gain", "ac", "gain", 1.0),
    ("bandwidth_hz", "ac", "bandwidth", 1e3),
    ("fhp_hz", "gate_bias", "fhp", 1.0),
    ("supply_na", "op", "supply_current", 1.0),
    ("offset_mv", "op", "offset", 1.0),
)
NAMES = ("gain", "bandwidth_hz", "fhp_hz", "supply_na", "reference_na", "offset_mv", "out_low_v", "out_high_v")
FIGURE_HEADER = ["bench", "corner", "figure", "value"]

# (figure, bench, held to HELD) of the comparison
COMPARED = (
    ("gain", "ac", True),
    ("bandwidth", "ac", True),
    ("supply_current", "op", False),
    ("offset", "op", False),
)
BENCHES = ("ac", "op")
KINDS = ("model", "transistor")


class VerilogaError(ValueError):
    """An input the model's parameters cannot be taken from; the message names it."""


# RECORDED FIGURES
def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise VerilogaError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise VerilogaError(f"{where}: {text!r} is not a number")
    return value


def _rows(path, needed):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise VerilogaError(f"{path}: cannot read ({error.strerror})") from None
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not set(needed) <= set(reader.fieldnames):
        raise VerilogaError(f"{path}: not a table with the columns {', '.join(needed)}")
    for number, row in enumerate(reader, 2):
        if None in row or None in row.values():
            raise VerilogaError(f"{path}:{number}: not {len(reader.fieldnames)} columns")
        yield f"{path}:{number}", row


def read_figures(path):
    """{(bench, corner, figure): value} of a record's figures.csv."""
    figures = {}
    for where, row in _rows(path, FIGURE_HEADER):
        key = (row["bench"], row["corner"], row["figure"])
        value = _number(row["value"], where)
        if key in figures and figures[key] != value:
            raise VerilogaError(f"{where}: {' '.join(key)} is given twice with different values")
        figures[key] = value
    return figures


def read_window(path):
    """{corner: (low, high)} of the output window in a CSV of python -m crisp margins."""
    edges = {}
    for where, row in _rows(path, ["corner", "stack", "window_edge_v"]):
        side = {margins.LOW_EDGE: 0, margins.HIGH_EDGE: 1}.get(row["stack"])
        if side is None:
            continue
        if (row["corner"], side) in edges:
            raise VerilogaError(f"{where}: a second {row['stack']} row at {row['corner']}")
        edges[(row["corner"], side)] = _number(row["window_edge_v"], where)
    window = {}
    for corner in simulate.CORNERS:
        for side, stack in enumerate((margins.LOW_EDGE, margins.HIGH_EDGE)):
            if (corner, side) not in edges:
                raise VerilogaError(f"{path}: no output window edge of {stack} at {corner}")
        low, high = edges[(corner, 0)], edges[(corner, 1)]
        if not low < high:
            raise VerilogaError(f"{path}: the output window at {corner} runs from {low:g} V to {high:g} V")
        window[corner] = (low, high)
    return window


@dataclass
class Sources:
    record: str
    design: str
    window: str
    run: str                         # command and commit of the record
    netlist: str


def corner_parameters(record_folder, design_path, window_path):
    """({corner: {parameter: value}}, Sources) from a record, a sizing and a headroom CSV."""
    try:
        record = records.read(record_folder)
        design = sizing.load(design_path)
    except (records.RecordError, sizing.SizingError) as error:
        raise VerilogaError(str(error)) from None
    if record.block != BLOCK or design.block != BLOCK:
        raise VerilogaError(f"the record is of {record.block} and the sizing of {design.block}, not {BLOCK}")

    figures_path = Path(record_folder) / "figures.csv"
    figures = read_figures(figures_path)
    window = read_window(window_path)
    present = {corner for _, corner, _ in figures}
    missing = [corner for corner in simulate.CORNERS if corner not in present]
    if missing:
        raise VerilogaError(f"{figures_path}: no figures at {', '.join(missing)}")

    parameters = {}
    for corner in simulate.CORNERS:
        values = {}
        for name, bench, figure, scale in FIGURES:
            if (bench, corner, figure) not in figures:
                raise VerilogaError(f"{figures_path}: no {bench} figure {figure} at {corner}")
            values[name] = figures[(bench, corner, figure)] * scale
        values["reference_na"] = design.reference_na
        values["out_low_v"], values["out_high_v"] = window[corner]
        for name in ("gain", "bandwidth_hz", "fhp_hz", "supply_na"):
            if values[name] <= 0:
                raise VerilogaError(f"{figures_path}: {name} at {corner} is {values[name]:g}, not positive")
        if values["fhp_hz"] >= values["bandwidth_hz"]:
            raise VerilogaError(f"{figures_path}: fhp at {corner} is not below the bandwidth")
        parameters[corner] = {name: values[name] for name in NAMES}

    run = f"{record.command} at {record.commit}"
    sources = Sources(str(record_folder), str(design_path), str(window_path), run, records.NETLISTS[record.netlist])
    return parameters, sources


# PARAMETER FILE
def _value(number):
    return f"{number:.9g}"


def dump(parameters, sources):
    lines = [
        f"# generated by {GENERATOR} from {sources.record}, {sources.design} and {sources.window}, do not edit",
        f"# gain, bandwidth_hz, fhp_hz, supply_na and offset_mv are the bench figures of {sources.run}",
        f"# on the {sources.netlist}, without mismatch (figures.csv of the record): ac gain at 200 Hz,",
        "# ac bandwidth in kHz times 1000, gate_bias fhp, op supply_current and op offset.",
        f"# reference_na is [bias] reference_na of {sources.design}.",
        f"# out_low_v and out_high_v are the output window edges of the {margins.LOW_EDGE} and {margins.HIGH_EDGE}",
        f"# stacks (window_edge_v) in {sources.window}, written by python -m crisp margins --csv.",
        "",
        f'block = "{BLOCK}"',
        f'module = "{MODULE}"',
        f'run = "{sources.run}"',
    ]
    for corner, values in parameters.items():
        lines += ["", f"[corner.{corner}]"]
        lines += [f"{name} = {_value(values[name])}" for name in NAMES]
    return "\n".join(lines) + "\n"


def load(path):
    """{corner: {parameter: value}} of a parameter file, every corner and parameter present."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise VerilogaError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise VerilogaError(f"{path}: not TOML ({error})") from None
    if data.get("block") != BLOCK or data.get("module") != MODULE:
        raise VerilogaError(f"{path}: not the parameters of {BLOCK}'s module {MODULE}")
    corners = data.get("corner")
    if not isinstance(corners, dict):
        raise VerilogaError(f"{path}: no [corner] tables")
    unknown = set(corners) - set(simulate.CORNERS)
    if unknown:
        raise VerilogaError(f"{path}: unknown corner {sorted(unknown)[0]!r}")
    parameters = {}
    for corner in simulate.CORNERS:
        table = corners.get(corner)
        if not isinstance(table, dict):
            raise VerilogaError(f"{path}: no corner {corner}")
        for name in NAMES:
            value = table.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise VerilogaError(f"{path}: corner.{corner}.{name} is missing or not a number")
        extra = set(table) - set(NAMES)
        if extra:
            raise VerilogaError(f"{path}: corner.{corner}: unknown parameter {sorted(extra)[0]!r}")
        parameters[corner] = {name: float(table[name]) for name in NAMES}
    return parameters


def write(record_folder, design_path, window_path, out):
    """Write the parameter file OUT; nothing is written when an input fails."""
    text = dump(*corner_parameters(record_folder, design_path, window_path))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


# DECKS OF THE MODEL
def model_cell(values, corner):
    """The block's subcircuit around one instance of the compiled module, with VALUES."""
    ports = " ".join(netlist.PORTS)
    card = " ".join(f"{name}={_value(values[name])}" for name in NAMES)
    return "\n".join([
        f"* {BLOCK}: behavioural model at {corner}, generated by {GENERATOR} --check, do not edit",
        f".subckt {BLOCK} {ports}",
        f"nmodel {ports} {BLOCK}_behavioural",
        f".model {BLOCK}_behavioural {MODULE} {card}",
        ".ends",
    ]) + "\n"


def model_deck(deck, osdi):
    """DECK with the compiled module loaded and without the figures of the block's inner nodes.

    The model has no gate nodes, so the gate drops (lines that read xdut.NODE) and their echo
    lines are taken out. Any other line that reads an inner node stays and fails the run."""
    title, _, body = deck.partition("\n")
    inner = set()
    kept = []
    for line in body.split("\n"):
        match = re.match(r"let (\w+) = .*\bxdut\.", line)
        if match:
            inner.add(match.group(1))
        else:
            kept.append(line)
    kept = [line for line in kept if line not in {f'echo "{name} = $&{name}"' for name in inner}]
    # pre_osdi loads the module before the netlist is parsed, which the .model card needs.
    load_lines = [".control", f"pre_osdi {Path(osdi).resolve()}", ".endc"]
    return "\n".join([title, *load_lines, *kept])


# COMPARISON
@dataclass
class Comparison:
    corner: str
    figures: dict = field(default_factory=lambda: {kind: {} for kind in KINDS})
    errors: list = field(default_factory=list)

    def difference(self, figure):
        model, transistor = self.figures["model"].get(figure), self.figures["transistor"].get(figure)
        if model is None or transistor is None or transistor == 0:
            return None
        return (model - transistor) / transistor


def _deck(design, bench):
    return benches.DECKS[bench](design, f"{GENERATOR} --check")


def _expect(bench):
    return tuple(figure for figure, source, _ in COMPARED if source == bench)


def run_model(design, bench, corner, values, osdi, folder):
    """Figures of BENCH at CORNER with the model, run in FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # Each bench gets a cell file of its own, because the benches of a corner run at the same time.
    cell = folder / f"{BLOCK}_{bench}.spice"
    cell.write_text(model_cell(values, corner))
    return simulate.run(model_deck(_deck(design, bench), osdi), folder / bench, corner=corner, cells=[cell],
                        expect=_expect(bench))


def run_transistor(design, bench, corner, cell, folder):
    return simulate.run(_deck(design, bench), Path(folder) / bench, corner=corner, cells=[cell],
                        expect=_expect(bench))


def compare(design, parameters, osdi, build, workers=2, progress=None):
    """A Comparison at every corner. A failed run leaves its figures out and its error on the corner."""
    build = Path(build)
    if not Path(osdi).is_file():
        raise VerilogaError(f"{osdi}: no compiled model (make veriloga-check compiles it)")
    transistor_cell = build / "transistor" / f"{BLOCK}.spice"
    transistor_cell.parent.mkdir(parents=True, exist_ok=True)
    transistor_cell.write_text(netlist.emit(design, f"{GENERATOR} --check"))

    def job(kind, corner, bench):
        folder = build / kind / corner
        if kind == "model":
            return run_model(design, bench, corner, parameters[corner], osdi, folder)
        return run_transistor(design, bench, corner, transistor_cell, folder)

    jobs = [(kind, corner, bench) for corner in simulate.CORNERS for kind in KINDS for bench in BENCHES]
    rows = {corner: Comparison(corner) for corner in simulate.CORNERS}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {item: pool.submit(job, *item) for item in jobs}
        for number, item in enumerate(jobs, 1):
            kind, corner, bench = item
            try:
                rows[corner].figures[kind].update(futures[item].result())
            except simulate.SimulationError as error:
                rows[corner].errors.append(f"{bench} of the {kind} at {corner}: {error}")
            if progress:
                progress(f"veriloga: {bench} of the {kind} at {corner} ({number} of {len(jobs)})")
    return list(rows.values())


def verdict(rows):
    """(passed, last line) of the comparison ROWS."""
    problems = []
    present = {row.corner for row in rows}
    problems += [f"no comparison at {corner}" for corner in simulate.CORNERS if corner not in present]
    misses = []
    for row in rows:
        problems += row.errors
        for figure, _, held in COMPARED:
            for kind in KINDS:
                if figure not in row.figures.get(kind, {}):
                    problems.append(f"no {figure} of the {kind} at {row.corner}")
            difference = row.difference(figure)
            if held and difference is not None and abs(difference) > HELD:
                misses.append((abs(difference), difference, figure, row.corner))
    if misses:
        _, difference, figure, corner = max(misses)
        problems.insert(0, f"{len(misses)} figures outside {HELD:.0%}, worst {figure} at {corner} "
                           f"(model {difference * 100:+.2f}% from the transistor netlist)")
    if len(problems) > SHOWN:
        problems = problems[:SHOWN] + [f"{len(problems) - SHOWN} more"]
    if problems:
        return False, f"{VERDICT} FAIL: " + "; ".join(problems)
    return True, f"{VERDICT} PASS"


# TABLE
# (heading, figure, decimals, with the difference)
COLUMNS = (
    ("gain V/V", "gain", 4, True),
    ("bandwidth kHz", "bandwidth", 3, True),
    ("supply nA", "supply_current", 2, False),
    ("offset mV", "offset", 3, False),
)
WIDTH = 11


def _cell(value, decimals, width=WIDTH):
    return f"{'-':>{width}s}" if value is None else f"{value:{width}.{decimals}f}"


def format_rows(rows):
    groups, headings = [f"{'':9s}"], [f"{'corner':9s}"]
    for heading, _, _, differed in COLUMNS:
        width = WIDTH * (3 if differed else 2)
        groups.append(f"{heading:>{width}s}")
        headings.append(f"{'model':>{WIDTH}s}{'transistor':>{WIDTH}s}" + (f"{'diff %':>{WIDTH}s}" if differed else ""))
    lines = ["".join(groups), "".join(headings)]
    for row in rows:
        cells = [f"{row.corner:9s}"]
        for _, figure, decimals, differed in COLUMNS:
            cells += [_cell(row.figures[kind].get(figure), decimals) for kind in KINDS]
            if differed:
                difference = row.difference(figure)
                cells.append(_cell(None if difference is None else difference * 100, 2))
        lines.append("".join(cells))
    return "\n".join(lines)


# COMMANDS
def main(record=RECORD, design=DESIGN, window=WINDOW, out=PARAMETERS):
    try:
        path = write(record, design, window, out)
    except VerilogaError as error:
        print(f"crisp veriloga: {error}", file=sys.stderr)
        return 2
    print(f"wrote {path}")
    return 0


def check(design=DESIGN, parameters=PARAMETERS, osdi=OSDI, build=BUILD, workers=2, stream=None):
    """Print the comparison and its verdict; return 0 on a pass."""
    stream = stream or sys.stdout
    try:
        if workers < 1:
            raise VerilogaError(f"--workers {workers} is not a whole number of at least 1")
        rows = compare(sizing.load(design), load(parameters), osdi, build, workers,
                       progress=lambda line: print(line, file=sys.stderr, flush=True))
    except (VerilogaError, sizing.SizingError) as error:
        print(f"crisp veriloga: {error}", file=sys.stderr)
        print(f"{VERDICT} FAIL: {error}", file=stream)
        return 1
    print(format_rows(rows), file=stream)
    for row in rows:
        for error in row.errors:
            print(f"failed: {error}", file=stream)
    passed, line = verdict(rows)
    print(line, file=stream)
    return 0 if passed else 1
