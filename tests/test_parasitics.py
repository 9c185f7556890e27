from dataclasses import replace
from pathlib import Path

import pytest

from crisp import parasitics, simulate, sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = sizing.load(ROOT / "designs" / "stage4.toml")
UNIT_FF = DESIGN.capacitor.unit_pf * 1e3


def extracted(tmp_path, capacitors, block="stage4", tail=".ends stage4\n"):
    """An extracted netlist in Magic's form: nodes NET__PLACE, one capacitor a line."""
    lines = ["* stage4, extracted by Magic", f".subckt {block} vdd vss in out fb vref ibias",
             "X0 gp__a_1_2t0 in__label6xt1 cap_cmim l=31u w=31u"]
    lines += [f"Cw{k} {a} {b} {value}" for k, (a, b, value) in enumerate(capacitors)]
    path = tmp_path / "stage4.spice"
    path.write_text("\n".join(lines) + "\n" + tail)
    return path


def figures_of(tmp_path, capacitors):
    return parasitics.quality(parasitics.read(extracted(tmp_path, capacitors), "stage4"), DESIGN)


BALANCED = [("gp__a_1_2t1", "vss", "40f"), ("gn__a_3_4t1", "vss", "40f"), ("gp__a_1_2t1", "gn__a_3_4t2", "20f")]


# READING
def test_capacitors_are_summed_by_net(tmp_path):
    path = extracted(tmp_path, [
        ("gp__a_1_2t1", "vss", "1.5e-15"), ("gp__a_1_2t2", "vss__label0xt3", "0.5f"),
        ("in__label6xt0", "gn__a_3_4t1", "2.5e-16"), ("gn__a_3_4t1", "in", "0.00025p"),
    ])
    wiring = parasitics.read(path, "stage4")
    assert wiring.between("gp", "vss") == pytest.approx(2.0)
    assert wiring.between("gn", "in") == pytest.approx(0.5)
    assert wiring.between("in", "gn") == pytest.approx(0.5)
    assert wiring.total("gp") == pytest.approx(2.0)
    assert wiring.total("vss") == pytest.approx(2.0)


def test_capacitors_of_another_subcircuit_are_left_out(tmp_path):
    path = extracted(tmp_path, BALANCED, tail=".ends stage4\n.subckt other a b\nC1 gp vss 1p\n.ends other\n")
    assert parasitics.read(path, "stage4").total("gp") == pytest.approx(60.0)


def test_spice_numbers():
    assert parasitics.spice_number("3.2meg") == pytest.approx(3.2e6)
    assert parasitics.spice_number("7.03865e-16") == pytest.approx(7.03865e-16)
    assert parasitics.spice_number("4fF") == pytest.approx(4e-15)
    with pytest.raises(parasitics.ParasiticsError):
        parasitics.spice_number("1.2.3f")


@pytest.mark.parametrize("capacitors, tail, message", [
    ([("gp", "vss", "0,4f")], ".ends stage4\n", "not a SPICE number"),
    ([("gp", "vss", "-0.4f")], ".ends stage4\n", "not a positive value"),
    ([("gp", "vss", "")], ".ends stage4\n", "two nodes and a value"),
    (BALANCED, "", "no complete .subckt"),
    ([], ".ends stage4\n", "holds no capacitor"),
])
def test_a_garbled_netlist_fails(tmp_path, capacitors, tail, message):
    with pytest.raises(parasitics.ParasiticsError, match=message):
        parasitics.read(extracted(tmp_path, capacitors, tail=tail), "stage4")


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert parasitics.main(DESIGN, tmp_path / "none.spice") == 1
    assert capsys.readouterr().out.splitlines()[-1] == "LAYOUT QUALITY FAIL"


def test_a_netlist_of_another_block_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no complete"):
        parasitics.read(extracted(tmp_path, BALANCED, block="other", tail=".ends other\n"), "stage4")


def test_a_gate_net_with_no_capacitance_fails(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="no capacitance on gn"):
        figures_of(tmp_path, [("gp__a_1_2t1", "vss", "40f")])


# LIMITS
@pytest.mark.parametrize("extra, misses", [(4.999, []), (5.001, ["gate difference"])])
@pytest.mark.parametrize("heavier", ["gp__a_1_2t1", "gn__a_3_4t1"])
def test_gate_difference_limit_in_both_orders(tmp_path, extra, misses, heavier):
    figures = figures_of(tmp_path, BALANCED + [(heavier, "vdd", f"{extra}f")])
    assert figures.gate_difference == pytest.approx(extra)
    assert [name for name, _, _ in figures.misses()] == misses


