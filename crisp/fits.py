"""Fits of the low-voltage MOS devices for the hand model, from ngspice sweeps at every corner."""

import json
import math
import os
import shutil
import sys
from pathlib import Path

import numpy as np
from scipy import constants, optimize

from crisp import simulate

# DEVICES
# Finger widths and lengths (um) of the sweep, and the |V_GS| span of the current fit (V).
THIN = ((0.15, 0.4, 1.0, 3.0, 10.0), (1.0, 1.6, 4.0, 10.0), (0.1, 0.6))
THICK = ((0.3, 0.6, 1.0, 3.0, 10.0), (1.0, 2.0, 4.0, 10.0), (0.2, 0.7))
MODELS = {"sg13_lv_nmos": THIN, "sg13_lv_pmos": THIN, "sg13_hv_nmos": THICK, "sg13_hv_pmos": THICK}
DRAIN_V = 0.6                               # |V_DS| of the sweep
STEP_V = 0.005
TOP_V = 1.2
LEVELS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0)   # inversion levels of the stored tables
COMMAND = "python -m crisp fits"
# The model's cgg is the intrinsic figure; the overlaps to source and drain are added to it.
PARAMETERS = ("ids", "gm", "cgg", "cgsol", "cgdol", "ige")

# DRAIN SWEEP
# The thin-oxide devices (mirrors, cascodes, tail and pair) are swept in the drain at the gate
# voltage of each stored inversion level, and gds/ID is stored at these |V_DS| points.
DRAIN_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# The steps are fine near the knee, where gds/ID falls by a decade in 0.1 V.
DRAIN_POINTS = (0.05, 0.075, 0.1, 0.125, 0.15, 0.175, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.75, 0.9)
DRAIN_TOP_V = 0.9


class FitError(RuntimeError):
    """A sweep that did not run, or a fit that does not hold; the message names it."""


# EKV CURRENT
# I = Ispec * F((Vp - Vs) / UT) with Vp = kappa * (Vg - Vt0), F(x) = ln^2(1 + e^(x/2)), and
# every voltage taken from the bulk. In weak inversion F(x) = e^x.
def ekv(x):
    return np.logaddexp(0.0, np.asarray(x) / 2) ** 2


def ekv_slope(x):
    """dF/dx."""
    half = np.asarray(x) / 2
    return float(np.logaddexp(0.0, half) / (1 + np.exp(-half)))


def ekv_inverse(level):
    """x with F(x) = LEVEL."""
    root = math.sqrt(level)
    return 2 * (root + math.log(-math.expm1(-root)))


def moderation(level):
    """gm*UT/(kappa*I) at inversion level IC, from F: (1 - e^-sqrt(IC)) / sqrt(IC)."""
    root = math.sqrt(level)
    return -math.expm1(-root) / root


def thermal_voltage(celsius):
    return constants.k * (celsius + constants.zero_Celsius) / constants.e


# SWEEP DECK
def geometries(model):
    widths, lengths, _ = MODELS[model]
    return [(w, l) for w in widths for l in lengths]


def instance(index, model):
    return f"@n.x{index}.n{model}"


def deck(model, corner):
    sign = -1 if model.endswith("pmos") else 1
    lines = [f"{model} sweep for the hand model at {corner}", simulate.header(corner).rstrip("\n"),
             "vg g 0 0", f"vd d 0 {sign * DRAIN_V}"]
    saves = []
    for index, (w, l) in enumerate(geometries(model)):
        lines.append(f"x{index} d g 0 0 {model} w={w}u l={l}u")
        saves += [f"{instance(index, model)}[{name}]" for name in PARAMETERS]
    lines += [".save v(g) " + " ".join(saves),
              f".dc vg 0 {sign * TOP_V} {sign * STEP_V}",
              ".end"]
    return "\n".join(lines) + "\n"


