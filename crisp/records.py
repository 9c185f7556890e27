"""Format the committed record of a signoff run as reStructuredText tables.

A record is the folder that runs/signoff_record.sh writes (runs/BLOCK/signoff/): run.md, which
names the command and the commit, and signoff's own table.md, values.csv and spec.json. The
tables quote signoff's worst value, its place and its status for every row; only the margin,
the distance from that worst value to the limit, and the per-corner spread of values.csv are
computed here. Nothing is judged.
"""

import csv
import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

from crisp.simulate import CORNERS

GENERATOR = "python -m crisp corners"
HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
RUN_LINE = re.compile(r"^(signoff run \S+) at ([0-9a-f]{7,40}), .*exit (\d+)$")
LIMIT = re.compile(r"^(?:at least (?P<low>-?[\d.]+(?:e-?\d+)?))?(?:, )?(?:at most (?P<high>-?[\d.]+(?:e-?\d+)?))?$")
VERDICT = re.compile(r"^SIGNOFF (PASS|OPEN|FAIL|PARTIAL|ERROR)\b")
NETLISTS = {"layout": "extracted netlist", "schematic": "schematic"}

# Decimals of each unit in the tables. A unit not listed stops the script.
DECIMALS = {"nA": 1, "V/V": 3, "kHz": 2, "deg": 1, "%": 3, "mV": 3, "uV": 1, "dB": 1, "um2": 0, "us": 0}


class RecordError(ValueError):
    """A record that is missing, garbled or inconsistent; the message names the file."""


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: float | None
    unit: str
    where: str
    status: str
    low: float | None = None
    high: float | None = None


@dataclass
class Record:
    block: str
    command: str
    commit: str
    exit_status: int
    verdict: str
    netlist: str
    rows: list
    corners: dict          # {row name: {corner: [values]}}


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise RecordError(f"{path}: cannot read ({error.strerror})") from None


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RecordError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RecordError(f"{where}: {text!r} is not a number")
    return value


def read_run(path):
    """(command, commit, exit status, verdict line) of run.md."""
    lines = _read(path).splitlines()
    match = RUN_LINE.match(lines[0]) if lines else None
    if not match:
        raise RecordError(f"{path}: the first line names no signoff run, commit and exit status")
    verdicts = [line for line in lines if VERDICT.match(line)]
    if not verdicts:
        raise RecordError(f"{path}: no verdict line")
    return match.group(1), match.group(2), int(match.group(3)), verdicts[-1]


def _limits(text, where):
    match = LIMIT.match(text)
    if not text or not match or (match.group("low") is None and match.group("high") is None):
        raise RecordError(f"{where}: limit {text!r} is not 'at least A', 'at most B' or both")
    low, high = match.group("low"), match.group("high")
    return (None if low is None else float(low)), (None if high is None else float(high))


def read_table(path):
    """Signoff's rows of table.md, in order, as (about, limit, worst, unit, where, status)."""
    lines = [line for line in _read(path).splitlines() if line.strip()]
    cells = [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]
    if len(cells) < 3 or cells[0] != HEADER or set("".join(cells[1])) != {"-"}:
        raise RecordError(f"{path}: not signoff's table of rows")
    rows = []
    for number, line in enumerate(cells[2:], 3):
        where = f"{path}:{number}"
        if len(line) != len(HEADER):
            raise RecordError(f"{where}: {len(line)} cells, not {len(HEADER)}")
        about, limit, worst, unit, place, _, _, status = line
        if not about or not status:
            raise RecordError(f"{where}: a row without its name or status")
        if unit not in DECIMALS:
            raise RecordError(f"{where}: unit {unit!r} has no format here")
        low, high = _limits(limit, where)
        rows.append(Row("", about, limit, _number(worst, where) if worst else None, unit, place, status, low, high))
    return rows


def _corner(where):
    name = re.split(r"[ ,]", where, maxsplit=1)[0]
    return name if name in CORNERS else None


