import csv
import math
from dataclasses import replace
from pathlib import Path

import pytest

from crisp import __main__ as command
from crisp import margins, simulate, sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN_PATH = ROOT / "designs" / "stage4.toml"
DESIGN = sizing.load(DESIGN_PATH)
UT_TT = margins.corner_thermal_voltage("tt")

# OP OUTPUT STAND-IN
# Figures near the schematic's at tt, printed the way the op deck's echo lines print them.
NODES = {"vdd": 1.2, "vbx": 1.0949, "ta": 1.0945, "tb": 1.0947, "fa": 0.1083, "fo": 0.1163}
CURRENTS = {
    "xbias_source": -20.04e-9, "xbias_cascode": -20.04e-9,
    "xtop_source_a": -32.79e-9, "xtop_cascode_a": -32.79e-9,
    "xtop_source_b": -32.77e-9, "xtop_cascode_b": -32.77e-9,
    "xbottom_source_a": 92.02e-9, "xbottom_cascode_a": 32.79e-9,
    "xbottom_source_b": 92.90e-9, "xbottom_cascode_b": 32.77e-9,
}


def op_log(nodes=NODES, currents=CURRENTS, drop=()):
    lines = ["Circuit: stage4 operating point", "No. of Data Rows : 1"]
    lines += [f"node {net} = {value!r}" for net, value in nodes.items() if net not in drop]
    lines += [f"current {name} = {value!r}" for name, value in currents.items() if name not in drop]
    lines += ["supply_current = 242.746", "Note: Simulation executed from .control section"]
    return "\n".join(lines) + "\n"


def report_from(text, corner="tt", design=DESIGN):
    nodes, currents = margins.parse_op(text)
    nodes["vss"] = 0.0
    return margins.corner_report(design, corner, nodes, currents)


def edge_nodes(low_mv=None, high_mv=None, corner="tt"):
    """Stand-in nodes that put the low or high margin at the given figure."""
    thermal = margins.corner_thermal_voltage(corner)
    nodes = dict(NODES)
    if low_mv is not None:
        nodes["fo"] = margins.SWING[0] - low_mv / 1e3 - margins.SATURATION_UT * thermal
    if high_mv is not None:
        nodes["tb"] = margins.SWING[1] + high_mv / 1e3 + margins.SATURATION_UT * thermal
    return nodes


# FORMULAS
def test_thermal_voltage_at_27_c():
    assert margins.thermal_voltage(27) == pytest.approx(25.865e-3, abs=1e-6)
    assert margins.corner_thermal_voltage("ss_hot") == pytest.approx(30.86e-3, abs=1e-5)


def test_stack_drop_against_hand_figures():
    # k 7 with the source carrying 3 times the cascode's current: UT ln 22
    assert margins.stack_drop(UT_TT, 7, 3e-9, 1e-9) == pytest.approx(UT_TT * math.log(22))
    assert margins.stack_drop(0.025865, 7, 3e-9, 1e-9) == pytest.approx(79.95e-3, abs=0.01e-3)
    # k 20 with equal currents: UT ln 21
    assert margins.stack_drop(0.025865, 20, 1e-9, 1e-9) == pytest.approx(78.75e-3, abs=0.01e-3)


@pytest.mark.parametrize("ratio, ics, icasc", [(0, 1e-9, 1e-9), (7, 0, 1e-9), (7, 1e-9, 0)])
def test_stack_drop_refuses_a_zero(ratio, ics, icasc):
    with pytest.raises(margins.MarginError):
        margins.stack_drop(UT_TT, ratio, ics, icasc)


def test_output_window_against_hand_figures():
    out_min, out_max = margins.output_window(0.1, 0.11, 1.2, 0.025)
    assert out_min == pytest.approx(0.2)
    assert out_max == pytest.approx(0.99)
    low, high = margins.window_margins(out_min, out_max)
    assert low == pytest.approx(0.05)
    assert high == pytest.approx(0.04)


def test_swing_is_the_thd_row():
    assert margins.SWING == pytest.approx((0.25, 0.95))


def test_ratios_from_the_sizing():
    hand = sizing.load(ROOT / "designs" / "stage4_hand.toml")
    assert margins.stack_ratio(hand, "xbias_source", "xbias_cascode") == pytest.approx(20)
    assert margins.stack_ratio(hand, "xtop_source_b", "xtop_cascode_b") == pytest.approx(20)
    assert margins.stack_ratio(hand, "xbottom_source_b", "xbottom_cascode_b") == pytest.approx(7)


# LIMITS
@pytest.mark.parametrize("side, stack", [("low", "bottom_b"), ("high", "top_b")])
@pytest.mark.parametrize("margin_mv, short", [(1, False), (-1, True)])
def test_edge_just_past_its_limit(side, stack, margin_mv, short):
    report = report_from(op_log(nodes=edge_nodes(**{f"{side}_mv": margin_mv})))
    assert getattr(report, f"margin_{side}") * 1e3 == pytest.approx(margin_mv, abs=1e-6)
    margin, _, found_side, found_stack = margins.least(report.edges())
    assert (found_side, found_stack) == (side, stack)
    assert margins.is_short(margin) is short


@pytest.fixture
def stand_in_op(monkeypatch):
    """Replace ngspice by the stand-in op output, one set of nodes for each corner."""
    runs = []

    def use(nodes_by_corner):
        def run_op(design, deck, corner, build):
            runs.append(corner)
            return op_log(nodes=nodes_by_corner[corner])
        monkeypatch.setattr(margins, "run_op", run_op)
        return runs
    return use


