import math
import re
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from crisp import benches, blocks, netlist, records, simulate, sizing

GENERATOR = "python -m crisp datasheet"
DESIGN = "designs/stage4.toml"         # the sizing when none is given
BUILD = "build/datasheet"
CORNER = "tt"
SUPPLY_V = 1.2
HARMONICS = 9
WIDTH = 100                            # of the lines of the document

# PLOTS
PLOT_INCHES = (7, 4)
PLOT_DPI = 100

# AGREEMENT WITH THE RECORD
# (figure, bench of the record, relative tolerance, absolute tolerance, unit, about)
HELD = (
    ("gain", "ac", 1e-3, None, "V/V", "closed-loop gain at 200 Hz"),
    ("bandwidth", "ac", 0.02, None, "kHz", "upper -3 dB point"),
    ("crossover", "loop", 0.02, None, "kHz", "loop-gain crossover"),
    ("phase_margin", "loop", None, 1.0, "deg", "phase margin"),
    ("thd", "tran", 0.10, None, "%", "THD at 0.7 Vpp output"),
)

# PINS
# (kind, function) of each port, filled in from the sizing and the benches
PINS = {
    "vdd": ("supply", "positive supply, {supply:g} V"),
    "vss": ("supply", "ground and substrate"),
    "in": ("input", "signal input, drives the {units} non-inverting units"),
    "out": ("output", "amplifier output, drives a {load:g} pF load"),
    "fb": ("input", "feedback node, tied to ``out`` by the level above"),
    "vref": ("input", "gate reference, {vref:g} V. The rows hold at {vref:g} V, and other values are not "
                      "characterised."),
    "ibias": ("input", "reference current, {reference:g} nA sunk to ``vss``"),
}

# WHAT ONE BLOCK'S FIGURES DEPEND ON
# Words a block's datasheet adds where a reader looks: after the function of a pin, and beside the
# THD figures, under the specification tables and in the distortion section.
DEPENDS = {
    "stage16": {
        "pins": {"vref": "With ``vref`` 5% low, stage16 misses its THD row at fs_hot."},
        "thd": ("The THD figures are taken with the benches' {shunt} ohm shunt on every node. stage16's THD "
                "depends on that shunt and is higher without it, though within the row at the seven corners."),
    },
}

DESCRIPTION = (
    "``{block}`` is a gain-of-{gain} amplifier built around a single-stage folded cascode with a PMOS input pair. "
    "The gain is set by the ratio of the MIM capacitors on the two input gates, whose DC level is held by "
    "pseudo-resistors. Every bias current of the block is mirrored from the reference current into ``ibias``."
)


class DatasheetError(ValueError):
    """An input the datasheet cannot be made from, or a sweep that contradicts the record."""


# FILES OF A BLOCK
class Files(NamedTuple):
    record: str
    extracted: str
    out: str
    picture: str                       # beside the document, drawn by make picture
    plots: dict                        # beside the document


def files(block):
    """The default Files of BLOCK."""
    return Files(f"runs/{block}/signoff/", f"build/extracted/{block}.spice", f"doc/{block}_datasheet.rst",
                 f"{block}_layout.png", {"closed_loop": f"{block}_closed_loop.png",
                                         "loop_gain": f"{block}_loop_gain.png", "spectrum": f"{block}_thd.png"})


def load_sizing(path, table=blocks.TABLE):
    """The sizing at PATH, whose block must be laid out in the block table."""
    try:
        design = sizing.load(path)
    except sizing.SizingError as error:
        message = str(error)
        raise DatasheetError(message if message.startswith(f"{path}:") else f"{path}: {message}") from None
    try:
        laid_out = blocks.find(design.block, table).layout
    except blocks.BlockError as error:
        raise DatasheetError(str(error)) from None
    if not laid_out:
        raise DatasheetError(f"{path}: {design.block} has no layout in {table}, so it has no datasheet")
    return design


