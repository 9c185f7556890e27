"""Wiring capacitance of the gate nets and the couplings that move the closed-loop gain, from an extracted netlist."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from crisp import netlist

# LIMITS
# From the gain error budget of the architecture.
MAX_GATE_DIFFERENCE_FF = 5.0
MAX_COUPLING_FF = 0.5

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class ParasiticsError(ValueError):
    """An extracted netlist that cannot be read, or lacks a net the figures need."""


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ParasiticsError(f"{text!r} is not a SPICE number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE.get(suffix, 1.0)


def net_of(node):
    """The extracted node NET__PLACE lies on net NET; a node with no double underscore is the net itself."""
    return node.split("__")[0]


@dataclass
class Wiring:
    pairs: dict          # frozenset of two nets (or one, to itself) to fF
    totals: dict         # net to fF, every capacitor on it

    def between(self, a, b):
        return self.pairs.get(frozenset((a, b)), 0.0)

    def total(self, net):
        if net not in self.totals:
            raise ParasiticsError(f"the extracted netlist has no capacitance on {net}")
        return self.totals[net]


def read(path, block):
    """Sum every capacitor of the block's subcircuit by the pair of nets it joins, in fF."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParasiticsError(f"cannot read {path} ({error.strerror})") from None
    pairs, totals = {}, {}
    inside = ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == block
            continue
        if word == ".ends" and inside:
            inside, ended = False, True
            continue
        if not inside or word[0] != "c":
            continue
        if len(fields) < 4:
            raise ParasiticsError(f"{path}:{number}: a capacitor needs two nodes and a value: {line.strip()}")
        try:
            value = spice_number(fields[3]) * 1e15
        except ParasiticsError as error:
            raise ParasiticsError(f"{path}:{number}: {error}") from None
        if value < 0 or not math.isfinite(value):
            raise ParasiticsError(f"{path}:{number}: capacitance {fields[3]} is not a positive value")
        a, b = net_of(fields[1]), net_of(fields[2])
        key = frozenset((a, b))
        pairs[key] = pairs.get(key, 0.0) + value
        totals[a] = totals.get(a, 0.0) + value
        if b != a:
            totals[b] = totals.get(b, 0.0) + value
    if not ended:
        raise ParasiticsError(f"{path}: no complete .subckt {block}")
    if not pairs:
        raise ParasiticsError(f"{path}: .subckt {block} holds no capacitor; was it extracted with parasitics?")
    return Wiring(pairs, totals)


# FIGURES
@dataclass
class Quality:
    gate_p: float            # wiring on gp, fF
    gate_n: float
    out_to_gp: float         # out and fb, which every closed-loop bench joins
    in_to_gn: float
    in_to_gp: float          # beside the input units
    fb_to_gn: float          # beside the feedback unit
    gain: float              # with these parasitics and an ideal amplifier
    ideal_gain: float
    gp_to_bias: float        # to the inner nets of gp's own gate-bias element
    gn_to_bias: float        # of gn's, which carry about half of out

    @property
    def gate_difference(self):
        return abs(self.gate_p - self.gate_n)

    @property
    def gain_error(self):
        return self.gain / self.ideal_gain - 1

    def misses(self):
        rows = [("gate difference", self.gate_difference, MAX_GATE_DIFFERENCE_FF),
                ("out to gp", self.out_to_gp, MAX_COUPLING_FF),
                ("in to gn", self.in_to_gn, MAX_COUPLING_FF)]
        return [(name, value, limit) for name, value, limit in rows if value > limit]


def closed_loop_gain(unit_ff, units, wiring_p, wiring_n, in_p, in_n, out_p, out_n):
    """Gain of the capacitive divider with an ideal amplifier, which holds gp equal to gn.

    Charge balance on each gate, with in_x and out_x the capacitance from in and from out to gate x and wiring_x
    every other capacitance on it. Coupling between the two gates carries no charge when they are equal.
    """
    total_p = units * unit_ff + wiring_p
    total_n = units * unit_ff + wiring_n
    input_p, input_n = units * unit_ff + in_p, in_n
    output_p, output_n = out_p, unit_ff + out_n
    return (input_p * total_n - input_n * total_p) / (output_n * total_p - output_p * total_n)


def quality(wiring, design):
    gp, gn = _gate("xpair_p"), _gate("xpair_n")
    cap = design.capacitor
    unit_ff = cap.unit_pf * 1e3
    apart = wiring.between(gp, gn)
    gate_p, gate_n = wiring.total(gp), wiring.total(gn)
    out_p = wiring.between("out", gp) + wiring.between("fb", gp)
    out_n = wiring.between("out", gn) + wiring.between("fb", gn)
    in_p, in_n = wiring.between("in", gp), wiring.between("in", gn)
    gain = closed_loop_gain(unit_ff, cap.units, gate_p - apart, gate_n - apart, in_p, in_n, out_p, out_n)
    to_bias = [sum(wiring.between(gate, net) for net in bias_nets(side)) for gate, side in ((gp, "p"), (gn, "n"))]
    return Quality(gate_p, gate_n, out_p, in_n, in_p, out_n, gain, float(cap.units), *to_bias)


def bias_nets(side):
    """Inner nets of the gate-bias element of side p or n, which the netlist names for their side."""
    return sorted({net for _, _, *terminals in netlist.TRANSISTORS for net in terminals if net.endswith(f"_{side}")})


def _gate(instance):
    for name, _, _, gate, _, _ in netlist.TRANSISTORS:
        if name == instance:
            return gate
    raise ParasiticsError(f"the netlist has no {instance}")


def report(figures, source):
    lines = [
        f"layout quality of {source}",
        f"  wiring on gp             {figures.gate_p:8.3f} fF",
        f"  wiring on gn             {figures.gate_n:8.3f} fF",
        f"  gate difference          {figures.gate_difference:8.3f} fF   limit {MAX_GATE_DIFFERENCE_FF:g}",
        f"  out and fb to gp         {figures.out_to_gp:8.3f} fF   limit {MAX_COUPLING_FF:g}",
        f"  in to gn                 {figures.in_to_gn:8.3f} fF   limit {MAX_COUPLING_FF:g}",
        f"  in to gp, beside units   {figures.in_to_gp:8.3f} fF",
        f"  fb to gn, beside unit    {figures.fb_to_gn:8.3f} fF",
        f"  gp to its gate bias      {figures.gp_to_bias:8.3f} fF",
        f"  gn to its gate bias      {figures.gn_to_bias:8.3f} fF",
        f"  predicted gain           {figures.gain:8.5f}      ideal {figures.ideal_gain:g}, error {figures.gain_error * 100:+.3f}%",
    ]
    misses = figures.misses()
    for name, value, limit in misses:
        lines.append(f"MISS {name}: {value:.3f} fF over {limit:g} fF")
    lines.append("LAYOUT QUALITY " + ("FAIL" if misses else "PASS"))
    return "\n".join(lines)


def main(design, path):
    try:
        figures = quality(read(path, design.block), design)
    except ParasiticsError as error:
        print(f"crisp: {error}")
        print("LAYOUT QUALITY FAIL")
        return 1
    print(report(figures, path))
    return 1 if figures.misses() else 0
