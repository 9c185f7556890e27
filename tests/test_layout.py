import os
import subprocess
from pathlib import Path

import pytest
from conftest import kit_env

from crisp import netlist, sizing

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


READ_DEVICES = """
import pya
layout = pya.Layout()
layout.read(gds)
for instance in layout.top_cell().each_inst():
    cell = instance.cell
    if cell.is_pcell_variant():
        values = cell.pcell_parameters_by_name()
        print("DEVICE", cell.pcell_declaration().name(), values.get("w"), values.get("l"), values.get("ng"))
"""

CHECK_FINGERS = """
import sys
sys.path.insert(0, root)
from crisp.draw import Canvas, Device, LayoutError
canvas = Canvas("check")
for model, w, ng in (("sg13_hv_pmos", 75.0, 10), ("sg13_hv_pmos", 75.0, 0), ("sg13_hv_pmos", 75.0, 7), ("sg13_lv_pmos", 0.31, 2)):
    try:
        Device(canvas, "xcheck", model, w, 1.0, 0, ng=ng)
    except LayoutError as error:
        print("REFUSED", error)
    else:
        print("DRAWN", model, w, ng)
"""

CELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}


def klayout(script, **values):
    words = ["klayout", "-zz", "-r", str(script)]
    for key, value in values.items():
        words += ["-rd", f"{key}={value}"]
    return subprocess.run(words, capture_output=True, text=True, env=kit_env(KIT))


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
    # the gate nets are named too, for the guard-ring check, but have no pin
    assert labelled == set(netlist.PORTS) | {"gp", "gn"}


