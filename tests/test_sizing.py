from pathlib import Path

import pytest

from crisp import sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = (ROOT / "designs" / "stage4_hand.toml").read_text()


def edited(old, new):
    assert old in DESIGN, old
    return DESIGN.replace(old, new, 1)


def refused(text, *words):
    with pytest.raises(sizing.SizingError) as error:
        sizing.parse(text)
    for word in words:
        assert word in str(error.value)
    return str(error.value)


def test_design_reads():
    design = sizing.parse(DESIGN)
    assert design.block == "stage4"
    assert design.capacitor.units == 4
    assert design["tail"].model == "sg13_lv_pmos"
    assert design["pair"].ng == 2


def with_device(name, **fields):
    """The design with the named fields of [device.NAME] set to new values."""
    start = DESIGN.index(f"[device.{name}]")
    end = DESIGN.find("\n\n", start)
    lines = DESIGN[start:end].splitlines()
    for key, value in fields.items():
        lines = [line for line in lines if not line.startswith(f"{key} =")]
        lines.append(f"{key} = {value}")
    return DESIGN[:start] + "\n".join(lines) + DESIGN[end:]


# LIMITS, A CASE JUST EITHER SIDE
# (device, field, just past, just inside, words of the refusal)
EDGES = [
    ("follower", "w", 0.145, 0.15, ("device.follower.w", "minimum")),
    ("follower", "l", 10.005, 10.0, ("device.follower.l", "maximum")),
    ("pair", "l", 0.125, 0.13, ("device.pair.l", "minimum")),
    ("pair", "w", 0.29, 0.3, ("device.pair.w per finger", "minimum")),
    ("tail", "w", 10.005, 10.0, ("device.tail.w", "maximum")),
    ("pseudo_resistor", "w", 0.295, 0.3, ("device.pseudo_resistor.w", "minimum")),
    ("pseudo_resistor", "l", 0.395, 0.4, ("device.pseudo_resistor.l", "minimum")),
    ("pseudo_resistor", "l", 10.005, 10.0, ("device.pseudo_resistor.l", "maximum")),
    ("replica", "w", 100.05, 100.0, ("device.replica.w per finger", "maximum")),
    ("replica_sink", "w", 0.295, 0.3, ("device.replica_sink.w", "minimum")),
    ("replica_sink", "l", 0.445, 0.45, ("device.replica_sink.l", "minimum")),
    ("reference", "l", 10.005, 10.0, ("device.reference.l", "maximum")),
]


@pytest.mark.parametrize("name, field, past, inside, words", EDGES)
def test_a_limit_refuses_just_past_and_takes_just_inside(name, field, past, inside, words):
    refused(with_device(name, **{field: past}), *words)
    sizing.parse(with_device(name, **{field: inside}))


@pytest.mark.parametrize("old, new, words", [
    ('w = 31.0                     # um, one unit', 'w = 1.135', ("capacitor.w", "minimum")),
    ('w = 31.0                     # um, one unit\nl = 31.0', 'w = 31.0\nl = 1.135', ("capacitor.l", "minimum")),
])
def test_unit_just_past_its_minimum_is_refused(old, new, words):
    refused(edited(old, new), *words)


def test_unit_at_its_minimum_is_taken():
    sizing.parse(edited('w = 31.0                     # um, one unit', 'w = 1.14'))


def test_off_grid_is_refused():
    refused(edited("w = 2.8", "w = 2.802"), "device.tail.w", "grid")


def test_largest_unit_capacitor():
    text = edited("w = 31.0                     # um, one unit\nl = 31.0", "w = 73.0\nl = 73.0")
    assert sizing.parse(text).capacitor.unit_pf == pytest.approx(7.9935)
    text = edited("w = 31.0                     # um, one unit\nl = 31.0", "w = 73.05\nl = 73.05")
    refused(text, "capacitor", "8.0 pF")


# BAD INPUT
def test_wrong_kit_is_refused_naming_the_known_kits():
    refused(edited('kit = "ihp-sg13g2"', 'kit = "nokit"'), "kit", "nokit", "the known kits are ihp-sg13g2")


def test_missing_kit_is_refused():
    refused(edited('kit = "ihp-sg13g2"\n', ""), "kit: missing")


def test_unknown_model_is_refused():
    refused(edited('model = "sg13_lv_pmos"\nw = 2.8', 'model = "nokit_pmos"\nw = 2.8'),
            "device.tail.model", "nokit_pmos")


def test_missing_field_is_refused():
    refused(edited("w = 2.8\n", ""), "device.tail.w: missing")


def test_missing_device_is_refused():
    start = DESIGN.index("[device.tail]")
    end = DESIGN.index("[device.pair]")
    refused(DESIGN[:start] + DESIGN[end:], "device.tail: missing")


