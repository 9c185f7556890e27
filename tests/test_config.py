import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from crisp import benches, config, sizing

ROOT = Path(__file__).resolve().parent.parent
STAGE4 = sizing.load(ROOT / "designs" / "stage4.toml")
STAGE16 = sizing.load(ROOT / "designs" / "stage16.toml")


def emitted(design, layout, includes=()):
    return config.emit(design, f"signoff/{design.block}.limits.toml", layout, includes,
                       f"designs/{design.block}.toml")


def rows(text):
    return {row["name"]: row for row in tomllib.loads(text)["spec"]}


# THE COMMITTED CONFIGURATIONS
# signoff compares them with a fresh build ([[rebuilt]]); the command's defaults must make them.
@pytest.mark.parametrize("block", ["stage4", "stage16"])
def test_the_command_with_its_defaults_writes_the_committed_configuration(tmp_path, block):
    out = tmp_path / f"{block}.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "config", f"designs/{block}.toml", "-o", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "signoff" / f"{block}.toml").read_text()


def test_the_block_table_says_what_the_configuration_holds(tmp_path):
    table = tmp_path / "blocks.toml"
    table.write_text('[stage16]\nlayout = true\ninclude = ["signoff/other.toml"]\n')
    out = tmp_path / "stage16.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "config", "designs/stage16.toml", "-o", str(out),
                             "--blocks", str(table)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    data = tomllib.loads(out.read_text())
    assert data["cell"][0]["layout"] == "build/gds/stage16.gds"
    assert data["include"] == ["signoff/stage16.limits.toml", "signoff/other.toml"]


def test_a_block_not_in_the_table_is_refused_and_nothing_written(tmp_path):
    table = tmp_path / "blocks.toml"
    table.write_text("[stage4]\nlayout = true\n")
    out = tmp_path / "stage16.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "config", "designs/stage16.toml", "-o", str(out),
                             "--blocks", str(table)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "no block 'stage16'" in result.stderr
    assert not out.exists()


# CONTENT
def test_limits_of_the_own_rows_come_from_the_limits_file():
    for design, low, high in ((STAGE4, 3.92, 4.08), (STAGE16, 15.68, 16.32)):
        own = rows(emitted(design, False))
        assert (own["gain_mismatch"]["min"], own["gain_mismatch"]["max"]) == (low, high)
        assert own["supply_current_mismatch"]["max"] == 350
        assert own["gain_mismatch"]["samples"] == 40


def test_no_other_blocks_name_in_the_stage16_configuration():
    text = emitted(STAGE16, False)
    assert "stage4" not in text
    assert "stage16" in text


def test_a_block_without_layout_is_judged_on_its_schematic():
    data = tomllib.loads(emitted(STAGE16, False))
    cell = data["cell"][0]
    assert cell["layout"] == "" and "lef" not in cell
    assert cell["schematic"] == "build/netlist/stage16.spice"
    assert not any("lef" in item["committed"] for item in data["rebuilt"])


# A stretch row gates nothing; without a layout the settling rows stand in the pending list.
@pytest.mark.parametrize("layout", [True, False])
def test_the_settling_rows_are_binding_with_or_without_a_layout(layout):
    data = tomllib.loads(emitted(STAGE16, layout))
    settling = [row for row in data["spec"] if row["name"].endswith("_settling")]
    assert len(settling) == 3 and not any(row.get("stretch") for row in settling)


def test_a_block_with_layout_has_its_lef_and_binding_settling_rows():
    data = tomllib.loads(emitted(STAGE4, True))
    cell = data["cell"][0]
    assert cell["layout"] == "build/gds/stage4.gds" and cell["lef"] == "lef/stage4.lef"
    assert {"committed": "lef/stage4.lef", "built": "build/lef/stage4.lef"} in data["rebuilt"]
    settling = [row for row in data["spec"] if row["name"].endswith("_settling")]
    assert len(settling) == 3 and not any(row.get("stretch") for row in settling)


def test_every_bench_and_the_configuration_itself_are_rebuilt():
    data = tomllib.loads(emitted(STAGE16, False, ["signoff/other.toml"]))
    assert [bench["name"] for bench in data["bench"]] == list(benches.DECKS)
    assert {"committed": "signoff/stage16.toml", "built": "build/config/stage16.toml"} in data["rebuilt"]
    assert data["include"] == ["signoff/stage16.limits.toml", "signoff/other.toml"]


# BAD INPUT
def limits_file(tmp_path, old, new):
    text = (ROOT / "signoff" / "stage16.limits.toml").read_text()
    assert old in text
    path = tmp_path / "limits.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('name = "gain"\n', 'name = "gain_at_200"\n', "no gain row"),
    ("min = 15.68\n", "", "no min limit"),
    ("max = 350\n", 'max = "350"\n', "no max limit"),
    ("samples = 40\n", "", "no samples limit"),
    ('name = "tt"\n', "", "no named corners"),
    ('[[spec]]\nname = "supply_current"', '[[spec]]\nnom = "supply_current"', "without a name"),
    ("kind = ", "kind = = ", "not TOML"),
])
def test_a_bad_limits_file_is_refused(tmp_path, old, new, words):
    with pytest.raises(config.ConfigError, match=words):
        config.emit(STAGE16, limits_file(tmp_path, old, new))


def test_a_missing_limits_file_is_refused(tmp_path):
    with pytest.raises(config.ConfigError, match="cannot read"):
        config.emit(STAGE16, tmp_path / "none.toml")


def test_the_command_fails_with_the_reason_and_writes_nothing(tmp_path):
    out = tmp_path / "stage16.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "config", "designs/stage16.toml", "-o", str(out),
                             "--limits", str(tmp_path / "none.toml")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not out.exists()