# PIN TABLE
def pins(design):
    """[(pin, kind, function)] in the order of the subcircuit's ports."""
    unknown = [pin for pin in netlist.PORTS if pin not in PINS]
    extra = [pin for pin in PINS if pin not in netlist.PORTS]
    if unknown or extra:
        raise DatasheetError(f"the pin table does not match the ports {', '.join(netlist.PORTS)}")
    values = {"supply": SUPPLY_V, "units": design.capacitor.units, "load": benches.LOAD_PF, "vref": benches.VREF,
              "reference": design.reference_na}
    added = DEPENDS.get(design.block, {}).get("pins", {})
    if any(pin not in netlist.PORTS for pin in added):
        raise DatasheetError(f"the words added to the pins of {design.block} name a pin that is not a port")
    rows = []
    for pin in netlist.PORTS:
        kind, function = PINS[pin]
        function = function.format(**values)
        if pin in added:
            function += " " + added[pin]
        rows.append((pin, kind, function))
    return rows


def thd_words(block):
    """The paragraph on what BLOCK's THD figures depend on, or [] where the block has none."""
    words = DEPENDS.get(block, {}).get("thd")
    return _paragraph(words.format(shunt=benches.SHUNT_OHM)) if words else []


def unmet(record):
    """[(row, status)] of every row whose status is other than plain met."""
    return [(row.about, row.status) for row in record.rows if row.status != "met"]


# RECORD
def recorded(figures, corner=CORNER):
    """{figure: value} of the held figures at CORNER from a record's figures.csv."""
    values = {}
    for name, bench, *_ in HELD:
        key = (bench, corner, name)
        if key not in figures:
            raise DatasheetError(f"the record has no {bench} figure {name} at {corner}")
        values[name] = figures[key]
    return values


def area(record, spec):
    """(area in um2, the area row) of the record."""
    key = f"{record.block}.area_um2"
    value = spec.get("figures", {}).get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DatasheetError(f"spec.json has no figure {key}")
    rows = [row for row in record.rows if row.name == "area"]
    if len(rows) != 1 or rows[0].high is None:
        raise DatasheetError("table.md has no area row with an upper limit")
    return float(value), rows[0]


# SWEEPS
def with_output(deck, file_name, vectors, lets=()):
    """DECK with LETS and a wrdata line of VECTORS into FILE_NAME at the end of its control block."""
    lines = deck.split("\n")
    if ".endc" not in lines:
        raise DatasheetError("the deck has no .endc")
    end = len(lines) - 1 - lines[::-1].index(".endc")
    added = [*lets, "set wr_singlescale", "set wr_vecnames", f"wrdata {file_name} {' '.join(vectors)}"]
    return "\n".join(lines[:end] + ["", "* SWEEP OUTPUT OF THE DATASHEET", *added] + lines[end:])


def read_sweep(path, vectors):
    """(scale, {vector: values}) of a wrdata file with a single scale and a header line."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or lines[0].split()[1:] != list(vectors):
        raise DatasheetError(f"{path}: not a sweep of {', '.join(vectors)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            row = []
        if len(row) != len(vectors) + 1 or not all(math.isfinite(value) for value in row):
            raise DatasheetError(f"{path}:{number}: not {len(vectors) + 1} numbers")
        rows.append(row)
    columns = np.array(rows).T
    if len(rows) < 2 or not np.all(np.diff(columns[0]) > 0):
        raise DatasheetError(f"{path}: the scale does not rise through two points or more")
    return columns[0], dict(zip(vectors, columns[1:]))


# FIGURES OF THE SWEEPS
def crossings(values, level, falling):
    """(index, fraction) of every crossing of LEVEL between neighbouring points."""
    values = np.asarray(values)
    found = []
    for index in range(len(values) - 1):
        before, after = values[index], values[index + 1]
        if (falling and before > level >= after) or (not falling and before < level <= after):
            found.append((index, (level - before) / (after - before)))
    return found


def _between(scale, index, fraction):
    return float(scale[index] + fraction * (scale[index + 1] - scale[index]))


def closed_loop_figures(frequency, magnitude):
    """Gain at 200 Hz (V/V), upper -3 dB point (kHz) and lower -3 dB point (Hz), interpolated as
    ngspice's meas interpolates."""
    gain = float(np.interp(benches.FIGURE_HZ, frequency, magnitude))
    level = gain / math.sqrt(2)
    falls, rises = crossings(magnitude, level, True), crossings(magnitude, level, False)
    if not falls or not rises:
        raise DatasheetError("the closed-loop sweep has no upper or no lower -3 dB point")
    return {"gain": gain, "bandwidth": _between(frequency, *falls[-1]) / 1e3,
            "low_corner": _between(frequency, *rises[0])}


