"""A chain of stage cells with a multiplexer on their outputs: the programmable-gain amplifier.

The chain's sizing file names its stage block, whose own sizing file (designs/STAGE.toml) gives
the stage's netlist, and sizes the chain's own devices: the mirror that shares one reference
current among the stages, the transmission gates of the multiplexer and the gates of its 2-to-4
decoder. The stage's subcircuit is emitted by crisp.netlist, as for the stage's own sign-off,
and written into the chain's netlist file ahead of the chain's subcircuit.

The gain setting sel (1 to STAGES) is the number of stages in the signal path; the select pins
carry sel - 1 in binary, sel0 the low bit.
"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from crisp import blocks, netlist, sizing

STAGES = 4
PORTS = ("vdd", "vss", "in", "out", "vref", "ibias", "sel0", "sel1")
SELECTS = ("sel0", "sel1")

# The chain's own device roles. The mirror is one to one: the stage takes the reference current
# of its own sizing, and the chain's ibias pin takes the same.
DEVICES = (
    "mirror_reference", "mirror_sink", "mirror_diode", "mirror_source",
    "switch_n", "switch_p", "logic_n", "logic_p",
)
POLARITY = {"mirror_reference": "n", "mirror_sink": "n", "mirror_diode": "p", "mirror_source": "p",
            "switch_n": "n", "switch_p": "p", "logic_n": "n", "logic_p": "p"}

# DECODER
# Output k (1 to 4) is high for sel = k: a NOR of the select lines or their complements. The
# inputs of each NOR, as (low bit, high bit); "_b" is the complement.
DECODE = {1: ("sel0", "sel1"), 2: ("sel0_b", "sel1"), 3: ("sel0", "sel1_b"), 4: ("sel0_b", "sel1_b")}


class ChainError(sizing.SizingError):
    """A chain sizing the tool cannot take; the message names the field."""


@dataclass
class Chain:
    block: str
    kit: str
    stage: sizing.Sizing
    devices: dict = field(default_factory=dict)
    source: str = ""

    def __getitem__(self, name):
        return self.devices[name]

    @property
    def reference_na(self):
        return self.stage.reference_na


def is_chain(path):
    """Whether the sizing file at PATH is a chain's (it names a stage block); False where it
    cannot be read, which the stage's reader then reports."""
    try:
        return "stage" in tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError):
        return False


def _device(name, table, kit):
    try:
        device = sizing._device(name, table, kit)
    except sizing.SizingError as error:
        raise ChainError(str(error)) from None
    if not device.model.endswith(f"_{POLARITY[name]}mos"):
        kind = "an nMOS" if POLARITY[name] == "n" else "a pMOS"
        raise ChainError(f"device.{name}.model: {device.model!r} is not {kind}")
    return device


def parse(text, source="<text>", root="."):
    """The chain of the sizing TEXT; its stage block is read from ROOT's block table and its
    sizing from ROOT/designs/STAGE.toml."""
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ChainError(f"{source}: not TOML ({error})") from None
    try:
        block, kit = sizing.block_and_kit(data)
    except sizing.SizingError as error:
        raise ChainError(str(error)) from None

    name = data.get("stage")
    if not isinstance(name, str) or not name:
        raise ChainError("stage: missing")
    if name == block:
        raise ChainError(f"stage: {name!r} is the chain itself")
    table = Path(root) / blocks.TABLE
    try:
        blocks.find(name, table)
    except blocks.BlockError as error:
        raise ChainError(f"stage: {error}") from None
    stage_path = Path(root) / "designs" / f"{name}.toml"
    if is_chain(stage_path):
        raise ChainError(f"stage: {name!r} is a chain, not a stage")
    try:
        stage = sizing.load(stage_path)
    except sizing.SizingError as error:
        raise ChainError(f"stage: {error}") from None
    # Named as from the project's root, as the Makefile names every sizing.
    stage.source = f"designs/{name}.toml"
    if stage.block != name:
        raise ChainError(f"stage: {stage_path} sizes {stage.block!r}, not {name!r}")
    if stage.kit != kit:
        raise ChainError(f"stage: {name!r} is on {stage.kit}, the chain on {kit}")

    tables = data.get("device")
    if not isinstance(tables, dict):
        raise ChainError("device: missing")
    for role in DEVICES:
        if role not in tables:
            raise ChainError(f"device.{role}: missing")
    for role in tables:
        if role not in DEVICES:
            raise ChainError(f"device.{role}: unknown device role")
    devices = {role: _device(role, tables[role], kit) for role in DEVICES}
    unknown = set(data) - {"block", "kit", "stage", "device"}
    if unknown:
        raise ChainError(f"{sorted(unknown)[0]}: unknown field")
    return Chain(block, kit, stage, devices, source)


