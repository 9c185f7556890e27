import json
import math
from pathlib import Path

import numpy as np
import pytest

from crisp import compare, fits, model, sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = sizing.load(ROOT / "designs" / "stage4.toml")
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
    traces = fits.sweep("sg13_lv_nmos", "tt", tmp_path)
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


def test_a_grid_point_is_its_own_fit(data):
    row = next(row for row in data["models"]["sg13_lv_pmos"]["tt"] if (row["w"], row["l"]) == (1.0, 1.0))
    fitted = model.device(data, "sg13_lv_pmos", "tt", 2.0, 1.0, ng=2)
    assert fitted.kappa == pytest.approx(row["kappa"])
    assert fitted.i_spec == pytest.approx(2 * row["i_spec"], rel=1e-6)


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


def test_fold_factor_by_hand_in_weak_inversion():
    # Source device at x = V_DS/UT = ln 22: gd = I e^-x / (UT (1 - e^-x)), gm = kappa I / UT,
    # and the cascode's gate and source transconductances kappa Icasc/UT and Icasc/UT.
    source, cascode = weak(i0=1e-15), weak(i0=7e-15)
    gate, drop = model.stack_with_currents(source, cascode, 90e-9, 30e-9)
    gm, gmc, gsc = 0.8 * 90e-9 / UT_TT, 0.8 * 30e-9 / UT_TT, 30e-9 / UT_TT
    gd = 90e-9 / 21 / UT_TT
    mirror = gm + gd * gmc / gsc
    by_hand = (gmc / mirror + gsc * (1 - (gmc - gm) / mirror) / (gsc + gd)) / 2
    assert model.fold_factor(source, cascode, gate, drop) == pytest.approx(by_hand, rel=1e-3)
    assert 0.8 < by_hand < 0.9


def test_fold_factor_is_one_with_a_deep_source_device():
    source, cascode = weak(i0=1e-15), weak(i0=1e-12)
    gate, drop = model.stack_with_currents(source, cascode, 90e-9, 30e-9)
    assert drop > 8 * UT_TT
    assert model.fold_factor(source, cascode, gate, drop) == pytest.approx(1.0, abs=2e-3)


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


def test_gain_error_of_an_integrator_loop():
    # |T| = 100 at 200 Hz and -90 degrees: the closed-loop gain is short by 1/(2 T^2) = 5e-5
    assert 1 - 1 / math.sqrt(1 + 100 ** -2) == pytest.approx(5e-5, rel=1e-3)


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


# The optimiser's sizing runs its top sources at 3.6 nA, against 33 nA in the three sizings of
# the comparison, and the model puts its crossover 17.9% above the loop bench's.
@pytest.mark.xfail(strict=True, reason="listed miss: the crossover of designs/stage4_optimised.toml is 17.9% "
                   "high in the model")
def test_held_figures_of_the_optimised_sizing(tmp_path):
    rows = compare.compare([ROOT / "designs" / "stage4_optimised.toml"], tmp_path)
    missed = [row.figure for row in rows if row.held and not row.passed]
    assert not missed, missed


def test_first_stage_share_of_four_gain_4_stages():
    assert model.first_stage_share() == pytest.approx(model.first_stage_share_closed(), rel=1e-12)
    assert round(model.first_stage_share() * 100, 1) == 96.8
    assert model.first_stage_share(stages=1) == 1.0
    assert model.first_stage_share(stages=2, gain=2.0) == pytest.approx(math.sqrt(16 / 20))


# COMPARISON VERDICT
def row(difference, figure="gm", sizing_name="stage4", held=True):
    return compare.Row(sizing_name, figure, "uS", 1.0 + difference, 1.0, held, "op at tt")


@pytest.mark.parametrize("difference", [0.1499, -0.1499])
def test_just_inside_passes(difference):
    code, line = compare.verdict([row(difference)])
    assert code == 0 and line.startswith("MODEL CHECK PASS")


@pytest.mark.parametrize("difference", [0.1501, -0.1501])
def test_just_past_fails(difference):
    code, line = compare.verdict([row(0.0), row(difference, "crossover")])
    assert code == 1 and "1 of 2" in line and "crossover" in line


def test_a_reported_row_never_fails():
    code, _ = compare.verdict([row(0.0), row(0.9, "fhp", held=False)])
    assert code == 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_miss_named_in_both_orders(order):
    rows = [row(0.2, "gm", "low"), row(-0.3, "crossover", "high")][::order]
    code, line = compare.verdict(rows)
    assert code == 1 and "crossover of high at -30.0%" in line


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pass_named_in_both_orders(order):
    rows = [row(0.05, "gm", "low"), row(-0.1, "crossover", "high")][::order]
    assert "crossover of high at -10.0%" in compare.verdict(rows)[1]


def test_no_held_row_fails():
    assert compare.verdict([row(0.0, held=False)])[0] == 1


def test_a_missing_simulated_figure_fails():
    with pytest.raises(compare.CompareError, match="no simulated figure"):
        compare.simulated({"op": {"gm_xpair_n": 1e-6}, "loop": {}, "gate_bias": {}})


def test_the_gate_bias_deck_drops_only_the_transient():
    deck = compare.gate_bias_deck(DESIGN)
    assert "\ntran " not in deck and "\nop\n" in deck and "meas ac fhp" in deck and deck.rstrip().endswith(".end")
