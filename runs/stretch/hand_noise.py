import copy
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from crisp import benches, model, sizing  # noqa: E402

HERE = ROOT / "runs" / "stretch"
CORNERS = ("tt", "ff_hot")
LOW, HIGH = benches.NOISE_BAND_HZ
LIMIT_UV = 40.0
FEEDBACK_LEAST = 0.8         # DC feedback factor of the gate bias, the architecture's requirement
ARRAY_MARGINS = 20.0         # ARRAY_MARGIN of crisp/layout.py, on both sides

SOURCES = ("pair_flicker", "pair_thermal", "pair_gate_current", "pseudo", "gate_bias",
           "cascode_load_flicker", "cascode_load_thermal", "cascode_load_gate_current", "current_bias")
FLICKER = ("pair_flicker", "cascode_load_flicker")


# INPUTS
def figures(path):
    """name = value lines of a recorded run; a value may be split / over_gain / flat."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, equals, value = line.partition(" = ")
        if not equals:
            raise SystemExit(f"{path}:{number}: not a name = value line: {line!r}")
        try:
            parts = [float(part) for part in value.split(" / ")] if " / " in value else float(value)
        except ValueError:
            raise SystemExit(f"{path}:{number}: {value!r} is not a number") from None
        found[name] = parts
    return found


def need(table, name, path):
    if name not in table:
        raise SystemExit(f"{path}: no {name}")
    return table[name]


def record(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    rows = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            try:
                rows[row["bench"], row["corner"], row["figure"]] = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"{path}: unreadable row {row}") from None
    return rows


def figure(rows, key, path):
    if key not in rows:
        raise SystemExit(f"{path}: no {','.join(key)}")
    return rows[key]


def outline(path):
    """The figures of area_shares.txt that larger units change."""
    if not path.is_file():
        raise SystemExit(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if line.startswith("width: rows span"):
            found["rows"] = float(line.split(", ")[1].split(" um")[0])
        elif line.startswith("height: below the array"):
            words = line.split()
            found["below"], found["above"] = float(words[4]), float(words[-2])
        elif line.startswith(("column gaps:", "row gaps:")):
            key = "gaps_x" if line.startswith("column") else "gaps_y"
            found[key] = sum(float(part.split()[0]) for part in line.split(": ")[1][:-3].split(", "))
    missing = {"rows", "below", "above", "gaps_x", "gaps_y"} - set(found)
    if missing:
        raise SystemExit(f"{path}: no {', '.join(sorted(missing))}")
    return found


def split_rms(table, group, path):
    """rms (uV) of a group or kind of a noise_split output, from its share of the recomputed total."""
    total = need(table, "input_noise_recomputed", path)
    return total * math.sqrt(need(table, f"{group}_share", path) / 100)


# HAND FIGURES
def kelvin(corner):
    return model.simulate.CORNERS[corner][2] + model.KELVIN


def over_band(density):
    """rms of a white density (V2/Hz) over the band."""
    return math.sqrt(density * (HIGH - LOW))


def fitted(sizes, role, corner, data):
    item = sizes.devices[role]
    return model.device(data, item.model, corner, item.w, item.l, item.ng)


def transconductance(sizes, role, current, corner, data):
    fit = fitted(sizes, role, corner, data)
    level = current / fit.i_spec
    gm = fit.kappa * current / fit.thermal * model.fits.moderation(level) * fit.table("gm_ratio", level)
    return gm, level, fit.kappa


def snap(value, fingers=1):
    grid = sizing.GRID_UM * fingers
    return round(value / grid) * grid


def resized(sizes, unit_side=None, pair=None):
    changed = copy.deepcopy(sizes)
    if unit_side:
        changed.capacitor.w = changed.capacitor.l = unit_side
    if pair:
        changed.devices["pair"].w, changed.devices["pair"].l = pair
    return changed


# LEVERS
@dataclass
class Present:
    """The split of one corner and what the levers scale."""
    flat: dict                   # uV a source, without the rise below the gate corner
    element: float               # S, from fhp and the unit
    unit: float                  # F
    gate_total: float            # F, one gate
    beside: float                # S on the gate beside the element, from the rise
    area_step: float             # pair area of the larger pair over the present
    gate_step: float             # gate-current noise power for the same step, hand-made to trial 249
    slope_step: float            # hand model's gate slope for the same step
    gate_added: float            # F, hand model's gate capacitance for the same step


def estimate(present, corner_hz=None, capacitance=1.0, pair=False):
    """Sources (uV) after a lever, and the corner of the rise that is left.

    corner_hz sets the element's conductance across one feedback unit; without it the corner stays where
    it is. capacitance scales every unit. The rise is put back on the flicker sources as on a 1/f density,
    which gives the split's own figures at the present corner within 0.1 uV.
    """
    element = present.element * capacitance
    if corner_hz:
        element = 2 * math.pi * corner_hz * present.unit * capacitance
    gate_total = present.gate_total * capacitance + (present.gate_added if pair else 0.0)
    beside = present.beside * (present.slope_step if pair else 1.0)
    sources = dict(present.flat)
    for name in ("pseudo", "gate_bias"):
        sources[name] *= math.sqrt(element / present.element) / capacitance
    sources["pair_gate_current"] *= (math.sqrt(present.gate_step) if pair else 1.0) / capacitance
    if pair:
        sources["pair_flicker"] /= math.sqrt(present.area_step)
    rise = (element + beside) / (2 * math.pi * gate_total)
    decades = math.log(HIGH / LOW)
    for name in FLICKER:
        sources[name] *= math.sqrt((decades + (rise / LOW) ** 2 / 2) / decades)
    return sources, rise


def show(name, present, **lever):
    sources, rise = estimate(present, **lever)
    total = math.sqrt(sum(value * value for value in sources.values()))
    largest = sorted(sources, key=sources.get, reverse=True)[:2]
    print(f"  {name:<46} {total:6.1f} uV, rise corner {rise:5.2f} Hz, largest "
          + ", ".join(f"{key} {sources[key]:.1f}" for key in largest) + ("  (meets)" if total <= LIMIT_UV else ""))


def capacitance_for_limit(present, **lever):
    """Least factor on every unit that brings the estimate to the limit, or None under 50."""
    def total(factor):
        sources, _ = estimate(present, capacitance=factor, **lever)
        return math.sqrt(sum(value * value for value in sources.values()))

    low, high = 1.0, 50.0
    if total(high) > LIMIT_UV:
        return None
    if total(low) <= LIMIT_UV:
        return low
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (low, middle) if total(middle) <= LIMIT_UV else (middle, high)
    return high


def cell_area(shape, factor, side):
    new_side = side * math.sqrt(factor)
    width = max(shape["rows"], 6 * new_side + shape["gaps_x"] + ARRAY_MARGINS)
    height = shape["below"] + 4 * new_side + shape["gaps_y"] + shape["above"]
    return new_side, width, height


def main():
    data = model.load_fits()
    chosen = sizing.load(ROOT / "designs" / "stage4.toml")
    hand = sizing.load(ROOT / "designs" / "stage4_hand.toml")
    record_path = ROOT / "runs" / "stage4" / "signoff" / "figures.csv"
    signed_off = record(record_path)
    shape = outline(HERE / "area_shares.txt")

    pair, hand_pair = chosen.devices["pair"], hand.devices["pair"]
    step = (pair.w * pair.l) / (hand_pair.w * hand_pair.l)
    larger = resized(chosen, pair=(snap(pair.w * pair.w / hand_pair.w, pair.ng), snap(pair.l * pair.l / hand_pair.l)))
    larger_pair = larger.devices["pair"]
    area_step = (larger_pair.w * larger_pair.l) / (pair.w * pair.l)
    bigger = resized(chosen, unit_side=snap(chosen.capacitor.w * math.sqrt(2)))
    print(f"pair, one device: hand-made {hand_pair.w:g} / {hand_pair.l:g} um, trial 249 {pair.w:g} / {pair.l:g} um, "
          f"area ratio {step:.3f}; larger pair {larger_pair.w:g} / {larger_pair.l:g} um, {area_step:.3f} times")

    for corner in CORNERS:
        split_path = HERE / f"noise_split_{corner}.txt"
        hand_path = ROOT / "runs" / "review3" / "out" / f"noise_split_{corner}.txt"
        flat_path = HERE / f"referred_split_{corner}.txt"
        split, hand_split, referral = figures(split_path), figures(hand_path), figures(flat_path)
        predicted = model.predict(chosen, corner, data)
        boltzmann = model.BOLTZMANN * kelvin(corner)
        unit, gate_total = predicted["unit_capacitance"], predicted["gate_total"]
        units = chosen.capacitor.units
        gm, current = predicted["gm"], predicted["pair_current"]
        print(f"\n# {corner.upper()}")

        # ELEMENT
        conductance = predicted["element_conductance"]
        gate_corner = conductance / (2 * math.pi * gate_total)
        kt_c = math.sqrt(boltzmann / gate_total) * 1e6
        band = 2 / math.pi * gate_corner * (1 / LOW - 1 / HIGH)
        print(f"hand model: unit {unit * 1e12:.4f} pF, gate {gate_total * 1e12:.4f} pF, element "
              f"{conductance * 1e12:.2f} pS, fhp {predicted['fhp']:.3f} Hz, gate corner {gate_corner:.3f} Hz")
        print(f"element: kT/C {kt_c:.2f} uV a gate, {kt_c * math.sqrt(2):.2f} uV both; from 1 Hz, "
              f"(kT/C)(2/pi)(fc/1 Hz) gives {kt_c * math.sqrt(band):.2f} uV a gate, "
              f"{kt_c * math.sqrt(2 * band):.2f} uV both; model {predicted['element_noise'] * 1e6:.2f} uV; "
              f"split {split_rms(split, 'pseudo', split_path):.2f} uV")

        # INPUT PAIR
        hand_flicker = split_rms(hand_split, "pair_flicker", hand_path)
        print(f"pair flicker: hand-made split {hand_flicker:.2f} uV, over sqrt({step:.3f}) "
              f"{hand_flicker / math.sqrt(step):.2f} uV; split {split_rms(split, 'pair_flicker', split_path):.2f} uV")
        shot = 2 * model.CHARGE * current / gm ** 2
        pair_thermal = over_band(2 * shot) * gate_total / (units * unit) * 1e6
        print(f"pair thermal: gm {gm * 1e6:.4f} uS at {current * 1e9:.2f} nA, 2qI/gm^2 "
              f"{math.sqrt(shot) * 1e9:.1f} nV/rtHz a device, both {pair_thermal:.2f} uV; "
              f"split {split_rms(split, 'pair_thermal', split_path):.2f} uV")
        gate_noise = split_rms(split, "pair_gate_current", split_path)
        hand_gate_noise = split_rms(hand_split, "pair_gate_current", hand_path)
        per_gate = (gate_noise * 1e-6) ** 2 / 2
        shot_current = per_gate * (2 * math.pi * units * unit) ** 2 / (2 * model.CHARGE) / (1 / LOW - 1 / HIGH)
        gate_step = (gate_noise / hand_gate_noise) ** 2
        print(f"pair gate current: model {predicted['gate_current_noise'] * 1e6:.2f} uV from "
              f"{predicted['gate_current'] * 1e12:.3f} pA a gate; split {gate_noise:.2f} uV, the shot noise of "
              f"{shot_current * 1e12:.2f} pA a gate; hand-made split {hand_gate_noise:.2f} uV, power ratio "
              f"{gate_step:.3f}")

        # CASCODE LOAD
        top = predicted["top_current"]
        bottom_gm, bottom_level, bottom_kappa = transconductance(chosen, "bottom_source", current + top, corner, data)
        shot_load = 2 * 2 * model.CHARGE * (current + 2 * top) / gm ** 2
        gm_load = 2 * (2 * boltzmann * bottom_gm / bottom_kappa + 2 * model.CHARGE * top) / gm ** 2
        print(f"load thermal: bottom sources {(current + top) * 1e9:.2f} nA at inversion level {bottom_level:.2f}, "
              f"top sources {top * 1e9:.2f} nA; 2qI a device {over_band(shot_load) * 1e6:.2f} uV, "
              f"2kT gm/kappa for the bottom sources {over_band(gm_load) * 1e6:.2f} uV; "
              f"split {need(referral, 'cascode_load_thermal', flat_path)[0]:.2f} uV")

        # OUTPUT NOISE OVER THE MID-BAND GAIN
        output = figure(signed_off, ("noise", corner, "output_noise"), record_path)
        gain = figure(signed_off, ("ac", corner, "gain"), record_path)
        print(f"sign-off record: input_noise {figure(signed_off, ('noise', corner, 'input_noise'), record_path):.2f} "
              f"uV, output_noise {output:.2f} uV over gain {gain:.4f} = {output / gain:.2f} uV")

        # RISE BELOW THE GATE CORNER
        rise_corner = need(referral, "gate_corner", flat_path)
        fhp = need(referral, "fhp", flat_path)
        element = 2 * math.pi * fhp * unit
        seen = 2 * math.pi * rise_corner * gate_total
        ratio = figure(signed_off, ("gate_bias", corner, "feedback_factor"), record_path)
        bench = figure(signed_off, ("gate_bias", corner, "conductance"), record_path) * 1e-12 * (1 / ratio - 1)
        print(f"rise corner {rise_corner:.3f} Hz, feedback factor times fhp {fhp * predicted['feedback_factor']:.3f} "
              f"Hz: {seen * 1e12:.1f} pS on the gate, {(seen - element) * 1e12:.1f} pS beside the element; hand "
              f"model gate slope {predicted['gate_slope'] * 1e12:.1f} pS; gate_bias bench {bench * 1e12:.2f} pS")

        # LEVERS
        on_larger = model.predict(larger, corner, data)
        present = Present(
            flat={name: need(referral, name, flat_path)[2] for name in SOURCES},
            element=element, unit=unit, gate_total=gate_total, beside=seen - element, area_step=area_step,
            gate_step=gate_step, slope_step=on_larger["gate_slope"] / predicted["gate_slope"],
            gate_added=on_larger["gate_total"] - gate_total)
        as_run = math.sqrt(sum(need(referral, name, flat_path)[0] ** 2 for name in SOURCES))
        print(f"levers, hand estimates on the split, against {as_run:.1f} uV as run:")
        show("present sizing, rebuilt", present)
        show("element corner at 1 Hz", present, corner_hz=1.0)
        show("element corner at 0.5 Hz", present, corner_hz=0.5)
        least = bench * FEEDBACK_LEAST / (1 - FEEDBACK_LEAST)
        least_hz = least / (2 * math.pi * unit)
        show(f"element corner at {least_hz:.2f} Hz, feedback {FEEDBACK_LEAST:g}", present, corner_hz=least_hz)
        show("twice the unit capacitance, same fhp", present, capacitance=2.0)
        show("larger pair", present, pair=True)
        show("corner at 1 Hz, twice the capacitance", present, corner_hz=1.0, capacitance=2.0)
        show("corner at 1 Hz, twice the capacitance, larger", present, corner_hz=1.0, capacitance=2.0, pair=True)
        amplifier = ("pair_flicker", "pair_thermal", "cascode_load_flicker", "cascode_load_thermal",
                     "cascode_load_gate_current", "current_bias")
        larger_flat = dict(present.flat, pair_flicker=present.flat["pair_flicker"] / math.sqrt(area_step))
        for label, sources in (("present pair", present.flat), ("larger pair", larger_flat)):
            alone = math.sqrt(sum(sources[name] ** 2 for name in amplifier))
            print(f"  amplifier alone, {label}, no element, gate-current noise or rise: {alone:.1f} uV")
        for label, lever in (("corner at 1 Hz", {"corner_hz": 1.0}),
                             ("corner at 1 Hz, larger pair", {"corner_hz": 1.0, "pair": True})):
            factor = capacitance_for_limit(present, **lever)
            if factor is None:
                print(f"  {label}: no capacitance up to 50 times the unit meets {LIMIT_UV:g} uV")
                continue
            side, width, height = cell_area(shape, factor, chosen.capacitor.w)
            print(f"  {label}: {factor:.2f} times the unit capacitance meets {LIMIT_UV:g} uV, units of {side:.1f} um, "
                  f"cell about {width:.0f} x {height:.0f} um = {width * height:.0f} um2")


        # COSTS FROM THE HAND MODEL
        for label, sizes in (("as signed off", chosen), (f"units of {bigger.capacitor.w:g} um", bigger),
                             (f"pair {larger_pair.w:g} / {larger_pair.l:g} um", larger)):
            result = model.predict(sizes, corner, data)
            print(f"model, {label}: crossover {result['crossover'] / 1e3:.2f} kHz, loop gain at 200 Hz "
                  f"{20 * math.log10(result['loop_gain_200']):.2f} dB, gain {result['closed_loop_gain']:.4f}, "
                  f"fhp {result['fhp']:.2f} Hz, gate slope {result['gate_slope'] * 1e12:.1f} pS, DC feedback factor "
                  f"{result['dc_feedback_factor']:.3f}, gate {result['gate_capacitance'] * 1e15:.1f} fF, output load "
                  f"{result['output_load'] * 1e12:.3f} pF")
        bandwidth = figure(signed_off, ("ac", corner, "bandwidth"), record_path)
        crossovers = [model.predict(sizes, corner, data)["crossover"] for sizes in (chosen, bigger, larger)]
        print(f"sign-off bandwidth {bandwidth:.2f} kHz, scaled by the model's crossover: "
              f"{bandwidth * crossovers[1] / crossovers[0]:.2f} kHz with the larger units, "
              f"{bandwidth * crossovers[2] / crossovers[0]:.2f} kHz with the larger pair")
        scaled = bench * present.slope_step
        print(f"larger pair: bench slope times {present.slope_step:.2f} is {scaled * 1e12:.1f} pS, DC feedback factor "
              f"{element / (element + scaled):.3f}")

        # ELEMENT CORNER AGAINST THE GATE DROPS AND THE OFFSET
        gp_drop = figure(signed_off, ("op", corner, "gp_drop"), record_path)
        gn_drop = figure(signed_off, ("op", corner, "gn_drop"), record_path)
        offset = figure(signed_off, ("op", corner, "offset"), record_path)
        for hertz in (1.0, 0.5):
            scale = fhp / hertz
            weaker = element / scale
            print(f"element corner at {hertz:g} Hz: {weaker * 1e12:.2f} pS, DC feedback factor with the bench's slope "
                  f"{weaker / (weaker + bench):.3f}, gate drops {gp_drop * scale:.1f} and {gn_drop * scale:.1f} mV, "
                  f"offset {offset:.2f} mV moves to {offset + (gp_drop + gn_drop) * (scale - 1):.1f} mV")

    print("\n# OUTPUT NOISE OVER THE MID-BAND GAIN, SIGN-OFF RECORD")
    for corner in model.simulate.CORNERS:
        output = figure(signed_off, ("noise", corner, "output_noise"), record_path)
        gain = figure(signed_off, ("ac", corner, "gain"), record_path)
        print(f"{corner}: input_noise {figure(signed_off, ('noise', corner, 'input_noise'), record_path):.2f} uV, "
              f"output_noise {output:.2f} uV, over {gain:.4f} {output / gain:.2f} uV")

    print("\n# AREA OF LARGER UNITS")
    for factor in (1.0, 2.0):
        side, width, height = cell_area(shape, factor, chosen.capacitor.w)
        print(f"units of {side:.2f} um ({side * side * sizing.MIM_PF_PER_UM2:.3f} pF): "
              f"about {width:.1f} x {height:.1f} um = {width * height:.0f} um2")


if __name__ == "__main__":
    main()
