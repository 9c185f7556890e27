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

CHECK_GAP = """
import sys
sys.path.insert(0, root)
from crisp.draw import Channel, Stub
for gap in (0, 2):
    channel = Channel("check")
    channel.order = ["gp", "gn"]
    channel.under = {"buf_n": "gn", "buf_p": "gp"}
    channel.under_gap = gap
    channel.reach = [("gp", 0.0), ("gp", 40.0), ("gn", 60.0), ("gn", 100.0), ("vref", -20.0), ("vref", -5.0)]
    channel.below = [Stub(x, 0.0, net, 0.16) for x, net in ((70.0, "buf_n"), (80.0, "buf_n"), (10.0, "buf_p"), (20.0, "buf_p"))]
    channel.assign()
    print("GAP", gap, " ".join(f"{net}={channel.index[net]}" for net in sorted(channel.index)), "count", channel.count)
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


# The element's nets of gn carry about half of out, so the block table can keep empty tracks between
# them and the gate tracks above them.
def test_the_gate_track_gap_leaves_empty_tracks_under_the_gates(tmp_path):
    script = tmp_path / "gap.py"
    script.write_text(CHECK_GAP)
    result = klayout(script, root=ROOT)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["GAP 0 buf_n=2 buf_p=1 gn=1 gp=0 vref=0 count 3",
                                          "GAP 2 buf_n=4 buf_p=3 gn=1 gp=0 vref=0 count 5"]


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


# STAGE4 AS BEFORE
# The generator as it was before it drew the bottom plate and any unit count, at this commit. Its
# stage4 must be today's cell but for the strap ends that now cover every TopVia2 cut, which the
# earlier generator left wholly outside TopMetal2 at the far unit of a strap (TV2.d).
BEFORE = "2e63cb2"

COMPARE = """
import pya
TOPMETAL2, TOPVIA2 = (134, 0), (133, 0)
def read(path):
    layout = pya.Layout()
    layout.read(path)
    layout.flatten(layout.top_cell().cell_index(), -1, True)
    return layout
def region(layout, spec):
    index = layout.find_layer(*spec)
    return pya.Region() if index is None else pya.Region(layout.top_cell().begin_shapes_rec(index))
old, new = read(before), read(after)
old_metal, new_metal, cuts = region(old, TOPMETAL2), region(new, TOPMETAL2), region(old, TOPVIA2)
grown = new_metal - old_metal
print("LOST", (old_metal - new_metal).count())
print("GROWN", grown.merged().count())
print("GROWN OVER CUTS OUTSIDE BEFORE", grown.merged().interacting(cuts - old_metal).count())
for layout in (old, new):
    layout.clear_layer(layout.find_layer(*TOPMETAL2))
