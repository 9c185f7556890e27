import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "review3"))
from noise_split import GROUPS, KINDS, integrate, read_raw  # noqa: E402

FIGURE_HZ = 200.0
SPLIT = ("pair", "pseudo", "cascode_load")



def column(columns, wanted, path):
    for name, values in columns:
        if name == wanted:
            return values
    raise SystemExit(f"{path}: no {wanted} in the raw file")


def gain_at(frequency, gain, hertz, path):
    for f1, f2, g1, g2 in zip(frequency, frequency[1:], gain, gain[1:]):
        if f1 <= hertz <= f2:
            part = math.log(hertz / f1) / math.log(f2 / f1)
            return math.exp(math.log(g1) + part * math.log(g2 / g1))
    raise SystemExit(f"{path}: {hertz:g} Hz lies outside the sweep")


def corner_of(frequency, gain, mid_gain, path):
    """Frequency at which the gain falls to mid_gain / sqrt(2), rising through it."""
    level = mid_gain / math.sqrt(2)
    for f1, f2, g1, g2 in zip(frequency, frequency[1:], gain, gain[1:]):
        if g1 < level <= g2:
            part = math.log(level / g1) / math.log(g2 / g1)
            return f1 * (f2 / f1) ** part
    raise SystemExit(f"{path}: the gain never rises through {level:.4g}")


def group_of(device):
    for group, devices in GROUPS.items():
        if device in devices:
            return group
    raise SystemExit(f"noise source {device} lies outside the groups")


def kind_of(name):
    for kind, names in KINDS.items():
        if name in names:
            return kind
    raise SystemExit(f"noise kind {name} is not known")


def into_gate(group, kind):
    """Sources that inject a current into a gate node. Their input-referred density is
    i / (2 pi f 4 Cu) whatever the gate-bias corner, so they have no rise to take out."""
    return group in ("pseudo", "gate_bias") or (group, kind) == ("pair", "gate_current")


def sources(path):
    columns = read_raw(path)
    frequency = column(columns, "frequency", path)
    output_density = column(columns, "onoise_spectrum", path)
    input_density = column(columns, "inoise_spectrum", path)
    gain = [o / i for o, i in zip(output_density, input_density)]
    densities, named = {}, {}
    for name, values in columns:
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        # MOS sources end in nsg13_lv_pmos_KIND, the MIM series resistor's in r1_KIND
        element, _, device, model = name.removeprefix("onoise_").split(".")
        fields = 3 if element == "n" else 1
        if model.count("_") < fields:
            continue
        source = model.split("_", fields)[fields]
        for table, key in ((densities, (device, kind_of(source))), (named, (device, source))):
            total = table.get(key, [0.0] * len(frequency))
            table[key] = [t + v * v for t, v in zip(total, values)]
    return frequency, gain, output_density, densities, named


def report(path):
    if not path.is_file():
        raise SystemExit(f"{path}: no such file (run the noise_split bench first)")
    frequency, gain, output_density, densities, named = sources(path)
    mid_gain = gain_at(frequency, gain, FIGURE_HZ, path)
    fhp = corner_of(frequency, gain, mid_gain, path)
    output_total = integrate(frequency, output_density)
    counted = sum(integrate(frequency, [math.sqrt(p) for p in power]) for power in densities.values())
    if abs(counted / output_total - 1) > 0.01:
        raise SystemExit(f"{path}: the sources add to {counted / output_total:.4f} of the output noise power, not 1")

    # RISE BELOW THE GATE CORNER
    # The pair's thermal noise is white at its gates, so its input-referred density over its
    # value at 200 Hz is the rise that every source in series with the gates sees.
    white = [sum(power[index] for (device, kind), power in densities.items()
                 if device in GROUPS["pair"] and kind == "thermal") / g ** 2 for index, g in enumerate(gain)]
    reference = gain_at(frequency, white, FIGURE_HZ, path)
    rise = [max(1.0, value / reference) for value in white]
    gate_corner = frequency[0] * math.sqrt(rise[0] - 1)

    # THREE REFERRALS OF EACH SOURCE
    # split: output density over the gain at each frequency, as inoise_total refers it
    # over_gain: output density over the gain at 200 Hz
    # flat: split without the rise, for every source in series with the pair's gates
    figures = {}
    for (device, kind), power in densities.items():
        group = group_of(device)
        split = [p / g ** 2 for p, g in zip(power, gain)]
        if into_gate(group, kind):
            flat = split
        else:
            flat = [p / r for p, r in zip(split, rise)]
        parts = (integrate(frequency, [math.sqrt(p) for p in split]),
                 integrate(frequency, [math.sqrt(p) for p in power]) / mid_gain ** 2,
                 integrate(frequency, [math.sqrt(p) for p in flat]))
        for label in ("total", group, f"{group}_{kind}", f"{device}_{kind}"):
            entry = figures.setdefault(label, [0.0, 0.0, 0.0])
            for index, part in enumerate(parts):
                entry[index] += part

    print(f"# band {frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    print(f"gain_{FIGURE_HZ:g}hz = {mid_gain:.6g}")
    print(f"fhp = {fhp:.6g}")
    print(f"rise_at_{frequency[0]:g}hz = {math.sqrt(rise[0]):.6g}")
    print(f"gate_corner = {gate_corner:.6g}")
    print(f"output_noise = {math.sqrt(output_total) * 1e6:.6g}")
    print("# source = split / over_gain / flat, uVrms")
    labels = ["total"] + list(GROUPS)
    labels += [f"{group}_{kind}" for group in SPLIT for kind in KINDS]
    labels += [f"{device}_{kind}" for device in GROUPS["cascode_load"] for kind in ("flicker", "thermal")]
    for label in labels:
        split, over_gain, flat = (math.sqrt(value) * 1e6 for value in figures.get(label, (0.0, 0.0, 0.0)))
        print(f"{label} = {split:.4g} / {over_gain:.4g} / {flat:.4g}")

    # GATE CURRENT OF THE PAIR BY TUNNELLING PATH
    print("# split only, uVrms")
    for device in GROUPS["pair"]:
        for name in KINDS["gate_current"]:
            power = named.get((device, name))
            if power is None:
                raise SystemExit(f"{path}: no {name} source of {device}")
            split = integrate(frequency, [math.sqrt(p) / g for p, g in zip(power, gain)])
            print(f"{device}_{name} = {math.sqrt(split) * 1e6:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: referred_split.py RUN_FOLDER (one noise_split run, with noise_from_1hz.raw)")
    report(Path(sys.argv[1]) / "noise_from_1hz.raw")