def read_values(path):
    """(netlist, {row: (unit, [(where, value)])}) of values.csv, rows in the file's order."""
    text = _read(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
        raise RecordError(f"{path}: not signoff's values.csv (columns row, where, value, unit, netlist)")
    rows, netlists = {}, set()
    for number, record in enumerate(reader, 2):
        where = f"{path}:{number}"
        if None in record.values() or None in record:
            raise RecordError(f"{where}: not five columns")
        if record["netlist"] not in NETLISTS:
            raise RecordError(f"{where}: netlist {record['netlist']!r} is neither layout nor schematic")
        netlists.add(record["netlist"])
        unit, values = rows.setdefault(record["row"], (record["unit"], []))
        if record["unit"] != unit:
            raise RecordError(f"{where}: row {record['row']} changes its unit")
        values.append((record["where"], _number(record["value"], where)))
    if not rows:
        raise RecordError(f"{path}: no values")
    if len(netlists) != 1:
        raise RecordError(f"{path}: values of both the schematic and the layout")
    return netlists.pop(), rows


def read_spec(path):
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("spec"), dict) or "verdict" not in data:
        raise RecordError(f"{path}: no verdict and spec check of signoff's report")
    return data


def _per_corner(name, values, where):
    corners = {}
    for place, value in values:
        corner = _corner(place)
        if corner is None:
            raise RecordError(f"{where}: row {name} has a value at {place!r}, which names no corner")
        corners.setdefault(corner, []).append(value)
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise RecordError(f"{where}: row {name} has no value at {', '.join(missing)}")
    return corners


def read(folder):
    """The Record in FOLDER. Rows of table.md are matched in order with the rows of values.csv;
    a row that signoff did not measure has no values, and a row with one value and no corner (the
    area) has no per-corner values."""
    folder = Path(folder)
    command, commit, exit_status, verdict = read_run(folder / "run.md")
    spec = read_spec(folder / "spec.json")
    rows = read_table(folder / "table.md")
    netlist, values = read_values(folder / "values.csv")
    if not verdict.startswith(f"SIGNOFF {spec['verdict']}"):
        raise RecordError(f"{folder}: run.md ends in {verdict!r}, spec.json says {spec['verdict']}")

    measured = [row for row in rows if row.worst is not None]
    if len(measured) != len(values):
        raise RecordError(f"{folder}: table.md has {len(measured)} measured rows, values.csv {len(values)}")
    corners = {}
    for row, (name, (unit, listed)) in zip(measured, values.items()):
        where = f"{folder / 'values.csv'}"
        if unit != row.unit:
            raise RecordError(f"{where}: row {name} is in {unit}, its row of table.md ({row.about}) in {row.unit}")
        if not any(math.isclose(value, row.worst, rel_tol=1e-4, abs_tol=1e-12) for _, value in listed):
            raise RecordError(f"{where}: row {name} has no value at table.md's worst {row.worst:g} ({row.about})")
        row.name = name
        if len(listed) == 1 and _corner(listed[0][0]) is None:
            continue
        corners[name] = _per_corner(name, listed, where)
    return Record(spec["name"], command, commit, exit_status, verdict, netlist, rows, corners)


FIGURE_HEADER = ["bench", "corner", "figure", "value"]


def read_figures(path):
    """{(bench, corner, figure): value} of a record's figures.csv, as keep writes it."""
    reader = csv.DictReader(_read(path).splitlines())
    if reader.fieldnames != FIGURE_HEADER:
        raise RecordError(f"{path}: not the figures of a record (columns {', '.join(FIGURE_HEADER)})")
    figures = {}
    for number, line in enumerate(reader, 2):
        where = f"{path}:{number}"
        if None in line or None in line.values():
            raise RecordError(f"{where}: not four columns")
        if line["corner"] not in CORNERS:
            raise RecordError(f"{where}: {line['corner']!r} names no corner")
        key = (line["bench"], line["corner"], line["figure"])
        value = _number(line["value"], where)
        if figures.get(key, value) != value:
            raise RecordError(f"{where}: {key[0]} {key[2]} at {key[1]} is given twice with different values")
        figures[key] = value
    if not figures:
        raise RecordError(f"{path}: no figures")
    return figures


