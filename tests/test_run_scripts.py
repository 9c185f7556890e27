import csv
import importlib.util
import statistics
import tomllib
from pathlib import Path

import pytest

from crisp import benches, simulate, sizing

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "stand_in_stage4.spice"


def script(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


currents = script("currents", "runs/currents/currents.py")
study = script("study", "runs/gate_bias/study.py")


def edited(monkeypatch, module, bench, old, new):
    """Make DECKS[BENCH] of MODULE's benches replace OLD, which must be there, with NEW."""
    make = benches.DECKS[bench]

    def changed(design, generator):
        text = make(design, generator)
        assert old in text
        return text.replace(old, new)
    monkeypatch.setitem(module.benches.DECKS, bench, changed)


# DRAIN CURRENTS
# The currents of the devices with a terminal on vdd, with the reference current, add up to
# the op bench's supply current. No current leaves through vref at tt.
ON_VDD = ("xbias_source", "xtop_source_a", "xtop_source_b", "xtail", "xfeed_reference",
          "xfeed_p", "xfeed_n", "xfollower_p", "xfollower_n")


def test_currents_add_up_to_the_supply_current(tmp_path):
    figures = currents.currents("tt", folder=tmp_path / "op")
    reference = sizing.load(ROOT / "designs" / "stage4.toml").reference_na
    assert figures["current_xreference"] == pytest.approx(reference, rel=1e-3)
    total = reference + sum(figures[f"current_{name}"] for name in ON_VDD)
    assert total == pytest.approx(figures["supply_current"], rel=2e-3)
    assert currents.table("tt", figures).splitlines()[1].split() == ["xreference", "20.00"]


@pytest.mark.parametrize("new", ["", 'echo "current_xtail = 1.2.3"\n', 'echo "current_xtail = nan"\n'])
def test_a_missing_or_garbled_current_fails(tmp_path, monkeypatch, new):
    old = 'echo "current_xtail = $&current_xtail"\n'

    def deck(design, text):
        made = make(design, text)
        assert old in made
        return made.replace(old, new)
    make = currents.deck
    monkeypatch.setattr(currents, "deck", deck)
    with pytest.raises(simulate.SimulationError, match="current_xtail"):
        currents.currents("tt", folder=tmp_path / "op")


def test_a_cell_without_a_device_fails():
    text = (ROOT / "netlist" / "stage4.spice").read_text()
    lines = [line for line in text.splitlines() if not line.startswith("xtail ")]
    with pytest.raises(simulate.SimulationError, match="xtail"):
        currents.models("\n".join(lines))


# GATE-BIAS STUDY
def test_study_row_on_the_stand_in(tmp_path):
    row = study.one(("stand_in", "tt", STAND_IN), build=tmp_path)
    assert not [key for key in row if key.endswith("_error")]
    assert row["gp_drop"] == pytest.approx(1, rel=1e-3)
    assert row["gn_drop"] == pytest.approx(2, rel=1e-3)
    assert row["drift"] < 0.01
    figures = {name for names in study.BENCHES.values() for name in names}
    assert set(row) == {"candidate", "corner", "drift", *figures}


@pytest.mark.parametrize("new", ["", 'echo "input_noise = garbled"\n'])
def test_study_row_with_a_missing_or_garbled_figure(tmp_path, monkeypatch, new):
    edited(monkeypatch, study, "noise", 'echo "input_noise = $&input_noise"\n', new)
    row = study.one(("stand_in", "tt", STAND_IN), build=tmp_path)
    assert "input_noise" in row["noise_error"]
    assert "input_noise" not in row
    assert row["fhp"] > 0


def test_study_thd_without_the_gate_drifts(tmp_path, monkeypatch):
    edited(monkeypatch, study, "gate_bias", 'echo "gn_drift = $&gn_drift"\n', "")
    row = study.one(("stand_in", "tt", STAND_IN), build=tmp_path)
    assert "gn_drift" in row["gate_bias_error"]
    assert "thd" not in row and row["unsettled_thd"] >= 0


LIMITS = {"out_drift": 1.0, "gp_drift": 1.0, "gn_drift": 1.0}


@pytest.mark.parametrize("drifts, settled, greatest", [
    ({"out_drift": 0.1, "gp_drift": 0.5, "gn_drift": 1.0}, True, 1.0),
    ({"out_drift": 0.1, "gp_drift": 0.5, "gn_drift": 1.001}, False, 1.001),
    ({"out_drift": 0.1, "gp_drift": 1.001, "gn_drift": 0.5}, False, 1.001),
    ({"out_drift": 1.001, "gp_drift": 0.1, "gn_drift": 0.5}, False, 1.001),
    ({"out_drift": 0.1, "gp_drift": 0.5}, False, 0.5),
])
def test_study_labels_the_thd_by_its_drifts(drifts, settled, greatest):
    row = study.label_thd(dict(drifts, thd=0.13), LIMITS)
    assert row["drift"] == greatest
    assert ("thd" in row) is settled
    assert ("unsettled_thd" in row) is not settled
    assert row.get("thd", row.get("unsettled_thd")) == 0.13


def test_study_reads_the_settling_rows(tmp_path):
    assert study.settling_limits() == LIMITS
    configuration = tmp_path / "stage4.toml"
    text = (ROOT / "signoff" / "stage4.toml").read_text()
    configuration.write_text(text.replace('name = "gn_settling"', 'name = "gn_drift_row"'))
    with pytest.raises(SystemExit, match="settling rows"):
        study.settling_limits(configuration)
    configuration.write_text("spec = [\n")
    with pytest.raises(tomllib.TOMLDecodeError):
        study.settling_limits(configuration)


# FOLD PROBE
fold_probe = script("fold_probe", "runs/model/fold_probe.py")
CELL_TEXT = (ROOT / "netlist" / "stage4.spice").read_text()


def test_fold_probe_moves_every_sensed_drain():
    text = fold_probe.sensed_cell(CELL_TEXT)
    lines = text.splitlines()
    for instance, drain, sensed in fold_probe.SENSED:
        line = next(line for line in lines if line.split()[0] == instance)
        assert line.split()[1] == sensed
        assert f"v{sensed} {drain} {sensed} 0" in lines
    assert lines[-1] == ".ends stage4"


def test_fold_probe_refuses_a_cell_with_another_drain():
    garbled = CELL_TEXT.replace("xpair_n fo gn", "xpair_n fa gn")
    with pytest.raises(simulate.SimulationError, match="xpair_n drains into fa"):
        fold_probe.sensed_cell(garbled)


def test_fold_probe_deck_measures_at_30_khz():
    deck = fold_probe.deck(sizing.load(ROOT / "designs" / "stage4_hand.toml"))
    assert "meas ac fold_factor find delivered at=30000" in deck
    assert deck.index("meas ac fold_factor") < deck.index("* CURRENT INJECTION")


# SIZINGS OF THE MODEL COMPARISON
trial_sizing = script("trial_sizing", "runs/model/trial_sizing.py")


@pytest.mark.parametrize("number", [194, 85])
def test_each_trial_sizing_is_the_generators(number):
    committed = (ROOT / "runs" / "model" / f"stage4_trial{number}.toml").read_text()
    assert trial_sizing.trial_sizing(number) == committed


def test_trial_194_is_the_optimisers_best_sizing():
    written = sizing.load(ROOT / "runs" / "model" / "stage4_trial194.toml")
    best = sizing.load(ROOT / "designs" / "stage4_optimised.toml")
    assert sizing.dump(written, "") == sizing.dump(best, "")


@pytest.mark.parametrize("number, words", [(0, "not feasible"), (100000, "0 trials numbered 100000")])
def test_a_trial_that_is_not_there_or_not_feasible_is_refused(number, words):
    with pytest.raises(SystemExit, match=words):
        trial_sizing.trial_sizing(number)


def test_a_garbled_trial_is_refused(tmp_path):
    log = (ROOT / trial_sizing.LOG).read_text().splitlines()
    header, rows = log[0], [line for line in log[1:] if line.startswith("85,")]
    (tmp_path / "log.csv").write_text(header + "\n" + rows[0].replace(",0.32,", ",wide,", 1) + "\n")
    with pytest.raises(SystemExit, match="trial 85 has no figure for device.top_source.w"):
        trial_sizing.trial_sizing(85, log=tmp_path / "log.csv")


# 300-SAMPLE DRAWS OF THE OFFSET
draw = script("draw", "runs/optimise/draw.py")


def test_each_40_sample_set_is_its_mean_and_3_sample_sigmas():
    values = [float(number % 7) for number in range(95)]
    bounds = draw.sets(values)
    assert len(bounds) == 2
    part = values[40:80]
    mean = sum(part) / 40
    sigma = (sum((value - mean) ** 2 for value in part) / 39) ** 0.5
    assert bounds[1] == pytest.approx((mean - 3 * sigma, mean + 3 * sigma))


@pytest.mark.parametrize("bounds, expected", [
    ((-19.99, 5.0), True), ((-20.01, 5.0), False), ((-5.0, 19.99), True), ((-5.0, 20.01), False),
])
def test_a_set_is_held_within_the_row_at_either_end(bounds, expected):
    assert draw.held(bounds) is expected


# The draw of trial 194 at seed 20261225 gives a 300-sample mean - 3 sigma at ff_hot that signoff's
# own row line of the same run prints as -18.9668 mV.
def test_the_recorded_draw_agrees_with_signoffs_row_line():
    with open(ROOT / "runs" / "optimise" / "draws" / "trial194_seed20261225.csv", newline="") as stream:
        values = [float(row["offset_mv"]) for row in csv.DictReader(stream) if row["corner"] == "ff_hot"]
    assert len(values) == 300
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    assert mean - 3 * sigma == pytest.approx(-18.9668, abs=2e-3)


def write_sample(folder, corner, number, text):
    path = folder / f"{corner}_sample_{number}" / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)