@pytest.mark.parametrize("pairs, value, misses", [
    ([("in__label6xt0", "gn__a_3_4t1")], 0.499, []),
    ([("in__label6xt0", "gn__a_3_4t1")], 0.501, ["in to gn"]),
    ([("out__label4xt0", "gp__a_1_2t1")], 0.499, []),
    ([("out__label4xt0", "gp__a_1_2t1")], 0.501, ["out to gp"]),
    ([("fb__label5xt0", "gp__a_1_2t1")], 0.501, ["out to gp"]),
    ([("out__label4xt0", "gp__a_1_2t1"), ("fb__label5xt0", "gp__a_1_2t1")], 0.26, ["out to gp"]),
])
def test_coupling_limits(tmp_path, pairs, value, misses):
    figures = figures_of(tmp_path, BALANCED + [(a, b, f"{value}f") for a, b in pairs])
    assert [name for name, _, _ in figures.misses()] == misses


def test_coupling_to_the_own_side_is_no_miss(tmp_path):
    figures = figures_of(tmp_path, BALANCED + [("in", "gp", "9f"), ("fb", "gn", "3f"), ("gn", "vss", "6f")])
    assert figures.misses() == []
    assert (figures.in_to_gp, figures.fb_to_gn) == (pytest.approx(9.0), pytest.approx(3.0))


def test_the_command_fails_on_a_miss(tmp_path, capsys):
    path = extracted(tmp_path, BALANCED + [("in", "gn", "0.6f")])
    assert parasitics.main(DESIGN, path) == 1
    output = capsys.readouterr().out
    assert "MISS in to gn: 0.600 fF over 0.5 fF" in output
    assert output.splitlines()[-1] == "LAYOUT QUALITY FAIL"


# PREDICTED GAIN
def test_gain_without_parasitics_is_the_unit_ratio():
    assert parasitics.closed_loop_gain(UNIT_FF, 4, 0, 0, 0, 0, 0, 0) == pytest.approx(4.0, rel=1e-12)


def test_gain_by_hand():
    # Units of 1000 fF. 100 fF more on gp alone: gp follows in by 4000/4100 and gn follows out by 1/4.
    assert parasitics.closed_loop_gain(1000.0, 4, 100, 0, 0, 0, 0, 0) == pytest.approx(4 * 4000 / 4100, rel=1e-12)
    # 10 fF from out to gp: gp carries 4000 in + 10 out over 4010, gn carries out / 4, so out (4010 / 4 - 10) = 4000 in.
    assert parasitics.closed_loop_gain(1000.0, 4, 10, 0, 0, 0, 10, 0) == pytest.approx(4000 / (4010 / 4 - 10), rel=1e-12)


DIVIDER = """capacitive divider with an ideal amplifier
vin in 0 dc 0 ac 1
cin_p in gp {in_p}f
cin_n in gn {in_n}f
cout_p out gp {out_p}f
cout_n out gn {out_n}f
cground_p gp 0 {ground_p}f
cground_n gn 0 {ground_n}f
capart gp gn 20f
rground_p gp 0 1e15
rground_n gn 0 1e15
eamp out 0 gp gn 1e9
.control
ac lin 1 200 200
let gain = vm(out)
echo "gain = $&gain"
.endc
.end
"""


def test_gain_against_ngspice(tmp_path):
    # Parasitics of tens of fF, so a term of the wrong sign or size moves the gain by far more than the tolerance.
    unit = UNIT_FF
    wiring_p, wiring_n, in_p, in_n, out_p, out_n = 300.0, 180.0, 60.0, 40.0, 25.0, 35.0
    deck = DIVIDER.format(in_p=4 * unit + in_p, in_n=in_n, out_p=out_p, out_n=unit + out_n,
                          ground_p=wiring_p - in_p - out_p, ground_n=3 * unit + wiring_n - in_n - out_n)
    simulated = simulate.run(deck, tmp_path / "divider", expect=("gain",))["gain"]
    predicted = parasitics.closed_loop_gain(unit, 4, wiring_p, wiring_n, in_p, in_n, out_p, out_n)
    assert abs(predicted / 4 - 1) > 0.02
    assert predicted == pytest.approx(simulated, rel=1e-5)


def test_quality_takes_the_gate_nets_from_the_netlist(tmp_path):
    design = replace(DESIGN, capacitor=replace(DESIGN.capacitor, units=2))
    wiring = parasitics.read(extracted(tmp_path, BALANCED), "stage4")
    assert parasitics.quality(wiring, design).ideal_gain == 2.0


# GATE BIAS
def test_the_inner_nets_of_each_gate_bias_element():
    assert parasitics.bias_nets("p") == ["buf_p", "mid_p", "src_p", "vpr_p"]
    assert parasitics.bias_nets("n") == ["buf_n", "mid_n", "src_n", "vpr_n"]


def test_couplings_to_the_gate_bias_are_summed_by_side(tmp_path):
    figures = figures_of(tmp_path, BALANCED + [("gn__a_3_4t1", "buf_n__w_1t0", "2f"), ("gn", "vpr_n", "0.5f"),
                                               ("gp", "buf_p", "1f"), ("gp", "buf_n", "1.5f")])
    assert (figures.gp_to_bias, figures.gn_to_bias) == (pytest.approx(1.0), pytest.approx(2.5))
    assert figures.misses() == []
