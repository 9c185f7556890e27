"""The chain's sizing, netlist, benches and configuration, and the figures its benches print,
measured on stand-ins whose figures are known."""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from crisp import blocks, chain, chain_benches, config, netlist, simulate, sizing, symbol

ROOT = Path(__file__).resolve().parent.parent
DESIGN = chain.load(ROOT / "designs" / "pga.toml", ROOT)
DESIGN.source = "designs/pga.toml"
TEXT = (ROOT / "designs" / "pga.toml").read_text()


def project(tmp_path, text=TEXT, table=None):
    """A project folder with the committed block table and stage sizings and the chain's TEXT."""
    (tmp_path / "designs").mkdir(exist_ok=True)
    for name in ("stage4", "stage16"):
        (tmp_path / "designs" / f"{name}.toml").write_text((ROOT / "designs" / f"{name}.toml").read_text())
    (tmp_path / "blocks.toml").write_text(table if table is not None else (ROOT / "blocks.toml").read_text())
    path = tmp_path / "designs" / "pga.toml"
    path.write_text(text)
    return path


# THE SIZING
def test_the_committed_chain_is_four_stage4_cells():
    assert DESIGN.block == "pga"
    assert DESIGN.stage.block == "stage4"
    assert DESIGN.reference_na == DESIGN.stage.reference_na == 20
    assert chain.is_chain(ROOT / "designs" / "pga.toml")
    assert not chain.is_chain(ROOT / "designs" / "stage4.toml")


@pytest.mark.parametrize("old, new, words", [
    ('stage = "stage4"', 'stage = "stage9"', r"stage: .*no block 'stage9'"),
    ('stage = "stage4"', 'stage = ""', "stage: missing"),
    ('stage = "stage4"', 'stage = "pga"', "stage: 'pga' is the chain itself"),
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "kit: unknown kit 'nokit'"),
    ('block = "pga"', 'block = "p g a"', "block: 'p g a' is not a plain name"),
    ("[device.switch_p]\nmodel = \"sg13_lv_pmos\"\nw = 0.3\n", "[device.switch_p]\nmodel = \"sg13_lv_pmos\"\nw = 0.302\n",
     r"device.switch_p.w: 0.302 um is off the kit's 5 nm grid"),
    ("[device.switch_n]\nmodel = \"sg13_hv_nmos\"\nw = 0.3\n", "[device.switch_n]\nmodel = \"sg13_hv_nmos\"\nw = 0.295\n",
     "device.switch_n.w: 0.295 um is under the kit's minimum"),
    ("[device.switch_p]\nmodel = \"sg13_lv_pmos\"\nw = 0.3\n", "[device.switch_p]\nmodel = \"sg13_lv_pmos\"\nw = 0.155\n",
     "device.switch_p.w: a finger of 0.155 um, under 0.3 um, must be a multiple of 10 nm"),
    ("[device.switch_p]\nmodel = \"sg13_lv_pmos\"", "[device.switch_p]\nmodel = \"sg13_lv_nmos\"",
     "device.switch_p.model: 'sg13_lv_nmos' is not a pMOS"),
    ("[device.logic_n]\nmodel = \"sg13_hv_nmos\"", "[device.logic_n]\nmodel = \"sg13_hv_pmos\"",
     "device.logic_n.model: 'sg13_hv_pmos' is not an nMOS"),
    ("[device.mirror_diode]\nmodel = \"sg13_hv_pmos\"", "[device.mirror_diode]\nmodel = \"sg13_hv_nmos\"",
     "device.mirror_diode.model: 'sg13_hv_nmos' is not a pMOS"),
    ("[device.logic_p]", "[device.spare]\nmodel = \"sg13_lv_pmos\"\nw = 1\nl = 1\n\n[device.logic_p]",
     "device.spare: unknown device role"),
    ("[device.logic_p]\nmodel = \"sg13_hv_pmos\"\nw = 0.6\nl = 0.5\n", "", "device.logic_p: missing"),
    ('stage = "stage4"', 'stage = "stage4"\nstages = 3', "stages: unknown field"),
])
def test_a_bad_chain_is_refused_with_the_field_named_and_nothing_written(tmp_path, old, new, words):
    assert old in TEXT
    path = project(tmp_path, TEXT.replace(old, new, 1))
    with pytest.raises(chain.ChainError, match=words):
        chain.load(path, tmp_path)
    out = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, "-m", "crisp", "netlist", str(path), "-o", str(out)],
                            cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert re.search(words, result.stderr)
    assert not out.exists()