def load(path, root="."):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ChainError(f"{path}: cannot read ({error.strerror})") from None
    return parse(text, str(path), root)


# NETLIST
def _mos(instance, role, chain, drain, gate, source):
    device = chain[role]
    bulk = "vdd" if device.model.endswith("pmos") else "vss"
    fingers = f" ng={device.ng}" if device.ng > 1 else ""
    return (f"{instance} {drain} {gate} {source} {bulk} {device.model} "
            f"w={device.w:g}u l={device.l:g}u{fingers}")


def stage_output(k):
    return f"s{k}"


def subcircuit(chain):
    """The lines of the chain's own subcircuit."""
    stage = chain.stage.block
    lines = [f".subckt {chain.block} {' '.join(PORTS)}", "", "* BIAS MIRROR: the reference current into every stage"]
    lines += [
        _mos("xmirror_reference", "mirror_reference", chain, "ibias", "ibias", "vss"),
        _mos("xmirror_sink", "mirror_sink", chain, "pbias", "ibias", "vss"),
        _mos("xmirror_diode", "mirror_diode", chain, "pbias", "pbias", "vdd"),
    ]
    lines += [_mos(f"xmirror_source{k}", "mirror_source", chain, f"ib{k}", "pbias", "vdd")
              for k in range(1, STAGES + 1)]
    lines += ["", f"* STAGES: each stage's output into the next stage's input, its loop closed here"]
    previous = "in"
    for k in range(1, STAGES + 1):
        out = stage_output(k)
        lines.append(f"xstage{k} vdd vss {previous} {out} {out} vref ib{k} {stage}")
        previous = out
    lines += ["", "* DECODER: select complements, then en_k high for sel = k, and its complement"]
    for select in SELECTS:
        lines += [_mos(f"xinv_{select}_n", "logic_n", chain, f"{select}_b", select, "vss"),
                  _mos(f"xinv_{select}_p", "logic_p", chain, f"{select}_b", select, "vdd")]
    for k, (low, high) in DECODE.items():
        lines += [
            _mos(f"xnor{k}_pa", "logic_p", chain, f"nor{k}_mid", low, "vdd"),
            _mos(f"xnor{k}_pb", "logic_p", chain, f"en{k}", high, f"nor{k}_mid"),
            _mos(f"xnor{k}_na", "logic_n", chain, f"en{k}", low, "vss"),
            _mos(f"xnor{k}_nb", "logic_n", chain, f"en{k}", high, "vss"),
            _mos(f"xinv_en{k}_n", "logic_n", chain, f"en{k}_b", f"en{k}", "vss"),
            _mos(f"xinv_en{k}_p", "logic_p", chain, f"en{k}_b", f"en{k}", "vdd"),
        ]
    lines += ["", "* MULTIPLEXER: a transmission gate from each stage's output to out"]
    for k in range(1, STAGES + 1):
        lines += [_mos(f"xswitch{k}_n", "switch_n", chain, stage_output(k), f"en{k}", "out"),
                  _mos(f"xswitch{k}_p", "switch_p", chain, stage_output(k), f"en{k}_b", "out")]
    lines.append(f".ends {chain.block}")
    return lines


def emit(chain, generator="python -m crisp netlist"):
    """The chain's netlist file: the stage's subcircuit as crisp.netlist emits it, then the chain's."""
    head = [f"* {chain.block}: generated by {generator} from {chain.source or 'its sizing'}, do not edit",
            f"* The stage's subcircuit, from {chain.stage.source}, then the chain's.", ""]
    return "\n".join(head) + netlist.emit(chain.stage, generator) + "\n" + "\n".join(subcircuit(chain)) + "\n"


def write(chain, path):
    path = Path(path)
    text = emit(chain)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
