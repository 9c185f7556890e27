"""Read a block's sizing file and hold every value to the kit's grid and ranges."""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from crisp import blocks

GRID_UM = 0.005
# The kit's MOS PCells leave the contact strips of a finger narrower than 0.3 um bare unless
# its width is a multiple of 10 nm, so such a finger takes the coarser grid.
NARROW_UM = 0.3
NARROW_GRID_UM = 0.01

# KIT DEVICE RANGES
# Ranges in um, from the kit's PCell technology file (SG13_dev) and the model cards.
KITS = {
    "ihp-sg13g2": {
        "sg13_lv_nmos": {"w": (0.15, 10.0), "l": (0.13, 10.0)},
        "sg13_lv_pmos": {"w": (0.15, 10.0), "l": (0.13, 10.0)},
        "sg13_hv_nmos": {"w": (0.30, 10.0), "l": (0.45, 10.0)},
        "sg13_hv_pmos": {"w": (0.30, 10.0), "l": (0.40, 10.0)},
    },
}
MIM_SIDE_UM = (1.14, 1000.0)
# The reference current that the block's user feeds into ibias. The range keeps the mirrors of
# the reference in weak inversion and their currents above the leakage of the hot corners.
REFERENCE_NA = (5.0, 100.0)
MIM_MAX_PF = 8.0
MIM_PF_PER_UM2 = 1.5e-3

DEVICES = (
    "reference", "bias_sink", "bias_source", "bias_cascode",
    "top_source", "top_cascode", "tail", "pair",
    "bottom_source", "bottom_cascode",
    "feed_sink", "feed_reference", "feed",
    "follower", "follower_sink", "replica", "replica_sink", "pseudo_resistor",
)


class SizingError(ValueError):
    """A sizing value the kit or the tool cannot take; the message names the field."""


@dataclass
class Device:
    name: str
    model: str
    w: float
    l: float
    ng: int = 1


# The plate of each MIM unit that faces the gate node. The kit's model puts a 55 mOhm contact
# resistor and an inner node on the top plate's side; on a gate node, which sits behind tens of
# gigaohms, that inner node leaves ngspice's operating point ill-conditioned (the stage16 note).
GATE_PLATES = ("top", "bottom")


@dataclass
class Capacitor:
    units: int
    w: float
    l: float
    gate_plate: str = "top"

    @property
    def unit_pf(self):
        return self.w * self.l * MIM_PF_PER_UM2


@dataclass
class Sizing:
    block: str
    kit: str
    capacitor: Capacitor
    reference_na: float
    devices: dict = field(default_factory=dict)
    source: str = ""

    def __getitem__(self, name):
        return self.devices[name]


def _number(table, key, where):
    if key not in table:
        raise SizingError(f"{where}.{key}: missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{where}.{key}: {value!r} is not a number")
    return float(value)


def _on_grid(value, where):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{where}: {value} um is off the kit's {GRID_UM * 1000:.0f} nm grid")


def _in_range(value, low, high, where):
    if value < low - 1e-9:
        raise SizingError(f"{where}: {value} um is under the kit's minimum of {low} um")
    if value > high + 1e-9:
        raise SizingError(f"{where}: {value} um is over the kit's maximum of {high} um")


def _device(name, table, kit):
    where = f"device.{name}"
    if not isinstance(table, dict):
        raise SizingError(f"{where}: not a table")
    model = table.get("model")
    if model is None:
        raise SizingError(f"{where}.model: missing")
    if model not in KITS[kit]:
        raise SizingError(f"{where}.model: unknown device {model!r} for kit {kit}")
    ranges = KITS[kit][model]

    w = _number(table, "w", where)
    l = _number(table, "l", where)
    ng = table.get("ng", 1)
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        raise SizingError(f"{where}.ng: {ng!r} is not a whole number of fingers")
    for key, value in (("w", w / ng), ("l", l)):
        label = f"{where}.{key}" + (" per finger" if key == "w" and ng > 1 else "")
        _on_grid(value, label)
        _in_range(value, *ranges[key], label)
    finger = w / ng
    if finger < NARROW_UM - 1e-9 and abs(finger / NARROW_GRID_UM - round(finger / NARROW_GRID_UM)) > 1e-6:
        raise SizingError(f"{where}.w: a finger of {finger:g} um, under {NARROW_UM} um, must be a multiple of "
                          f"{NARROW_GRID_UM * 1000:.0f} nm for the kit's PCell to contact it")

    unknown = set(table) - {"model", "w", "l", "ng"}
    if unknown:
        raise SizingError(f"{where}: unknown field {sorted(unknown)[0]!r}")
    return Device(name, model, w, l, ng)


