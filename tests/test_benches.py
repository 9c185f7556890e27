import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from crisp import benches, simulate, sizing

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "stand_in_stage4.spice"
SCHEMATIC = ROOT / "netlist" / "stage4.spice"
DESIGN = sizing.load(ROOT / "designs" / "stage4.toml")
BOLTZMANN = 1.380649e-23


def run(bench, folder, cell=STAND_IN, expect=()):
    deck = benches.DECKS[bench](DESIGN, "test")
    return simulate.run(deck, folder, cells=[cell], expect=expect)


def write_stand_in(folder, name, body):
    """A stage4 subcircuit that loads vdd and ibias and holds the lines of BODY."""
    path = Path(folder) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        ".subckt stage4 vdd vss in out fb vref ibias",
        "rsupply vdd vss 10meg",
        "rbias ibias vss 1meg",
        *body,
        ".ends stage4",
    ]) + "\n")
    return path


def behavioural(folder, output, settle_ohms=1.0, settle_farads=1e-12, charge=0.0, slow_in="out",
                high_pass=False):
    """A stand-in whose output is OUTPUT, a B-source expression of x = 4 (in - vref) and vdd.

    A node slow is charged by CHARGE * x**2 through SETTLE_OHMS and SETTLE_FARADS and added to
    the node SLOW_IN (out, gp or gn), like a gate bias that rectifies the swing. HIGH_PASS puts
    a 20 Hz high-pass before x, which the gate_bias bench needs for its corner.
    """
    slow = {name: " + v(slow)" if name == slow_in else "" for name in ("out", "gp", "gn")}
    if slow_in not in slow:
        raise ValueError(f"slow_in is out, gp or gn, not {slow_in}")
    entry = ["chigh in nx 1u", "rhigh nx vref 7957.747"] if high_pass else ["rin in nx 1meg"]
    return write_stand_in(folder, "behavioural.spice", [
        *entry,
        "bcharge vss slow i = {charge} * (4 * (v(nx) - v(vref)))**2".format(charge=charge),
        f"rslow slow vss {settle_ohms}",
        f"cslow slow vss {settle_farads}",
        f"bout out vss v = 0.6{slow['out']} + {output}".replace("x", "(4 * (v(nx) - v(vref)))"),
        f"bgp gp vss v = v(vref) + 1m{slow['gp']}",
        f"bgn gn vss v = v(out) + 2m{slow['gn']}",
    ])


def test_decks_have_a_title_line():
    for make in benches.DECKS.values():
        first = make(DESIGN, "test").splitlines()[0]
        assert first.startswith("stage4 ") and not first.startswith("*")


# OPERATING POINT
def test_op_figures_on_the_stand_in(tmp_path):
    figures = run("op", tmp_path / "op",
                  expect=("supply_current", "offset", "gp_drop", "gn_drop", "vref_current"))
    assert figures["vdd_current"] == pytest.approx(140, rel=1e-3)
    assert figures["vref_current"] == pytest.approx(3, rel=1e-3)
    assert figures["supply_current"] == pytest.approx(143, rel=1e-3)
    assert figures["offset"] == pytest.approx(5, rel=1e-3)
    assert figures["gp_drop"] == pytest.approx(1, rel=1e-3)
    assert figures["gn_drop"] == pytest.approx(2, rel=1e-3)


def test_current_pushed_into_vref_is_not_credited(tmp_path):
    cell = tmp_path / "sinking.spice"
    cell.write_text(STAND_IN.read_text().replace("rvref vref vss 200meg", "ivref vss vref dc 3n"))
    figures = run("op", tmp_path / "op", cell=cell, expect=("supply_current", "vref_current"))
    assert figures["vref_current"] == pytest.approx(-3, rel=1e-3)
    assert figures["supply_current"] == pytest.approx(140, rel=1e-3)