def test_a_stage_that_is_itself_a_chain_is_refused(tmp_path):
    path = project(tmp_path, TEXT.replace('stage = "stage4"', 'stage = "inner"'),
                   (ROOT / "blocks.toml").read_text() + "\n[inner]\nlayout = false\n")
    (tmp_path / "designs" / "inner.toml").write_text(TEXT.replace('block = "pga"', 'block = "inner"'))
    with pytest.raises(chain.ChainError, match="stage: 'inner' is a chain, not a stage"):
        chain.load(path, tmp_path)


def test_a_stage_whose_sizing_cannot_be_read_is_refused(tmp_path):
    path = project(tmp_path)
    (tmp_path / "designs" / "stage4.toml").write_text("block = \"stage4\"\n")
    with pytest.raises(chain.ChainError, match="stage: kit: missing"):
        chain.load(path, tmp_path)


# THE NETLIST
def test_the_netlist_holds_the_stages_own_subcircuit_and_four_cells_of_it():
    text = chain.emit(DESIGN)
    assert netlist.emit(DESIGN.stage) in text
    assert text.count(".subckt stage4 ") == 1
    cells = re.findall(r"^xstage(\d) vdd vss (\S+) (\S+) (\S+) vref (\S+) stage4$", text, re.M)
    assert cells == [("1", "in", "s1", "s1", "ib1"), ("2", "s1", "s2", "s2", "ib2"),
                     ("3", "s2", "s3", "s3", "ib3"), ("4", "s3", "s4", "s4", "ib4")]
    assert ".subckt pga vdd vss in out vref ibias sel0 sel1" in text
    assert (ROOT / "netlist" / "pga.spice").read_text() == text


def test_every_switch_joins_its_stage_to_out():
    text = chain.emit(DESIGN)
    for k in range(1, 5):
        assert re.search(rf"^xswitch{k}_n s{k} en{k} out vss sg13_hv_nmos ", text, re.M)
        assert re.search(rf"^xswitch{k}_p s{k} en{k}_b out vdd sg13_lv_pmos ", text, re.M)


DECODER_DECK = """decoder truth table
.include {netlist}
vdd vdd 0 1.2
vsel0 sel0 0 {sel0}
vsel1 sel1 0 {sel1}
xdecoder vdd 0 sel0 sel1 en1 en2 en3 en4 en1_b en2_b en3_b en4_b decoder
.control
op
{echo}
.endc
.end
"""


@pytest.mark.parametrize("sel", [1, 2, 3, 4])
def test_the_decoder_enables_stage_sel_alone(tmp_path, sel):
    lines = chain.subcircuit(DESIGN)
    body = [line for line in lines if re.match(r"x(inv_|nor)", line)]
    assert len(body) == 28
    enables = [f"en{k}" for k in range(1, 5)] + [f"en{k}_b" for k in range(1, 5)]
    cell = tmp_path / "decoder.spice"
    cell.write_text(f".subckt decoder vdd vss sel0 sel1 {' '.join(enables)}\n" + "\n".join(body) + "\n.ends decoder\n")
    echo = "\n".join(f'echo "v_{name} = $&v_{name}"' for name in enables)
    lets = "\n".join(f"let v_{name} = v({name})" for name in enables)
    deck = DECODER_DECK.format(netlist=cell.name, sel0=1.2 * ((sel - 1) % 2), sel1=1.2 * ((sel - 1) // 2),
                               echo=lets + "\n" + echo)
    figures = simulate.run(deck, tmp_path / "run", cells=[cell], expect=[f"v_{name}" for name in enables])
    for k in range(1, 5):
        on = k == sel
        assert figures[f"v_en{k}"] == pytest.approx(1.2 if on else 0, abs=0.01)
        assert figures[f"v_en{k}_b"] == pytest.approx(0 if on else 1.2, abs=0.01)


# THE BENCHES AND THE CONFIGURATION
def test_the_committed_benches_and_configuration_are_the_emitted_ones():
    for name, make in chain_benches.DECKS.items():
        assert (ROOT / "benches" / "pga" / f"{name}.sp").read_text() == make(DESIGN, "python -m crisp benches")
    text = config.emit_chain(DESIGN, "signoff/pga.limits.toml", (), "designs/pga.toml")
    assert (ROOT / "signoff" / "pga.toml").read_text() == text


def test_the_configuration_judges_the_schematic_and_names_every_bench():
    text = (ROOT / "signoff" / "pga.toml").read_text()
    assert 'layout = ""' in text
    for name in ("op", "ac", "tran", "switch", "noise", "psrr"):
        assert f'deck = "benches/pga/{name}.sp"' in text
    assert "ports = \"vdd vss in out vref ibias sel0 sel1\"" in text


def test_a_chain_marked_laid_out_is_refused(tmp_path):
    path = project(tmp_path, table=(ROOT / "blocks.toml").read_text().replace("[pga]\nlayout = false",
                                                                               "[pga]\nlayout = true"))
    out = tmp_path / "pga.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "config", str(path), "-o", str(out),
                             "--limits", str(ROOT / "signoff" / "pga.limits.toml"),
                             "--blocks", str(tmp_path / "blocks.toml")],
                            cwd=tmp_path, capture_output=True, text=True, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 2
    assert "marked laid out" in result.stderr
    assert not out.exists()