print("REST SAME" if pya.LayoutDiff().compare(old, new, pya.LayoutDiff.Silent) else "REST DIFFERENT")
"""


@pytest.fixture(scope="module")
def generator_before(tmp_path_factory):
    folder = tmp_path_factory.mktemp("before")
    archive = subprocess.run(["git", "-C", str(ROOT), "archive", BEFORE, "crisp"], capture_output=True)
    assert archive.returncode == 0, f"the test needs the repository's history back to {BEFORE}: {archive.stderr.decode()}"
    unpacked = subprocess.run(["tar", "-x", "-C", str(folder)], input=archive.stdout, capture_output=True)
    assert unpacked.returncode == 0, unpacked.stderr.decode()
    return folder / "crisp" / "layout.py"


def test_stage4_is_the_cell_drawn_before_but_for_the_covered_cuts(drawn, generator_before, tmp_path):
    before = tmp_path / "before.gds"
    result = klayout(generator_before, sizing=ROOT / "designs" / "stage4.toml", gds=before)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "compare.py"
    script.write_text(COMPARE)
    result = klayout(script, before=before, after=drawn[0])
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "REST SAME" in lines and "LOST 0" in lines
    grown = int(next(line for line in lines if line.startswith("GROWN ")).split()[1])
    assert grown > 0
    assert f"GROWN OVER CUTS OUTSIDE BEFORE {grown}" in lines


def test_the_comparison_sees_a_changed_cell(generator_before, tmp_path):
    before = tmp_path / "before.gds"
    result = klayout(generator_before, sizing=ROOT / "designs" / "stage4.toml", gds=before)
    assert result.returncode == 0, result.stderr
    other = tmp_path / "other.gds"
    result = draw(unit_sizing(tmp_path, 30.96, 31), other)
    assert result.returncode == 0, result.stderr
    script = tmp_path / "compare.py"
    script.write_text(COMPARE)
    result = klayout(script, before=before, after=other)
    assert result.returncode == 0, result.stderr
    assert "REST DIFFERENT" in result.stdout.splitlines()


# CUTS
# Signoff's DRC runs the kit's deck, whose TV2.d measures the TopMetal2 enclosure of a TopVia2 only
# where a TopMetal2 edge meets the cut, and passed cuts that lay wholly outside TopMetal2. Every cut
# of the drawn blocks must lie inside both metals it joins.
READ_CUTS = """
import pya
CUTS = {"Cont": (6, [8]), "Via1": (19, [8, 10]), "Via2": (29, [10, 30]), "Via3": (49, [30, 50]),
        "Via4": (66, [50, 67]), "TopVia1": (125, [67, 126]), "TopVia2": (133, [126, 134]), "Vmim": (129, [126])}
layout = pya.Layout()
layout.read(gds)
cell = layout.top_cell()
def region(number):
    index = layout.find_layer(number, 0)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
for name, (cut, metals) in CUTS.items():
    cuts = region(cut)
    for metal in metals:
        outside = cuts - region(metal)
        print("CUTS", name, metal, cuts.count(), outside.count(),
              " ".join(str(polygon.bbox().to_dtype(layout.dbu)) for polygon in outside.each()))
"""


def outside_cuts(tmp_path, gds):
    script = tmp_path / "cuts.py"
    script.write_text(READ_CUTS)
    result = klayout(script, gds=gds)
    assert result.returncode == 0, result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("CUTS ")]
    assert len(lines) == 14, result.stdout
    return {(words[1], int(words[2])): (int(words[3]), int(words[4])) for words in lines}


@pytest.mark.parametrize("units, plate", [(4, "top"), (16, "bottom")])
def test_every_cut_lies_inside_both_its_metals(cores_gds, tmp_path, units, plate):
    found = outside_cuts(tmp_path, cores_gds[(units, plate)])
    assert found[("TopVia2", 134)][0] > 0
    assert {key: outside for key, (_, outside) in found.items() if outside} == {}


def test_a_cut_outside_its_metal_is_found(tmp_path):
    script = tmp_path / "case.py"
    script.write_text("""
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for number, box in ((126, (0, 0, 4000, 4000)), (134, (0, 0, 2000, 2000)), (133, (500, 500, 1400, 1400)),
                    (133, (2500, 2500, 3400, 3400))):
    top.shapes(layout.layer(number, 0)).insert(pya.Box(*box))
layout.write(gds)
""")
    gds = tmp_path / "case.gds"
    assert klayout(script, gds=gds).returncode == 0
    found = outside_cuts(tmp_path, gds)
    assert found[("TopVia2", 134)] == (2, 1)
    assert found[("TopVia2", 126)] == (2, 0)


# CAPACITOR CORE
# Every MIM unit of a drawn GDS with the nets of its two plates, from the connectivity that the
# guard-ring check uses; the gate nets are found by their labels.
READ_CORE = """
import sys
import pya
sys.path.insert(0, rules)
from check_input import connectivity
layout = pya.Layout()
layout.read(gds)
cell = layout.top_cell()
layout.flatten(cell.cell_index(), -1, True)
netlister, conductor = connectivity(layout, cell)
netlister.extract_netlist()
dbu = layout.dbu
wiring = pya.Region()
for number in (8, 10, 30, 50):
    wiring += pya.Region(cell.begin_shapes_rec(layout.layer(number, 0)))