def loop_figures(frequency, magnitude, phase):
    """Loop gain at 200 Hz (dB), first unity crossing (kHz) and phase margin (deg)."""
    falls = crossings(magnitude, 1.0, True)
    if not falls:
        raise DatasheetError("the loop gain never falls through unity in the sweep")
    index, fraction = falls[0]
    crossing_phase = _between(phase, index, fraction)
    return {"loop_gain_200": 20 * math.log10(float(np.interp(benches.FIGURE_HZ, frequency, magnitude))),
            "crossover": _between(frequency, index, fraction) / 1e3, "phase_margin": 180 + crossing_phase,
            "crossing_phase": crossing_phase}


def harmonics(period, count=HARMONICS):
    """Amplitudes of harmonics 1 to COUNT in one period sampled evenly, its end point left out."""
    period = np.asarray(period, dtype=float)
    if len(period) <= 2 * count:
        raise DatasheetError(f"{len(period)} samples are too few for {count} harmonics")
    spectrum = np.fft.rfft(period) / len(period)
    return 2 * np.abs(spectrum[1:count + 1])


def thd(amplitudes):
    """THD in percent of the harmonics above the first."""
    if not amplitudes[0] > 0:
        raise DatasheetError("the fundamental is zero")
    return 100 * math.sqrt(float(np.sum(np.square(amplitudes[1:])))) / float(amplitudes[0])


def last_period(samples):
    """The samples of the tran bench's last period, as its deck takes them."""
    points = round(1e6 / benches.FIGURE_HZ / benches.STEP_US)
    last = benches.PERIODS * points
    if len(samples) != last + 1:
        raise DatasheetError(f"the transient has {len(samples)} points, not {last + 1}")
    return np.asarray(samples[last - points:last])


# AGREEMENT
def disagreements(read, record):
    """A line for every held figure of READ that is off its figure in RECORD by more than its tolerance."""
    problems = []
    for name, _, relative, absolute, unit, about in HELD:
        if name not in read or name not in record:
            problems.append(f"no {about} to compare")
            continue
        difference = read[name] - record[name]
        if relative is not None and abs(difference) > relative * abs(record[name]):
            problems.append(f"{about} {read[name]:.6g} {unit} is {difference / record[name]:+.2%} from the "
                            f"record's {record[name]:.6g} {unit}, past {relative:.1%}")
        if absolute is not None and abs(difference) > absolute:
            problems.append(f"{about} {read[name]:.6g} {unit} is {difference:+.3g} {unit} from the "
                            f"record's {record[name]:.6g} {unit}, past {absolute:g} {unit}")
    return problems


# RUNS
# (deck, file, vectors, lines that make the vectors, figures the deck must print) of each bench
SWEEPS = {
    "ac": (benches.ac_deck, "closed_loop.txt", ["closed_magnitude", "closed_phase"],
           ["let closed_magnitude = vm(out)", "let closed_phase = cph(v(out)) * 180 / pi"], ("gain", "bandwidth")),
    "loop": (benches.loop_deck, "loop_gain.txt", ["loop_magnitude", "loop_phase"], [],
             ("loop_gain_200", "crossover", "phase_margin")),
    "tran": (benches.tran_deck, "out.txt", ["out"], [], ("thd",)),
}


def sweep_deck(bench, design):
    make, file_name, vectors, lets, _ = SWEEPS[bench]
    return with_output(make(design, GENERATOR), file_name, vectors, lets)


