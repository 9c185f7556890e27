import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from conftest import kit_env, kit_folder

ROOT = Path(__file__).resolve().parent.parent
DESIGN = (ROOT / "designs" / "stage4.toml").read_text()


def crisp(*words, cwd):
    return subprocess.run([sys.executable, "-m", "crisp", *words], cwd=cwd, capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT)})


def files(folder):
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*") if path.is_file())


# A BLOCK NAME THAT IS A PATH
# The commands run two folders down, so a name of ../../x that got through would write beside
# the sizing's folder, and every default output path is tried.
@pytest.fixture
def escaping(tmp_path):
    design = tmp_path / "designs" / "escape.toml"
    design.parent.mkdir()
    design.write_text(DESIGN.replace('block = "stage4"', 'block = "../../x"', 1))
    work = tmp_path / "a" / "b"
    work.mkdir(parents=True)
    return tmp_path, work, design


@pytest.mark.parametrize("words", [
    ["netlist"], ["benches"], ["symbol"], ["config"], ["check"], ["margins", "--corner", "tt"],
    ["quality", "{extracted}"], ["optimise", "--study", "{study}", "--trials", "1"], ["compare"],
])
def test_every_command_that_reads_a_sizing_refuses_a_path_for_a_block_name(escaping, words):
    top, work, design = escaping
    extracted = top / "designs" / "extracted.spice"
    extracted.write_text("* empty\n")
    before = files(top)
    study = ROOT / "runs" / "optimise" / "stage4.study.toml"
    words = [word.format(extracted=extracted, study=study) for word in words]
    result = crisp(words[0], str(design), *words[1:], cwd=ROOT if words[0] in ("optimise", "compare") else work)
    assert result.returncode != 0
    assert "block: '../../x' is not a plain name" in result.stderr
    assert files(top) == before


def test_the_layout_generator_refuses_a_path_for_a_block_name(escaping):
    top, work, design = escaping
    before = files(top)
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "crisp" / "layout.py"), "-rd", f"sizing={design}",
                             "-rd", f"gds={work / 'x.gds'}"], cwd=work, capture_output=True, text=True,
                            env=kit_env(kit_folder()))
    assert result.returncode != 0
    assert "not a plain name" in result.stderr
    assert files(top) == before


# THE README'S EMIT COMMANDS
def readme_emit_commands():
    """The command lines of the README's block under 'Emitting the committed views'."""
    text = (ROOT / "README.md").read_text()
    section = re.search(r"^### Emitting the committed views\n(.*?)^#", text, re.S | re.M)
    assert section, "README has no section 'Emitting the committed views'"
    block = re.search(r"^```\n(.*?)^```", section.group(1), re.S | re.M)
    assert block, "that section has no command block"
    lines = [line.split("#")[0].strip() for line in block.group(1).splitlines()]
    return [line for line in lines if line]


@pytest.fixture(scope="module")
def clean_copy(tmp_path_factory):
    """A commit of exactly the tracked files of the working tree, in a folder of its own."""
    folder = tmp_path_factory.mktemp("clone")
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, check=True).stdout
    for name in filter(None, listed.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    for words in (["init", "-q"], ["add", "-A"],
                  ["-c", "user.name=crisp", "-c", "user.email=crisp@localhost", "commit", "-q", "-m", "copy"]):
        subprocess.run(["git", *words], cwd=folder, check=True, capture_output=True)
    return folder


def test_the_readme_gives_the_emit_commands_of_every_block():
    lines = readme_emit_commands()
    for block in ("stage4", "stage16", "pga"):
        for command in ("netlist", "benches", "symbol", "config"):
            assert f"python -m crisp {command} designs/{block}.toml" in lines
    assert "make update" in lines


def changed_by(line, folder):
    """Run the README's command LINE in FOLDER; the committed files that it changed, as git lists them."""
    words = line.split()
    if words[:3] == ["python", "-m", "crisp"]:
        result = crisp(*words[3:], cwd=folder)
    else:
        # make update would otherwise build a venv of its own in the copy
        result = subprocess.run([*words, f"PYTHON={sys.executable}"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, f"{line}: {result.stderr[-2000:]}"
    return subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder,
                          capture_output=True, text=True, check=True).stdout


def test_every_readme_emit_command_leaves_a_clean_clone_clean(clean_copy):
    for line in readme_emit_commands():
        assert changed_by(line, clean_copy) == "", f"{line} changed committed files"


def test_a_committed_file_that_is_not_the_generated_one_is_found(clean_copy, tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(clean_copy, copy, ignore=shutil.ignore_patterns("build"))
    netlist = copy / "netlist" / "stage4.spice"
    netlist.write_text(netlist.read_text().replace(" l=10u", " l=9u", 1))
    subprocess.run(["git", "-c", "user.name=crisp", "-c", "user.email=crisp@localhost", "commit", "-q", "-am",
                    "stale"], cwd=copy, check=True)
    assert "netlist/stage4.spice" in changed_by("python -m crisp netlist designs/stage4.toml", copy)