# SMALL SIGNAL
def test_ac_figures_on_the_stand_in(tmp_path):
    figures = run("ac", tmp_path / "ac", expect=("gain", "bandwidth"))
    # 200 Hz lies a decade above the 20 Hz high-pass and a century below the 20 kHz pole
    expected = 4 / ((1 + (20 / 200) ** 2) * (1 + (200 / 20e3) ** 2)) ** 0.5
    assert figures["gain"] == pytest.approx(expected, rel=1e-3)
    # the -3 dB point is taken against the 200 Hz gain, which the high-pass has already cut
    assert figures["bandwidth"] == pytest.approx(20 * (2 * 16 / expected**2 - 1) ** 0.5, rel=1e-3)


def test_gate_bias_corner_on_the_stand_in(tmp_path):
    figures = run("gate_bias", tmp_path / "gate_bias",
                  expect=("gp_drop", "gn_drop", "fhp", "feedback_factor", "unit_pf", "conductance"))
    assert figures["gp_drop"] == pytest.approx(1, rel=1e-3)
    assert figures["gn_drop"] == pytest.approx(2, rel=1e-3)
    gain = 4 / ((1 + (20 / 200) ** 2) * (1 + (200 / 20e3) ** 2)) ** 0.5
    # below 200 Hz the pole at 20 kHz is negligible, so the corner solves a first-order high-pass
    ratio = (gain / 4) ** 2 / 2
    corner = 20 * (ratio / (1 - ratio)) ** 0.5
    assert figures["fhp"] == pytest.approx(corner, rel=2e-3)
    assert figures["feedback_factor"] == pytest.approx(1, rel=1e-3)
    unit_pf = DESIGN.capacitor.unit_pf
    assert figures["unit_pf"] == pytest.approx(unit_pf, rel=0.1)
    assert figures["conductance"] == pytest.approx(2 * math.pi * figures["fhp"] * figures["unit_pf"], rel=1e-3)


def test_feedback_factor_under_one(tmp_path):
    # gn follows 0.9 of out about vref, so out - gn is a tenth of the 5 mV offset
    cell = tmp_path / "divided.spice"
    cell.write_text(STAND_IN.read_text().replace("vgn gn out -2m", "egn gn vref out vref 0.9"))
    figures = run("gate_bias", tmp_path / "gate_bias", cell=cell, expect=("gn_drop", "feedback_factor"))
    assert figures["feedback_factor"] == pytest.approx(0.9, rel=1e-3)
    assert figures["gn_drop"] == pytest.approx(0.5, rel=1e-3)


def test_psrr_of_a_known_coupling(tmp_path):
    cell = behavioural(tmp_path, "x + 0.001 * (v(vdd) - 1.2)")
    figures = run("psrr", tmp_path / "psrr", cell=cell, expect=("psrr",))
    assert figures["psrr"] == pytest.approx(20 * math.log10(4 / 0.001), abs=0.01)


def test_noise_of_a_known_resistor(tmp_path):
    cell = behavioural(tmp_path, "x")
    figures = run("noise", tmp_path / "noise", cell=cell, expect=("input_noise",))
    low, high = 1, 10e3  # the band of the specification's input_noise row
    expected = math.sqrt(4 * BOLTZMANN * 300.15 * 1e6 * (high - low)) * 1e6
    assert figures["input_noise"] == pytest.approx(expected, rel=0.01)


# THD
# ngspice takes ** of a negative base as of its magnitude, so the cube is written out. The
# square lifts the cycle mean of out by 0.1 * 0.35**2 / 2.
@pytest.mark.parametrize("output, expected, mean_mv", [
    ("x + 0.1 * x**2", 0.1 * 0.35 / 2 * 100, 600 + 0.1 * 0.35**2 / 2 * 1e3),
    ("x + 0.4 * x * x * x", 0.4 * 0.35**2 / 4 / (1 + 0.75 * 0.4 * 0.35**2) * 100, 600),
])
def test_thd_of_a_known_nonlinearity(tmp_path, output, expected, mean_mv):
    cell = behavioural(tmp_path, output)
    figures = run("tran", tmp_path / "tran", cell=cell, expect=("thd", "output_vpp", "out_mean"))
    assert figures["thd"] == pytest.approx(expected, rel=0.01)
    assert figures["out_mean"] == pytest.approx(mean_mv, abs=0.05)


