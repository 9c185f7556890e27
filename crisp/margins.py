"""Headroom of every self-biased cascode stack, from one op on the schematic at each corner."""

import csv
import math
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from crisp import benches, netlist, simulate
from crisp.model import thermal_voltage

# A subthreshold device counts as saturated from |V_DS| = 4 UT up, where its drain term
# exp(-V_DS/UT) takes less than 2% off the current.
SATURATION_UT = 4

SWING = (benches.VREF - benches.OUTPUT_VPP / 2, benches.VREF + benches.OUTPUT_VPP / 2)

# SELF-BIASED STACKS
# (stack, source device, cascode)
STACKS = (
    ("bias", "xbias_source", "xbias_cascode"),
    ("top_a", "xtop_source_a", "xtop_cascode_a"),
    ("top_b", "xtop_source_b", "xtop_cascode_b"),
    ("bottom_a", "xbottom_source_a", "xbottom_cascode_a"),
    ("bottom_b", "xbottom_source_b", "xbottom_cascode_b"),
)
LOW_EDGE = "bottom_b"                # its cascode's drain is out
HIGH_EDGE = "top_b"

PROBE = re.compile(r"^(node|current) (\w+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class MarginError(ValueError):
    """A stack, corner or op figure the report cannot use; the message names it."""


@dataclass
class Stack:
    name: str
    source: str
    ics: float                       # A
    icasc: float
    ratio: float                     # k, cascode W/L over source W/L
    thermal: float                   # UT, V
    formula: float                   # V_DS of the source device, V
    simulated: float

    @property
    def split(self):
        return self.ics / self.icasc

    @property
    def difference(self):
        return self.simulated - self.formula


@dataclass
class Corner:
    name: str
    stacks: list
    out_min: float
    out_max: float
    margin_low: float                # V
    margin_high: float

    def edges(self):
        return [(self.margin_low, self.name, "low", LOW_EDGE),
                (self.margin_high, self.name, "high", HIGH_EDGE)]


# FORMULAS
def corner_thermal_voltage(corner):
    if corner not in simulate.CORNERS:
        raise MarginError(f"unknown corner {corner!r}")
    return thermal_voltage(simulate.CORNERS[corner][2])


def stack_drop(thermal, ratio, ics, icasc):
    """V_DS across the source device of a self-biased stack, both devices in subthreshold."""
    if ratio <= 0 or ics <= 0 or icasc <= 0:
        raise MarginError(f"stack drop needs positive k and currents, got k {ratio}, "
                          f"Ics {ics}, Icasc {icasc}")
    return thermal * math.log(1 + ratio * ics / icasc)


def output_window(bottom_drop, top_drop, vdd, thermal):
    out_min = bottom_drop + SATURATION_UT * thermal
    out_max = vdd - top_drop - SATURATION_UT * thermal
    return out_min, out_max


def window_margins(out_min, out_max, swing=SWING):
    return swing[0] - out_min, out_max - swing[1]


def least(edges):
    """The edge with the least margin, from (margin, corner, side, stack) rows."""
    edges = list(edges)
    if not edges:
        raise MarginError("no margins to compare")
    return min(edges, key=lambda edge: edge[0])


def is_short(margin):
    return margin < 0


# SIZING
def transistor(instance):
    """Role and drain, gate, source and bulk nets of a netlist instance."""
    for name, device_role, *nets in netlist.TRANSISTORS:
        if name == instance:
            return device_role, nets
    raise MarginError(f"{instance}: no such instance in the netlist")


def terminals(instance):
    return transistor(instance)[1]


def device(sizing, instance):
    name = transistor(instance)[0]
    if name not in sizing.devices:
        raise MarginError(f"{instance}: the sizing has no device {name!r}")
    return sizing.devices[name]


def stack_ratio(sizing, source, cascode):
    source_device = device(sizing, source)
    cascode_device = device(sizing, cascode)
    return (cascode_device.w / cascode_device.l) / (source_device.w / source_device.l)


# OP DECK
def bench_nets(deck):
    """Bench net of each subcircuit port, from the deck's xdut line."""
    for line in deck.splitlines():
        words = line.split()
        if words and words[0] == "xdut":
            return dict(zip(netlist.PORTS, words[1:-1]))
    raise MarginError("the op deck has no xdut line")


def probed_nets():
    nets = []
    for _, source, _ in STACKS:
        drain, _, supply, _ = terminals(source)
        nets += [net for net in (drain, supply) if net not in nets]
    return nets


def op_deck(sizing, generator="python -m crisp margins"):
    deck = benches.op_deck(sizing, generator)
    ports = bench_nets(deck)

    probes = []
    for net in probed_nets():
        if ports.get(net) == "0":
            continue
        vector = f"v({ports[net]})" if net in ports else f"v(xdut.{net})"
        probes += [f"let node_{net} = {vector}", f'echo "node {net} = $&node_{net}"']
    for _, source, cascode in STACKS:
        for instance in (source, cascode):
            model = device(sizing, instance).model
            probes += [f"let current_{instance} = @n.xdut.{instance}.n{model}[ids]",
                       f'echo "current {instance} = $&current_{instance}"']

    if "\nop\n" not in deck:
        raise MarginError("the op deck has no op line")
    return deck.replace("\nop\n", "\nop\n" + "\n".join(probes) + "\n", 1)


def grounded_nets(deck):
    return [net for net, bench in bench_nets(deck).items() if bench == "0"]


def parse_op(text):
    """Node voltages and drain currents printed by the op deck, strictly."""
    nodes, currents = {}, {}
    for line in text.splitlines():
        line = line.strip()
        if line.split(" ", 1)[0] not in ("node", "current"):
            continue
        match = PROBE.match(line)
        if not match:
            raise MarginError(f"unparsed line in the op output: {line!r}")
        kind, name, value = match.groups()
        (nodes if kind == "node" else currents)[name] = float(value)
    return nodes, currents


# REPORT
def _figure(table, name, kind):
    if name not in table:
        raise MarginError(f"no {kind} {name} in the op output")
    return table[name]


def corner_report(sizing, corner, nodes, currents):
    thermal = corner_thermal_voltage(corner)
    stacks = {}
    for name, source, cascode in STACKS:
        drain, _, supply, _ = terminals(source)
        ics = abs(_figure(currents, source, "current"))
        icasc = abs(_figure(currents, cascode, "current"))
        ratio = stack_ratio(sizing, source, cascode)
        simulated = abs(_figure(nodes, drain, "node") - _figure(nodes, supply, "node"))
        stacks[name] = Stack(name, source, ics, icasc, ratio, thermal,
                             stack_drop(thermal, ratio, ics, icasc), simulated)

    vdd = _figure(nodes, "vdd", "node")
    out_min, out_max = output_window(stacks[LOW_EDGE].simulated, stacks[HIGH_EDGE].simulated,
                                     vdd, thermal)
    margin_low, margin_high = window_margins(out_min, out_max)
    return Corner(corner, list(stacks.values()), out_min, out_max, margin_low, margin_high)


def run_op(sizing, deck, corner, build):
    """Run DECK at CORNER in its own folder under BUILD; return ngspice's log."""
    build = Path(build)
    cell = build / f"{sizing.block}.spice"
    build.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.emit(sizing, "python -m crisp margins"))
    folder = build / corner
    simulate.run(deck, folder, corner=corner, cells=[cell])
    return (folder / "run.log").read_text()