def run_sweep(bench, design, cell, folder):
    """(printed figures, (scale, {vector: values})) of BENCH at tt on CELL, run in FOLDER."""
    _, file_name, vectors, _, expect = SWEEPS[bench]
    figures = simulate.run(sweep_deck(bench, design), folder, corner=CORNER, cells=[cell], expect=expect)
    return figures, read_sweep(Path(folder) / file_name, vectors)


def _runs(design, extracted, build):
    """{bench: (scale, {vector: values})} of every bench of SWEEPS on EXTRACTED, two runs at once."""
    # The transient is started first, because it takes longer than the two sweeps together.
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {bench: pool.submit(run_sweep, bench, design, extracted, Path(build) / bench)
                   for bench in ("tran", "ac", "loop")}
        return {bench: future.result()[1] for bench, future in futures.items()}


def read_off(sweeps):
    """The figures of the sweeps, with the spectrum, as {figure: value} and the harmonic amplitudes."""
    frequency, closed = sweeps["ac"]
    figures = closed_loop_figures(frequency, closed["closed_magnitude"])
    loop_frequency, loop = sweeps["loop"]
    figures |= loop_figures(loop_frequency, loop["loop_magnitude"], loop["loop_phase"])
    amplitudes = harmonics(last_period(sweeps["tran"][1]["out"]))
    figures["thd"] = thd(amplitudes)
    return figures, amplitudes


# PLOTS
def _figure(rows=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, 1, figsize=PLOT_INCHES, sharex=True, squeeze=False)
    return pyplot, figure, [row[0] for row in axes]


def _save(pyplot, figure, path, source):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata={"Software": GENERATOR, "Source": source})
    pyplot.close(figure)


def plot_closed_loop(path, block, frequency, magnitude, phase, figures, source):
    pyplot, figure, (top, bottom) = _figure(2)
    decibels = 20 * np.log10(magnitude)
    gain_db = 20 * math.log10(figures["gain"])
    top.semilogx(frequency, decibels, color="tab:blue")
    top.plot([benches.FIGURE_HZ], [gain_db], "o", color="black")
    top.annotate(f"{figures['gain']:.4f} V/V at {benches.FIGURE_HZ} Hz", (benches.FIGURE_HZ, gain_db),
                 xytext=(8, 6), textcoords="offset points", fontsize=8)
    corners = ((figures["low_corner"], f"{figures['low_corner']:.2f} Hz"),
               (figures["bandwidth"] * 1e3, f"{figures['bandwidth']:.2f} kHz"))
    for hertz, label in corners:
        top.plot([hertz], [gain_db - 20 * math.log10(math.sqrt(2))], "v", color="tab:red")
        top.axvline(hertz, color="tab:red", linestyle=":", linewidth=0.8)
        bottom.axvline(hertz, color="tab:red", linestyle=":", linewidth=0.8)
        top.annotate(f"-3 dB, {label}", (hertz, gain_db - 3), xytext=(4, -14), textcoords="offset points",
                     fontsize=8, color="tab:red")
    top.set_ylabel("magnitude (dB)")
    top.set_ylim(min(decibels.min(), gain_db - 40), gain_db + 10)
    bottom.semilogx(frequency, phase, color="tab:blue")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    for axis in (top, bottom):
        axis.grid(True, which="both", linewidth=0.3)
    top.set_title(f"{block} closed loop, in to out, at {CORNER}", fontsize=9)
    _save(pyplot, figure, path, source)