for polygon in pya.Region(cell.begin_shapes_rec(layout.layer(36, 0))).merged().each():
    box = polygon.bbox()
    centre = pya.DPoint(box.center().x * dbu, box.center().y * dbu)
    nets = [netlister.probe_net(conductor(spec), centre) for spec in ((36, 0), (67, 0))]
    names = [net.expanded_name() if net else "none" for net in nets]
    under = (wiring & pya.Region(box)).area() * dbu * dbu
    print("UNIT", box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu, names[0], names[1], under)
"""

GATES = ("gp", "gn")


def core_sizing(tmp_path, base, units, plate):
    text = (ROOT / "designs" / f"{base}.toml").read_text()
    lines = [f"units = {units}" if line.startswith("units = ") else
             f'gate_plate = "{plate}"' if line.startswith("gate_plate = ") else line for line in text.splitlines()]
    path = tmp_path / f"{base}_{units}_{plate}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def read_core(tmp_path, gds):
    reader = tmp_path / "core.py"
    reader.write_text(READ_CORE)
    result = klayout(reader, gds=gds, rules=ROOT / "rules")
    assert result.returncode == 0, result.stderr
    units = []
    for line in result.stdout.splitlines():
        if line.startswith("UNIT "):
            words = line.split()
            left, bottom, right, top = map(float, words[1:5])
            units.append({"box": (left, bottom, right, top), "top": words[5], "bottom": words[6], "under": float(words[7])})
    assert units, result.stdout
    for unit in units:
        plates = [unit[side] for side in ("top", "bottom")]
        unit["gate"] = next((net for net in plates if net in GATES), "dummy")
        unit["plate"] = next((side for side in ("top", "bottom") if unit[side] in GATES), None)
        unit["drive"] = next((net for net in plates if net not in GATES), None)
        unit["centre"] = ((unit["box"][0] + unit["box"][2]) / 2, (unit["box"][1] + unit["box"][3]) / 2)
    return units


@pytest.fixture(scope="module")
def cores_gds(tmp_path_factory):
    """The core of each block at its own count and plate and at the other plate, drawn."""
    folder = tmp_path_factory.mktemp("cores")
    drawn = {}
    for base, units in (("stage4", 4), ("stage16", 16)):
        for plate in ("top", "bottom"):
            gds = folder / f"{base}_{plate}.gds"
            result = draw(core_sizing(folder, base, units, plate), gds)
            assert result.returncode == 0, result.stderr
            drawn[(units, plate)] = gds
    return drawn


@pytest.fixture(scope="module")
def cores(cores_gds, tmp_path_factory):
    folder = tmp_path_factory.mktemp("read")
    return {key: read_core(folder, gds) for key, gds in cores_gds.items()}


CORES = [(units, plate) for units in (4, 16) for plate in ("top", "bottom")]


@pytest.mark.parametrize("units, plate", CORES)
def test_each_gate_has_its_units_on_the_plate_asked_for(cores, units, plate):
    core = cores[(units, plate)]
    for gate, drives in (("gp", {"in"}), ("gn", {"vss", "fb"})):
        mine = [unit for unit in core if unit["gate"] == gate]
        assert len(mine) == units
        assert {unit["plate"] for unit in mine} == {plate}
        assert {unit["drive"] for unit in mine} == drives
    assert [unit["drive"] for unit in core].count("fb") == 1
    dummies = [unit for unit in core if unit["gate"] == "dummy"]
    assert dummies and all(unit["top"] == unit["bottom"] == "vss" for unit in dummies)


@pytest.mark.parametrize("units, plate", CORES)
def test_each_gate_has_the_core_centre_for_centroid(cores, units, plate):
    core = [unit for unit in cores[(units, plate)] if unit["gate"] in GATES]
    centre = [(min(unit["box"][k] for unit in core) + max(unit["box"][k + 2] for unit in core)) / 2 for k in (0, 1)]
    for gate in GATES:
        mine = [unit["centre"] for unit in core if unit["gate"] == gate]
        for k in (0, 1):
            assert abs(sum(point[k] for point in mine) / len(mine) - centre[k]) <= 0.005, (gate, k)


def neighbour_counts(core, gate):
    """How often a unit of GATE has a unit of each kind beside it, over all four sides."""
    counts = {"gp": 0, "gn": 0, "dummy": 0}
    for unit in core:
        if unit["gate"] != gate:
            continue
        (x0, y0, x1, y1) = unit["box"]
        for other in core:
            (u0, v0, u1, v1) = other["box"]
            beside = min(y1, v1) - max(y0, v0) > (y1 - y0) / 2 and 0 < max(u0 - x1, x0 - u1) < 5.0
            above = min(x1, u1) - max(x0, u0) > (x1 - x0) / 2 and 0 < max(v0 - y1, y0 - v1) < 5.0
            if beside or above:
                counts[other["gate"]] += 1
    return counts


@pytest.mark.parametrize("units, plate", CORES)
def test_each_gate_has_the_same_kinds_of_neighbours(cores, units, plate):
    core = cores[(units, plate)]
    p, n = neighbour_counts(core, "gp"), neighbour_counts(core, "gn")
    assert (p["gp"], p["gn"], p["dummy"]) == (n["gn"], n["gp"], n["dummy"])
    assert p["dummy"] > 0


@pytest.mark.parametrize("units, plate", CORES)
def test_feedback_unit_is_a_gn_unit_nearest_the_centre(cores, units, plate):
    core = [unit for unit in cores[(units, plate)] if unit["gate"] in GATES]
    centre = [(min(unit["box"][k] for unit in core) + max(unit["box"][k + 2] for unit in core)) / 2 for k in (0, 1)]

    def distance(unit):
        return abs(unit["centre"][0] - centre[0]) + abs(unit["centre"][1] - centre[1])

    feedback = next(unit for unit in core if unit["drive"] == "fb")
    assert feedback["gate"] == "gn"
    assert distance(feedback) <= min(distance(unit) for unit in core if unit["gate"] == "gn") + 0.005


@pytest.mark.parametrize("units", [4, 16])
def test_nothing_on_metal1_to_metal4_under_a_bottom_plate_gate_unit(cores, units):
    core = [unit for unit in cores[(units, "bottom")] if unit["gate"] in GATES]
    assert all(unit["under"] == 0 for unit in core), [unit["box"] for unit in core if unit["under"]]


# The top-plate core keeps its in, vss and fb straps on Metal4 under the units, so the read finds
# wiring there, which shows that the bottom-plate test above would see it.
def test_top_plate_core_has_its_lanes_under_the_units(cores):
    assert any(unit["under"] > 0 for unit in cores[(4, "top")] if unit["gate"] in GATES)


@pytest.mark.parametrize("units, plate, field", [
    (3, "bottom", "capacitor.units"), (5, "top", "capacitor.units"), (0, "bottom", "capacitor.units"),
    (-2, "top", "capacitor.units"), (16, "middle", "capacitor.gate_plate"),
])
def test_a_core_the_generator_cannot_draw_is_refused(tmp_path, units, plate, field):
    gds = tmp_path / "out" / "x.gds"
    result = draw(core_sizing(tmp_path, "stage16", units, plate), gds)
    assert result.returncode != 0
    assert f"layout: {field}:" in result.stderr
    assert not gds.exists() and not gds.parent.exists()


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


def test_a_block_not_in_the_block_table_is_refused(tmp_path):
    text = (ROOT / "designs" / "stage16.toml").read_text().replace('block = "stage16"', 'block = "stage7"')
    sizing_path = tmp_path / "stage7.toml"
    sizing_path.write_text(text)
    gds = tmp_path / "out" / "stage7.gds"
    result = draw(sizing_path, gds)
    assert result.returncode != 0
    assert "no block 'stage7'" in result.stderr
    assert not gds.parent.exists()
