import json
import math
from pathlib import Path

import numpy as np
import pytest

from crisp import compare, fits, model, simulate, sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = sizing.load(ROOT / "designs" / "stage4_hand.toml")
TRIAL_194 = sizing.load(ROOT / "runs" / "model" / "stage4_trial194.toml")
UT_TT = model.thermal_voltage(27)
BOLTZMANN_300 = 1.380649e-23 * 300.15
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module")
def data():
    return model.load_fits()


@pytest.fixture(scope="module")
def figures(data):
    return model.predict(DESIGN, "tt", data)


def weak(kappa=0.8, i0=1e-15, thermal=UT_TT):
    """A device far in weak inversion: Ispec so large that every current here is under 1e-6 of it."""
    spec = 1.0
    vt0 = -thermal * math.log(i0 / spec) / kappa
    levels = {name: [0.0] * len(fits.LEVELS) for name in ("gm_ratio", "cgg", "ig", "ig_slope")}
    return model.Device(kappa, vt0, spec, 1.0, levels, thermal)


# DEVICE FITS
def test_kappa_against_a_slope_from_two_sweep_points(tmp_path, data):
    # sg13_lv_nmos 1 um by 1 um at tt, between |V_GS| 0.15 V and 0.20 V of the sweep
    traces = fits.sweep(fits.deck("sg13_lv_nmos", "tt"), tmp_path)
    index = fits.geometries("sg13_lv_nmos").index((1.0, 1.0))
    vgs = np.abs(traces["v(g)"])
    ids = fits.trace(traces, index, "sg13_lv_nmos", "ids")
    low, high = (int(np.argmin(abs(vgs - value))) for value in (0.15, 0.20))
    by_hand = UT_TT * math.log(ids[high] / ids[low]) / (vgs[high] - vgs[low])

    fitted = model.device(data, "sg13_lv_nmos", "tt", 1.0, 1.0)
    from_fit = UT_TT * math.log(fitted.current(vgs[high]) / fitted.current(vgs[low])) / (vgs[high] - vgs[low])
    assert 0.6 < by_hand < 1.0
    assert from_fit == pytest.approx(by_hand, rel=0.05)


def test_every_model_has_every_corner_on_a_full_grid(data):
    for name, (widths, lengths, _) in fits.MODELS.items():
        for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot"):
            rows = data["models"][name][corner]
            assert len(rows) == len(widths) * len(lengths)
            assert max(row["log_error"] for row in rows) < 0.1


def test_every_thin_oxide_device_has_its_drain_table(data):
    for name in fits.DRAIN_MODELS:
        for corner, rows in data["models"][name].items():
            for row in rows:
                table = row["gds_ratio"]
                assert len(table) == len(fits.LEVELS) and all(len(line) == len(fits.DRAIN_POINTS) for line in table)
                assert all(ratio > 0 for line in table for ratio in line), (name, corner, row["w"], row["l"])
    assert data["drain_points_v"] == list(fits.DRAIN_POINTS)


def test_a_grid_point_is_its_own_fit(data):
    row = next(row for row in data["models"]["sg13_lv_pmos"]["tt"] if (row["w"], row["l"]) == (1.0, 1.0))
    fitted = model.device(data, "sg13_lv_pmos", "tt", 2.0, 1.0, ng=2)
    assert fitted.kappa == pytest.approx(row["kappa"])
    assert fitted.i_spec == pytest.approx(2 * row["i_spec"], rel=1e-6)


def drain_device(ratios, points=(0.1, 0.2, 0.4)):
    """A weak device whose gds/ID at every inversion level is RATIOS at POINTS."""
    item = weak()
    item.drain, item.drain_points = [list(ratios) for _ in fits.LEVELS], tuple(points)
    return item