def test_the_symbol_has_the_chains_pins():
    text = symbol.emit(DESIGN, chain.PORTS, block_ports=chain.PORTS)
    pins = re.findall(r"name=(\w+) dir=(\w+)", text)
    assert [pin for pin, _ in pins] == list(chain.PORTS)
    assert dict(pins)["sel0"] == "in" and dict(pins)["sel1"] == "in"
    assert (ROOT / "xschem" / "pga.sym").read_text() == symbol.emit(DESIGN, chain.PORTS, block_ports=chain.PORTS)


def test_the_switch_bench_steps_sel_through_its_sequence():
    deck = chain_benches.switch_deck(DESIGN, "test")
    levels = {}
    for name in ("sel0", "sel1"):
        points = re.search(rf"^v{name} {name} 0 pwl\((.*)\)$", deck, re.M).group(1).split()
        pairs = list(zip(points[::2], points[1::2]))
        levels[name] = pairs
    hold = chain_benches.HOLD_US * 1e-6

    def level(pairs, time):
        value = None
        for when, what in pairs:
            seconds = float(when.replace("u", "e-6").replace("n", "e-9"))
            if seconds <= time:
                value = 1 if what == "{vdd}" else 0
        return value

    for k, sel in enumerate(chain_benches.SEQUENCE):
        middle = (k + 0.5) * hold
        assert level(levels["sel0"], middle) + 2 * level(levels["sel1"], middle) == sel - 1


# FIGURES ON STAND-INS
def stand_in(folder, body):
    """A pga subcircuit that loads its pins and holds the lines of BODY."""
    path = Path(folder) / "stand_in_pga.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        ".subckt pga vdd vss in out vref ibias sel0 sel1",
        "rsupply vdd vss 10meg",
        "rbias ibias vss 1meg",
        "rsel0 sel0 vss 1g",
        "rsel1 sel1 vss 1g",
        *body,
        ".ends pga",
    ]) + "\n")
    return path


def with_sel(deck, sel):
    title, _, body = deck.partition("\n")
    return f"{title}\n.param sel={sel}\n{body}"


def linear(error_percent):
    """A stand-in of gain 4 ** sel times (1 + ERROR_PERCENT / 100), read from the select pins, with
    a 100 kohm output into the 1 pF load (a pole at 1.59 MHz)."""
    return [
        "bsel setting 0 v = 1 + (v(sel0) > 0.6 ? 1 : 0) + (v(sel1) > 0.6 ? 2 : 0)",
        f"bout drive 0 v = v(vref) + pow(4, v(setting)) * {1 + error_percent / 100} * (v(in) - v(vref))",
        "rout drive out 100k",
    ]