def measure(sizing, corner, build):
    deck = op_deck(sizing)
    nodes, currents = parse_op(run_op(sizing, deck, corner, build))
    for net in grounded_nets(deck):
        nodes[net] = 0.0
    return corner_report(sizing, corner, nodes, currents)


def _verdict(margin):
    return "short" if is_short(margin) else "pass"


def format_corner(report):
    process, cap, celsius = simulate.CORNERS[report.name]
    header = (f"{'stack':10s}{'source':20s}{'Ics nA':>9s}{'Icasc nA':>10s}{'split':>7s}{'k':>7s}"
              f"{'UT mV':>8s}{'formula mV':>12s}{'simulated mV':>14s}{'diff mV':>9s}")
    lines = [f"{report.name} (mos_{process}, cap_{cap}, {celsius} C)", header]
    for stack in report.stacks:
        lines.append(
            f"{stack.name:10s}{stack.source:20s}{stack.ics * 1e9:9.2f}{stack.icasc * 1e9:10.2f}"
            f"{stack.split:7.2f}{stack.ratio:7.2f}{stack.thermal * 1e3:8.2f}"
            f"{stack.formula * 1e3:12.1f}{stack.simulated * 1e3:14.1f}{stack.difference * 1e3:+9.1f}")
    lines += [
        f"out_min {report.out_min:.3f} V ({LOW_EDGE}), margin to {SWING[0]:.2f} V "
        f"{report.margin_low * 1e3:+.1f} mV",
        f"out_max {report.out_max:.3f} V ({HIGH_EDGE}), margin to {SWING[1]:.2f} V "
        f"{report.margin_high * 1e3:+.1f} mV",
    ]
    margin, corner, side, stack = least(report.edges())
    lines.append(f"{corner}: least margin {margin * 1e3:+.1f} mV at the {side} edge ({stack}), "
                 f"{_verdict(margin)}")
    return "\n".join(lines)


