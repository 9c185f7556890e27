import csv
import importlib.util
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "runs" / "solver" / "pivot.py"
SPEC = importlib.util.spec_from_file_location("pivot", SCRIPT)
pivot = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pivot)

PRINTED = "supply_current = 178.83\nvdd_current = 178.83\nvref_current = -0.1\noffset = 0.47\ngp_drop = 0.2\ngn_drop = -0.53\n"


# FIGURES
def test_every_figure_read():
    assert pivot.figures_of(PRINTED) == ["178.83", "0.47", "0.2", "-0.53"]


@pytest.mark.parametrize("text", [
    PRINTED.replace("gn_drop = -0.53\n", ""),
    PRINTED.replace("offset = 0.47", "offset = "),
    PRINTED.replace("offset = 0.47", "offset = nan"),
    PRINTED.replace("supply_current = 178.83", "supply_current = -inf"),
    PRINTED.replace("gp_drop = 0.2", "gp_drop = 0.2x"),
    "",
])
def test_a_missing_or_garbled_figure_is_a_failed_run(text):
    assert pivot.figures_of(text) == ["", "", "", ""]


# DECKS
def test_deck_puts_the_option_set_in_place_of_the_committed_line():
    text = pivot.deck("ss_cold", 3001, "/x/stage4.spice", pivot.VARIANTS["pivtol=1e-13"])
    assert ".option seed=3001\n" in text and ".temp -20" in text and "mos_ss_mismatch" in text
    assert ".include /x/stage4.spice\n" in text and "../../netlist" not in text
    assert pivot.BASE + "\n" in text and "pivrel" not in text
    assert "$PDK_ROOT" not in text and os.environ["PDK_ROOT"] in text


def test_a_bench_without_the_committed_option_line_fails(tmp_path, monkeypatch):
    bench = (ROOT / "benches" / "stage4" / "op.sp").read_text()
    assert pivot.COMMITTED in bench
    (tmp_path / "benches" / "stage4").mkdir(parents=True)
    (tmp_path / "benches" / "stage4" / "op.sp").write_text(bench.replace(pivot.COMMITTED, pivot.BASE))
    monkeypatch.setattr(pivot, "ROOT", tmp_path)
    with pytest.raises(SystemExit, match="no option line"):
        pivot.deck("tt", 1, "x.spice", pivot.BASE)


# COUNTS
def fake_ngspice(folder, seed_that_fails):
    """An ngspice that prints the bench's figures, except for one seed, where it prints NaN."""
    script = folder / "ngspice"
    script.write_text(f"""#!{sys.executable}
import re
deck = open("run.sp").read()
seed = re.search(r"seed=(\\d+)", deck).group(1)
value = "nan" if seed == "{seed_that_fails}" else "1.5"
print("\\n".join(f"{{name}} = {{value}}" for name in ("supply_current", "offset", "gp_drop", "gn_drop")))
""")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


def run_main(monkeypatch, arguments):
    monkeypatch.setattr(sys, "argv", ["pivot.py"] + arguments)
    pivot.main()


def test_failed_runs_counted_for_each_netlist_and_option_set(tmp_path, monkeypatch, capsys):
    fake_ngspice(tmp_path, 8)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    netlist = tmp_path / "a.spice"
    netlist.write_text("* empty\n")
    out = tmp_path / "out.csv"
    run_main(monkeypatch, [str(out), f"a={netlist}", "--seeds", "7:3", "--corners", "tt", "--variants",
                           "pivtol=1e-13,pivrel=1e-2", "-j", "1"])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["a            pivtol=1e-13   1 of 3 failed: tt 8", "a            pivrel=1e-2    1 of 3 failed: tt 8"]
    rows = list(csv.reader(out.open()))
    assert rows[0][:4] == ["corner", "seed", "netlist", "options"] and len(rows) == 7
    assert [row[4] for row in rows[1:] if row[1] == "8"] == ["", ""]


@pytest.mark.parametrize("arguments, message", [
    (["--corners", "tt,nocorner"], "no corner nocorner"),
    (["--variants", "pivrel=1e-2,tt"], "no option set tt"),
    (["--seeds", "7:0"], "has no seed"),
    (["--seeds", "0:3"], "has no seed"),
])
def test_unknown_corner_or_option_set_fails(tmp_path, monkeypatch, arguments, message):
    netlist = tmp_path / "a.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(SystemExit, match=message):
        run_main(monkeypatch, [str(tmp_path / "out.csv"), f"a={netlist}"] + arguments)
    assert not (tmp_path / "out.csv").exists()


def test_missing_netlist_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="no netlist"):
        run_main(monkeypatch, [str(tmp_path / "out.csv"), f"a={tmp_path / 'none.spice'}"])
    assert not (tmp_path / "out.csv").exists()