def test_text_for_a_number_is_refused():
    refused(edited("w = 2.8", 'w = "2.8u"'), "device.tail.w", "not a number")


def test_boolean_for_a_number_is_refused():
    refused(edited("w = 2.8", "w = true"), "device.tail.w", "not a number")


def test_fraction_of_a_finger_is_refused():
    refused(with_device("pair", ng=1.5), "device.pair.ng")


def test_unknown_field_is_refused():
    refused(edited("w = 2.8", "w = 2.8\nm = 2"), "device.tail", "'m'")


def test_single_unit_is_refused():
    refused(edited("units = 4", "units = 1"), "capacitor.units")


def test_garbled_file_is_refused():
    refused(DESIGN[: len(DESIGN) // 2] + "\nw = = 2\n", "not TOML")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.load(tmp_path / "absent.toml")


# BLOCK NAME
# The name becomes a subcircuit, file names and signoff keys.
@pytest.mark.parametrize("name", ["../../x", "stage 4", "stage4.v2", "4stage", "stage-4", "stage4\\n"])
def test_a_block_name_that_is_not_plain_is_refused(name):
    refused(edited('block = "stage4"', f'block = "{name}"'), "block", "not a plain name")


def test_an_empty_or_missing_block_name_is_refused():
    refused(edited('block = "stage4"', 'block = ""'), "block: missing")
    refused(edited('block = "stage4"\n', ""), "block: missing")
    refused(edited('block = "stage4"', "block = 4"), "block", "not a plain name")


def test_a_new_plain_block_name_is_taken():
    assert sizing.parse(edited('block = "stage4"', 'block = "stage7"')).block == "stage7"
    assert sizing.parse(edited('block = "stage4"', 'block = "S_7b"')).block == "S_7b"


# REFERENCE CURRENT
@pytest.mark.parametrize("past, inside", [(4.99, 5.0), (100.01, 100.0)])
def test_reference_current_just_past_its_range_is_refused(past, inside):
    line = "reference_na = 20.0          # nA, into ibias"
    refused(edited(line, f"reference_na = {past}"), "bias.reference_na", "outside")
    assert sizing.parse(edited(line, f"reference_na = {inside}")).reference_na == inside


@pytest.mark.parametrize("old, new, words", [
    ("[bias]\nreference_na = 20.0          # nA, into ibias\n", "", "bias: missing"),
    ("reference_na = 20.0 ", 'reference_na = "20n" ', "bias.reference_na"),
    ("reference_na = 20.0 ", "reference = 20.0 ", "bias.reference_na: missing"),
    ("reference_na = 20.0 ", "reference_na = 20.0\nvalue = 1 ", "unknown field 'value'"),
])
def test_bad_reference_current_is_refused(old, new, words):
    refused(edited(old, new), words)


# WRITTEN SIZING
def test_a_written_sizing_reads_back_the_same():
    design = sizing.parse(DESIGN)
    text = sizing.dump(design, "first line\nsecond line")
    assert text.startswith("# first line\n# second line\n")
    again = sizing.parse(text)
    assert sizing.dump(again, "") == sizing.dump(design, "")
    assert again.devices == design.devices and again.capacitor == design.capacitor
    assert again.reference_na == design.reference_na


# NARROW FINGERS
@pytest.mark.parametrize("past, inside", [(0.155, 0.16), (0.295, 0.29), (0.175, 0.18)])
def test_a_narrow_finger_off_the_10_nm_grid_is_refused(past, inside):
    refused(with_device("top_source", w=past), "device.top_source.w", "10 nm")
    assert sizing.parse(with_device("top_source", w=inside))["top_source"].w == inside


def test_a_finger_of_0_3_um_and_over_takes_the_5_nm_grid():
    assert sizing.parse(with_device("top_source", w=0.305))["top_source"].w == 0.305
    assert sizing.parse(with_device("pair", w=0.61, ng=2))["pair"].w == 0.61
    refused(with_device("pair", w=0.59, ng=2), "device.pair.w", "10 nm")


# GATE PLATE
def test_gate_plate_defaults_to_top_and_reads_bottom():
    assert sizing.parse(DESIGN).capacitor.gate_plate == "top"
    design = sizing.parse(edited("units = 4", 'units = 4\ngate_plate = "bottom"'))
    assert design.capacitor.gate_plate == "bottom"
    assert sizing.parse(sizing.dump(design, "again")).capacitor.gate_plate == "bottom"


@pytest.mark.parametrize("value", ['"middle"', '"Top"', "1", '""'])
def test_bad_gate_plate_is_refused(value):
    refused(edited("units = 4", f"units = 4\ngate_plate = {value}"), "capacitor.gate_plate")


def test_unknown_capacitor_field_is_refused():
    refused(edited("units = 4", "units = 4\nplate = 2"), "capacitor", "'plate'")