@pytest.mark.parametrize("margin_mv, status", [(1, 0), (-1, 1)])
def test_command_exits_on_a_short_margin(stand_in_op, capsys, tmp_path, margin_mv, status):
    stand_in_op({"tt": edge_nodes(low_mv=margin_mv), "ss_hot": edge_nodes(high_mv=30, corner="ss_hot")})
    argv = ["margins", str(DESIGN_PATH), "--corner", "tt", "--corner", "ss_hot",
            "--build", str(tmp_path), "--csv", str(tmp_path / "margins.csv")]
    assert command.main(argv) == status
    output = capsys.readouterr()
    verdict = output.out.strip().splitlines()[-1]
    assert verdict.startswith(f"verdict: least margin {margin_mv:+.1f} mV at tt, low edge (bottom_b)")
    assert verdict.endswith("short" if status else "pass")
    assert "margins: ss_hot (2 of 2)" in output.err

    rows = list(csv.DictReader((tmp_path / "margins.csv").open()))
    assert [row["corner"] for row in rows] == ["tt"] * 5 + ["ss_hot"] * 5
    assert float(rows[4]["margin_mv"]) == pytest.approx(margin_mv, abs=0.05)
    assert rows[0]["margin_mv"] == ""


# WORST PICKS
def test_least_margin_in_either_order():
    first = report_from(op_log(nodes=edge_nodes(low_mv=12, high_mv=40)), corner="tt")
    second = report_from(op_log(nodes=edge_nodes(low_mv=50, high_mv=8, corner="ss_hot")),
                         corner="ss_hot")
    for reports in ([first, second], [second, first]):
        edges = [edge for report in reports for edge in report.edges()]
        margin, corner, side, stack = margins.least(edges)
        assert (corner, side, stack) == ("ss_hot", "high", "top_b")
        assert margin * 1e3 == pytest.approx(8)
        assert "at ss_hot, high edge (top_b)" in margins.format_verdict(reports)


def test_least_margin_within_a_corner_in_either_order():
    low_first = report_from(op_log(nodes=edge_nodes(low_mv=5, high_mv=6)))
    high_first = report_from(op_log(nodes=edge_nodes(low_mv=6, high_mv=5)))
    assert margins.least(low_first.edges())[2] == "low"
    assert margins.least(high_first.edges())[2] == "high"
    assert margins.least(reversed(low_first.edges()))[2] == "low"
    assert margins.least(reversed(high_first.edges()))[2] == "high"


def test_least_of_nothing_fails():
    with pytest.raises(margins.MarginError):
        margins.least([])


# BAD INPUT
@pytest.mark.parametrize("name", ["fo", "tb", "vdd", "xbottom_cascode_b", "xtop_source_a"])
def test_op_output_without_a_figure_fails(name):
    with pytest.raises(margins.MarginError, match=name):
        report_from(op_log(drop=(name,)))


# ngspice prints an empty value for a vector it does not have.
@pytest.mark.parametrize("line", ["node fo = ", "current xtop_source_b = 3.2.1e-8",
                                  "node fo 0.1163", "current xtop_source_b = nan"])
def test_unparsed_op_line_fails(line):
    with pytest.raises(margins.MarginError, match="unparsed"):
        margins.parse_op(op_log() + line + "\n")


def test_unknown_corner_fails(stand_in_op, capsys):
    runs = stand_in_op({"tt": NODES})
    with pytest.raises(margins.MarginError, match="nokit"):
        margins.corner_thermal_voltage("nokit")
    assert command.main(["margins", str(DESIGN_PATH), "--corner", "tt", "--corner", "nokit"]) == 2
    assert "nokit" in capsys.readouterr().err
    assert runs == []


@pytest.mark.parametrize("role", ["bias_source", "top_cascode", "bottom_cascode"])
def test_sizing_without_a_stack_device_fails(role):
    devices = {name: value for name, value in DESIGN.devices.items() if name != role}
    design = replace(DESIGN, devices=devices)
    with pytest.raises(margins.MarginError, match=role):
        margins.op_deck(design)
    with pytest.raises(margins.MarginError, match=role):
        report_from(op_log(), design=design)

    text = DESIGN_PATH.read_text()
    start = text.index(f"[device.{role}]")
    end = text.index("[", start + 1)
    with pytest.raises(sizing.SizingError, match=role):
        sizing.parse(text[:start] + text[end:])


def test_op_deck_probes_every_stack():
    deck = margins.op_deck(DESIGN)
    assert "set num_threads=1" in deck
    for net in ("vbx", "ta", "tb", "fa", "fo"):
        assert f"let node_{net} = v(xdut.{net})" in deck
    assert "let node_vdd = v(vdd)" in deck
    assert "node_vss" not in deck
    assert "let current_xbottom_cascode_b = @n.xdut.xbottom_cascode_b.nsg13_lv_nmos[ids]" in deck
    assert margins.grounded_nets(deck) == ["vss"]


# SCHEMATIC
# The simulated drop lies 26 to 38 mV above the formula at tt, so the two are held within
# 2 UT. This runs the kit's models and fails without PDK_ROOT or ngspice.
def test_formula_against_the_schematic_at_tt(tmp_path):
    report = margins.measure(DESIGN, "tt", tmp_path)
    assert (tmp_path / "tt" / "run.sp").read_text().count("set num_threads=1") == 1
    assert [stack.name for stack in report.stacks] == [name for name, *_ in margins.STACKS]
    for stack in report.stacks:
        assert abs(stack.difference) < 2 * UT_TT, stack.name
    assert report.out_min < report.out_max
