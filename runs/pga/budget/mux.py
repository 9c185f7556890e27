import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from crisp import simulate  # noqa: E402

NETLIST = ROOT / "build/netlist/pga.spice"
BUILD = ROOT / "build/pga_budget/mux"
RESULTS = Path(__file__).with_name("mux.txt")
COMMAND = ".venv/bin/python runs/pga/budget/mux.py"
CORNERS = ("tt", "ss_cold", "ff_hot")
COMMON_MODES = (0.25, 0.6, 0.95)
FAR_LEVELS = (0.0, 1.2)
CAP_LEVELS = (0.6, 0.0, 1.2)
STEP = 1e-3
LOAD = 1e-12
FREQUENCIES = (200, 10000)
WORKERS = 4
ON_BUDGET = 1e6
OFF_BUDGET = 0.2e-15

# Instance, nodes as the chain connects them, and the node names of this testbench.
DEVICES = {
    "xswitch1_n": (("s1", "en1", "out", "vss"), ("a", "en", "b", "0")),
    "xswitch1_p": (("s1", "en1_b", "out", "vdd"), ("a", "en_b", "b", "vdd")),
    "xinv_en1_n": (("en1_b", "en1", "vss", "vss"), ("en_b", "en", "0", "0")),
    "xinv_en1_p": (("en1_b", "en1", "vdd", "vdd"), ("en_b", "en", "vdd", "vdd")),
}


def fail(message):
    raise SystemExit(f"mux: {message}")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0 or not head.stdout.strip():
        fail("git rev-parse gave no commit")
    changed = subprocess.run(["git", "status", "--porcelain", "--", "crisp", "designs", "blocks.toml", "benches"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" (uncommitted changes in crisp, designs or benches)" if changed else "")


# DECKS
def instances():
    """The chain's lines of every instance in DEVICES, split into words, checked for their nodes."""
    if not NETLIST.is_file():
        fail(f"{NETLIST}: no such netlist")
    found = {}
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0] in DEVICES:
            found[words[0]] = words
    for instance, (chain_nodes, _) in DEVICES.items():
        if instance not in found:
            fail(f"{NETLIST}: no instance {instance}")
        if tuple(found[instance][1:5]) != chain_nodes:
            fail(f"{NETLIST}: {instance} connects {' '.join(found[instance][1:5])}, not {' '.join(chain_nodes)}")
    return found


def devices():
    """The switch pair and the en1_b inverter, put on this testbench's nodes."""
    found = instances()
    return "\n".join(" ".join([instance, *bench_nodes, *found[instance][5:]])
                     for instance, (_, bench_nodes) in DEVICES.items())


def deck(title, on, sources, control):
    """One switch pair with en at the decoder's on or off level and en_b from the decoder's inverter."""
    level = "{vdd}" if on else "0"
    # The default gmin of 1e-12 S would shunt picoamperes across every junction, the size of
    # the leakage measured here, so it is cut as the chain's benches cut it.
    return "\n".join([
        f"pga transmission gate, {title}",
        "vdd vdd 0 {vdd}",
        f"ven en 0 dc {level}",
        devices(),
        *sources,
        ".option gmin=1e-15",
        ".control",
        "set num_threads=1",
        *control,
        ".endc",
        ".end",
        ""])


def resistance_deck(common):
    return deck(f"on resistance at {common} V", True,
                [f"vcommon b 0 dc {common}", "vstep a b dc 0"],
                [f"dc vstep {-STEP} {STEP} {STEP}",
                 f"let resistance = {2 * STEP} / (i(vstep)[0] - i(vstep)[2])",
                 'echo "resistance = $&resistance"'])


def leakage_deck(far):
    # Currents are those drawn from each side, positive when the side is discharged.
    return deck(f"leakage with the far side at {far} V", False,
                ["vnear a 0 dc 0.6", f"vfar b 0 dc {far}"],
                ["op",
                 "let near_current = -i(vnear)",
                 "let far_current = -i(vfar)",
                 'echo "near_current = $&near_current"',
                 'echo "far_current = $&far_current"'])


def capacitance_deck(far):
    return deck(f"off capacitance with the far side at {far} V", False,
                ["vnear a 0 dc 0.6 ac 1", f"vfar b 0 dc {far}"],
                ["ac lin 1 200 200",
                 "let capacitance = imag(i(vfar)) / (2 * pi * 200)",
                 "let conductance = real(i(vfar))",
                 "let near_capacitance = -imag(i(vnear)) / (2 * pi * 200)",
                 'echo "capacitance = $&capacitance"',
                 'echo "conductance = $&conductance"',
                 'echo "near_capacitance = $&near_capacitance"'])


def loss_deck(common):
    # Exactly 200 Hz and 10 kHz are points 0 and 49 of this sweep.
    return deck(f"loss into the load at {common} V", True,
                [f"vsource a 0 dc {common} ac 1", f"cload b 0 {LOAD}"],
                ["ac lin 50 200 10000",
                 "let freq_low = real(frequency[0])",
                 "let freq_high = real(frequency[49])",
                 "let loss_low = (mag(v(b)[0]) - 1) * 100",
                 "let loss_high = (mag(v(b)[49]) - 1) * 100",
                 'echo "freq_low = $&freq_low"',
                 'echo "freq_high = $&freq_high"',
                 'echo "loss_low = $&loss_low"',
                 'echo "loss_high = $&loss_high"'])


