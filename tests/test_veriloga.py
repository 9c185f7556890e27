import csv
import io
import shutil
import subprocess
from pathlib import Path

import pytest

from crisp import __main__ as command
from crisp import simulate, sizing, veriloga

ROOT = Path(__file__).resolve().parent.parent
# The record of the hand-made sizing stays as it is, so the figures the tests edit stay put.
RECORD = ROOT / "runs" / "stage4" / "signoff_hand"
WINDOW = ROOT / "runs" / "margins" / "stage4.csv"
DESIGN_PATH = ROOT / "designs" / "stage4.toml"
DESIGN = sizing.load(DESIGN_PATH)
SOURCE = ROOT / "veriloga" / "stage4.va"
COMMITTED = ROOT / veriloga.PARAMETERS
TRANSISTOR = {"gain": 3.98, "bandwidth": 30.6, "supply_current": 242.7, "offset": -0.57}


# COMPARISON STAND-IN
def rows(differences=None):
    """A Comparison at every corner, the model off the transistor netlist by the fractions in
    DIFFERENCES, {(figure, corner): fraction}."""
    differences = differences or {}
    result = []
    for corner in simulate.CORNERS:
        row = veriloga.Comparison(corner)
        for figure, transistor in TRANSISTOR.items():
            row.figures["transistor"][figure] = transistor
            row.figures["model"][figure] = transistor * (1 + differences.get((figure, corner), 0.0))
        result.append(row)
    return result


def test_equal_figures_pass():
    assert veriloga.verdict(rows()) == (True, "VERILOGA CHECK PASS")


@pytest.mark.parametrize("figure", ["gain", "bandwidth"])
@pytest.mark.parametrize("difference, passed", [(0.0999, True), (-0.0999, True), (0.1001, False), (-0.1001, False)])
def test_gain_and_bandwidth_are_held_to_ten_percent(figure, difference, passed):
    verdict, line = veriloga.verdict(rows({(figure, "ss_hot"): difference}))
    assert verdict is passed
    if passed:
        assert line == "VERILOGA CHECK PASS"
    else:
        assert line.startswith("VERILOGA CHECK FAIL: 1 figures outside 10%")
        assert f"worst {figure} at ss_hot (model {difference * 100:+.2f}%" in line


@pytest.mark.parametrize("differences, worst", [
    ({("gain", "ff_cold"): -0.15, ("bandwidth", "ss_hot"): 0.12}, "gain at ff_cold (model -15.00%"),
    ({("gain", "ff_cold"): -0.12, ("bandwidth", "ss_hot"): 0.15}, "bandwidth at ss_hot (model +15.00%"),
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_verdict_names_the_worst_difference(differences, worst, order):
    verdict, line = veriloga.verdict(rows(differences)[::order])
    assert not verdict
    assert line.startswith("VERILOGA CHECK FAIL: 2 figures outside 10%, worst " + worst)


def test_supply_current_and_offset_are_only_reported():
    differences = {("supply_current", corner): 0.5 for corner in simulate.CORNERS}
    differences[("offset", "tt")] = -3.0
    assert veriloga.verdict(rows(differences))[0]


@pytest.mark.parametrize("kind, figure", [("model", "bandwidth"), ("transistor", "gain"), ("model", "offset"),
                                          ("transistor", "supply_current")])
def test_a_missing_figure_fails(kind, figure):
    comparison = rows()
    del comparison[4].figures[kind][figure]
    verdict, line = veriloga.verdict(comparison)
    assert not verdict
    assert line == f"VERILOGA CHECK FAIL: no {figure} of the {kind} at ff_hot"


def test_the_verdict_line_names_the_first_problems_and_counts_the_rest():
    comparison = rows()
    for row in comparison:
        row.figures["model"].clear()
    verdict, line = veriloga.verdict(comparison)
    assert not verdict
    assert line == ("VERILOGA CHECK FAIL: no gain of the model at tt; no bandwidth of the model at tt; "
                    "no supply_current of the model at tt; no offset of the model at tt; 24 more")


def test_a_failed_run_and_a_missing_corner_fail():
    comparison = rows()
    comparison[0].errors.append("ac of the model at tt: ngspice exited 1")
    del comparison[0].figures["model"]["gain"]
    del comparison[2]
    verdict, line = veriloga.verdict(comparison)
    assert not verdict
    assert "no comparison at ss_hot" in line
    assert "ac of the model at tt: ngspice exited 1" in line


def test_a_parameter_file_without_a_corner_fails_the_check(tmp_path):
    text = COMMITTED.read_text()
    start = text.index("[corner.sf_cold]")
    parameters = tmp_path / "parameters.toml"
    parameters.write_text(text[:start] + text[text.index("[corner.fs_hot]"):])
    stream = io.StringIO()
    assert veriloga.check(DESIGN_PATH, parameters, tmp_path / "none.osdi", tmp_path / "build", stream=stream) == 1
    assert stream.getvalue().splitlines()[-1] == f"VERILOGA CHECK FAIL: {parameters}: no corner sf_cold"


# PARAMETER FILE
@pytest.fixture
def inputs(tmp_path):
    record = tmp_path / "record"
    shutil.copytree(RECORD, record)
    window = tmp_path / "margins.csv"
    shutil.copyfile(WINDOW, window)
    return record, window, tmp_path / "out" / "stage4_corners.toml"


def edit(path, old, new):
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def drop_lines(path, start):
    lines = path.read_text().splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start)]
    assert len(kept) < len(lines), start
    path.write_text("".join(kept))