@pytest.mark.parametrize("sel", [1, 4])
@pytest.mark.parametrize("error", [2.01, -2.01, 0.5])
def test_the_gain_error_is_the_gain_against_4_to_the_sel(tmp_path, sel, error):
    cell = stand_in(tmp_path, linear(error))
    deck = with_sel(chain_benches.ac_deck(DESIGN, "test"), sel)
    figures = simulate.run(deck, tmp_path / "run", cells=[cell], expect=["gain", "gain_error", "bandwidth"])
    assert figures["gain"] == pytest.approx(4 ** sel * (1 + error / 100), rel=1e-5)
    assert figures["gain_error"] == pytest.approx(error, abs=1e-4)
    assert figures["bandwidth"] == pytest.approx(1 / (2 * math.pi * 100e3 * 1e-12) / 1e3, rel=0.01)


def test_the_ac_bench_without_a_gain_setting_fails(tmp_path):
    cell = stand_in(tmp_path, linear(0))
    with pytest.raises(simulate.SimulationError):
        simulate.run(chain_benches.ac_deck(DESIGN, "test"), tmp_path / "run", cells=[cell], expect=["gain_error"])


def test_the_bandwidth_of_a_stand_in_pole_is_found(tmp_path):
    # 10 Mohm into the 1 pF load: 15.9 kHz
    body = linear(0)[:-1] + ["rout drive out 10meg"]
    cell = stand_in(tmp_path, body)
    figures = simulate.run(with_sel(chain_benches.ac_deck(DESIGN, "test"), 4), tmp_path / "run", cells=[cell],
                           expect=["bandwidth"])
    assert figures["bandwidth"] == pytest.approx(1 / (2 * math.pi * 10e6 * 1e-12) / 1e3, rel=0.01)


def test_the_thd_of_a_square_law_stand_in_is_its_hand_value(tmp_path):
    # out = vref + G x + a (G x)^2 with G x = A cos: HD2 = a A / 2, the only harmonic.
    gain, a = 16, 0.05
    body = [
        f"bout drive 0 v = v(vref) + {gain} * (v(in) - v(vref)) + {a} * pow({gain} * (v(in) - v(vref)), 2)",
        "rout drive out 1k",
    ]
    cell = stand_in(tmp_path, body)
    figures = simulate.run(with_sel(chain_benches.tran_deck(DESIGN, "test"), 2), tmp_path / "run", cells=[cell],
                           expect=["thd", "output_vpp", "input_amplitude"])
    amplitude = 0.35
    assert figures["input_amplitude"] == pytest.approx(amplitude / gain * 1e3, rel=1e-3)
    assert figures["output_vpp"] == pytest.approx(2 * amplitude, rel=0.01)
    assert figures["thd"] == pytest.approx(100 * a * amplitude / 2, rel=0.02)


def excursions(settle_us):
    """A stand-in whose out is a PWL: at each change of the switch bench it leaves its level by
    5 mV for SETTLE_US[k] microseconds and comes back to a level 3 mV from the last."""
    hold = chain_benches.HOLD_US
    points, level = ["0 0.6"], 0.6
    for k, settle in enumerate(settle_us, start=1):
        start = k * hold
        new = level + (0.003 if k % 2 else -0.003)
        points += [f"{start}u {level:.6f}", f"{start + 0.01}u {new + 0.005:.6f}", f"{start + settle}u {new + 0.005:.6f}",
                   f"{start + settle + 0.01}u {new:.6f}"]
        level = new
    return [f"vout out 0 pwl({' '.join(points)})"]


@pytest.mark.parametrize("settle", [[20, 40, 101, 10, 30, 50], [50, 30, 10, 101, 40, 20]])
def test_the_switch_bench_prints_each_change_and_the_worst(tmp_path, settle):
    cell = stand_in(tmp_path, excursions(settle))
    names = [f"settling_{a}_{b}" for a, b in zip(chain_benches.SEQUENCE, chain_benches.SEQUENCE[1:])]
    figures = simulate.run(chain_benches.switch_deck(DESIGN, "test"), tmp_path / "run", cells=[cell],
                           expect=[*names, "settling"])
    for name, value in zip(names, settle):
        assert figures[name] == pytest.approx(value, abs=1.01)
    assert figures["settling"] == pytest.approx(101, abs=1.01)
    assert figures["settling"] > 100


def test_a_change_that_stays_in_the_band_settles_at_once(tmp_path):
    cell = stand_in(tmp_path, ["vout out 0 dc 0.6"])
    figures = simulate.run(chain_benches.switch_deck(DESIGN, "test"), tmp_path / "run", cells=[cell],
                           expect=["settling"])
    assert figures["settling"] == 0


