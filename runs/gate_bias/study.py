"""Gate-bias study: the op, gate_bias, tran and noise benches of stage4 on each candidate element.

Run from the project's root with PDK_ROOT set:  .venv/bin/python runs/gate_bias/study.py
Writes runs/gate_bias/study.csv. Each run has a folder of its own under build/study/ and one
ngspice thread; five run at once.
"""

import csv
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from crisp import benches, netlist, simulate, sizing  # noqa: E402

FIRST_PASS = "22b120b"
GATE_BIAS_ROLES = {"feed_sink", "feed_reference", "feed", "follower", "follower_sink",
                   "replica", "replica_sink", "pseudo_resistor"}
FIGURES = ("supply_current", "gp_drop", "gn_drop", "fhp", "conductance", "feedback_factor",
           "thd", "unsettled_thd", "out_mean", "drift", "out_drift", "gp_drift", "gn_drift", "input_noise")
BENCHES = {
    "op": ("supply_current", "gp_drop", "gn_drop"),
    "gate_bias": ("gp_drop", "gn_drop", "fhp", "conductance", "feedback_factor", "gp_drift", "gn_drift"),
    "tran": ("out_mean", "out_drift", "thd"),
    "noise": ("input_noise",),
}
CONFIGURATION = ROOT / "signoff" / "stage4.toml"


# CANDIDATES
def without_gate_bias(text):
    roles = {instance: role for instance, role, *_ in netlist.TRANSISTORS}
    return [line for line in text.splitlines()
            if roles.get(line.split(" ", 1)[0]) not in GATE_BIAS_ROLES]


def with_element(text, element):
    lines = without_gate_bias(text)
    end = lines.index(next(line for line in lines if line.startswith(".ends")))
    return "\n".join(lines[:end] + element + lines[end:]) + "\n"


def diode_stack():
    """Two diode-connected sg13_hv_pmos back to back on each gate, gates on their common node."""
    lines = []
    for side, outer, gate in (("p", "vref", "gp"), ("n", "fb", "gn")):
        lines += [f"xdiode_{side}a mid_{side} mid_{side} {outer} {outer} sg13_hv_pmos w=0.3u l=10u",
                  f"xdiode_{side}b mid_{side} mid_{side} {gate} {gate} sg13_hv_pmos w=0.3u l=10u"]
    return lines


def ideal_resistors():
    """A diagnosis, never a design: 100 Gohm resistors in place of the element, for the amplifier's own THD."""
    return ["rideal_p gp vref 100g", "rideal_n gn fb 100g"]


def stacked_first_pass(text, count=4):
    """The first pass with each fixed-gate pseudo-resistor split into COUNT in series."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in ("xpseudo_p", "xpseudo_n"):
            name, drain, gate, source = words[0], words[1], words[2], words[3]
            nodes = [source] + [f"{name}_{k}" for k in range(1, count)] + [drain]
            for k in range(count):
                out.append(f"{name}_{k} {nodes[k + 1]} {gate} {nodes[k]} {nodes[k]} sg13_hv_pmos "
                           f"w=0.3u l={10 / count:g}u")
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def candidates():
    current = (ROOT / "netlist" / "stage4.spice").read_text()
    first = subprocess.run(["git", "show", f"{FIRST_PASS}:netlist/stage4.spice"], cwd=ROOT,
                           capture_output=True, text=True, check=True).stdout
    wide = current.replace("xpair_p fa gp tail tail sg13_lv_pmos w=2u", "xpair_p fa gp tail tail sg13_lv_pmos w=4u")
    wide = wide.replace("xpair_n fo gn tail tail sg13_lv_pmos w=2u", "xpair_n fo gn tail tail sg13_lv_pmos w=4u")
    assert wide.count("w=4u l=1u ng=2") == 2
    return {
        "first_pass": first,
        "diode_stack": with_element(current, diode_stack()),
        "stacked_first_pass": stacked_first_pass(first),
        "tracking_pair_2um": current,
        "tracking_pair_4um": wide,
        "ideal_100g": with_element(current, ideal_resistors()),
    }


# SETTLING
def settling_limits(path=CONFIGURATION):
    """Greatest drift in mV of each node, from the settling rows of the sign-off configuration."""
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    limits = {row["figure"].split(".", 1)[1]: row["max"] for row in rows if row["name"].endswith("_settling")}
    wanted = {"out_drift", "gp_drift", "gn_drift"}
    if set(limits) != wanted:
        raise SystemExit(f"study: {path} holds settling rows for {sorted(limits)}, not {sorted(wanted)}")
    return limits


def label_thd(row, limits):
    """Keep THD as thd where every drift is known and within its row, else as unsettled_thd.
    The greatest known drift goes to the column drift."""
    known = [row[name] for name in limits if name in row]
    if known:
        row["drift"] = max(known)
    settled = len(known) == len(limits) and all(row[name] <= limits[name] for name in limits)
    if "thd" in row and not settled:
        row["unsettled_thd"] = row.pop("thd")
    return row


# RUNS
def one(job, build=ROOT / "build" / "study"):
    """Figures of one candidate at one corner; a bench that fails or leaves a figure out gives
    an error column in place of its figures."""
    name, corner, cell = job
    design = sizing.load(ROOT / "designs" / "stage4.toml")
    row = {"candidate": name, "corner": corner}
    for bench, expect in BENCHES.items():
        deck = benches.DECKS[bench](design, "runs/gate_bias/study.py")
        folder = Path(build) / name / corner / bench
        try:
            figures = simulate.run(deck, folder, corner=corner, cells=[cell], expect=expect)
        except simulate.SimulationError as error:
            row[f"{bench}_error"] = str(error).replace(f"{folder}: ", "")
            continue
        row.update({key: figures[key] for key in expect})
    return label_thd(row, settling_limits())


def main():
    settling_limits()
    cells = ROOT / "build" / "study" / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    jobs = []
    for name, text in candidates().items():
        path = cells / name / "stage4.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        jobs += [(name, corner, path) for corner in simulate.CORNERS]
    rows = []
    with ProcessPoolExecutor(max_workers=5) as pool:
        for count, row in enumerate(pool.map(one, jobs), 1):
            print(f"study: {count} of {len(jobs)}: {row['candidate']} {row['corner']}", flush=True)
            rows.append(row)
    columns = ["candidate", "corner", *FIGURES, "op_error", "gate_bias_error", "tran_error", "noise_error"]
    with open(ROOT / "runs" / "gate_bias" / "study.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    print("study: wrote runs/gate_bias/study.csv")


if __name__ == "__main__":
    main()
