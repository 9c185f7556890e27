import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from crisp import simulate  # noqa: E402

NETLIST = ROOT / "build/netlist/pga.spice"
BENCH = ROOT / "build/benches/pga/op.sp"
BUILD = ROOT / "build/pga_budget/currents"
COPY = BUILD / "pga_parts.spice"
RESULTS = Path(__file__).with_name("currents.txt")
COMMAND = ".venv/bin/python runs/pga/budget/currents.py"
SELECTIONS = (1, 4)
WORKERS = 4
TOLERANCE = 0.1  # nA
INSTANCE = "xdut vdd 0 in out vref ibias sel0 sel1 pga"
REFERENCE = "iref vdd ibias dc 20n"

# Part fed by the vdd pins of each instance, by instance name.
PARTS = [
    (r"xstage([1-4])", r"stage\1"),
    (r"xmirror_diode", "mirror_diode"),
    (r"xmirror_source([1-4])", r"mirror_source\1"),
    (r"xinv_sel\d_[np]|xnor\d_(pa|pb|na|nb)|xinv_en\d_[np]", "decoder"),
    (r"xswitch\d_[np]", "switches"),
]
FEEDS = ["stage1", "stage2", "stage3", "stage4", "mirror_diode", "mirror_source1", "mirror_source2",
         "mirror_source3", "mirror_source4", "decoder", "switches"]
BENCH_FIGURES = ["supply_current", "vdd_current", "vref_current", "sel0_current", "sel1_current"]


