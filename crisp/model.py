"""Hand model of the capacitive-feedback stage, from the stored device fits."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize

from crisp import benches, fits, simulate

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
FITS = Path(__file__).resolve().parent.parent / "model" / "fits.json"
STAGES = 4


class ModelError(ValueError):
    """A sizing, corner or fit the model cannot use; the message names it."""


def thermal_voltage(celsius):
    """UT = kT/q."""
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


# DEVICE FITS
def load_fits(path=FITS):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("models"), dict):
        raise ModelError(f"{path}: no models in the fits")
    return data


@dataclass
class Device:
    """One device at one corner: EKV figures and tables against the inversion level."""
    kappa: float
    vt0: float                   # V, from the bulk
    i_spec: float                # A, the whole device
    area: float                  # um2, all fingers
    levels: dict                 # name: values at fits.LEVELS, per um2 for capacitances and gate current
    thermal: float               # UT at the corner, V
    drain: list | None = None    # gds/ID (1/V) at each of fits.LEVELS and each of DRAIN_POINTS
    drain_points: tuple = ()     # |V_DS| of the drain table, V

    def current(self, gate, source=0.0, drain=None):
        """Drain current (A) with every voltage from the bulk, the pMOS ones as magnitudes."""
        pinch = self.kappa * (gate - self.vt0)
        forward = self.i_spec * float(fits.ekv((pinch - source) / self.thermal))
        if drain is None:
            return forward
        return forward - self.i_spec * float(fits.ekv((pinch - drain) / self.thermal))

    def table(self, name, level):
        """A stored figure at inversion level LEVEL, interpolated in log(IC) and clamped."""
        logs = [math.log(value) for value in fits.LEVELS]
        return _interpolate(logs, self.levels[name], math.log(level))

    def drain_conductance(self, current, vds):
        """gds (S) at CURRENT (A) and |V_DS| VDS (V), from the stored drain sweep: log(gds/ID)
        interpolated in V_DS and in log(IC), both clamped to the stored span."""
        if self.drain is None:
            raise ModelError("the device has no drain fits")
        logs = [math.log(value) for value in fits.LEVELS]
        by_level = [_interpolate(list(self.drain_points), [math.log(ratio) for ratio in row], vds)
                    for row in self.drain]
        return current * math.exp(_interpolate(logs, by_level, math.log(current / self.i_spec)))


def _interpolate(xs, ys, x):
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for index in range(1, len(xs)):
        if x <= xs[index]:
            part = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + part * (ys[index] - ys[index - 1])
    raise ModelError(f"cannot interpolate at {x}")


def _bracket(values, value):
    """Indices and weight of VALUE between the sorted VALUES, clamped at the ends."""
    logs = [math.log(item) for item in values]
    target = min(max(math.log(value), logs[0]), logs[-1])
    for index in range(1, len(logs)):
        if target <= logs[index]:
            return index - 1, index, (target - logs[index - 1]) / (logs[index] - logs[index - 1])
    return len(logs) - 2, len(logs) - 1, 1.0


def device(data, model, corner, w, l, ng=1):
    """Fit of a device of total width W (um), length L and NG fingers, interpolated over the
    stored geometries in log W and log L: kappa and Vt0 as they are, Ispec per square, and
    capacitances and gate currents per um2."""
    if model not in data["models"]:
        raise ModelError(f"no fits of {model}")
    if corner not in data["models"][model]:
        raise ModelError(f"no fits of {model} at {corner}")
    rows = {(row["w"], row["l"]): row for row in data["models"][model][corner]}
    widths = sorted({w for w, _ in rows})
    lengths = sorted({l for _, l in rows})
    if len(rows) != len(widths) * len(lengths):
        raise ModelError(f"the fits of {model} at {corner} are not a full grid")

    finger = w / ng
    w0, w1, wpart = _bracket(widths, finger)
    l0, l1, lpart = _bracket(lengths, l)
    corners = [(widths[a], lengths[b], (wpart if a == w1 else 1 - wpart) * (lpart if b == l1 else 1 - lpart))
               for a in (w0, w1) for b in (l0, l1)]

    def blend(figure):
        return sum(weight * figure(rows[(gw, gl)], gw, gl) for gw, gl, weight in corners)

    kappa = blend(lambda row, gw, gl: row["kappa"])
    vt0 = blend(lambda row, gw, gl: row["vt0"])
    spec_square = math.exp(blend(lambda row, gw, gl: math.log(row["i_spec"] * gl / gw)))
    levels = {}
    for name in data["models"][model][corner][0]["levels"]:
        scale = (lambda gw, gl: gw * gl) if name in ("cgg", "ig", "ig_slope") else (lambda gw, gl: 1.0)
        levels[name] = [blend(lambda row, gw, gl, index=index: row["levels"][name][index] / scale(gw, gl))
                        for index in range(len(fits.LEVELS))]
    drain, points = None, ()
    if all("gds_ratio" in rows[(gw, gl)] for gw, gl, _ in corners):
        points = tuple(data.get("drain_points_v", fits.DRAIN_POINTS))
        drain = [[blend(lambda row, gw, gl, level=level, point=point: row["gds_ratio"][level][point])
                  for point in range(len(points))] for level in range(len(fits.LEVELS))]
    thermal = thermal_voltage(simulate.CORNERS[corner][2])
    return Device(kappa, vt0, spec_square * w / l, w * l, levels, thermal, drain, points)


# BIAS POINTS
def gate_for(item, current):
    """Gate voltage (V from the bulk) at which a saturated device carries CURRENT."""
    level = current / item.i_spec
    return item.vt0 + item.thermal * fits.ekv_inverse(level) / item.kappa


# SELF-BIASED STACKS
def stack_with_currents(source, cascode, ics, icasc):
    """Gate (V from the bulk) and source-device V_DS of a self-biased stack whose source device
    carries ICS and whose cascode carries ICASC, the cascode saturated."""
    thermal = source.thermal

    def drop(gate):
        level = icasc / cascode.i_spec
        return cascode.kappa * (gate - cascode.vt0) - thermal * fits.ekv_inverse(level)

    def mismatch(gate):
        return source.current(gate, 0.0, drop(gate)) - ics

    low = max(source.vt0, cascode.vt0) - 1.0
    gates = [low + step * 0.005 for step in range(600)]
    for first, second in zip(gates, gates[1:]):
        if drop(first) > 0 and drop(second) > 0 and mismatch(first) * mismatch(second) <= 0:
            gate = optimize.brentq(mismatch, first, second, xtol=1e-9)
            return gate, drop(gate)
    raise ModelError(f"no operating point for a stack of {ics * 1e9:.2f} nA and {icasc * 1e9:.2f} nA")


def stack_at_gate(source, cascode, gate):
    """Current and source-device V_DS of a self-biased stack whose gate sits at GATE."""

    def mismatch(drop):
        return source.current(gate, 0.0, drop) - cascode.current(gate, drop)

    top = gate * 2 + 1.0
    drop = optimize.brentq(mismatch, 1e-9, top, xtol=1e-12)
    return cascode.current(gate, drop), drop


@dataclass
class Stack:
    """Small-signal figures (S) of one side of a self-biased stack: the source device's gate
    transconductance and drain conductance, and the cascode's gate and source transconductances
    and its drain conductance at the side's own V_DS."""
    gate_gm: float
    drain: float
    cascode_gm: float
    cascode_source: float
    cascode_drain: float