def test_the_switch_bench_without_the_chain_fails(tmp_path):
    cell = Path(tmp_path) / "other.spice"
    cell.write_text(".subckt other a b\nr1 a b 1k\n.ends other\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run(chain_benches.switch_deck(DESIGN, "test"), tmp_path / "run", cells=[cell], expect=["settling"])


def test_the_op_bench_counts_current_drawn_from_every_input(tmp_path):
    body = ["rsel_load0 sel0 vss 1.2g", "rref vref vss 60meg", "rout out vss 1g"]
    cell = stand_in(tmp_path, body)
    figures = simulate.run(with_sel(chain_benches.op_deck(DESIGN, "test"), 2), tmp_path / "run", cells=[cell],
                           expect=["supply_current", "sel0_current", "vref_current", "offset"])
    # vdd: 10 Mohm at 1.2 V, 120 nA, and the 20 nA reference; vref 0.6 V into 60 Mohm, 10 nA;
    # sel0 at 1.2 V into 1 Gohm and 1.2 Gohm, 2.2 nA; sel1 at 0 V
    assert figures["sel0_current"] == pytest.approx(1.2 + 1.0, rel=1e-3)
    assert figures["vref_current"] == pytest.approx(10, rel=1e-3)
    assert figures["supply_current"] == pytest.approx(140 + 10 + 2.2, rel=1e-3)
    assert figures["offset"] == pytest.approx(-600, rel=1e-3)


# JUST PAST EACH LIMIT
def test_a_supply_just_over_its_row_is_printed_over_it(tmp_path):
    # 1.2 V into 952.381 kohm and the stand-in's 10 Mohm is 1380 nA, and the 20 nA reference
    # makes 1400 nA, before the 1.4 nA of the select input at setting 2 (1.2 V into the stand-in's
    # 1 Gohm and into 6 Gohm)
    cell = stand_in(tmp_path, ["rload vdd vss 952.381k", "rsel_load0 sel0 vss 6g", "rout out vss 1g"])
    figures = simulate.run(with_sel(chain_benches.op_deck(DESIGN, "test"), 2), tmp_path / "run", cells=[cell],
                           expect=["supply_current"])
    assert figures["supply_current"] == pytest.approx(1401.4, abs=0.05)
    assert figures["supply_current"] > 1400


@pytest.mark.parametrize("offset_mv", [20.01, -20.01])
def test_an_offset_just_past_its_row_is_printed_past_it(tmp_path, offset_mv):
    cell = stand_in(tmp_path, [f"vout out vref dc {offset_mv / 1000}"])
    figures = simulate.run(with_sel(chain_benches.op_deck(DESIGN, "test"), 4), tmp_path / "run", cells=[cell],
                           expect=["offset"])
    assert figures["offset"] == pytest.approx(offset_mv, abs=1e-4)


def test_a_bandwidth_just_under_its_row_is_printed_under_it(tmp_path):
    # 15.93 Mohm into the 1 pF load: 9.99 kHz
    body = linear(0)[:-1] + ["rout drive out 15.93meg"]
    cell = stand_in(tmp_path, body)
    figures = simulate.run(with_sel(chain_benches.ac_deck(DESIGN, "test"), 3), tmp_path / "run", cells=[cell],
                           expect=["bandwidth"])
    assert figures["bandwidth"] == pytest.approx(9.991, abs=0.01)
    assert figures["bandwidth"] < 10


def test_a_thd_just_over_its_row_is_printed_over_it(tmp_path):
    # HD2 = a A / 2 with A = 0.35 V: a = 0.05772 gives 1.0101%
    gain, a = 64, 0.05772
    body = [
        f"bout drive 0 v = v(vref) + {gain} * (v(in) - v(vref)) + {a} * pow({gain} * (v(in) - v(vref)), 2)",
        "rout drive out 1k",
    ]
    cell = stand_in(tmp_path, body)
    figures = simulate.run(with_sel(chain_benches.tran_deck(DESIGN, "test"), 3), tmp_path / "run", cells=[cell],
                           expect=["thd"])
    assert figures["thd"] == pytest.approx(1.0101, abs=0.005)
    assert figures["thd"] > 1
