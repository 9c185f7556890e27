import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from crisp import benches, netlist, simulate, sizing, symbol

ROOT = Path(__file__).resolve().parent.parent
DESIGN = sizing.load(ROOT / "designs" / "stage4.toml")
SCHEMATIC = ROOT / "netlist" / "stage4.spice"
TESTBENCH = ROOT / "xschem" / "stage4_ac_tb.sch"
XSCHEMRC = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "xschem" / "xschemrc"
TOLERANCE = 1e-3


def netlist_testbench(folder, sym_text):
    """Netlist the ac testbench with xschem in batch beside SYM_TEXT as stage4.sym; the deck text."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(TESTBENCH, folder / TESTBENCH.name)
    (folder / "stage4.sym").write_text(sym_text)
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    result = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "-o", str(folder),
                             "--netlist_filename", "tb.spice", TESTBENCH.name],
                            cwd=folder, env=os.environ | {"HOME": str(home)}, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (folder / "tb.spice").read_text()


def gain_of_testbench(folder, sym_text):
    deck = netlist_testbench(folder, sym_text)
    return deck, simulate.run(deck, folder / "run", cells=[SCHEMATIC], expect=("gain",))["gain"]


@pytest.fixture(scope="module")
def bench_gain(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ac")
    return simulate.run(benches.ac_deck(DESIGN, "test"), folder, cells=[SCHEMATIC], expect=("gain",))["gain"]


def test_symbol_is_the_committed_one():
    design = dataclasses.replace(DESIGN, source="designs/stage4.toml")
    assert symbol.emit(design) == (ROOT / "xschem" / "stage4.sym").read_text()


def test_pins_in_port_order_with_directions():
    pins = re.findall(r"^B 5 .*\{name=(\w+) dir=(\w+)\}$", symbol.emit(DESIGN), re.MULTILINE)
    assert [name for name, _ in pins] == list(netlist.PORTS)
    assert dict(pins) == {"vdd": "inout", "vss": "inout", "in": "in", "out": "out", "fb": "in", "vref": "in",
                          "ibias": "in"}


def test_testbench_from_the_symbol_gives_the_benchs_gain(tmp_path, bench_gain):
    deck, gain = gain_of_testbench(tmp_path, symbol.emit(DESIGN))
    assert "xdut vdd 0 in out out vref ibias stage4" in deck
    assert gain == pytest.approx(bench_gain, rel=TOLERANCE)


# A symbol whose pins in and vref are drawn in each other's order netlists the instance with the
# input on vref's pin; the gain at 200 Hz is then far from the bench's.
def test_a_symbol_with_two_pins_swapped_fails(tmp_path, bench_gain):
    ports = list(netlist.PORTS)
    first, second = ports.index("in"), ports.index("vref")
    ports[first], ports[second] = ports[second], ports[first]
    swapped = symbol.emit(DESIGN, tuple(ports))
    deck, gain = gain_of_testbench(tmp_path, swapped)
    assert "xdut vdd 0 vref out out in ibias stage4" in deck
    assert gain != pytest.approx(bench_gain, rel=TOLERANCE)


def test_ports_that_are_not_the_blocks_are_refused():
    with pytest.raises(ValueError, match="not the block's"):
        symbol.emit(DESIGN, ("vdd", "vss", "in", "out", "fb", "vref"))
    with pytest.raises(ValueError, match="not the block's"):
        symbol.emit(DESIGN, ("vdd", "vss", "in", "out", "fb", "vref", "vref"))