def test_drain_conductance_on_and_between_the_stored_points():
    item = drain_device((4.0, 1.0, 0.25))
    assert item.drain_conductance(1e-9, 0.2) == pytest.approx(1e-9, rel=1e-9)
    # log(gds/ID) is interpolated, so the mid point is the geometric mean
    assert item.drain_conductance(1e-9, 0.15) == pytest.approx(2e-9, rel=1e-9)
    assert item.drain_conductance(1e-9, 0.3) == pytest.approx(0.5e-9, rel=1e-9)
    # clamped outside the stored span
    assert item.drain_conductance(1e-9, 0.05) == pytest.approx(4e-9, rel=1e-9)
    assert item.drain_conductance(1e-9, 0.9) == pytest.approx(0.25e-9, rel=1e-9)


def test_a_device_without_drain_fits_fails():
    with pytest.raises(model.ModelError, match="no drain fits"):
        weak().drain_conductance(1e-9, 0.2)


def test_the_stored_gds_is_the_slope_of_a_drain_sweep(tmp_path, data):
    # sg13_lv_nmos 1 um by 4 um at tt, level 0.1, |V_DS| 0.3 V: d(ln ID)/dV_DS by hand from two
    # points of a drain sweep, against the stored gds/ID.
    model_name, index = "sg13_lv_nmos", fits.geometries("sg13_lv_nmos").index((1.0, 4.0))
    level = fits.LEVELS.index(0.1)
    row = data["models"][model_name]["tt"][index]
    gates = [[0.0] * len(fits.LEVELS) for _ in fits.geometries(model_name)]
    gates[index][level] = row["levels"]["vgs"][level]
    traces = fits.sweep(fits.drain_deck(model_name, "tt", gates), tmp_path)
    vds = np.abs(traces["v(d)"])
    ids = fits.trace(traces, f"{index}_{level}", model_name, "ids")
    low, high = (int(np.argmin(abs(vds - value))) for value in (0.29, 0.31))
    by_hand = math.log(ids[high] / ids[low]) / (vds[high] - vds[low])
    stored = row["gds_ratio"][level][fits.DRAIN_POINTS.index(0.3)]
    assert 0.2 < by_hand < 2.0
    assert stored == pytest.approx(by_hand, rel=0.05)


# The stored cgg holds the intrinsic figure and the overlaps to source and drain. An ac run of one
# device at the fit's own bias measures the whole gate capacitance from the gate current.
CGG_DECK = """cgg of one device
vg g 0 dc {gate} ac 1
vd d 0 -0.6
x1 d g 0 0 sg13_lv_pmos w={w}u l={l}u ng={ng}
.control
set num_threads=1
op
ac lin 1 1k 1k
let gate_pf = abs(imag(i(vg))) / (2 * pi * 1e3) * 1e12
echo "gate_pf = $&gate_pf"
.endc
.end
"""


@pytest.mark.parametrize("w, l, ng", [(1.0, 1.0, 1), (1.4, 1.3, 2)])
def test_the_stored_cgg_against_the_gate_current_of_one_device(tmp_path, data, w, l, ng):
    item = model.device(data, "sg13_lv_pmos", "tt", w, l, ng)
    gate = item.table("vgs", 0.1)
    deck = CGG_DECK.format(gate=-gate, w=w, l=l, ng=ng)
    measured = simulate.run(deck, tmp_path / "cgg", corner="tt", expect=("gate_pf",))["gate_pf"] * 1e-12
    stored = item.table("cgg", 0.1) * item.area
    assert 2e-15 < measured < 10e-15
    assert stored == pytest.approx(measured, rel=0.05)


def test_ekv_in_weak_and_strong_inversion():
    assert float(fits.ekv(-20.0)) == pytest.approx(math.exp(-20.0), rel=1e-6)
    assert float(fits.ekv(40.0)) == pytest.approx(400.0, rel=1e-6)
    assert float(fits.ekv(fits.ekv_inverse(2.5))) == pytest.approx(2.5, rel=1e-9)
    assert fits.ekv_slope(-20.0) == pytest.approx(math.exp(-20.0), rel=1e-6)
    assert fits.moderation(1e-6) == pytest.approx(1.0, abs=1e-3)
    assert fits.moderation(1.0) == pytest.approx(1 - math.exp(-1.0))