def stack_conductances(source, cascode, gate, drop, current, cascode_current, cascode_vds):
    """Stack figures at the operating point: gate (V from the bulk), DROP across the source device,
    the two devices' CURRENT and CASCODE_CURRENT, and the cascode's |V_DS|. The gate
    transconductances are the EKV figures; the drain conductances come from the drain fits."""
    thermal = source.thermal
    forward = (source.kappa * (gate - source.vt0)) / thermal
    reverse = forward - drop / thermal
    cascode_forward = (cascode.kappa * (gate - cascode.vt0) - drop) / thermal
    gate_gm = source.kappa * source.i_spec * (fits.ekv_slope(forward) - fits.ekv_slope(reverse)) / thermal
    cascode_source = cascode.i_spec * fits.ekv_slope(cascode_forward) / thermal
    return Stack(gate_gm, source.drain_conductance(current, drop), cascode.kappa * cascode_source, cascode_source,
                 cascode.drain_conductance(cascode_current, cascode_vds))


def cascode_output(stack, below=0.0):
    """Output conductance of a cascode whose gate is held, over its source device and BELOW, any
    further conductance on the source node."""
    under = stack.drain + below
    return stack.cascode_drain * under / (stack.cascode_source + stack.cascode_drain + under)


def folded_mirror(diode, output, pair_drain, top_diode, top_output):
    """Fold factor and output conductance (S) of the self-biased folded mirror.

    DIODE and OUTPUT are the two sides' Stack figures, PAIR_DRAIN the drain conductance of each
    input device on its folding node, and TOP_DIODE and TOP_OUTPUT the output conductances of the
    top sources on the diode node and on out. The fold factor is the mirror's output current over
    the pair's differential current with out held. The node voltages are the mirror gate, the
    diode side's folding node and the output side's folding node.
    """
    def solve(pair_p, pair_n, out):
        matrix = np.array([
            [diode.cascode_gm + diode.cascode_drain + top_diode, -(diode.cascode_source + diode.cascode_drain), 0.0],
            [diode.cascode_gm + diode.cascode_drain - diode.gate_gm,
             -(diode.cascode_source + diode.cascode_drain + diode.drain + pair_drain), 0.0],
            [output.cascode_gm - output.gate_gm, 0.0,
             -(output.cascode_source + output.cascode_drain + output.drain + pair_drain)],
        ])
        forcing = np.array([0.0, -pair_p, -pair_n - output.cascode_drain * out])
        gate, _, folded = np.linalg.solve(matrix, forcing)
        return output.cascode_gm * gate - output.cascode_source * folded + output.cascode_drain * (out - folded)

    fold = abs(solve(-0.5, 0.5, 0.0))
    conductance = solve(0.0, 0.0, 1.0) + top_output
    return fold, conductance