def _capacitor(table):
    if not isinstance(table, dict):
        raise SizingError("capacitor: missing")
    units = table.get("units")
    if units is None:
        raise SizingError("capacitor.units: missing")
    if isinstance(units, bool) or not isinstance(units, int) or units < 2:
        raise SizingError(f"capacitor.units: {units!r} is not a whole number of at least 2")
    w = _number(table, "w", "capacitor")
    l = _number(table, "l", "capacitor")
    for key, value in (("w", w), ("l", l)):
        _on_grid(value, f"capacitor.{key}")
        _in_range(value, *MIM_SIDE_UM, f"capacitor.{key}")
    gate_plate = table.get("gate_plate", "top")
    if gate_plate not in GATE_PLATES:
        raise SizingError(f"capacitor.gate_plate: {gate_plate!r} is not one of {', '.join(GATE_PLATES)}")
    unknown = set(table) - {"units", "w", "l", "gate_plate"}
    if unknown:
        raise SizingError(f"capacitor: unknown field {sorted(unknown)[0]!r}")
    capacitor = Capacitor(units, w, l, gate_plate)
    if capacitor.unit_pf > MIM_MAX_PF:
        raise SizingError(f"capacitor: {capacitor.unit_pf:.2f} pF a unit is over the kit's {MIM_MAX_PF} pF")
    return capacitor


def _reference(table):
    if not isinstance(table, dict):
        raise SizingError("bias: missing")
    value = _number(table, "reference_na", "bias")
    low, high = REFERENCE_NA
    if not low <= value <= high:
        raise SizingError(f"bias.reference_na: {value:g} nA is outside {low:g} nA to {high:g} nA")
    unknown = set(table) - {"reference_na"}
    if unknown:
        raise SizingError(f"bias: unknown field {sorted(unknown)[0]!r}")
    return value


def block_and_kit(data):
    """The block's name and its kit from the sizing DATA, each held to what the tool takes."""
    block = data.get("block")
    if block is None or block == "":
        raise SizingError("block: missing")
    if not isinstance(block, str) or not blocks.NAME.fullmatch(block):
        raise SizingError(f"block: {block!r} is not a plain name (a letter, then letters, digits and underscores)")
    kit = data.get("kit")
    if kit is None:
        raise SizingError("kit: missing")
    if kit not in KITS:
        raise SizingError(f"kit: unknown kit {kit!r}; the known kits are {', '.join(sorted(KITS))}")
    return block, kit


def parse(text, source="<text>"):
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{source}: not TOML ({error})") from None

    block, kit = block_and_kit(data)
    capacitor = _capacitor(data.get("capacitor"))
    reference_na = _reference(data.get("bias"))
    tables = data.get("device")
    if not isinstance(tables, dict):
        raise SizingError("device: missing")
    for name in DEVICES:
        if name not in tables:
            raise SizingError(f"device.{name}: missing")
    for name in tables:
        if name not in DEVICES:
            raise SizingError(f"device.{name}: unknown device role")
    devices = {name: _device(name, tables[name], kit) for name in DEVICES}

    unknown = set(data) - {"block", "kit", "bias", "capacitor", "device"}
    if unknown:
        raise SizingError(f"{sorted(unknown)[0]}: unknown field")
    return Sizing(block, kit, capacitor, reference_na, devices, source)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, str(path))


def _value(number):
    return f"{round(number, 6):.10g}"


def dump(sizing, comment):
    """The sizing file of SIZING, with COMMENT lines at its head; parse() reads it back."""
    lines = [f"# {line}" if line else "#" for line in comment.splitlines()]
    lines += [
        f'block = "{sizing.block}"',
        f'kit = "{sizing.kit}"',
        "",
        "[bias]",
        f"reference_na = {_value(sizing.reference_na)}",
        "",
        "[capacitor]",
        f"units = {sizing.capacitor.units}",
        f"w = {_value(sizing.capacitor.w)}",
        f"l = {_value(sizing.capacitor.l)}",
        f'gate_plate = "{sizing.capacitor.gate_plate}"',
    ]
    for name in DEVICES:
        device = sizing[name]
        lines += ["", f"[device.{name}]", f'model = "{device.model}"', f"w = {_value(device.w)}", f"l = {_value(device.l)}"]
        if device.ng > 1:
            lines.append(f"ng = {device.ng}")
    return "\n".join(lines) + "\n"