def test_offsets_are_read_in_seed_order(tmp_path):
    for number, value in ((100002, 2.0), (100010, 3.0), (100001, 1.0)):
        write_sample(tmp_path, "tt", number, f"supply_current = 240\noffset = {value}\n")
    values, seeds = draw.read_offsets(tmp_path, "tt", 3)
    assert values == [1.0, 2.0, 3.0] and seeds == [100001, 100002, 100010]


@pytest.mark.parametrize("text, words", [("supply_current = 240\n", "prints 0 offsets"),
                                         ("offset = low\n", "is not a number"),
                                         ("offset = 1\noffset = 2\n", "prints 2 offsets")])
def test_a_garbled_sample_fails(tmp_path, text, words):
    write_sample(tmp_path, "tt", 1, text)
    with pytest.raises(SystemExit, match=words):
        draw.read_offsets(tmp_path, "tt", 1)


def test_a_short_draw_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "offset = 1\n")
    with pytest.raises(SystemExit, match="1 samples at tt"):
        draw.read_offsets(tmp_path, "tt", 300)


def test_gains_are_read_like_offsets(tmp_path):
    for number, value in ((7, 15.9), (3, 15.7), (5, 15.8)):
        write_sample(tmp_path, "ff_hot", number, f"gain = {value}\nbandwidth = 11\n")
    values, seeds = draw.read_figure(tmp_path, "ff_hot", 3, draw.GAIN, "gain")
    assert values == [15.7, 15.8, 15.9] and seeds == [3, 5, 7]


