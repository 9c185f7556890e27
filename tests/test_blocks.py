import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from crisp import blocks

ROOT = Path(__file__).resolve().parent.parent


def table(tmp_path, text):
    path = tmp_path / "blocks.toml"
    path.write_text(text)
    return path


# THE COMMITTED TABLE
def test_both_stages_are_laid_out_and_stage4_has_its_faults():
    table = blocks.load(ROOT / "blocks.toml")
    assert list(table) == ["stage4", "stage16", "pga"]
    assert table["pga"] == blocks.Block("pga", False, ())
    assert table["stage4"] == blocks.Block("stage4", True, ("signoff/stage4.faults.toml",))
    assert table["stage16"] == blocks.Block("stage16", True, (), 2)


def test_every_block_has_a_sizing_and_every_include_exists():
    for name, block in blocks.load(ROOT / "blocks.toml").items():
        assert (ROOT / "designs" / f"{name}.toml").is_file()
        assert all((ROOT / include).is_file() for include in block.includes)


# BAD TABLES
@pytest.mark.parametrize("text, words", [
    ("", "no blocks"),
    ("[stage4]\nlayout = true\n[stage4", "not TOML"),
    ('["stage 4"]\nlayout = true\n', "not a plain name"),
    ('["../x"]\nlayout = true\n', "not a plain name"),
    ("[stage4]\ninclude = []\n", "layout must be true or false"),
    ('[stage4]\nlayout = "yes"\n', "layout must be true or false"),
    ('[stage4]\nlayout = true\ninclude = "signoff/x.toml"\n', "include must be a list"),
    ("[stage4]\nlayout = true\ninclude = [1]\n", "include must be a list"),
    ("[stage4]\nlayout = true\nfaults = []\n", "unknown field 'faults'"),
    ("stage4 = 1\n", "not a table"),
    ("[stage4]\nlayout = true\ngate_track_gap = -1\n", "gate_track_gap must be a whole number of tracks from 0 to 4"),
    ("[stage4]\nlayout = true\ngate_track_gap = 5\n", "gate_track_gap must be a whole number"),
    ("[stage4]\nlayout = true\ngate_track_gap = 1.5\n", "gate_track_gap must be a whole number"),
    ("[stage4]\nlayout = true\ngate_track_gap = true\n", "gate_track_gap must be a whole number"),
])
def test_a_bad_table_is_refused(tmp_path, text, words):
    with pytest.raises(blocks.BlockError, match=words):
        blocks.load(table(tmp_path, text))


@pytest.mark.parametrize("gap", [0, 4])
def test_the_gate_track_gap_takes_its_end_values(tmp_path, gap):
    path = table(tmp_path, f"[stage4]\nlayout = true\ngate_track_gap = {gap}\n")
    assert blocks.load(path)["stage4"].gate_track_gap == gap


def test_a_missing_table_is_refused(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot read"):
        blocks.load(tmp_path / "none.toml")


def test_a_block_not_in_the_table_is_refused_naming_those_it_holds(tmp_path):
    path = table(tmp_path, "[stage4]\nlayout = true\n[stage16]\nlayout = false\n")
    with pytest.raises(blocks.BlockError, match="no block 'stage7'; it holds stage4, stage16"):
        blocks.find("stage7", path)


# COMMAND LINE, AS THE MAKEFILE CALLS IT
def listed(*words, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "crisp.blocks", *words], cwd=cwd, capture_output=True, text=True)


def test_the_command_lists_blocks_laid_out_blocks_and_includes():
    assert listed("names").stdout == "stage4 stage16 pga\n"
    assert listed("laid-out").stdout == "stage4 stage16\n"
    assert listed("includes", "stage4").stdout == "signoff/stage4.faults.toml\n"
    assert listed("includes", "stage16").stdout == "\n"


@pytest.mark.parametrize("words", [[], ["every"], ["includes"], ["includes", "stage7"]])
def test_a_bad_command_fails(words):
    assert listed(*words).returncode == 2


def test_the_makefile_takes_its_blocks_from_the_table(tmp_path):
    for name in ("Makefile", "blocks.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    shutil.copytree(ROOT / "crisp", tmp_path / "crisp", ignore=shutil.ignore_patterns("__pycache__"))
    for folder in ("designs", "signoff"):
        (tmp_path / folder).mkdir()
    for name in ("stage4", "stage7"):
        (tmp_path / "designs" / f"{name}.toml").write_text("")
        (tmp_path / "signoff" / f"{name}.limits.toml").write_text("")
    (tmp_path / "blocks.toml").write_text("[stage4]\nlayout = false\n[stage7]\nlayout = true\n")
    result = subprocess.run(["make", "-n", "-B", "config", "lef", "PYTHON=python3"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = result.stdout
    assert "crisp config designs/stage4.toml" in printed and "crisp config designs/stage7.toml" in printed
    assert "LEF=build/lef/stage7.lef" in printed and "build/lef/stage4.lef" not in printed


def test_the_makefile_stops_on_a_bad_table(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "crisp", tmp_path / "crisp", ignore=shutil.ignore_patterns("__pycache__"))
    (tmp_path / "blocks.toml").write_text("[stage4\n")
    result = subprocess.run(["make", "-n", "config"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert "cannot read the block table" in result.stderr
