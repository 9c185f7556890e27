import importlib.util
from pathlib import Path

import pytest

from crisp import benches, simulate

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
    assert figures["current_xreference"] == pytest.approx(benches.REFERENCE_NA, rel=1e-3)
    total = benches.REFERENCE_NA + sum(figures[f"current_{name}"] for name in ON_VDD)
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
    assert set(row) == {"candidate", "corner", "thd", *[name for names in study.BENCHES.values() for name in names]}


@pytest.mark.parametrize("new", ["", 'echo "input_noise = garbled"\n'])
def test_study_row_with_a_missing_or_garbled_figure(tmp_path, monkeypatch, new):
    edited(monkeypatch, study, "noise", 'echo "input_noise = $&input_noise"\n', new)
    row = study.one(("stand_in", "tt", STAND_IN), build=tmp_path)
    assert "input_noise" in row["noise_error"]
    assert "input_noise" not in row
    assert row["fhp"] > 0


@pytest.mark.parametrize("printed, kept", [
    ({"thd": 0.1}, {"thd": 0.1}),
    ({"unsettled_thd": 0.2}, {"unsettled_thd": 0.2}),
])
def test_study_keeps_the_thd_under_its_printed_name(printed, kept):
    assert study.thd_of(dict(printed, out_mean=600.0)) == kept


@pytest.mark.parametrize("printed", [{}, {"thd": 0.1, "unsettled_thd": 0.1}])
def test_study_refuses_no_thd_or_both(printed):
    with pytest.raises(simulate.SimulationError):
        study.thd_of(printed)