# BAD INPUT
def test_missing_fits_fail(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_fits(tmp_path / "none.json")


def test_garbled_fits_fail(tmp_path):
    path = tmp_path / "fits.json"
    path.write_text("{ not json")
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_fits(path)
    path.write_text(json.dumps({"generator": "x"}))
    with pytest.raises(model.ModelError, match="no models"):
        model.load_fits(path)


def test_a_short_grid_fails(data):
    short = {"models": {"sg13_lv_pmos": {"tt": data["models"]["sg13_lv_pmos"]["tt"][:-1]}}}
    with pytest.raises(model.ModelError, match="not a full grid"):
        model.device(short, "sg13_lv_pmos", "tt", 1.0, 1.0)


@pytest.mark.parametrize("corner", ["nokit", "typical"])
def test_unknown_corner_fails(data, corner):
    with pytest.raises(model.ModelError, match="corner"):
        model.predict(DESIGN, corner, data)


# AMPLIFIER FIGURES AGAINST HAND CALCULATIONS
def test_thermal_voltage_at_27_c():
    assert UT_TT == pytest.approx(25.865e-3, abs=1e-6)


def test_stack_in_weak_inversion_is_the_plan_formula():
    # Both devices far in weak inversion, cascode W/L 7 times the source's, split 3: UT ln 22
    source, cascode = weak(i0=1e-15), weak(i0=7e-15)
    gate, drop = model.stack_with_currents(source, cascode, 90e-9, 30e-9)
    assert drop == pytest.approx(UT_TT * math.log(22), rel=1e-3)
    current, drop = model.stack_at_gate(source, cascode, gate)
    assert drop == pytest.approx(UT_TT * math.log(8), rel=1e-3)


def stack(gate_gm, drain, cascode_gm, cascode_source, cascode_drain=0.0):
    return model.Stack(gate_gm, drain, cascode_gm, cascode_source, cascode_drain)


def test_fold_factor_by_hand_without_cascode_drains():
    # Source device gm = kappa I/UT with drain conductance gd, cascode gates kappa Icasc/UT and
    # sources Icasc/UT, nothing else on the nodes: the closed form of the mirror's two sides.
    gm, gmc, gsc, gd = 0.8 * 90e-9 / UT_TT, 0.8 * 30e-9 / UT_TT, 30e-9 / UT_TT, 90e-9 / 21 / UT_TT
    side = stack(gm, gd, gmc, gsc)
    mirror = gm + gd * gmc / gsc
    by_hand = (gmc / mirror + gsc * (1 - (gmc - gm) / mirror) / (gsc + gd)) / 2
    fold, _ = model.folded_mirror(side, side, 0.0, 0.0, 0.0)
    assert fold == pytest.approx(by_hand, rel=1e-9)
    assert 0.8 < by_hand < 0.9


def test_fold_factor_is_one_with_a_source_device_of_no_drain_conductance():
    side = stack(3e-6, 0.0, 0.1e-6, 0.13e-6)
    assert model.folded_mirror(side, side, 0.0, 0.0, 0.0)[0] == pytest.approx(1.0, rel=1e-9)


def test_fold_factor_falls_with_a_cascode_of_a_tenth_of_the_current():
    # Trial 194 at tt: the source device carries 43.5 nA at 24.6 nS, the cascode 3.6 nA.
    deep = stack(1.0e-6, 24.6e-9, 0.116e-6, 0.13e-6)
    fold, _ = model.folded_mirror(deep, deep, 0.0, 0.0, 0.0)
    assert 0.8 < fold < 0.87


def test_output_conductance_by_hand():
    # With out moved and the pair held, the output side's folding node divides the cascode's drain
    # conductance against the source device, the pair's drain and the cascode's source.
    diode = stack(2e-6, 0.1e-6, 1e-6, 1.2e-6, 30e-9)
    output = stack(2e-6, 0.1e-6, 1e-6, 1.2e-6, 20e-9)
    pair, top = 1.5e-9, 0.5e-9
    below = 0.1e-6 + pair
    by_hand = 20e-9 * below / (1.2e-6 + 20e-9 + below) + top
    assert model.folded_mirror(diode, output, pair, 0.2e-9, top)[1] == pytest.approx(by_hand, rel=1e-9)
    assert model.cascode_output(output, pair) == pytest.approx(by_hand - top, rel=1e-9)


def test_a_single_pole_loop_by_hand():
    loop = model.loop_gain(250.0, 150.0, 200.0)
    assert abs(loop) == pytest.approx(250 / math.sqrt(1 + (200 / 150) ** 2))
    assert math.degrees(math.atan2(loop.imag, loop.real)) == pytest.approx(-math.degrees(math.atan(200 / 150)))


def test_gain_error_of_an_integrator_loop():
    # |T| = 100 at 200 Hz and -90 degrees: the closed-loop gain is short by 1/(2 T^2) = 5e-5
    loop = model.loop_gain(1e8, 200 * 100 / 1e8, 200.0)
    assert abs(loop) == pytest.approx(100, rel=1e-6)
    assert 1 - abs(loop / (1 + loop)) == pytest.approx(5e-5, rel=1e-3)


# The fold probe of the loop bench gives 0.8332 for trial 194 at tt and 0.9174 for the hand-made
# sizing (runs/model/fold_probe.txt). Without the fitted drain conductance the model gave 0.98.
@pytest.mark.parametrize("design, probed", [(TRIAL_194, 0.8332), (DESIGN, 0.9174)])
def test_fold_factor_against_the_fold_probe(data, design, probed):
    assert model.predict(design, "tt", data)["fold_factor"] == pytest.approx(probed, rel=0.02)


def test_divider_load_and_crossover_by_hand(figures):
    unit, gate = figures["unit_capacitance"], figures["gate_capacitance"]
    assert unit == pytest.approx(31 * 31 * 1.5e-15)
    total = 4 * unit + gate
    assert figures["feedback_factor"] == pytest.approx(unit / total)
    assert figures["ideal_gain"] == pytest.approx(4.0)
    load = 1e-12 + 0.75 * unit
    assert figures["output_load"] == pytest.approx(load, rel=2e-3)
    crossover = 0.25 * figures["gm"] * figures["fold_factor"] / (2 * math.pi * load)
    assert figures["crossover"] == pytest.approx(crossover, rel=5e-3)
    assert 20e3 < figures["crossover"] < 40e3


def test_gm_below_kappa_i_over_ut_at_the_pair_level(figures):
    # The pair runs at an inversion level near 0.19, where (1 - e^-sqrt(IC)) / sqrt(IC) is 0.81.
    weak_gm = figures["pair_kappa"] * figures["pair_current"] / figures["thermal_voltage"]
    assert 0.1 < figures["pair_level"] < 0.3
    assert 0.78 * weak_gm < figures["gm"] < 0.9 * weak_gm


def test_imbalance_of_5_ff():
    assert model.imbalance_error(5.0e-12, 5e-15) == pytest.approx(1e-3)


def test_element_conductance_of_a_weak_replica(figures):
    # Far in weak inversion each pseudo-resistor conducts I/(k UT) for a replica current I at
    # W/L k times its own, and the two are in series.
    assert figures["element_conductance"] == pytest.approx(1.12e-9 / (250 * UT_TT) / 2, rel=0.15)
    assert figures["fhp"] == pytest.approx(figures["element_conductance"] / (2 * math.pi * figures["unit_capacitance"]))


def test_dc_feedback_factor_by_hand(figures):
    g, slope = figures["element_conductance"], figures["gate_slope"]
    assert figures["dc_feedback_factor"] == pytest.approx(g / (g + slope))
    assert 0 < slope < g


def test_gate_current_of_the_pair_is_picoamperes(figures):
    assert 1e-14 < figures["gate_current"] < 1e-11


def test_input_noise_by_hand():
    # 1e-30 A2/Hz into a gate of four 1.5 pF units over 1 Hz to 10 kHz:
    # 1e-30 / (2 pi 6 pF)^2 * 0.9999 = 7.035e-10 V2
    assert model.input_noise(1e-30, 1.5e-12, 4) == pytest.approx(math.sqrt(7.035e-10), rel=1e-3)


# NOISE SPLIT AT TT
# runs/review3/out/noise_split_tt.txt: input noise 103.464 uVrms, the pseudo-resistors' thermal
# noise 19.1925% of its power and the input pair's gate current 3.44022%. The design has not
# changed since that run.
SPLIT_TOTAL_UV = 103.464


def test_element_noise_against_the_noise_split(figures):
    simulated = SPLIT_TOTAL_UV * math.sqrt(0.191925)
    assert figures["element_noise"] * 1e6 == pytest.approx(simulated, rel=0.1)


@pytest.mark.xfail(strict=True, reason="listed miss: the fits hold the drain 0.6 V from the source, where the "
                   "pair's gate current is less than half of its figure at the pair's own bias")
def test_gate_current_noise_against_the_noise_split(figures):
    simulated = SPLIT_TOTAL_UV * math.sqrt(0.0344022)
    assert figures["gate_current_noise"] * 1e6 == pytest.approx(simulated, rel=0.5)


def test_first_stage_share_of_four_gain_4_stages():
    assert model.first_stage_share() == pytest.approx(model.first_stage_share_closed(), rel=1e-12)
    assert round(model.first_stage_share() * 100, 1) == 96.8
    assert model.first_stage_share(stages=1) == 1.0
    assert model.first_stage_share(stages=2, gain=2.0) == pytest.approx(math.sqrt(16 / 20))


# COMPARISON VERDICT
def row(difference, figure="gm", sizing_name="stage4", held=True, cause=""):
    return compare.Row(sizing_name, figure, "uS", 1.0 + difference, 1.0, held, "op at tt", cause)


def whole(*names):
    """Rows of sizings that hold every figure of compare.WHOLE exactly."""
    return [row(0.0, figure, name) for name in names for figure in compare.WHOLE]


BASE = whole("a", "b", "c")


@pytest.mark.parametrize("difference", [0.1499, -0.1499])
def test_just_inside_passes(difference):
    code, line = compare.verdict(BASE + [row(difference, "loop_gain_200", "a")])
    assert code == 0 and line.startswith("MODEL CHECK PASS")


@pytest.mark.parametrize("difference", [0.1501, -0.1501])
def test_just_past_fails(difference):
    code, line = compare.verdict(BASE + [row(difference, "loop_gain_200", "a")])
    assert code == 1 and "1 of 10" in line and "loop_gain_200" in line


def test_a_reported_row_never_fails():
    code, _ = compare.verdict(BASE + [row(0.9, "fhp", held=False)])
    assert code == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_named_in_both_orders(order):
    rows = BASE + [row(0.2, "gm", "low"), row(-0.3, "crossover", "high")][::order]
    code, line = compare.verdict(rows)
    assert code == 1 and "crossover of high at -30.0%" in line


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pass_named_in_both_orders(order):
    rows = BASE + [row(0.05, "gm", "low"), row(-0.1, "crossover", "high")][::order]
    assert "crossover of high at -10.0%" in compare.verdict(rows)[1]


def test_no_held_row_fails():
    assert compare.verdict([row(0.0, held=False)])[0] == 1


# LISTED MISSES
def test_a_listed_miss_is_left_out_of_the_verdict():
    code, line = compare.verdict(BASE + [row(0.3, "loop_gain_200", "a", cause="no output resistance")])
    assert code == 0 and "1 listed miss" in line


def test_a_listed_figure_back_within_the_hold_fails_until_taken_off():
    for difference in (0.1499, -0.0):
        code, line = compare.verdict(BASE + [row(difference, "loop_gain_200", "a", cause="x")])
        assert code == 1 and "take it off the list" in line


def test_a_miss_that_is_not_listed_still_fails_beside_a_listed_one():
    rows = BASE + [row(0.3, "loop_gain_200", "a", cause="x"), row(0.3, "loop_gain_200", "b")]
    code, line = compare.verdict(rows)
    assert code == 1 and "loop_gain_200 of b" in line


@pytest.mark.parametrize("listed", [["a"], ["a", "b"]])
def test_fewer_than_three_sizings_whole_fails(listed):
    rows = whole("a", "b", "c", "d")
    for item in rows:
        if item.sizing in listed and item.figure == "crossover":
            item.simulated, item.cause = 2.0, "x"
    code, line = compare.verdict(rows)
    assert code == (0 if len(listed) == 1 else 1)
    if len(listed) > 1:
        assert "2 sizings hold" in line


@pytest.mark.parametrize("listed, code", [(False, 0), (True, 1)])
def test_a_comparison_of_one_sizing_needs_it_whole(listed, code):
    rows = whole("a")
    rows[2].simulated, rows[2].cause = (2.0, "x") if listed else (1.0, "")
    assert compare.verdict(rows)[0] == code


def misses_file(tmp_path, text):
    path = tmp_path / "misses.toml"
    path.write_text(text)
    return path


ENTRY = '[[miss]]\nsizing = "stage4_trial85"\nfigure = "{figure}"\ncause = "the probe found it"\n'


def test_the_committed_list_reads():
    compare.load_misses(ROOT / compare.MISSES)


def test_a_listed_miss_reads_with_its_cause(tmp_path):
    misses = compare.load_misses(misses_file(tmp_path, ENTRY.format(figure="loop_gain_200")))
    assert misses == {("stage4_trial85", "loop_gain_200"): "the probe found it"}


@pytest.mark.parametrize("figure", compare.NEVER_LISTED)
def test_supply_gm_and_the_drops_can_never_be_listed(tmp_path, figure):
    with pytest.raises(compare.CompareError, match="can never be listed"):
        compare.load_misses(misses_file(tmp_path, ENTRY.format(figure=figure)))


@pytest.mark.parametrize("text, words", [
    ("[[miss]\n", "not TOML"),
    ('[[miss]]\nsizing = "stage4_trial85"\nfigure = "crossover"\n', "needs a sizing, a figure and a cause"),
    ('[[miss]]\nsizing = "stage4_trial85"\nfigure = "crossover"\ncause = ""\n', "needs a sizing"),
    ('[[miss]]\nsizing = "stage4_trial85"\nfigure = "crossover"\ncause = "x"\nseen = "y"\n', "nothing else"),
    (ENTRY.format(figure="crossover").replace("stage4_trial85", "stage4_other"), "not a sizing of the comparison"),
    (ENTRY.format(figure="crossover") * 2, "listed twice"),
    ('[[misses]]\nsizing = "a"\n', "unknown table"),
])
def test_a_bad_list_fails(tmp_path, text, words):
    with pytest.raises(compare.CompareError, match=words):
        compare.load_misses(misses_file(tmp_path, text))


def test_a_missing_list_fails(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.load_misses(tmp_path / "none.toml")


def test_a_listed_figure_that_is_not_held_fails():
    rows = [row(0.0, "fhp", "stage4_trial85", held=False)]
    with pytest.raises(compare.CompareError, match="no held figure"):
        compare.mark_listed(rows, {("stage4_trial85", "fhp"): "x"})
    marked = compare.mark_listed([row(0.3, "crossover", "stage4_trial85")], {("stage4_trial85", "crossover"): "x",
                                                                           ("stage4_low", "crossover"): "y"})
    assert marked[0].cause == "x"


def test_a_missing_simulated_figure_fails():
    with pytest.raises(compare.CompareError, match="no simulated figure"):
        compare.simulated({"op": {"gm_xpair_n": 1e-6}, "ac": {"gain": 3.98}, "loop": {}, "gate_bias": {}}, 4)


def test_the_gate_bias_deck_drops_only_the_transient():
    deck = compare.gate_bias_deck(DESIGN)
    assert "\ntran " not in deck and "\nop\n" in deck and "meas ac fhp" in deck and deck.rstrip().endswith(".end")