@pytest.mark.parametrize("values, expected", [
    ([15.8, 15.7, 15.9], (15.7, 2, 15.9, 3)), ([15.9, 15.7, 15.8], (15.7, 2, 15.9, 1)),
])
def test_the_extreme_gains_are_found_in_either_order(values, expected):
    assert draw.extremes(values, [1, 2, 3]) == expected


def test_a_sample_without_a_gain_fails(tmp_path):
    write_sample(tmp_path, "ff_hot", 1, "bandwidth = 11\n")
    with pytest.raises(SystemExit, match="prints 0 gains"):
        draw.read_figure(tmp_path, "ff_hot", 1, draw.GAIN, "gain")


@pytest.mark.parametrize("code, text, expected", [
    (0, "row offset, met: 1\nNot a sign-off. Schematic netlists\n", True),
    (1, "row gain_mismatch, missed: 15.6\nNot a sign-off. Extracted netlists\n", True),
    (1, "row gain_mismatch, missed: 15.6\n", False),
    (2, "Not a sign-off.\n", False),
    (0, "", False),
])
def test_a_draw_takes_a_missed_row_but_not_a_broken_run(code, text, expected):
    assert draw.finished(code, text) is expected


# OPERATING POINTS OF THE EXTRACTED STAGE16
solver = script("count", "runs/stage16/solver/count.py")
GMIN = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"


@pytest.mark.parametrize("log, kind", [
    ("supply_current = 283.5\n", "newton"),
    (GMIN + "supply_current = 283.5\n", "dynamic gmin"),
    (GMIN.replace("Dynamic gmin stepping completed", "Dynamic gmin stepping failed")
     + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\ngain = 15.8\n", "true gmin"),
    ("Warning: gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\ngain = 15.8\n",
     "source"),
    ("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
     "supply_current = 283.5\n", "transient"),
    ("Warning: Dynamic gmin stepping failed\nsupply_current = 283.5\n", "failed"),
    ("Error: no such vector gain\n", "failed"),
    ("", "failed"),
    (GMIN, "failed"),
])
def test_each_run_is_sorted_by_how_its_operating_point_was_found(log, kind):
    assert solver.kind_of(log) == kind


# CAPACITORS LEFT OUT OF AN EXTRACTION
remove = script("remove", "runs/stage16/gate_tracks/remove.py")


def test_a_capacitor_is_known_by_the_nets_of_its_nodes():
    assert remove.nets_of("Cw152 gn__label1xt10 buf_n__w_37876_8168t0 2.5e-16") == {"gn", "buf_n"}
    assert remove.nets_of("C7 gp vss 1f") == {"gp", "vss"}


def test_a_left_out_run_that_prints_no_gain_fails(tmp_path):
    (tmp_path / "run.sp").write_text("no gain here\n.control\necho nothing\n.endc\n.end\n")
    (tmp_path / "cells.spice").write_text("C1 gp vss 1f\n")
    with pytest.raises(SystemExit, match="none: the run printed no gain"):
        remove.main(tmp_path)