def plot_loop_gain(path, block, frequency, magnitude, phase, figures, source):
    pyplot, figure, (top, bottom) = _figure(2)
    crossover = figures["crossover"] * 1e3
    top.semilogx(frequency, 20 * np.log10(magnitude), color="tab:blue")
    top.axhline(0, color="black", linewidth=0.6)
    top.plot([benches.FIGURE_HZ], [figures["loop_gain_200"]], "o", color="black")
    top.annotate(f"{figures['loop_gain_200']:.1f} dB at {benches.FIGURE_HZ} Hz",
                 (benches.FIGURE_HZ, figures["loop_gain_200"]), xytext=(8, 4), textcoords="offset points", fontsize=8)
    top.plot([crossover], [0], "o", color="tab:red")
    top.annotate(f"crossover {figures['crossover']:.2f} kHz", (crossover, 0), xytext=(6, 6),
                 textcoords="offset points", fontsize=8, color="tab:red")
    top.set_ylabel("loop gain (dB)")
    bottom.semilogx(frequency, phase, color="tab:blue")
    bottom.axhline(-180, color="black", linewidth=0.6)
    bottom.annotate("", (crossover, figures["crossing_phase"]), xytext=(crossover, -180),
                    arrowprops={"arrowstyle": "<->", "color": "tab:red"})
    bottom.annotate(f"phase margin {figures['phase_margin']:.1f} deg", (crossover, -135), xytext=(6, 0),
                    textcoords="offset points", fontsize=8, color="tab:red")
    for axis in (top, bottom):
        axis.axvline(crossover, color="tab:red", linestyle=":", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    bottom.set_ylabel("loop phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(min(float(np.min(phase)), -200), max(float(np.max(phase)), 0) + 20)
    top.set_title(f"{block} loop gain, double injection at fb, at {CORNER}", fontsize=9)
    _save(pyplot, figure, path, source)


def plot_spectrum(path, block, amplitudes, distortion, source):
    pyplot, figure, (axis,) = _figure()
    order = np.arange(1, len(amplitudes) + 1)
    relative = 20 * np.log10(np.maximum(amplitudes / amplitudes[0], 1e-12))
    floor = 20 * math.floor(relative.min() / 20) - 20
    axis.vlines(order, floor, relative, color="tab:blue", linewidth=2)
    axis.plot(order, relative, "o", color="tab:blue")
    for number, value in zip(order[1:], relative[1:]):
        axis.annotate(f"{value:.1f}", (number, value), xytext=(0, 5), textcoords="offset points", ha="center",
                      fontsize=8)
    axis.set_xticks(order)
    axis.set_ylim(floor, 10)
    axis.set_xlabel("harmonic")
    axis.set_ylabel("magnitude of out (dBc)")
    axis.grid(True, axis="y", linewidth=0.3)
    axis.set_title(f"{block} spectrum of out over the last period at {CORNER}, "
                   f"{benches.OUTPUT_VPP:g} Vpp at {benches.FIGURE_HZ} Hz, THD {distortion:.3f}%", fontsize=9)
    _save(pyplot, figure, path, source)


# DOCUMENT
def _list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _paragraph(text, indent=""):
    return textwrap.wrap(text, WIDTH, initial_indent=indent, subsequent_indent=indent, break_on_hyphens=False,
                         break_long_words=False) + [""]


def _heading(text, mark):
    return [text, mark * len(text), ""]


def _tolerance(relative, absolute, unit):
    return f"{relative:.1%}".replace(".0%", "%") if relative is not None else f"{absolute:g} {unit}"


OPEN_LINE = re.compile(r"^\s+fail (\S+): .*\[open: (.*)\]$")
CHECK_LINE = re.compile(r"^(PASS|FAIL|OPEN|N/A|ERROR)\s+(\w+)\s")


def open_items(run_text):
    """(check, item, pending reason) of every item that the run failed and the pending list held."""
    items, check = [], None
    for line in run_text.splitlines():
        heading = CHECK_LINE.match(line)
        if heading:
            check = heading.group(2)
            continue
        found = OPEN_LINE.match(line)
        if found:
            items.append((check, found.group(1), found.group(2)))
    return items


def document(record, source, spec, design, read, record_figures, extracted, record_folder_text=""):
    """The datasheet as reStructuredText. READ holds the figures of the sweeps, RECORD_FIGURES the
    record's held figures at tt."""
    run = f"``{record.command}`` at {record.commit}"
    named = files(design.block)
    lines = [f".. Generated by {GENERATOR} from {source}; do not edit.", ""]
    lines += _heading(f"{record.block} datasheet", "=")
    lines += _paragraph(DESCRIPTION.format(block=record.block, gain=design.capacitor.units))

    # PINS
    lines += _heading("Pins", "-")
    lines += _list_table(f"Pins of {record.block}, in the order of the subcircuit", ["Pin", "Kind", "Function"],
                         [(f"``{pin}``", kind, function) for pin, kind, function in pins(design)], (1, 1, 4))

    # SPECIFICATION
    lines += _heading("Specification", "-")
    lines += _paragraph(f"Every figure in this section is signoff's own, on the {records.NETLISTS[record.netlist]}, "
                        f"from the record of {run} (``{source}``). The first table gives the worst figure of each "
                        "row, where it fell, its margin to the nearer limit and signoff's status. The second gives "
                        "the figures at every corner.")
    tables = records.tables(record, source)
    lines += [tables[tables.index(".. list-table::"):].rstrip("\n"), ""]
    lines += thd_words(record.block)
    listed = unmet(record)
    if listed:
        lines += _paragraph("The rows below have a status other than met, given in signoff's words.")
        lines += [f"- {about}: {status}" for about, status in listed] + [""]
    else:
        lines += _paragraph("Every row is met.")

    # FREQUENCY RESPONSE
    lines += _heading("Frequency response", "-")
    lines += _paragraph(f"We ran the ac bench (closed loop from ``in`` to ``out``) and the loop bench (double "
                        f"injection at ``fb``) at {CORNER} on ``{extracted}``, the netlist that signoff extracts "
                        f"from the layout, with ``{GENERATOR}``. The figures below were read off their sweeps, and "
                        "THD off the spectrum in the next section. The generator stops when a figure is further "
                        f"from the record's figure at {CORNER} than the tolerance given, because the plots must "
                        "describe the circuit of the specification table.")
    rows = []
    for name, _, relative, absolute, unit, about in HELD:
        rows.append((about, unit, records.number(read[name], unit), records.number(record_figures[name], unit),
                     _tolerance(relative, absolute, unit)))
    lines += _list_table(f"Figures of the sweeps at {CORNER} against the record of {run}",
                         ["Figure", "Unit", "Sweep", "Record", "Held to"], rows)
    lines += [f".. figure:: {named.plots['closed_loop']}",
              f"   :alt: closed-loop magnitude and phase of {record.block} at {CORNER}", ""]
    lines += _paragraph(f"Closed-loop gain from ``in`` to ``out`` at {CORNER} with the gain at "
                        f"{benches.FIGURE_HZ} Hz and both -3 dB points, ac bench on ``{extracted}``.", "   ")
    lines += [f".. figure:: {named.plots['loop_gain']}",
              f"   :alt: loop gain and phase of {record.block} at {CORNER}", ""]
    lines += _paragraph(f"Loop gain at {CORNER} with the crossover and the phase margin, loop bench on "
                        f"``{extracted}``.", "   ")

    # DISTORTION
    lines += _heading("Distortion", "-")
    lines += _paragraph(f"The tran bench drives ``out`` to {benches.OUTPUT_VPP:g} Vpp at {benches.FIGURE_HZ} Hz "
                        f"and runs {benches.PERIODS} periods from the operating point. We ran it at {CORNER} on the "
                        "same netlist and took a DFT of ``out`` over the last period. THD is taken over harmonics "
                        f"2 to {HARMONICS}.")
    lines += thd_words(record.block)
    lines += [f".. figure:: {named.plots['spectrum']}", f"   :alt: harmonics of out in dBc at {CORNER}", ""]
    lines += _paragraph(f"Harmonics of ``out`` relative to the fundamental at {CORNER}, tran bench on "
                        f"``{extracted}``.", "   ")

    # LAYOUT
    value, row = area(record, spec)
    kind = "stretch row" if "stretch" in row.status else "row"
    lines += _heading("Layout", "-")
    lines += [f".. image:: {named.picture}", f"   :alt: {record.block} layout", ""]
    lines += _paragraph(f"The bounding box of the cell covers {records.number(value, row.unit)} {row.unit} "
                        f"(figure ``{record.block}.area_um2`` of signoff's report). The {kind} allows at most "
                        f"{records.number(row.high, row.unit)} {row.unit}, and signoff reports it as {row.status}.")

    # OPEN ITEMS
    items = open_items(record_folder_text)
    if items:
        lines += _heading("Open items", "-")
        lines += _paragraph(f"The run's verdict is ``{' '.join(record.verdict.split()[:2])}``. signoff failed these "
                            f"items, and each stands in ``signoff/pending`` with the reason quoted.")
        lines += [f"- {check} {item}: {reason}" for check, item, reason in items] + [""]

    # RUN
    lines += _heading("Run", "-")
    lines += _list_table(f"The sign-off run of the record ``{source}``", ["Item", "Value"], [
        ("command", f"``{record.command}``"),
        ("commit", record.commit),
        ("signoff", f"version {spec['version']}"),
        ("verdict", f"``{record.verdict}``"),
    ])
    return "\n".join(lines).rstrip("\n") + "\n"


# COMMAND
def inputs(record_folder, design, design_path, out):
    """(record, spec, figures of the record at tt) after every check that needs no simulation."""
    try:
        record = records.read(record_folder)
        spec = records.read_spec(Path(record_folder) / "spec.json")
        figures = records.read_figures(Path(record_folder) / "figures.csv")
    except records.RecordError as error:
        raise DatasheetError(str(error)) from None
    if record.block != design.block:
        raise DatasheetError(f"the record {record_folder} is of {record.block} and the sizing {design_path} "
                             f"of {design.block}")
    if not isinstance(spec.get("version"), str):
        raise DatasheetError(f"{Path(record_folder) / 'spec.json'}: no version of signoff")
    area(record, spec)
    picture = Path(out).parent / files(design.block).picture
    if not picture.is_file():
        raise DatasheetError(f"{picture}: no layout picture (make picture draws it)")
    return record, spec, recorded(figures)


def write(record_folder=None, design_path=DESIGN, extracted=None, out=None, build=BUILD):
    """Run the benches, check their figures against the record and write the datasheet and its plots.
    The record, extracted netlist and document left out are those of the sizing's block."""
    design = load_sizing(design_path)
    named = files(design.block)
    record_folder = record_folder or named.record
    extracted = extracted or named.extracted
    out = out or named.out
    source = str(record_folder).rstrip("/") + "/"
    record, spec, record_figures = inputs(record_folder, design, design_path, out)
    if not Path(extracted).is_file():
        raise DatasheetError(f"{extracted}: no extracted netlist (make build, then signoff extract "
                             f"signoff/{design.block}.toml writes it)")
    try:
        sweeps = _runs(design, extracted, build)
    except simulate.SimulationError as error:
        raise DatasheetError(str(error)) from None
    read, amplitudes = read_off(sweeps)
    problems = disagreements(read, record_figures)
    if problems:
        raise DatasheetError(f"the sweeps at {CORNER} contradict the record: " + "; ".join(problems))

    # PLOTS AND DOCUMENT
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    frequency, closed = sweeps["ac"]
    plot_closed_loop(out.parent / named.plots["closed_loop"], design.block, frequency, closed["closed_magnitude"],
                     closed["closed_phase"], read, source)
    loop_frequency, loop = sweeps["loop"]
    plot_loop_gain(out.parent / named.plots["loop_gain"], design.block, loop_frequency, loop["loop_magnitude"],
                   loop["loop_phase"], read, source)
    plot_spectrum(out.parent / named.plots["spectrum"], design.block, amplitudes, read["thd"], source)
    run_text = (Path(record_folder) / "run.md").read_text()
    out.write_text(document(record, source, spec, design, read, record_figures, extracted, run_text))
    return out, [out.parent / name for name in named.plots.values()], read, record_figures


def main(record=None, design=DESIGN, extracted=None, out=None, build=BUILD):
    try:
        path, plots, read, record_figures = write(record, design, extracted, out, build)
    except DatasheetError as error:
        print(f"crisp datasheet: {error}", file=sys.stderr)
        return 2
    for name, _, _, _, unit, about in HELD:
        print(f"{about}: {read[name]:.6g} {unit} off the sweep, {record_figures[name]:.6g} {unit} in the record")
    for plot in plots:
        print(f"wrote {plot}")
    print(f"wrote {path}")
    return 0
