import re
import shutil
import struct
from pathlib import Path

import docutils.core
import numpy as np
import pytest

from crisp import __main__ as command
from crisp import datasheet, netlist, records, sizing

ROOT = Path(__file__).resolve().parent.parent
# The record of the hand-made sizing stays as it is, so the figures the tests edit stay put.
RECORD = ROOT / "runs" / "stage4" / "signoff_hand"
DESIGN = sizing.load(ROOT / "designs" / "stage4.toml")
STAGE16 = ROOT / "designs" / "stage16.toml"
STAND_IN = ROOT / "tests" / "cases" / "stand_in_stage4.spice"
STAGE4_FILES = datasheet.files("stage4")
COMMITTED = ROOT / STAGE4_FILES.out
RECORDED = datasheet.recorded(records.read_figures(RECORD / "figures.csv"))
HELD = {name: (relative, absolute, about) for name, _, relative, absolute, _, about in datasheet.HELD}


@pytest.fixture
def record(tmp_path):
    folder = tmp_path / "signoff"
    shutil.copytree(RECORD, folder)
    return folder


def as_stage16(folder):
    """FOLDER, a copy of the stage4 record, made over into a record of stage16."""
    for path in folder.iterdir():
        path.write_text(path.read_text().replace("stage4", "stage16"))
    return folder


@pytest.fixture
def doc(tmp_path):
    """A document folder with a layout picture and an extracted netlist beside it."""
    folder = tmp_path / "doc"
    folder.mkdir()
    (folder / STAGE4_FILES.picture).write_bytes((ROOT / "doc" / STAGE4_FILES.picture).read_bytes())
    (tmp_path / "extracted.spice").write_text("* stand-in, never simulated\n")
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text, old
    path.write_text(text.replace(old, new))


def renders(path):
    docutils.core.publish_doctree(Path(path).read_text(), source_path=str(path),
                                  settings_overrides={"halt_level": 2})


# SYNTHETIC SWEEPS
def sweeps(gain=RECORDED["gain"], bandwidth=RECORDED["bandwidth"], crossover=RECORDED["crossover"],
           distortion=RECORDED["thd"]):
    """Sweeps of a band-pass closed loop, a one-pole loop and a sine with a third harmonic."""
    frequency = np.logspace(-1, 7, 801)
    low, high = 2.0, bandwidth * 1e3

    def band(hertz):
        s = 1j * hertz
        return (s / low) / (1 + s / low) / (1 + s / high)

    closed = gain * band(frequency) / abs(band(datasheet.benches.FIGURE_HZ))
    loop_frequency = np.logspace(-3, 7, 1001)
    dc_gain = 1e3
    loop = dc_gain / (1 + 1j * loop_frequency * np.sqrt(dc_gain ** 2 - 1) / (crossover * 1e3))
    time = np.arange(60001) * 20e-6
    angle = 2 * np.pi * 200 * time
    out = 0.6 + 0.35 * np.sin(angle) + 0.35 * distortion / 100 * np.sin(3 * angle)
    return {
        "ac": (frequency, {"closed_magnitude": np.abs(closed), "closed_phase": np.degrees(np.angle(closed))}),
        "loop": (loop_frequency, {"loop_magnitude": np.abs(loop), "loop_phase": np.degrees(np.angle(loop))}),
        "tran": (time, {"out": out}),
    }


def read_figures(**changes):
    return datasheet.read_off(sweeps(**changes))[0]


# PINS AND ROWS
def test_the_pin_table_follows_the_ports_in_order():
    table = datasheet.pins(DESIGN)
    assert [pin for pin, _, _ in table] == list(netlist.PORTS)
    assert [kind for _, kind, _ in table] == ["supply", "supply", "input", "output", "input", "input", "input"]
    functions = dict((pin, function) for pin, _, function in table)
    assert "1.2 V" in functions["vdd"] and "substrate" in functions["vss"]
    assert "4 non-inverting units" in functions["in"] and "1 pF" in functions["out"]
    assert "0.6 V" in functions["vref"] and "20 nA sunk to ``vss``" in functions["ibias"]


def test_vref_names_the_value_the_rows_hold_at():
    stage4 = dict((pin, function) for pin, _, function in datasheet.pins(DESIGN))
    stage16 = dict((pin, function) for pin, _, function in datasheet.pins(sizing.load(STAGE16)))
    held = "gate reference, 0.6 V. The rows hold at 0.6 V, and other values are not characterised."
    assert stage4["vref"] == held
    assert stage16["vref"] == held + " With ``vref`` 5% low, stage16 misses its THD row at fs_hot."


def test_words_added_to_a_pin_that_is_not_a_port_fail(monkeypatch):
    monkeypatch.setitem(datasheet.DEPENDS, "stage4", {"pins": {"spare": "words"}})
    with pytest.raises(datasheet.DatasheetError, match="not a port"):
        datasheet.pins(DESIGN)