def drain_deck(model, corner, gates):
    """Drain sweep of every geometry at the gate voltages GATES[index][level] (|V_GS|, V)."""
    sign = -1 if model.endswith("pmos") else 1
    lines = [f"{model} drain sweep for the hand model at {corner}", simulate.header(corner).rstrip("\n"),
             "vd d 0 0"]
    saves = []
    for index, (w, l) in enumerate(geometries(model)):
        for level, gate in enumerate(gates[index]):
            name = f"{index}_{level}"
            lines += [f"vg{name} g{name} 0 {sign * gate:.6g}", f"x{name} d g{name} 0 0 {model} w={w}u l={l}u"]
            saves += [f"{instance(name, model)}[{parameter}]" for parameter in ("ids", "gds")]
    lines += [".save v(d) " + " ".join(saves),
              f".dc vd 0 {sign * DRAIN_TOP_V} {sign * STEP_V}",
              ".end"]
    return "\n".join(lines) + "\n"


def sweep(text, folder):
    """Run the deck TEXT through spicelib in FOLDER, one ngspice thread; return {trace: array}."""
    from spicelib import RawRead
    from spicelib.simulators.ngspice_simulator import NGspiceSimulator

    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = folder / "sweep.sp"
    netlist.write_text(text)
    # spicelib starts ngspice in this process's environment. Its default compatibility mode
    # (-D ngbehavior) is meant for netlists of other simulators, so it is switched off.
    os.environ.update(PDK=simulate.KIT, SPICE_USERINIT_DIR=str(simulate.kit_folder()), OMP_NUM_THREADS="1")
    NGspiceSimulator.set_compatibility_mode("")
    code = NGspiceSimulator.run(netlist, cwd=folder, exe_log=True)
    log = (folder / "sweep.log").read_text() if (folder / "sweep.log").exists() else ""
    if code != 0 or not (folder / "sweep.raw").exists():
        raise FitError(f"{folder}: ngspice exited {code}")
    trouble = [line for line in log.splitlines() if simulate.TROUBLE.search(line)]
    if trouble:
        raise FitError(f"{folder}: {trouble[0].strip()}")
    raw = RawRead(str(folder / "sweep.raw"))
    return {name.lower(): np.real(raw.get_trace(name).get_wave()) for name in raw.get_trace_names()}


def trace(traces, index, model, name):
    key = f"{instance(index, model)}[{name}]".lower()
    for candidate in (key, f"i({key})"):
        if candidate in traces:
            return np.abs(traces[candidate])
    raise FitError(f"no trace {key} in the sweep")


# FITS
def fit_current(vgs, ids, thermal, span):
    """kappa, Vt0 (V) and Ispec (A) of the EKV current over the |V_GS| SPAN, and the rms log error."""
    inside = (vgs >= span[0] - 1e-9) & (vgs <= span[1] + 1e-9) & (ids > 0)
    if inside.sum() < 10:
        raise FitError("too few sweep points to fit the current")
    v, logs = vgs[inside], np.log(ids[inside])

    def residual(values):
        kappa, vt0, log_spec = values
        return np.log(ekv(kappa * (v - vt0) / thermal)) + log_spec - logs

    start = (0.8, 0.4, math.log(1e-7))
    result = optimize.least_squares(residual, start, bounds=([0.3, -0.5, -40.0], [1.0, 1.5, 0.0]))
    if not result.success:
        raise FitError(f"the current fit did not converge ({result.message})")
    kappa, vt0, log_spec = result.x
    return kappa, vt0, math.exp(log_spec), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_geometry(traces, index, model, w, l, thermal):
    vgs = np.abs(traces["v(g)"])
    ids = trace(traces, index, model, "ids")
    kappa, vt0, spec, error = fit_current(vgs, ids, thermal, MODELS[model][2])

    gm = trace(traces, index, model, "gm")
    gate = trace(traces, index, model, "ige")
    cgg = sum(trace(traces, index, model, name) for name in ("cgg", "cgsol", "cgdol"))
    slope = np.abs(np.gradient(gate, vgs))
    table = {name: [] for name in ("vgs", "gm_ratio", "cgg", "ig", "ig_slope")}
    for level in LEVELS:
        at = float(np.interp(math.log(level * spec), np.log(np.maximum(ids, 1e-30)), vgs))
        table["vgs"].append(at)
        table["gm_ratio"].append(float(np.interp(at, vgs, gm / ids)) * thermal / kappa / moderation(level))
        table["cgg"].append(float(np.interp(at, vgs, cgg)))
        table["ig"].append(float(np.interp(at, vgs, gate)))
        table["ig_slope"].append(float(np.interp(at, vgs, slope)))
    return {"w": w, "l": l, "kappa": kappa, "vt0": vt0, "i_spec": spec,
            "i0": spec * math.exp(-kappa * vt0 / thermal), "log_error": error,
            "levels": {name: [round_figure(value) for value in values] for name, values in table.items()}}