def fail(message):
    raise SystemExit(f"currents: {message}")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        fail("git rev-parse gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" (uncommitted changes in crisp, designs or benches)" if changed else "")


def part(instance):
    for pattern, name in PARTS:
        match = re.fullmatch(pattern, instance)
        if match:
            return match.expand(name)
    return None


# NETLIST COPY
def split_feeds():
    """Copy the netlist with the vdd pins of every part of pga on a port of their own."""
    lines = NETLIST.read_text().splitlines()
    header = ".subckt pga vdd vss in out vref ibias sel0 sel1"
    if lines.count(header) != 1 or lines.count(".ends pga") != 1:
        fail(f"{NETLIST}: no single subcircuit pga with ports vdd vss in out vref ibias sel0 sel1")
    start, end = lines.index(header), lines.index(".ends pga")
    used = set()
    for number in range(start + 1, end):
        words = lines[number].split()
        if not words or words[0].startswith("*") or "vdd" not in words[1:]:
            continue
        name = part(words[0])
        if name is None:
            fail(f"{NETLIST}: {words[0]} has a vdd pin but belongs to no part")
        used.add(name)
        lines[number] = " ".join(f"feed_{name}" if word == "vdd" else word for word in words)
    if used != set(FEEDS):
        fail(f"{NETLIST}: parts found {sorted(used)}, expected {FEEDS}")
    lines[start] = header + " " + " ".join(f"feed_{name}" for name in FEEDS)
    BUILD.mkdir(parents=True, exist_ok=True)
    COPY.write_text("\n".join(lines) + "\n")


# DECKS
def bench(sel):
    if not BENCH.is_file():
        fail(f"{BENCH}: no such bench")
    text = BENCH.read_text()
    for line in (INSTANCE, REFERENCE, "\nop\n"):
        if text.count(line) != 1:
            fail(f"{BENCH}: no single line {line.strip()!r}")
    title, _, body = text.partition("\n")
    return f"{title}\n.param sel={sel}\n{body}"


def parts_deck(sel):
    sources = [f"vfeed_{name} vdd feed_{name} 0" for name in FEEDS]
    instance = INSTANCE.replace(" pga", " " + " ".join(f"feed_{name}" for name in FEEDS) + " pga")
    probes = []
    for name in FEEDS + ["reference"]:
        probes += [f"let part_{name} = i(vfeed_{name}) * 1e9", f'echo "part_{name} = $&part_{name}"']
    text = bench(sel)
    text = text.replace(INSTANCE, "\n".join([instance, *sources]))
    text = text.replace(REFERENCE, "iref feed_reference ibias dc 20n\nvfeed_reference vdd feed_reference 0")
    return text.replace("\nop\n", "\nop\n" + "\n".join(probes) + "\n")


def solve(job):
    key, text, cell, expect = job
    folder = BUILD / "_".join(str(word) for word in key)
    try:
        return key, (simulate.run(text, folder, key[1], cells=[cell], expect=expect), None)
    except simulate.SimulationError as error:
        log = folder / "run.log"
        line = simulate.trouble(log.read_text(errors="replace")) if log.is_file() else None
        if line is None:
            fail(str(error))
        return key, (None, line)


# TABLE
def drawn(current):
    """Current drawn from a source, as the op bench counts it: what is pushed into it is not credited."""
    return max(current, 0.0)


def table(sel, results, corners):
    rows = [
        ("stage 1 (own vdd pin)", lambda parts, _: parts["part_stage1"]),
        ("stage 2 (own vdd pin)", lambda parts, _: parts["part_stage2"]),
        ("stage 3 (own vdd pin)", lambda parts, _: parts["part_stage3"]),
        ("stage 4 (own vdd pin)", lambda parts, _: parts["part_stage4"]),
        ("mirror diode branch", lambda parts, _: parts["part_mirror_diode"]),
        ("mirror source 1 (ib1)", lambda parts, _: parts["part_mirror_source1"]),
        ("mirror source 2 (ib2)", lambda parts, _: parts["part_mirror_source2"]),
        ("mirror source 3 (ib3)", lambda parts, _: parts["part_mirror_source3"]),
        ("mirror source 4 (ib4)", lambda parts, _: parts["part_mirror_source4"]),
        ("mirror total", lambda parts, _: sum(parts[f"part_mirror_{name}"] for name in
                                               ("diode", "source1", "source2", "source3", "source4"))),
        ("decoder", lambda parts, _: parts["part_decoder"]),
        ("switches (p bulks)", lambda parts, _: parts["part_switches"]),
        ("iref (from vdd)", lambda parts, _: parts["part_reference"]),
        ("vdd, sum of parts", lambda parts, _: vdd_sum(parts)),
        ("vdd, this run", lambda parts, _: parts["vdd_current"]),
        ("vref drawn", lambda parts, _: parts["vref_current"]),
        ("sel0 drawn", lambda parts, _: parts["sel0_current"]),
        ("sel1 drawn", lambda parts, _: parts["sel1_current"]),
        ("total of parts", lambda parts, _: total(parts)),
        ("op bench supply_current", lambda _, plain: plain["supply_current"]),
        ("total - op bench", lambda parts, plain: total(parts) - plain["supply_current"]),
    ]
    lines = [f"sel {sel}, nA".ljust(26) + "".join(f"{corner:>11}" for corner in corners)]
    unsolved = []
    for corner in corners:
        for kind in ("parts", "plain"):
            figures, line = results[(kind, corner, sel)]
            if figures is None:
                unsolved.append(f"{kind} run at {corner}, sel {sel}: {line}")
    for label, value in rows:
        cells = []
        for corner in corners:
            parts, _ = results[("parts", corner, sel)]
            plain, _ = results[("plain", corner, sel)]
            cells.append("unsolved" if parts is None or plain is None else figure(value(parts, plain)))
        lines.append(f"{label:<26}" + "".join(f"{cell:>11}" for cell in cells))
    return lines, unsolved


def figure(value):
    """Three decimals, or three digits where that would round to nothing."""
    return f"{value:.3f}" if abs(value) >= 0.01 else f"{value:.2e}"


def vdd_sum(parts):
    return sum(parts[f"part_{name}"] for name in FEEDS + ["reference"])


def total(parts):
    return (vdd_sum(parts) + drawn(parts["vref_current"]) + drawn(parts["sel0_current"])
            + drawn(parts["sel1_current"]))


def main():
    if not NETLIST.is_file():
        fail(f"{NETLIST}: no such netlist")
    split_feeds()
    corners = list(simulate.CORNERS)
    jobs = []
    for sel in SELECTIONS:
        for corner in corners:
            jobs.append((("parts", corner, sel), parts_deck(sel), COPY,
                         BENCH_FIGURES + [f"part_{name}" for name in FEEDS + ["reference"]]))
            jobs.append((("plain", corner, sel), bench(sel), NETLIST, BENCH_FIGURES))
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(pool.map(solve, jobs))

    text = [f"# pga supply current by part, nominal, on the schematic {NETLIST.relative_to(ROOT)} with every "
            f"part's vdd pins on a 0 V source of their own, beside the unmodified {BENCH.relative_to(ROOT)}, "
            f"at {commit()}: {COMMAND}",
            "",
            "A stage's own vdd pin excludes the 20 nA of its ibias pin, which its mirror source supplies",
            "from vdd and which is counted in the mirror rows. The mirror diode branch carries the copy of",
            "iref that sets pbias. The switches draw from vdd only through the n-well of their p devices.",
            "Current drawn from vref and the select inputs is counted as the op bench counts it, only",
            "when positive. The last row checks the total against the unmodified op bench. The bench puts",
            "its 1e14 ohm rshunt on every node, feed nodes included, so each part's figure holds 12 fA of",
            "shunt current, which is all the switches draw at the cold corners.",
            ""]
    unsolved = []
    offenders = []
    for sel in SELECTIONS:
        lines, missing = table(sel, results, corners)
        text += lines + [""]
        unsolved += missing
        for corner in corners:
            parts, _ = results[("parts", corner, sel)]
            plain, _ = results[("plain", corner, sel)]
            if parts is not None and plain is not None:
                difference = total(parts) - plain["supply_current"]
                if abs(difference) > TOLERANCE:
                    offenders.append(f"{corner}, sel {sel}: {difference:.3f} nA")
    text += ["Unsolved runs:", *([f"  {line}" for line in unsolved] or ["  none"]), ""]
    text += [f"Totals off the op bench by more than {TOLERANCE} nA:",
             *([f"  {line}" for line in offenders] or ["  none"]), ""]
    RESULTS.write_text("\n".join(text))
    print("\n".join(text), end="")
    if offenders:
        fail(f"total of parts differs from the op bench at {', '.join(offenders)}")


if __name__ == "__main__":
    main()