# AMPLIFIER
def mim_pf(sizing, corner):
    """Unit capacitance from the kit's area figure and the MIM corner."""
    factor = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}[simulate.CORNERS[corner][1]]
    return sizing.capacitor.unit_pf * factor


def input_noise(density, unit, units, band=benches.NOISE_BAND_HZ):
    """rms input-referred voltage (V) over BAND of a white current DENSITY (A2/Hz) into one gate.

    The closed loop refers a current into either gate to the input as i / (2 pi f units Cu) at
    every frequency, above and below the gate-bias corner alike, because the signal gain falls
    below the corner as the noise gain does.
    """
    return math.sqrt(density / (2 * math.pi * units * unit) ** 2 * (1 / band[0] - 1 / band[1]))


def first_stage_share(stages=STAGES, gain=4.0):
    """First stage's share of the output rms noise of a chain of equal stages with equal input noise."""
    powers = [gain ** (2 * (stages - index)) for index in range(stages)]
    return math.sqrt(powers[0] / sum(powers))


def first_stage_share_closed(stages=STAGES, gain=4.0):
    ratio = gain ** -2
    return math.sqrt((1 - ratio) / (1 - ratio ** stages))


def predict(sizing, corner="tt", data=None, load_pf=benches.LOAD_PF, vdd=1.2):
    """Every figure of the hand model for SIZING at CORNER, in SI units, as a dict."""
    data = data or load_fits()
    if corner not in simulate.CORNERS:
        raise ModelError(f"unknown corner {corner!r}")
    devices = sizing.devices
    thermal = thermal_voltage(simulate.CORNERS[corner][2])

    def fit(name):
        item = devices[name]
        if item.model not in fits.MODELS:
            raise ModelError(f"device.{name}: {item.model} has no fits")
        return device(data, item.model, corner, item.w, item.l, item.ng)

    # MIRRORS OF THE REFERENCE
    reference = sizing.reference_na * 1e-9
    gate_n = gate_for(fit("reference"), reference)
    bias = fit("bias_sink").current(gate_n)
    feed = fit("feed_sink").current(gate_n)
    follower_sink = fit("follower_sink").current(gate_n)
    replica = fit("replica_sink").current(gate_n)

    # PMOS BIAS, TOP SOURCES AND TAIL
    gate_p, bias_drop = stack_with_currents(fit("bias_source"), fit("bias_cascode"), bias, bias)
    top, top_drop = stack_at_gate(fit("top_source"), fit("top_cascode"), gate_p)
    tail = fit("tail").current(gate_p)

    # INPUT PAIR
    pair = fit("pair")
    pair_current = tail / 2
    level = pair_current / pair.i_spec
    gm = pair.kappa * pair_current / thermal * fits.moderation(level) * pair.table("gm_ratio", level)

    # BOTTOM MIRROR
    bottom_source, bottom_cascode = fit("bottom_source"), fit("bottom_cascode")
    bottom_gate, bottom_drop = stack_with_currents(bottom_source, bottom_cascode, pair_current + top, top)

    # FOLDED MIRROR AND OUTPUT CONDUCTANCE, WITH OUT AT VREF
    # The diode side's cascode drains into the mirror gate, the output side's into out; the pair's
    # drains sit on the folding nodes, its sources on the tail node a source-gate voltage above vref.
    out = benches.VREF
    shared = (bottom_source, bottom_cascode, bottom_gate, bottom_drop, pair_current + top, top)
    diode = stack_conductances(*shared, bottom_gate - bottom_drop)
    output = stack_conductances(*shared, out - bottom_drop)
    pair_drain = pair.drain_conductance(pair_current, gate_for(pair, pair_current) + out - bottom_drop)
    top_shared = (fit("top_source"), fit("top_cascode"), gate_p, top_drop, top, top)
    top_diode = cascode_output(stack_conductances(*top_shared, vdd - top_drop - bottom_gate))
    top_output = cascode_output(stack_conductances(*top_shared, vdd - top_drop - out))
    fold, out_conductance = folded_mirror(diode, output, pair_drain, top_diode, top_output)
    if out_conductance <= 0:
        raise ModelError(f"the output conductance comes to {out_conductance:.3g} S")

    supply = reference + bias + 2 * top + tail + feed + 2 * (follower_sink + replica)

    # GATE DIVIDER AND LOOP
    unit = mim_pf(sizing, corner) * 1e-12
    units = sizing.capacitor.units
    gate_cap = pair.table("cgg", level) * pair.area
    total = units * unit + gate_cap
    feedback = unit / total
    load = load_pf * 1e-12 + unit * (total - unit) / total
    dc_loop = feedback * gm * fold / out_conductance
    pole = out_conductance / (2 * math.pi * load)
    if dc_loop <= 1:
        raise ModelError(f"the loop gain at DC is {dc_loop:.3g}, so the loop has no crossover")
    crossover = pole * math.sqrt(dc_loop ** 2 - 1)
    loop = loop_gain(dc_loop, pole, benches.FIGURE_HZ)
    closed = abs(loop / (1 + loop))
    gain_error = 1 - closed

    # GATE BIAS
    # The replica's source is the level shifter's drain, which sits above the common node of the
    # pseudo-resistors by the difference of the two matched devices' gate voltages. Each
    # pseudo-resistor sits at V_DS = 0 with its bulk on the common node, and the two are in series.
    feed_gate = gate_for(fit("feed_reference"), feed)
    level_current = fit("feed").current(feed_gate) - replica
    follower_current = follower_sink - level_current
    if level_current <= 0 or follower_current <= 0:
        raise ModelError(f"the gate-bias follower has no operating point ({level_current * 1e9:.2f} nA in the "
                         f"level shifter, {follower_current * 1e9:.2f} nA in the follower)")
    follower = fit("follower")
    shift = thermal / follower.kappa * (fits.ekv_inverse(level_current / follower.i_spec)
                                        - fits.ekv_inverse(follower_current / follower.i_spec))
    pseudo = fit("pseudo_resistor")
    gate_pseudo = gate_for(fit("replica"), replica) - shift
    conductance = pseudo.i_spec * fits.ekv_slope(pseudo.kappa * (gate_pseudo - pseudo.vt0) / thermal) / thermal / 2
    fhp = conductance / (2 * math.pi * unit)
    gate_current = abs(pair.table("ig", level) * pair.area)
    gate_slope = abs(pair.table("ig_slope", level) * pair.area)
    dc_feedback = conductance / (conductance + gate_slope)
    ideal_gain = units * unit / total / feedback
    closed_loop_gain = ideal_gain * closed / math.sqrt(1 + (fhp / benches.FIGURE_HZ) ** 2)

    # NOISE ON BOTH GATES, INPUT-REFERRED
    celsius = simulate.CORNERS[corner][2]
    element_noise = math.sqrt(2) * input_noise(4 * BOLTZMANN * (celsius + KELVIN) * conductance, unit, units)
    gate_noise = math.sqrt(2) * input_noise(2 * CHARGE * gate_current, unit, units)

    return {
        "thermal_voltage": thermal, "reference_current": reference, "bias_current": bias,
        "top_current": top, "tail_current": tail, "pair_current": pair_current,
        "supply_current": supply, "pair_level": level, "pair_kappa": pair.kappa, "gm": gm,
        "bias_drop": bias_drop, "top_drop": top_drop, "bottom_drop": bottom_drop,
        "bias_gate": gate_p, "bottom_gate": bottom_gate, "fold_factor": fold,
        "unit_capacitance": unit, "gate_capacitance": gate_cap, "gate_total": total,
        "feedback_factor": feedback, "ideal_gain": ideal_gain, "closed_loop_gain": closed_loop_gain,
        "gain_ratio": closed_loop_gain / ideal_gain,
        "output_load": load, "output_conductance": out_conductance, "dc_loop_gain": dc_loop, "output_pole": pole,
        "crossover": crossover, "loop_gain_200": abs(loop), "gain_error": gain_error,
        "level_shift": shift, "element_conductance": conductance, "fhp": fhp, "gate_current": gate_current,
        "gate_slope": gate_slope, "dc_feedback_factor": dc_feedback,
        "element_noise": element_noise, "gate_current_noise": gate_noise,
    }


def loop_gain(dc_loop, pole, hertz):
    """Loop gain (complex) of a single-pole loop at HERTZ."""
    return dc_loop / complex(1, hertz / pole)


def imbalance_error(total, difference):
    """Gain error of a gate capacitance DIFFERENCE (F) more on gn than on gp, TOTAL on gp."""
    return difference / total