# RUNS
def solve(job):
    key, text, corner, expect = job
    folder = BUILD / "_".join(str(part) for part in key)
    try:
        return key, simulate.run(text, folder, corner, expect=expect)
    except simulate.SimulationError as error:
        fail(str(error))


def jobs():
    for corner in CORNERS:
        for common in COMMON_MODES:
            yield ("resistance", corner, common), resistance_deck(common), corner, ["resistance"]
            yield ("loss", corner, common), loss_deck(common), corner, ["freq_low", "freq_high", "loss_low",
                                                                       "loss_high"]
        for far in FAR_LEVELS:
            yield ("leakage", corner, far), leakage_deck(far), corner, ["near_current", "far_current"]
        for far in CAP_LEVELS:
            yield ("capacitance", corner, far), capacitance_deck(far), corner, ["capacitance", "conductance",
                                                                                   "near_capacitance"]


def analytic_loss(resistance, frequency):
    """Loss of a pure resistance into the load, in %."""
    return (1 / math.hypot(1, 2 * math.pi * frequency * resistance * LOAD) - 1) * 100


def verdict(passed):
    return "within" if passed else "OVER"


def main():
    with ThreadPoolExecutor(WORKERS) as pool:
        figures = dict(pool.map(solve, jobs()))
    for corner in CORNERS:
        for common in COMMON_MODES:
            loss = figures[("loss", corner, common)]
            if loss["freq_low"] != FREQUENCIES[0] or loss["freq_high"] != FREQUENCIES[1]:
                fail(f"loss at {corner}, {common} V: sweep points at {loss['freq_low']} Hz and {loss['freq_high']} Hz")

    resistance_lines = ["corner    common_V  r_on_kohm  budget_1Mohm  loss_200Hz_%  rc_200Hz_%   "
                        "loss_10kHz_%  rc_10kHz_%"]
    for corner in CORNERS:
        for common in COMMON_MODES:
            resistance = figures[("resistance", corner, common)]["resistance"]
            loss = figures[("loss", corner, common)]
            resistance_lines.append(
                f"{corner:<9} {common:8.2f}  {resistance / 1e3:9.2f}  {verdict(resistance < ON_BUDGET):>12}  "
                f"{loss['loss_low']:12.3e}  {analytic_loss(resistance, FREQUENCIES[0]):10.3e}  "
                f"{loss['loss_high']:12.3e}  {analytic_loss(resistance, FREQUENCIES[1]):10.3e}")

    leakage_lines = ["corner    far_V  near_pA     far_pA"]
    for corner in CORNERS:
        for far in FAR_LEVELS:
            leakage = figures[("leakage", corner, far)]
            leakage_lines.append(f"{corner:<9} {far:5.2f}  {leakage['near_current'] * 1e12:9.4f}  "
                                 f"{leakage['far_current'] * 1e12:9.4f}")

    capacitance_lines = ["corner    far_V  c_off_aF    budget_0.2fF  g_off_pS    c_near_fF"]
    for corner in CORNERS:
        for far in CAP_LEVELS:
            capacitance = figures[("capacitance", corner, far)]
            capacitance_lines.append(
                f"{corner:<9} {far:5.2f}  {capacitance['capacitance'] * 1e18:10.3e}  "
                f"{verdict(capacitance['capacitance'] < OFF_BUDGET):>12}  {capacitance['conductance'] * 1e12:10.4g}  "
                f"{capacitance['near_capacitance'] * 1e15:9.4f}")

    text = [f"# pga multiplexer, one transmission gate (xswitch1_n, xswitch1_p) with en1_b from its decoder "
            f"inverter, sizes from {NETLIST.relative_to(ROOT)}, at {commit()}: {COMMAND}",
            "",
            "DEVICES",
            *[" ".join(words) for instance, words in instances().items() if instance.startswith("xswitch")],
            "",
            "ON RESISTANCE AND LOSS INTO 1 PF",
            f"The gate is on (en at vdd, en_b from the inverter). r_on is dV/dI for a {STEP * 1e3:g} mV step",
            "either way across the switch with side b held at the common-mode level. loss is |v(b)/v(a)| - 1",
            "with side a driven and 1 pF on side b, and rc is the loss of r_on alone into 1 pF. The simulated",
            "loss is nearly the same at both frequencies and far above rc, so it is a divider of r_on with the",
            "switch's own conductance at side b rather than the pole of r_on with the load.",
            *resistance_lines,
            "",
            "OFF LEAKAGE",
            "The gate is off (en at 0, en_b from the inverter). The near side is held at 0.6 V (out at vref)",
            "and the far side at 0 V or 1.2 V (a later stage clipped at setting 1). Each figure is the",
            "current drawn from that side, positive when it is discharged, and includes the junctions.",
            *leakage_lines,
            "",
            "OFF CAPACITANCE AT 200 HZ",
            "The near side is at 0.6 V with 1 V ac and the far side is an ac ground at the listed level.",
            "c_off is imag(I)/(2 pi f) of the current arriving at the far side and g_off is its real part.",
            "c_near is all the capacitance on the near side, most of it to the rails and gates, which the",
            "off switch adds to out. c_off stays below 0.1 aF everywhere and some values come out negative,",
            "so on the schematic it is at the level of numerical noise. The devices' own capacitances end on",
            "the gates and the bulks, which are ac grounds here, so the side-to-side coupling of the 0.2 fF",
            "budget is a layout quantity and must be checked on the extraction.",
            *capacitance_lines,
            ""]
    RESULTS.write_text("\n".join(text))
    print("\n".join(text), end="")


if __name__ == "__main__":
    main()