def recorded(bench, corner, figure):
    with (RECORD / "figures.csv").open() as stream:
        for row in csv.DictReader(stream):
            if (row["bench"], row["corner"], row["figure"]) == (bench, corner, figure):
                return float(row["value"])
    raise KeyError((bench, corner, figure))


def window_edge(corner, stack):
    with WINDOW.open() as stream:
        for row in csv.DictReader(stream):
            if (row["corner"], row["stack"]) == (corner, stack):
                return float(row["window_edge_v"])
    raise KeyError((corner, stack))


def test_written_parameters_read_back(inputs):
    record, window, out = inputs
    words = ["veriloga", "--record", str(record), "--design", str(DESIGN_PATH), "--margins", str(window)]
    assert command.main([*words, "--parameters", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == f"# generated by python -m crisp veriloga from {record}, {DESIGN_PATH} and {window}, do not edit"
    assert any("signoff run signoff/stage4.toml at d630f6b" in line for line in lines[1:4])
    parameters = veriloga.load(out)
    assert list(parameters) == list(simulate.CORNERS)
    for corner, values in parameters.items():
        assert values["gain"] == recorded("ac", corner, "gain")
        assert values["bandwidth_hz"] == pytest.approx(recorded("ac", corner, "bandwidth") * 1e3, rel=1e-12)
        assert values["fhp_hz"] == recorded("gate_bias", corner, "fhp")
        assert values["supply_na"] == recorded("op", corner, "supply_current")
        assert values["offset_mv"] == recorded("op", corner, "offset")
        assert values["reference_na"] == DESIGN.reference_na == 20
        assert values["out_low_v"] == window_edge(corner, "bottom_b")
        assert values["out_high_v"] == window_edge(corner, "top_b")


def test_the_committed_parameters_are_the_writers(monkeypatch):
    monkeypatch.chdir(ROOT)
    parameters, sources = veriloga.corner_parameters(veriloga.RECORD, veriloga.DESIGN, veriloga.WINDOW)
    assert veriloga.dump(parameters, sources) == COMMITTED.read_text()


@pytest.mark.parametrize("file, change, message", [
    ("figures.csv", ("drop", "ac,ff_cold,"), "no ac figure gain at ff_cold"),
    ("figures.csv", ("drop", "op,ss_hot,offset,"), "no op figure offset at ss_hot"),
    ("figures.csv", ("drop", "gate_bias,tt,fhp,"), "no gate_bias figure fhp at tt"),
    ("margins.csv", ("drop", "ff_hot,bottom_b,"), "no output window edge of bottom_b at ff_hot"),
    ("figures.csv", ("edit", "ac,tt,gain,3.97898", "ac,tt,gain,3.97x98"), "'3.97x98' is not a number"),
    ("figures.csv", ("edit", "bench,corner,figure,value", "bench;corner;figure;value"), "not a table with the columns"),
    ("run.md", ("edit", "signoff run signoff/stage4.toml at d630f6b", "a run"), "the first line names no signoff run"),
    ("values.csv", ("edit", "supply_current,tt,242.75,nA", "supply_current,tt,242.75"), "not five columns"),
])
def test_a_missing_corner_figure_or_garbled_record_writes_nothing(inputs, capsys, file, change, message):
    record, window, out = inputs
    path = window if file == "margins.csv" else record / file
    if change[0] == "drop":
        drop_lines(path, change[1])
    else:
        edit(path, *change[1:])
    out.parent.mkdir()
    out.write_text("earlier\n")
    code = command.main(["veriloga", "--record", str(record), "--design", str(DESIGN_PATH), "--margins", str(window),
                         "--parameters", str(out)])
    assert code == 2
    assert message in capsys.readouterr().err
    assert out.read_text() == "earlier\n"


def test_a_record_without_a_corner_is_refused(inputs):
    record, window, out = inputs
    drop_lines(record / "figures.csv", tuple(f"{bench},sf_cold," for bench in ("ac", "gate_bias", "loop", "noise",
                                                                             "op", "psrr", "tran")))
    with pytest.raises(veriloga.VerilogaError, match="figures.csv: no figures at sf_cold$"):
        veriloga.write(record, DESIGN_PATH, window, out)
    assert not out.exists()


# COMPILED MODEL
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    path = tmp_path_factory.mktemp("veriloga") / "stage4.osdi"
    result = subprocess.run([openvaf, "--target_cpu", "generic", "-o", str(path), str(SOURCE)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return path


def test_openvaf_compiles_the_model(osdi):
    assert osdi.is_file() and osdi.stat().st_size > 0


def test_the_makefile_compiles_for_a_generic_cpu():
    printed = subprocess.run(["make", "-n", "-B", "build/veriloga/stage4.osdi"], cwd=ROOT, capture_output=True,
                             text=True, check=True)
    lines = [line for line in printed.stdout.splitlines() if line.startswith("openvaf ")]
    assert lines == ["openvaf --target_cpu generic -o build/veriloga/stage4.osdi veriloga/stage4.va"]


def test_the_model_gives_the_tt_parameters_back(osdi, tmp_path):
    values = veriloga.load(COMMITTED)["tt"]
    ac = veriloga.run_model(DESIGN, "ac", "tt", values, osdi, tmp_path)
    op = veriloga.run_model(DESIGN, "op", "tt", values, osdi, tmp_path)
    assert ac["gain"] == pytest.approx(values["gain"], rel=0.01)
    assert ac["bandwidth"] * 1e3 == pytest.approx(values["bandwidth_hz"], rel=0.01)
    assert op["supply_current"] == pytest.approx(values["supply_na"], rel=0.01)
    assert op["offset"] == pytest.approx(values["offset_mv"], abs=0.1)


@pytest.mark.parametrize("offset_mv, edge", [(500, "out_high_v"), (-500, "out_low_v")])
def test_the_output_stops_at_its_limits(osdi, tmp_path, offset_mv, edge):
    values = veriloga.load(COMMITTED)["tt"] | {"offset_mv": offset_mv}
    op = veriloga.run_model(DESIGN, "op", "tt", values, osdi, tmp_path)
    assert op["offset"] == pytest.approx((values[edge] - 0.6) * 1e3, abs=1)