def waveform_thd(path):
    """THD in % of the last period of a wrdata file of out, by a DFT of harmonics 2 to 9."""
    data = np.loadtxt(path, ndmin=2)
    period_points = round(1e6 / benches.FIGURE_HZ / benches.STEP_US)
    if data.shape != (benches.PERIODS * period_points + 1, 2):
        raise ValueError(f"{path}: {data.shape} is not one sample a step over every period")
    steps = np.diff(data[:, 0])
    if not np.allclose(steps, benches.STEP_US * 1e-6, rtol=1e-6, atol=0):
        raise ValueError(f"{path}: the time steps are not {benches.STEP_US} us")
    last = data[-period_points - 1:-1, 1]
    spectrum = np.abs(np.fft.rfft(last))
    return math.sqrt(np.sum(spectrum[2:10] ** 2)) / spectrum[1] * 100


def test_thd_against_the_waveform(tmp_path):
    cell = behavioural(tmp_path, "x + 0.1 * x**2 + 0.4 * x * x * x")
    deck = benches.tran_deck(DESIGN, "test")
    marker = "linearize out\n"
    assert marker in deck
    deck = deck.replace(marker, marker + "wrdata out_wave.txt out\n")
    figures = simulate.run(deck, tmp_path / "tran", cells=[cell], expect=("thd",))
    assert figures["thd"] == pytest.approx(waveform_thd(tmp_path / "tran" / "out_wave.txt"), rel=0.02)


# SETTLING
# A node slow, charged through 1 Gohm and 0.5 nF by the square of the swing, is added to one
# node. Its cycle mean moves by 0.9 mV or 1.1 mV between the two periods that the benches
# compare, either side of the 1 mV of the settling rows.
SLOW_OHMS, SLOW_FARADS = 1e9, 0.5e-9
RUN_PERIODS, WINDOW_PERIODS = 240, 40   # the settling rule, kept apart from the benches' own constants
SETTLING = {"out": ("tran", "out_drift"), "gp": ("gate_bias", "gp_drift"), "gn": ("gate_bias", "gn_drift")}