def test_only_stage16_names_the_shunt_beside_its_thd():
    assert datasheet.thd_words("stage4") == []
    words = " ".join(datasheet.thd_words("stage16"))
    assert "the benches' 1e14 ohm shunt on every node. stage16's THD depends on that shunt" in words
    assert f"rshunt={datasheet.benches.SHUNT_OHM} " in datasheet.benches.SOLVER[-1]


def test_a_port_without_a_pin_row_fails(monkeypatch):
    monkeypatch.setattr(netlist, "PORTS", (*netlist.PORTS, "spare"))
    with pytest.raises(datasheet.DatasheetError, match="does not match the ports"):
        datasheet.pins(DESIGN)


def test_rows_other_than_met_are_listed_with_signoffs_words(record):
    assert datasheet.unmet(records.read(record)) == [
        ("input-referred noise, 1 Hz to 10 kHz", "missed (stretch)"),
        ("supply rejection at 1 kHz", "met (stretch)"),
        ("layout area, bounding box", "missed (stretch)"),
    ]


def test_a_row_not_measured_is_listed(record):
    edit(record, "table.md", "| 119.69 | uV | ff_hot | 93.592 | 119.69 | missed (stretch) |",
         "|  | uV |  |  |  | not measured (stretch) |")
    values = record / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True) if not line.startswith("noise,")))
    assert ("input-referred noise, 1 Hz to 10 kHz", "not measured (stretch)") in datasheet.unmet(records.read(record))


def test_a_record_with_every_row_met_gives_no_list(record, tmp_path):
    edit(record, "table.md", "| missed (stretch) |", "| met |")
    edit(record, "table.md", "| met (stretch) |", "| met |")
    loaded = records.read(record)
    assert datasheet.unmet(loaded) == []
    text = datasheet.document(loaded, "x/", records.read_spec(record / "spec.json"), DESIGN, read_figures(),
                              RECORDED, "extracted.spice")
    assert "Every row is met." in text
    assert not [line for line in text.splitlines() if line.startswith("- ")]


# FAILING INPUTS
def test_a_missing_record_fails(tmp_path, doc, capsys):
    out = doc / "stage4_datasheet.rst"
    assert command.main(["datasheet", "--record", str(tmp_path / "none"), "-o", str(out)]) == 2
    assert "run.md: cannot read" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("name, old, new, words", [
    ("figures.csv", "bench,corner,figure,value", "bench,corner,value", "not the figures of a record"),
    ("figures.csv", "ac,tt,gain,3.97898", "ac,tt,gain,high", "'high' is not a number"),
    ("figures.csv", "loop,tt,crossover,", "loop,ss_cold,crossover_hz,", "no loop figure crossover at tt"),
    ("table.md", "| Row |", "| Rows |", "not signoff's table of rows"),
    ("spec.json", '"version": "1.6c",', "", "no version of signoff"),
])
def test_a_garbled_record_fails(record, doc, tmp_path, capsys, name, old, new, words):
    edit(record, name, old, new)
    out = doc / "stage4_datasheet.rst"
    assert datasheet.main(record, extracted=tmp_path / "extracted.spice", out=out, build=tmp_path / "build") == 2
    assert words in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_layout_picture_fails(record, doc, tmp_path, capsys):
    (doc / STAGE4_FILES.picture).unlink()
    assert datasheet.main(record, extracted=tmp_path / "extracted.spice", out=doc / "sheet.rst") == 2
    assert "no layout picture (make picture draws it)" in capsys.readouterr().err


def test_a_missing_extracted_netlist_says_how_to_make_it(record, doc, tmp_path, capsys):
    assert datasheet.main(record, extracted=tmp_path / "none.spice", out=doc / "sheet.rst") == 2
    assert "signoff extract signoff/stage4.toml writes it" in capsys.readouterr().err


def test_a_record_of_another_block_than_the_sizing_fails(record, doc, tmp_path, capsys):
    assert datasheet.main(record, STAGE16, tmp_path / "extracted.spice", doc / "sheet.rst") == 2
    assert f"the record {record} is of stage4 and the sizing {STAGE16} of stage16" in capsys.readouterr().err
    assert not (doc / "sheet.rst").exists()


def test_a_missing_stage16_picture_names_its_file(record, doc, tmp_path, capsys):
    as_stage16(record)
    assert datasheet.main(record, STAGE16, tmp_path / "extracted.spice", doc / "sheet.rst") == 2
    assert f"{doc / 'stage16_layout.png'}: no layout picture" in capsys.readouterr().err