def test_missing_sizing_fails(tmp_path):
    result = draw(tmp_path / "none.toml", tmp_path / "x.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert not (tmp_path / "x.gds").exists()


def test_bad_size_names_the_field(tmp_path):
    text = (ROOT / "designs" / "stage4_hand.toml").read_text().replace("w = 0.4\n", "w = 0.1\n", 1)
    sizing = tmp_path / "bad.toml"
    sizing.write_text(text)
    result = draw(sizing, tmp_path / "x.gds")
    assert result.returncode != 0
    assert "device.bias_source.w" in result.stderr


def test_every_transistor_drawn(drawn, tmp_path):
    gds, _ = drawn
    reader = tmp_path / "devices.py"
    reader.write_text(READ_DEVICES)
    result = klayout(reader, gds=gds)
    assert result.returncode == 0, result.stderr
    found = sorted(tuple(line.split()[1:]) for line in result.stdout.splitlines() if line.startswith("DEVICE ") and "cmim" not in line)

    # the input pair is drawn finger by finger, with a dummy at each end
    sizes = sizing.load(ROOT / "designs" / "stage4.toml")
    wanted = []
    for _, role, *_ in netlist.TRANSISTORS:
        device = sizes[role]
        if role == "pair":
            wanted += [(CELLS[device.model], f"{device.w / device.ng:g}u", f"{device.l:g}u", "1")] * device.ng
        else:
            wanted.append((CELLS[device.model], f"{device.w:g}u", f"{device.l:g}u", str(device.ng)))
    pair = sizes["pair"]
    wanted += [(CELLS[pair.model], f"{pair.w / pair.ng:g}u", f"{pair.l:g}u", "1")] * 2
    assert found == sorted(wanted)


def test_bad_finger_count_refused(tmp_path):
    script = tmp_path / "fingers.py"
    script.write_text(CHECK_FINGERS)
    result = klayout(script, root=ROOT)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "DRAWN sg13_hv_pmos 75.0 10"
    assert lines[1].startswith("REFUSED xcheck: ng=0 is not a whole number of fingers")
    assert lines[2].startswith("REFUSED xcheck: w=75 um in 7 fingers") and "off the 5 nm grid" in lines[2]
    assert lines[3].startswith("REFUSED xcheck:") and "multiple of 10 nm" in lines[3]
    assert len(lines) == 4


# The sizing reader refuses a finger that the PCell would leave without contacts, before the
# generator's own check on the drawn cell (test_bad_finger_count_refused) is reached.
def test_finger_without_contacts_fails(tmp_path):
    text = (ROOT / "designs" / "stage4_hand.toml").read_text()
    pair = "[device.pair]                # n-well on the tail node\nmodel = \"sg13_lv_pmos\"\nw = 2.0\n"
    assert pair in text
    sizing_path = tmp_path / "narrow.toml"
    sizing_path.write_text(text.replace(pair, pair.replace("w = 2.0", "w = 0.31")))
    result = draw(sizing_path, tmp_path / "x.gds")
    assert result.returncode != 0
    assert "device.pair.w" in result.stderr and "multiple of 10 nm" in result.stderr
    assert not (tmp_path / "x.gds").exists()


def test_gate_on_the_bottom_plate_is_refused(tmp_path):
    text = (ROOT / "designs" / "stage4_hand.toml").read_text()
    assert "\n[capacitor]\n" in text
    sizing_path = tmp_path / "bottom.toml"
    sizing_path.write_text(text.replace("\n[capacitor]\n", '\n[capacitor]\ngate_plate = "bottom"\n'))
    result = draw(sizing_path, tmp_path / "x.gds")
    assert result.returncode != 0
    assert "capacitor.gate_plate" in result.stderr
    assert not (tmp_path / "x.gds").exists()


# The kit's cmim draws its TopMetal1 plate around a grid of vias centred on the MIM, so the plate's
# inset from the MIM edge changes with the side. Units of 44 um drew the plate 0.05 um outside the
# edge and failed TM1.b in 52 places in a sign-off run; 30.955 um (inset 0.355 um) failed it in 12
# places when drawn by the generator before this check. 30.96 um is the least side above 30.115 um
# whose inset reaches 0.36 um.
def unit_sizing(tmp_path, w, l):
    text = (ROOT / "designs" / "stage4.toml").read_text()
    assert "\nw = 31\nl = 31\n" in text
    path = tmp_path / f"unit_{w}_{l}.toml"
    path.write_text(text.replace("\nw = 31\nl = 31\n", f"\nw = {w}\nl = {l}\n"))
    return path


@pytest.mark.parametrize("w, l, field, inset, sides", [
    (30.955, 31, "capacitor.w", "0.355 um inside", "30.115 um and 30.96 um do"),
    (31, 44, "capacitor.l", "0.050 um outside", "43.975 um and 44.82 um do"),
])
def test_unit_whose_plate_breaks_the_fence_space_is_refused(tmp_path, w, l, field, inset, sides):
    gds = tmp_path / "x.gds"
    result = draw(unit_sizing(tmp_path, w, l), gds)
    assert result.returncode != 0
    assert f"layout: {field}: the kit's cmim" in result.stderr
    assert inset in result.stderr and sides in result.stderr
    assert not gds.exists()


def test_unit_at_the_least_plate_inset_is_drawn(tmp_path):
    gds = tmp_path / "x.gds"
    result = draw(unit_sizing(tmp_path, 30.96, 31), gds)
    assert result.returncode == 0, result.stderr
    assert gds.exists()


# LEF
MAGICRC = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def write_lef(gds, lef, cell="stage4"):
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(ROOT / "crisp" / "lef.tcl")],
                          capture_output=True, text=True, cwd=lef.parent, env=os.environ | {"GDS": str(gds), "CELL": cell, "LEF": str(lef)})


def test_lef_has_every_port_and_the_cell_size(drawn, tmp_path):
    gds, _ = drawn
    lef = tmp_path / "stage4.lef"
    result = write_lef(gds, lef)
    assert result.returncode == 0, result.stderr
    text = lef.read_text()
    assert text.startswith("# stage4: generated by Magic")
    pins = {line.split()[1] for line in text.splitlines() if line.strip().startswith("PIN ")}
    assert pins == set(netlist.PORTS)
    assert "CLASS BLOCK ;" in text


@pytest.mark.parametrize("gds, cell", [("none.gds", "stage4"), ("garbled.gds", "stage4"), (None, "nocell")])
def test_lef_of_a_bad_input_fails(drawn, tmp_path, gds, cell):
    (tmp_path / "garbled.gds").write_text("not a stream file\n")
    source = drawn[0] if gds is None else tmp_path / gds
    lef = tmp_path / "out.lef"
    result = write_lef(source, lef, cell)
    assert result.returncode != 0
    assert "lef:" in result.stderr
    assert not lef.exists()