def settling_limits():
    with open(ROOT / "signoff" / "stage4.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["figure"]: row["max"] for row in rows if row["name"].endswith("_settling")}


def _slow_mean(charge, start):
    """Cycle mean in mV of slow over the period from START, charged from zero at time 0."""
    tau = SLOW_OHMS * SLOW_FARADS
    period = 1 / benches.FIGURE_HZ
    settled = charge * 0.35**2 / 2 * SLOW_OHMS
    return (settled - settled * tau / period * (1 - math.exp(-period / tau)) * math.exp(-start / tau)) * 1e3


def _slow_drift(charge):
    period = 1 / benches.FIGURE_HZ
    final = (RUN_PERIODS - 1) * period
    return _slow_mean(charge, final) - _slow_mean(charge, final - WINDOW_PERIODS * period)


def test_settling_rows_sit_between_the_cases():
    limits = settling_limits()
    assert sorted(limits) == sorted(f"{bench}.{figure}" for bench, figure in SETTLING.values())
    assert all(0.9 < limit < 1.1 for limit in limits.values())


@pytest.mark.parametrize("target_mv", [0.9, 1.1])
@pytest.mark.parametrize("slow_in", ["out", "gp", "gn"])
def test_settling_of_each_node(tmp_path, target_mv, slow_in):
    charge = 1e-9 * target_mv / _slow_drift(1e-9)
    cell = behavioural(tmp_path, "x", SLOW_OHMS, SLOW_FARADS, charge, slow_in, high_pass=True)
    bench, figure = SETTLING[slow_in]
    others = [name for node, (where, name) in SETTLING.items() if where == bench and node != slow_in]
    figures = run(bench, tmp_path / bench, cell=cell, expect=(figure, *others))
    assert figures[figure] == pytest.approx(target_mv, rel=0.03)
    assert (figures[figure] > settling_limits()[f"{bench}.{figure}"]) is (target_mv > 1)
    assert all(figures[name] < 0.01 for name in others)


def test_thd_is_printed_while_out_drifts(tmp_path):
    charge = 1e-9 * 1.1 / _slow_drift(1e-9)
    cell = behavioural(tmp_path, "x", SLOW_OHMS, SLOW_FARADS, charge, "out")
    figures = run("tran", tmp_path / "tran", cell=cell, expect=("thd", "out_drift", "out_mean"))
    assert figures["thd"] == pytest.approx(0, abs=0.01)
    final = (RUN_PERIODS - 1) / benches.FIGURE_HZ
    assert figures["out_mean"] == pytest.approx(600 + _slow_mean(charge, final), abs=0.05)


# A short across the feedback pseudo-resistor merges gn into fb. THD must still be printed,
# and the bench that probes the gates must stop.
def test_a_missing_gate_node(tmp_path):
    cell = behavioural(tmp_path, "x + 0.1 * x**2", high_pass=True)
    text = cell.read_text()
    assert "\nbgn " in text
    cell.write_text("\n".join(line for line in text.splitlines() if not line.startswith("bgn ")) + "\n")
    figures = run("tran", tmp_path / "tran", cell=cell, expect=("thd", "out_drift"))
    assert figures["thd"] == pytest.approx(0.1 * 0.35 / 2 * 100, rel=0.01)
    with pytest.raises(simulate.SimulationError):
        run("gate_bias", tmp_path / "gate_bias", cell=cell)


# LOOP GAIN
# A two-stage stand-in: a transconductor into an RC pole, then one into out, which is loaded
# by the feedback network through fb. loop_gain() writes out the same loop in closed form.
LOOP = dict(gm1=1e-6, r1=1e9, c1=4.853e-12, gm2=10e-6, ro=1e6, co=1e-12, cf=1e-12, rf=1e12, cg=3e-12)
HAND_HZ = np.logspace(-3, 8, 220001)


def loop_stand_in(folder, sign=1, **changes):
    values = dict(LOOP, **changes)
    control = "in gn" if sign > 0 else "gn in"
    return write_stand_in(folder, "loop_stand_in.spice", [
        f"gfirst vss first {control} {values['gm1']:.6g}",
        f"rfirst first vref {values['r1']:.6g}",
        f"cfirst first vss {values['c1']:.6g}",
        f"gout vss out first vref {values['gm2']:.6g}",
        f"rout out vref {values['ro']:.6g}",
        f"cout out vss {values['co']:.6g}",
        f"cfeedback fb gn {values['cf']:.6g}",
        f"rfeedback fb gn {values['rf']:.6g}",
        f"cground gn vss {values['cg']:.6g}",
    ])


def loop_gain(hz, sign=1, **changes):
    values = dict(LOOP, **changes)
    s = 2j * np.pi * np.asarray(hz, dtype=float)
    feedback = s * values["cf"] + 1 / values["rf"]
    beta = feedback / (feedback + s * values["cg"])
    into_fb = 1 / feedback + 1 / (s * values["cg"])
    out_admittance = 1 / values["ro"] + s * (values["co"] + benches.LOAD_PF * 1e-12) + 1 / into_fb
    first = values["gm1"] * values["r1"] / (1 + s * values["r1"] * values["c1"])
    return sign * first * values["gm2"] / out_admittance * beta


def hand_figures(sign=1, **changes):
    """Figures of loop_gain() at its first unity crossing, and its phase at 1 mHz."""
    gain = loop_gain(HAND_HZ, sign, **changes)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    falls = np.nonzero((np.abs(gain[:-1]) > 1) & (np.abs(gain[1:]) <= 1))[0]
    assert len(falls) > 0, "the stand-in never crosses unity"
    index = falls[0]
    low, high = HAND_HZ[index], HAND_HZ[index + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, sign, **changes)) > 1:
            low = middle
        else:
            high = middle
    turn = np.degrees(np.angle(loop_gain(low, sign, **changes) / gain[index]))
    return {
        "phase_margin": 180 + phase[index] + turn,
        "crossover": low / 1e3,
        "loop_gain_200": 20 * math.log10(abs(loop_gain(benches.FIGURE_HZ, sign, **changes))),
        "start_phase": phase[0],
    }