def round_figure(value, digits=5):
    return float(f"{value:.{digits}g}")


def drain_ratios(traces, name, model):
    """gds/ID (1/V) of the drain sweep's instance NAME at each of DRAIN_POINTS."""
    vds = np.abs(traces["v(d)"])
    ids = trace(traces, name, model, "ids")
    gds = trace(traces, name, model, "gds")
    ratios = []
    for point in DRAIN_POINTS:
        current, conductance = float(np.interp(point, vds, ids)), float(np.interp(point, vds, gds))
        if current <= 0 or conductance <= 0:
            raise FitError(f"{model} x{name}: drain current {current:.3g} A and gds {conductance:.3g} S at {point} V")
        ratios.append(round_figure(conductance / current))
    return ratios


def fit_corner(model, corner, folder):
    traces = sweep(deck(model, corner), Path(folder) / "gate")
    thermal = thermal_voltage(simulate.CORNERS[corner][2])
    rows = []
    for index, (w, l) in enumerate(geometries(model)):
        row = fit_geometry(traces, index, model, w, l, thermal)
        rows.append({key: round_figure(value) if isinstance(value, float) else value for key, value in row.items()})
    if model in DRAIN_MODELS:
        gates = [row["levels"]["vgs"] for row in rows]
        drains = sweep(drain_deck(model, corner, gates), Path(folder) / "drain")
        for index, row in enumerate(rows):
            row["gds_ratio"] = [drain_ratios(drains, f"{index}_{level}", model) for level in range(len(LEVELS))]
    return rows


def fit_all(folder, corners=None, progress=print):
    corners = corners or list(simulate.CORNERS)
    data = {"generator": f"{COMMAND}, do not edit", "command": f"{COMMAND} -o model/fits.json",
            "drain_v": DRAIN_V, "fit_range_v": {model: list(grid[2]) for model, grid in MODELS.items()},
            "levels": list(LEVELS), "drain_points_v": list(DRAIN_POINTS), "models": {}}
    for model in MODELS:
        data["models"][model] = {}
        for corner in corners:
            rows = fit_corner(model, corner, Path(folder) / model / corner)
            worst = max(row["log_error"] for row in rows)
            progress(f"{model} {corner}: {len(rows)} geometries, worst rms log error {worst:.3f}")
            data["models"][model][corner] = rows
    return data


def dump(data):
    """JSON with one line for each fitted geometry."""
    head = {key: value for key, value in data.items() if key != "models"}
    lines = ["{"] + [f" {json.dumps(key)}: {json.dumps(value)}," for key, value in head.items()] + [' "models": {']
    models = list(data["models"].items())
    for number, (model, corners) in enumerate(models):
        lines.append(f"  {json.dumps(model)}: {{")
        for index, (corner, rows) in enumerate(corners.items()):
            lines.append(f"   {json.dumps(corner)}: [")
            lines += [f"    {json.dumps(row)}" + ("," if place < len(rows) - 1 else "") for place, row in enumerate(rows)]
            lines.append("   ]" + ("," if index < len(corners) - 1 else ""))
        lines.append("  }" + ("," if number < len(models) - 1 else ""))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def main(out, folder):
    try:
        data = fit_all(folder)
    except (FitError, simulate.SimulationError) as error:
        print(f"crisp fits: {error}", file=sys.stderr)
        return 2
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(dump(data))
    print(f"wrote {out}")
    return 0
