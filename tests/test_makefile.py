import os
import re
import subprocess
from pathlib import Path

import pytest

from crisp import blocks

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ["layout", "guard-ring", "latchup", "wide-metal", "picture"]
LAID_OUT = [name for name, block in blocks.load(ROOT / "blocks.toml").items() if block.layout]

# A stand-in for KLayout that logs its temporary folder, how many files were in it, and exits
# with the code in STUB_CODE.
STUB = """#!/bin/sh
echo "$TMPDIR $(ls -A "$TMPDIR" | wc -l)" >> "$STUB_LOG"
exit "${STUB_CODE:-0}"
"""


def klayout_lines():
    """The shell lines of the Makefile's KLayout runs, as make would run them."""
    printed = subprocess.run(["make", "-n", "-B", *TARGETS], cwd=ROOT, capture_output=True, text=True, check=True)
    text = printed.stdout.replace("\\\n", " ")
    return [line for line in text.splitlines() if " klayout -" in line]


def run_stubbed(tmp_path, line, code=0):
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    stub = folder / "klayout"
    stub.write_text(STUB)
    stub.chmod(0o755)
    env = os.environ | {"PATH": f"{folder}:{os.environ['PATH']}", "STUB_LOG": str(tmp_path / "log"),
                        "STUB_CODE": str(code)}
    return subprocess.run(["sh", "-c", line], env=env, capture_output=True, text=True).returncode


# The kit's PCell library writes and removes a file of a fixed name in the temporary folder as
# KLayout starts; a shared folder let one fault build of signoff remove another's file.
def test_every_klayout_run_has_an_empty_temporary_folder_of_its_own(tmp_path):
    lines = klayout_lines()
    runs = len(TARGETS) * len(LAID_OUT)
    assert len(lines) == runs
    for line in lines:
        assert run_stubbed(tmp_path, line) == 0
    logged = [entry.split() for entry in (tmp_path / "log").read_text().splitlines()]
    folders = [folder for folder, _ in logged]
    assert len(set(folders)) == runs
    assert [count for _, count in logged] == ["0"] * runs
    assert not any(Path(folder).exists() for folder in folders)


@pytest.mark.parametrize("code", [1, 3])
def test_a_failed_klayout_run_fails_its_line(tmp_path, code):
    line = klayout_lines()[0]
    assert run_stubbed(tmp_path, line, code) == code


# ONE BENCH AT ONE CORNER
def test_one_bench_prints_its_rows_with_their_units():
    result = subprocess.run(["make", "-s", "sim", "BLOCK=stage4", "BENCH=ac", "CORNER=tt"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stderr
    assert re.search(r"^row gain, met on the schematic: 3\.9\d* V/V \(at least 3\.92, at most 4\.08\) at tt",
                     result.stdout, re.M)
    assert re.search(r"^row bandwidth, met on the schematic: [\d.]+ kHz", result.stdout, re.M)


@pytest.mark.parametrize("words, shown", [
    (["NETLIST=extracted"], "signoff sim signoff/stage4.toml ac --corner tt --samples 0"),
    (["BLOCK=stage16", "BENCH=op", "CORNER=ff_hot", "SAMPLES=40"],
     "signoff sim signoff/stage16.toml op --corner ff_hot --samples 40 --schematic"),
])
def test_one_bench_command_line(words, shown):
    printed = subprocess.run(["make", "-n", "sim", *words], cwd=ROOT, capture_output=True, text=True, check=True)
    lines = printed.stdout.replace("\\\n", " ").split("\n")
    assert any(" ".join(line.split()) == shown for line in lines), printed.stdout


@pytest.mark.parametrize("word, words", [("NETLIST=layout", "NETLIST must be"), ("BLOCK=stage7", "BLOCK must be")])
def test_one_bench_refuses_a_bad_choice(word, words):
    result = subprocess.run(["make", "-n", "sim", word], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0 and words in result.stderr