def test_a_block_without_a_layout_has_no_datasheet(tmp_path):
    table = tmp_path / "blocks.toml"
    table.write_text("[stage4]\nlayout = true\n\n[stage16]\nlayout = false\n")
    with pytest.raises(datasheet.DatasheetError, match=re.escape(f"stage16 has no layout in {table}")):
        datasheet.load_sizing(STAGE16, table)


def test_two_different_sizings_on_the_command_line_fail(capsys):
    assert command.main(["datasheet", str(STAGE16), "--design", "designs/stage4.toml"]) == 2
    assert "two sizings" in capsys.readouterr().err


# FILES OF A BLOCK
def test_stage4_keeps_its_files():
    assert STAGE4_FILES == ("runs/stage4/signoff/", "build/extracted/stage4.spice", "doc/stage4_datasheet.rst",
                            "stage4_layout.png", {"closed_loop": "stage4_closed_loop.png",
                                                  "loop_gain": "stage4_loop_gain.png", "spectrum": "stage4_thd.png"})


def test_the_files_default_to_those_of_the_sizings_block(tmp_path, monkeypatch, capsys):
    for name in ("blocks.toml", "designs/stage16.toml", "doc/stage4_layout.png"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(ROOT / name, tmp_path / name)
    (tmp_path / "doc" / "stage4_layout.png").rename(tmp_path / "doc" / "stage16_layout.png")
    as_stage16(shutil.copytree(RECORD, tmp_path / "runs" / "stage16" / "signoff"))
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "stage16.spice").write_text("* stand-in, never simulated\n")
    ran = []

    def runs(design, extracted, build):
        ran.append((design.block, extracted))
        return sweeps()

    monkeypatch.setattr(datasheet, "_runs", runs)
    monkeypatch.chdir(tmp_path)

    assert command.main(["datasheet", "designs/stage16.toml"]) == 0
    assert ran == [("stage16", "build/extracted/stage16.spice")]
    written = sorted(line.split()[1] for line in capsys.readouterr().out.splitlines() if line.startswith("wrote "))
    assert written == ["doc/stage16_closed_loop.png", "doc/stage16_datasheet.rst", "doc/stage16_loop_gain.png",
                       "doc/stage16_thd.png"]
    text = (tmp_path / "doc" / "stage16_datasheet.rst").read_text()
    assert text.startswith(f".. Generated by {datasheet.GENERATOR} from runs/stage16/signoff/; do not edit.\n")
    assert "``stage16`` is a gain-of-16 amplifier" in text and "drives the 16 non-inverting units" in text
    assert ".. image:: stage16_layout.png" in text and ".. figure:: stage16_thd.png" in text
    shunt = " ".join(" ".join(datasheet.thd_words("stage16")).split())
    specification = text[text.index("Specification\n"):text.index("Frequency response\n")]
    distortion = text[text.index("Distortion\n"):text.index("Layout\n")]
    assert shunt in " ".join(specification.split()) and shunt in " ".join(distortion.split())
    renders(tmp_path / "doc" / "stage16_datasheet.rst")


# FIGURES OF THE SWEEPS
def test_figures_of_known_responses():
    read = read_figures()
    assert read["gain"] == pytest.approx(RECORDED["gain"], rel=1e-5)
    assert read["bandwidth"] == pytest.approx(RECORDED["bandwidth"], rel=1e-3)
    assert read["low_corner"] == pytest.approx(2.0, rel=1e-2)
    assert read["crossover"] == pytest.approx(RECORDED["crossover"], rel=1e-3)
    assert read["loop_gain_200"] == pytest.approx(20 * np.log10(1e3 / np.hypot(1, 200 / 28.47)), abs=0.01)
    assert read["phase_margin"] == pytest.approx(90.06, abs=0.01)
    assert read["thd"] == pytest.approx(RECORDED["thd"], rel=1e-9)


def test_thd_of_a_known_waveform():
    angle = 2 * np.pi * np.arange(250) / 250
    period = np.sin(angle) + 0.01 * np.sin(2 * angle) + 0.005 * np.cos(9 * angle)
    assert datasheet.thd(datasheet.harmonics(period)) == pytest.approx(100 * np.hypot(0.01, 0.005))


def test_a_transient_of_another_length_fails():
    with pytest.raises(datasheet.DatasheetError, match="not 60001"):
        datasheet.last_period(np.zeros(60000))


def test_an_unparsed_sweep_line_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" frequency a b\n 1 2 3\n 2 3 nan\n")
    with pytest.raises(datasheet.DatasheetError, match=r"sweep.txt:3: not 3 numbers"):
        datasheet.read_sweep(path, ["a", "b"])


