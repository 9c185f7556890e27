import re
from pathlib import Path

import pytest

from crisp import benches, simulate

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "stand_in_stage4.spice"


def on_stand_in(deck):
    return re.sub(r"^\.include .*stage4\.spice$", "", deck, flags=re.MULTILINE)


def test_decks_have_a_title_line():
    for make in benches.DECKS.values():
        first = make("stage4", "test").splitlines()[0]
        assert first.startswith("stage4 ") and not first.startswith("*")


def test_op_figures_on_the_stand_in(tmp_path):
    deck = on_stand_in(benches.op_deck("stage4", "test"))
    figures = simulate.run(deck, tmp_path / "op", cells=[STAND_IN],
                           expect=("supply_current", "offset", "gp_drop", "gn_drop", "vref_current"))
    assert figures["supply_current"] == pytest.approx(140, rel=1e-3)
    assert figures["offset"] == pytest.approx(5, rel=1e-3)
    assert figures["gp_drop"] == pytest.approx(1, rel=1e-3)
    assert figures["gn_drop"] == pytest.approx(2, rel=1e-3)
    assert figures["vref_current"] == pytest.approx(3, rel=1e-3)


def test_ac_figures_on_the_stand_in(tmp_path):
    deck = on_stand_in(benches.ac_deck("stage4", "test"))
    figures = simulate.run(deck, tmp_path / "ac", cells=[STAND_IN], expect=("gain", "bandwidth"))
    # 200 Hz lies a decade above the 20 Hz high-pass and a century below the 20 kHz pole
    expected = 4 / ((1 + (20 / 200) ** 2) * (1 + (200 / 20e3) ** 2)) ** 0.5
    assert figures["gain"] == pytest.approx(expected, rel=1e-3)
    # the -3 dB point is taken against the 200 Hz gain, which the high-pass has already cut
    assert figures["bandwidth"] == pytest.approx(20 * (2 * 16 / expected**2 - 1) ** 0.5, rel=1e-3)


def test_missing_figure_fails(tmp_path):
    deck = on_stand_in(benches.op_deck("stage4", "test")).replace('echo "offset = $&offset"\n', "")
    with pytest.raises(simulate.SimulationError, match="offset"):
        simulate.run(deck, tmp_path / "op", cells=[STAND_IN], expect=("offset",))


def test_broken_deck_fails(tmp_path):
    deck = on_stand_in(benches.op_deck("stage4", "test")).replace("xdut vdd", "xdut nowhere vdd")
    with pytest.raises(simulate.SimulationError):
        simulate.run(deck, tmp_path / "op", cells=[STAND_IN])


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(simulate.SimulationError, match="corner"):
        simulate.run("t\n.end\n", tmp_path / "x", corner="nokit")