# NOISE EFFICIENCY FACTOR
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def noise_efficiency(noise_uv, supply_na, celsius, band=(1.0, 10e3)):
    """NEF = Vni sqrt(2 Itot / (pi UT 4kT B)) of an input noise NOISE_UV (uVrms over BAND, Hz) at a
    supply current SUPPLY_NA and a temperature CELSIUS."""
    if noise_uv <= 0 or supply_na <= 0 or band[1] <= band[0]:
        raise RecordError(f"no noise efficiency of {noise_uv:g} uVrms at {supply_na:g} nA over {band}")
    kelvin = celsius + KELVIN
    thermal = BOLTZMANN * kelvin / CHARGE
    return noise_uv * 1e-6 * math.sqrt(2 * supply_na * 1e-9 / (math.pi * thermal * 4 * BOLTZMANN * kelvin
                                                               * (band[1] - band[0])))


def noise_efficiencies(figures):
    """{corner: (input noise uVrms, supply current nA, NEF)} from a record's bench figures."""
    found = {}
    for corner, (_, _, celsius) in CORNERS.items():
        noise = figures.get(("noise", corner, "input_noise"))
        supply = figures.get(("op", corner, "supply_current"))
        if noise is None or supply is None:
            raise RecordError(f"no {'input_noise of the noise bench' if noise is None else 'supply_current of the op bench'}"
                              f" at {corner}")
        found[corner] = (noise, supply, noise_efficiency(noise, supply, celsius))
    return found


def nef_main(folder):
    import sys
    try:
        found = noise_efficiencies(read_figures(Path(folder) / "figures.csv"))
    except RecordError as error:
        print(f"crisp nef: {error}", file=sys.stderr)
        return 2
    print(f"{'corner':10s}{'noise uVrms':>13s}{'supply nA':>11s}{'NEF':>8s}")
    for corner, (noise, supply, factor) in found.items():
        print(f"{corner:10s}{noise:13.2f}{supply:11.1f}{factor:8.2f}")
    corner = worst_efficiency(found)
    print(f"worst NEF {found[corner][2]:.2f} at {corner}")
    return 0


def worst_efficiency(found):
    """The corner of the greatest noise efficiency factor."""
    return max(found, key=lambda name: found[name][2])


# KEEPING A RUN
ECHO = re.compile(r"^(\w+) = (\S+)$")
# A run at one value of a row's at = {...}, such as tt_sel_1, and not a mismatch sample.
AT_RUN = re.compile(r"^(?!.*sample)([a-z][a-z0-9]*)_(-?\d+(?:\.\d+)?)$")


def _runs(bench, corner):
    """(label, run folder) of BENCH's runs at CORNER: the plain one as BENCH, and one for each
    parameter value as 'BENCH NAME=VALUE', in the order of the value."""
    runs = [(bench.name, bench / corner)] if (bench / corner).is_dir() else []
    at = []
    for folder in bench.glob(f"{corner}_*"):
        match = AT_RUN.match(folder.name[len(corner) + 1:])
        if match and folder.is_dir():
            at.append((match.group(1), float(match.group(2)), f"{bench.name} {match.group(1)}={match.group(2)}", folder))
    return runs + [(label, folder) for _, _, label, folder in sorted(at)]


def bench_figures(spec_folder):
    """[(bench, corner, figure, value)] of every figure that the decks printed at the corners,
    without the mismatch samples, from signoff's run logs under SPEC_FOLDER. A bench run at each
    value of a parameter is named with it (ac sel=4)."""
    spec_folder = Path(spec_folder)
    figures = []
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        for corner in CORNERS:
            for label, folder in _runs(bench, corner):
                log = folder / "run.log"
                if not log.is_file():
                    continue
                for number, line in enumerate(_read(log).splitlines(), 1):
                    match = ECHO.match(line)
                    if match:
                        value = _number(match.group(2), f"{log}:{number}")
                        figures.append((label, corner, match.group(1), value))
    if not figures:
        raise RecordError(f"{spec_folder}: no bench printed a figure")
    return figures


