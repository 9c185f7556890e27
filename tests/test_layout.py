import os
import subprocess
from pathlib import Path

import pytest

from crisp import netlist

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"

READ_LABELS = """
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
print("TOP", top.name)
for index in layout.layer_indexes():
    info = layout.get_info(index)
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("LABEL", shape.text_string, info.layer, info.datatype)
"""


def klayout(script, **values):
    words = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        words += ["-rd", f"{key}={value}"]
    return subprocess.run(words, capture_output=True, text=True, env=os.environ | {"KLAYOUT_PATH": str(KIT)})


def draw(sizing, gds):
    return klayout(ROOT / "crisp" / "layout.py", sizing=sizing, gds=gds)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    gds = folder / "out" / "stage4.gds"
    result = draw(ROOT / "designs" / "stage4.toml", gds)
    assert result.returncode == 0, result.stderr + result.stdout
    reader = folder / "labels.py"
    reader.write_text(READ_LABELS)
    labels = klayout(reader, gds=gds)
    assert labels.returncode == 0, labels.stderr
    return gds, labels.stdout.splitlines()


def test_top_cell_is_the_block(drawn):
    _, lines = drawn
    assert "TOP stage4" in lines


def test_every_port_labelled_on_metal(drawn):
    _, lines = drawn
    metals = {8, 10, 30, 50, 67, 126, 134}
    labelled = {words[1] for words in (line.split() for line in lines)
                if words[0] == "LABEL" and int(words[2]) in metals and words[3] == "25"}
    assert labelled == set(netlist.PORTS)


def test_missing_sizing_fails(tmp_path):
    result = draw(tmp_path / "none.toml", tmp_path / "x.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "x.gds").exists()


def test_bad_size_names_the_field(tmp_path):
    text = (ROOT / "designs" / "stage4.toml").read_text().replace("w = 0.4\n", "w = 0.1\n", 1)
    sizing = tmp_path / "bad.toml"
    sizing.write_text(text)
    result = draw(sizing, tmp_path / "x.gds")
    assert result.returncode != 0
    assert "device.bias_source.w" in result.stderr