# AGREEMENT WITH THE RECORD
@pytest.mark.parametrize("name", list(HELD))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, agrees", [(0.99, True), (1.01, False)])
def test_each_figure_is_held_to_its_tolerance(name, sign, share, agrees):
    relative, absolute, about = HELD[name]
    read = dict(RECORDED)
    read[name] += sign * share * (relative * RECORDED[name] if relative else absolute)
    problems = datasheet.disagreements(read, RECORDED)
    if agrees:
        assert problems == []
    else:
        assert len(problems) == 1 and problems[0].startswith(about)


@pytest.mark.parametrize("share, agrees", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_thd_of_the_spectrum_is_held_to_ten_percent(share, agrees, sign):
    read = read_figures(distortion=RECORDED["thd"] * (1 + sign * share * 0.10))
    assert (datasheet.disagreements(read, RECORDED) == []) is agrees


def test_a_figure_missing_from_the_record_is_a_disagreement():
    recorded = dict(RECORDED)
    del recorded["crossover"]
    assert datasheet.disagreements(read_figures(), recorded) == ["no loop-gain crossover to compare"]


# WRITING
def test_the_datasheet_and_its_plots_from_agreeing_sweeps(record, doc, tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "_runs", lambda design, extracted, build: sweeps())
    out = doc / "stage4_datasheet.rst"
    assert datasheet.main(record, extracted=tmp_path / "extracted.spice", out=out) == 0
    text = out.read_text()
    assert text.startswith(f".. Generated by {datasheet.GENERATOR} from {record}/; do not edit.\n")
    assert "- input-referred noise, 1 Hz to 10 kHz: missed (stretch)" in text
    assert "covers 42,042 um2" in text and "at most 40,000 um2" in text
    for name in STAGE4_FILES.plots.values():
        assert struct.unpack(">II", (doc / name).read_bytes()[16:24]) == (700, 400)
    renders(out)


def test_sweeps_that_contradict_the_record_write_nothing(record, doc, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(datasheet, "_runs", lambda design, extracted, build: sweeps(bandwidth=RECORDED["bandwidth"] * 1.03))
    out = doc / "stage4_datasheet.rst"
    assert datasheet.main(record, extracted=tmp_path / "extracted.spice", out=out) == 2
    assert "contradict the record: upper -3 dB point" in capsys.readouterr().err
    assert sorted(path.name for path in doc.iterdir()) == [STAGE4_FILES.picture]


def test_the_committed_datasheet_renders():
    text = COMMITTED.read_text()
    assert text.startswith(f".. Generated by {datasheet.GENERATOR} from {STAGE4_FILES.record}; do not edit.\n")
    for name in [*STAGE4_FILES.plots.values(), STAGE4_FILES.picture]:
        assert (COMMITTED.parent / name).is_file(), name
    renders(COMMITTED)


def test_the_committed_datasheets_carry_the_generators_words_on_vref_and_thd():
    texts = {}
    for block, design in (("stage4", DESIGN), ("stage16", sizing.load(STAGE16))):
        texts[block] = " ".join((ROOT / datasheet.files(block).out).read_text().split())
        vref = dict((pin, words) for pin, _, words in datasheet.pins(design))["vref"]
        assert f"- {vref} " in texts[block], block
    shunt = " ".join(" ".join(datasheet.thd_words("stage16")).split())
    assert texts["stage16"].count(shunt) == 2 and "shunt" not in texts["stage4"]


# ONE SHORT NGSPICE RUN
def test_the_written_sweep_gives_the_decks_own_figures(tmp_path):
    printed, (frequency, vectors) = datasheet.run_sweep("ac", DESIGN, STAND_IN, tmp_path / "ac")
    read = datasheet.closed_loop_figures(frequency, vectors["closed_magnitude"])
    assert read["gain"] == pytest.approx(printed["gain"], rel=1e-5)
    assert read["bandwidth"] == pytest.approx(printed["bandwidth"], rel=1e-5)
    assert vectors["closed_phase"][np.searchsorted(frequency, 200)] == pytest.approx(0, abs=10)


# OPEN ITEMS
RUN_TEXT = """signoff run signoff/stage4.toml at 151892a, in a clone of the project, exit 0

```
PASS  spec         12 of 12 items passed, 333 s
OPEN  faults       7 of 8 items passed, 689 s
        fail tail_width_doubled: no item of spec:supply_current went from pass to fail; see x [open: stays inside the row]
        fail other: a failure with no pending row
SIGNOFF OPEN stage4 (not signed off): 7 passed; open: faults
```
"""


def test_the_open_items_are_those_the_pending_list_held():
    assert datasheet.open_items(RUN_TEXT) == [("faults", "tail_width_doubled", "stays inside the row")]


def test_a_run_with_nothing_open_lists_nothing():
    assert datasheet.open_items("PASS  spec  12 of 12 items passed\nSIGNOFF PASS stage4\n") == []