def keep(build_folder, out_folder):
    """Copy what signoff wrote in BUILD_FOLDER (build/signoff/BLOCK/) into OUT_FOLDER: table.md,
    values.csv, the spec check of report.json with its verdict (spec.json), and the figures that
    each bench printed at each corner (figures.csv)."""
    build_folder, out_folder = Path(build_folder), Path(out_folder)
    try:
        report = json.loads(_read(build_folder / "report.json"))
    except json.JSONDecodeError as error:
        raise RecordError(f"{build_folder / 'report.json'}: not JSON ({error})") from None
    if "spec" not in report.get("checks", {}):
        raise RecordError(f"{build_folder / 'report.json'}: no spec check")
    figures = bench_figures(build_folder / "spec")
    table, values = _read(build_folder / "spec" / "table.md"), _read(build_folder / "spec" / "values.csv")

    out_folder.mkdir(parents=True, exist_ok=True)
    (out_folder / "table.md").write_text(table)
    (out_folder / "values.csv").write_text(values)
    kept = {key: report.get(key) for key in ("version", "name", "verdict", "figures")}
    (out_folder / "spec.json").write_text(json.dumps(kept | {"spec": report["checks"]["spec"]}, indent=1) + "\n")
    with (out_folder / "figures.csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["bench", "corner", "figure", "value"])
        writer.writerows(figures)


# FORMATTING
def number(value, unit):
    decimals = DECIMALS[unit]
    return f"{round(value, decimals) + 0.0:,.{decimals}f}"


def margin(row):
    """Distance from the worst value to the nearer limit, negative where the limit is missed."""
    if row.worst is None:
        return None
    distances = []
    if row.low is not None:
        distances.append(row.worst - row.low)
    if row.high is not None:
        distances.append(row.high - row.worst)
    return min(distances)


def spread(values, unit):
    least, greatest = number(min(values), unit), number(max(values), unit)
    return least if least == greatest else f"{least} to {greatest}"


def _list_table(title, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in lines:
        out.append(f"   * - {line[0]}")
        out += [f"     - {item}" for item in line[1:]]
    return out


def tables(record, source):
    """The summary and the per-corner table of RECORD, as text for a document to include."""
    kind = NETLISTS[record.netlist]
    run = f"``{record.command}`` at {record.commit}"
    summary = [["Row", "Limit", "Worst", "Unit", "Where", "Margin", "Status"]]
    for row in record.rows:
        distance = margin(row)
        summary.append([row.about, row.limit, "" if row.worst is None else number(row.worst, row.unit), row.unit,
                        row.where, "" if distance is None else number(distance, row.unit), row.status])
    by_corner = [["Row", "Unit", *CORNERS]]
    for row in record.rows:
        if row.name in record.corners:
            values = record.corners[row.name]
            by_corner.append([row.about, row.unit, *(spread(values[corner], row.unit) for corner in CORNERS)])
    lines = [f".. Generated by {GENERATOR} from {source}; do not edit.", ""]
    verdict = " ".join(record.verdict.split()[:2])
    lines += _list_table(f"{record.block}, {kind}, {run}, {verdict}", summary)
    lines += [""] + _list_table(f"{record.block}, {kind} at every corner, {run}", by_corner)
    return "\n".join(lines) + "\n"


def main(folder, out=None):
    import sys
    try:
        text = tables(read(folder), str(folder).rstrip("/") + "/")
    except RecordError as error:
        print(f"crisp corners: {error}", file=sys.stderr)
        return 2
    if out:
        Path(out).write_text(text)
        print(f"wrote {out}")
    else:
        sys.stdout.write(text)
    return 0