def response_figures(path):
    """Phase margin and crossover in kHz of a wrdata file of a loop gain, at its first unity crossing."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 or len(data) < 2:
        raise ValueError(f"{path}: {data.shape} is not frequency, real and imaginary columns")
    hz, gain = data[:, 0], data[:, 1] + 1j * data[:, 2]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) >= 90:
        raise ValueError(f"{path}: the loop gain is not positive at {hz[0]:g} Hz")
    magnitude = np.abs(gain)
    falls = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falls) == 0:
        raise ValueError(f"{path}: no unity crossing")
    index = falls[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    crossover = hz[index] * (hz[index + 1] / hz[index]) ** share
    margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
    return margin, crossover / 1e3


def run_loop(folder, cell, expect=("phase_margin", "crossover", "loop_gain_200")):
    return run("loop", folder, cell=cell, expect=expect)


# The first pole sets where the loop crosses unity against the pole at out. A loop gain of
# the wrong sign would read 180 degrees off, and its inverse would mirror the phase.
@pytest.mark.parametrize("c1, margin", [(4.853e-12, 45), (26.71e-12, 76)])
def test_loop_probe_on_a_known_loop(tmp_path, c1, margin):
    hand = hand_figures(c1=c1)
    assert hand["phase_margin"] == pytest.approx(margin, abs=0.1)
    figures = run_loop(tmp_path / "loop", loop_stand_in(tmp_path, c1=c1))
    assert figures["phase_margin"] == pytest.approx(hand["phase_margin"], abs=1)
    assert figures["crossover"] == pytest.approx(hand["crossover"], rel=0.02)
    assert figures["loop_gain_200"] == pytest.approx(hand["loop_gain_200"], abs=0.2)


# the sweep ends at 10 MHz
@pytest.mark.parametrize("gm1, inside", [(242e-6, True), (268e-6, False)])
def test_crossover_at_the_end_of_the_sweep(tmp_path, gm1, inside):
    changes = dict(gm1=gm1, c1=1e-12, gm2=1e-3, ro=1e3)
    hand = hand_figures(**changes)
    assert (hand["crossover"] < 10e3) is inside
    cell = loop_stand_in(tmp_path, **changes)
    if inside:
        figures = run_loop(tmp_path / "loop", cell)
        assert figures["crossover"] == pytest.approx(hand["crossover"], rel=0.02)
        assert figures["phase_margin"] == pytest.approx(hand["phase_margin"], abs=1)
    else:
        with pytest.raises(simulate.SimulationError):
            run_loop(tmp_path / "loop", cell)


# With 5.7 uF on the first stage the phase at 1 mHz lies 0.5 degrees inside the limit of
# 90 degrees, and 0.5 degrees past it once the loop is turned into positive feedback.
@pytest.mark.parametrize("sign", [1, -1])
def test_margin_only_from_a_negative_feedback_loop(tmp_path, sign):
    hand = hand_figures(sign, c1=5.7e-6)
    assert abs(hand["start_phase"]) == pytest.approx(90 - 0.5 * sign, abs=0.05)
    figures = run_loop(tmp_path / "loop", loop_stand_in(tmp_path, sign, c1=5.7e-6),
                       expect=("crossover", "start_phase"))
    assert figures["start_phase"] == pytest.approx(hand["start_phase"], abs=0.1)
    if sign > 0:
        assert figures["phase_margin"] == pytest.approx(hand["phase_margin"], abs=1)
        assert "inverted_phase_margin" not in figures
    else:
        assert "phase_margin" not in figures
        assert "inverted_phase_margin" in figures


def test_loop_without_a_crossing_fails(tmp_path):
    cell = loop_stand_in(tmp_path, gm2=1e-9)
    assert np.all(np.abs(loop_gain(HAND_HZ, gm2=1e-9)) < 1)
    with pytest.raises(simulate.SimulationError):
        run_loop(tmp_path / "loop", cell)


# SCHEMATIC
# These run the kit's models at tt and fail without PDK_ROOT or ngspice.
def on_schematic(deck, folder, expect=()):
    return simulate.run(deck, folder, corner="tt", cells=[SCHEMATIC], expect=expect)


# The gate nodes sit behind gigaohms, so at the default tolerances the solver leaves the two
# decks some tens of microvolts apart there. A probe of 0.3 mV at DC must show.
@pytest.mark.parametrize("probe_mv, same", [(0, True), (0.3, False)])
def test_loop_bench_keeps_the_closed_loop_operating_point(tmp_path, probe_mv, same):
    drops = ("offset", "gp_drop", "gn_drop")
    closed = on_schematic(benches.op_deck(DESIGN, "test"), tmp_path / "op", expect=drops)
    deck = benches.loop_deck(DESIGN, "test")
    deck = deck.replace("vprobe fb out dc 0 ac 1", f"vprobe fb out dc {probe_mv}m ac 1")
    deck = deck.replace("set num_threads=1\n", "\n".join([
        "set num_threads=1",
        "op",
        "let offset = (v(out) - v(vref)) * 1e3",
        *benches.GATE_DROPS,
        *[f'echo "{name} = $&{name}"' for name in drops],
        "",
    ]), 1)
    broken = on_schematic(deck, tmp_path / "loop", expect=drops + ("phase_margin",))
    assert all(broken[name] == pytest.approx(closed[name], abs=0.1) for name in drops) is same


# The LC break leaves out without the load of the fb pin, which doubles the crossover, so out
# is given a copy of the feedback capacitors built from the kit's MIM units. The copy leaves
# out the pseudo-resistors and the gate of the input pair, which are small next to the
# capacitors near the crossover.
def test_loop_probe_against_an_lc_break_on_the_schematic(tmp_path):
    deck = benches.loop_deck(DESIGN, "test")
    figures = on_schematic(deck, tmp_path / "loop", expect=("phase_margin", "crossover"))

    cap = DESIGN.capacitor
    unit = f"cap_cmim w={cap.w:g}u l={cap.l:g}u"
    lines = [
        deck.split("* LOOP PROBE")[0].rstrip(),
        "",
        "* IDEAL BREAK",
        "lbreak out fb 1e9",
        "cinject fb drive 1",
        "vdrive drive 0 dc 0 ac 1",
        "",
        "* COPY OF THE FEEDBACK NETWORK ON OUT",
        f"xcopy_feedback copy out {unit}",
        *[f"xcopy_ground{k + 1} copy 0 {unit}" for k in range(cap.units - 1)],
        "rcopy copy out 1e13",
        "",
        ".control",
        "set num_threads=1",
        "ac dec 100 10 10meg",
        "let returned = -v(out) / v(fb)",
        "wrdata lc_break.txt returned",
        ".endc",
        ".end",
    ]
    on_schematic("\n".join(lines) + "\n", tmp_path / "lc_break")
    margin, crossover = response_figures(tmp_path / "lc_break" / "lc_break.txt")
    assert figures["phase_margin"] == pytest.approx(margin, abs=2)
    assert figures["crossover"] == pytest.approx(crossover, rel=0.02)


# BAD INPUT
def test_missing_figure_fails(tmp_path):
    deck = benches.op_deck(DESIGN, "test").replace('echo "offset = $&offset"\n', "")
    with pytest.raises(simulate.SimulationError, match="offset"):
        simulate.run(deck, tmp_path / "op", cells=[STAND_IN], expect=("offset",))


def test_broken_deck_fails(tmp_path):
    deck = benches.op_deck(DESIGN, "test").replace("xdut vdd", "xdut nowhere vdd")
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path / "op", cells=[STAND_IN])


def test_the_cells_replace_the_decks_own_include(tmp_path):
    deck = benches.op_deck(DESIGN, "test").replace("../../netlist/stage4.spice", "nowhere.spice")
    figures = simulate.run(deck, tmp_path / "with_cells", cells=[STAND_IN], expect=("offset",))
    assert figures["offset"] == pytest.approx(5, rel=1e-3)
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path / "without_cells", expect=("offset",))


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="corner"):
        simulate.run("t\n.end\n", tmp_path / "x", corner="nokit")


def test_missing_loop_figure_fails(tmp_path):
    deck = benches.loop_deck(DESIGN, "test")
    line = '  echo "phase_margin = $&phase_margin"\n'
    assert line in deck
    with pytest.raises(simulate.SimulationError, match="phase_margin"):
        simulate.run(deck.replace(line, ""), tmp_path / "loop", cells=[loop_stand_in(tmp_path)],
                     expect=("phase_margin",))


def test_waveform_thd_rejects_a_garbled_waveform(tmp_path):
    period_points = round(1e6 / benches.FIGURE_HZ / benches.STEP_US)
    time = np.arange(benches.PERIODS * period_points + 1) * benches.STEP_US * 1e-6
    wave = np.sin(2 * np.pi * benches.FIGURE_HZ * time)
    good = tmp_path / "good.txt"
    np.savetxt(good, np.column_stack([time, wave]))
    assert waveform_thd(good) == pytest.approx(0, abs=1e-6)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.column_stack([time, wave])[:-1])
    uneven = tmp_path / "uneven.txt"
    np.savetxt(uneven, np.column_stack([time * 1.001, wave]))
    for path in (short, uneven):
        with pytest.raises(ValueError):
            waveform_thd(path)
    with pytest.raises(OSError):
        waveform_thd(tmp_path / "missing.txt")


def test_response_figures_reject_a_bad_response(tmp_path):
    hz = np.logspace(1, 7, 601)
    pole = 1 + 1j * hz / 10
    for name, gain in [("crossing", 1e4 / pole), ("low", 0.5 / pole), ("inverted", -1e4 / pole)]:
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([hz, gain.real, gain.imag]))
    margin, crossover = response_figures(tmp_path / "crossing.txt")
    assert margin == pytest.approx(90, abs=0.1)
    assert crossover == pytest.approx(100, rel=1e-3)
    for name in ("low", "inverted"):
        with pytest.raises(ValueError):
            response_figures(tmp_path / f"{name}.txt")
    np.savetxt(tmp_path / "columns.txt", np.column_stack([hz, (1e4 / pole).real]))
    with pytest.raises(ValueError):
        response_figures(tmp_path / "columns.txt")
    with pytest.raises(OSError):
        response_figures(tmp_path / "missing.txt")


# RUN LOG
FALLBACK_LOG = """Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
offset = 1.5
"""


def test_a_fallback_that_converges_still_voids_its_run():
    assert simulate.trouble(FALLBACK_LOG) == "Warning: Dynamic gmin stepping failed"


def test_a_run_without_fallback_is_kept():
    assert simulate.trouble("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
                            "offset = 1.5\n") is None


@pytest.mark.parametrize("line", ["Error: Transient op failed, timestep too small",
                                  "Warning: singular matrix:  check node xdut.gp", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: no convergence in op"])
def test_other_trouble_voids_its_run(line):
    assert simulate.trouble("offset = 1.5\n" + line + "\n") == line


@pytest.mark.parametrize("log, first", [
    ("gain_error = -0.5\ngain = 3.98\n", None),
    ("gain_error = -0.5\nError: no such vector gain\n", "Error: no such vector gain"),
    ("gain_error = nan\n", "gain_error = nan"),
])
def test_a_figure_whose_name_holds_error_is_no_trouble(log, first):
    assert simulate.trouble(log) == first