def worst(reports):
    return least(edge for report in reports for edge in report.edges())


def format_verdict(reports):
    margin, corner, side, stack = worst(reports)
    return (f"verdict: least margin {margin * 1e3:+.1f} mV at {corner}, {side} edge ({stack}), "
            f"{_verdict(margin)}")


def write_csv(reports, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    edges = {LOW_EDGE: ("out_min", "margin_low"), HIGH_EDGE: ("out_max", "margin_high")}
    with path.open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "stack", "source", "ics_na", "icasc_na", "split", "k", "ut_mv",
                         "vds_formula_mv", "vds_simulated_mv", "difference_mv",
                         "window_edge_v", "margin_mv"])
        for report in reports:
            for stack in report.stacks:
                edge, margin = ("", "")
                if stack.name in edges:
                    edge_name, margin_name = edges[stack.name]
                    edge = f"{getattr(report, edge_name):.4f}"
                    margin = f"{getattr(report, margin_name) * 1e3:.1f}"
                writer.writerow([report.name, stack.name, stack.source, f"{stack.ics * 1e9:.3f}",
                                 f"{stack.icasc * 1e9:.3f}", f"{stack.split:.4f}",
                                 f"{stack.ratio:.4f}", f"{stack.thermal * 1e3:.3f}",
                                 f"{stack.formula * 1e3:.2f}", f"{stack.simulated * 1e3:.2f}",
                                 f"{stack.difference * 1e3:.2f}", edge, margin])
    return path


def main(sizing, corners, build="build/margins", csv_path=None, stream=None):
    """Print the report for every corner; return 1 when a margin is short."""
    stream = stream or sys.stdout
    for corner in corners:
        if corner not in simulate.CORNERS:
            raise MarginError(f"unknown corner {corner!r}")

    reports = []
    for number, corner in enumerate(corners, 1):
        print(f"margins: {corner} ({number} of {len(corners)})", file=sys.stderr, flush=True)
        start = time.monotonic()
        reports.append(measure(sizing, corner, build))
        print(f"margins: {corner} done in {time.monotonic() - start:.0f} s", file=sys.stderr,
              flush=True)
        print(format_corner(reports[-1]), end="\n\n", file=stream, flush=True)

    print(format_verdict(reports), file=stream)
    if csv_path:
        write_csv(reports, csv_path)
    return 1 if is_short(worst(reports)[0]) else 0
