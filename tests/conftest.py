import os
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))


def kit_folder():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"


def kit_env(kit):
    """Environment of one KLayout run with the kit's macros.

    The kit's PCell library writes a preprocessed module into the temporary folder under a fixed name and removes
    it after loading, so KLayout runs started together each get a folder of their own.
    """
    return os.environ | {"KLAYOUT_PATH": str(kit), "TMPDIR": tempfile.mkdtemp(prefix="klayout-")}


# KLAYOUT RUNS
def start(script, mode="-zz", **values):
    words = ["klayout", mode, "-r", str(script)]
    for key, value in values.items():
        words += ["-rd", f"{key}={value}"]
    return subprocess.Popen(words, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                            env=kit_env(kit_folder()))


def finish(process, timeout=120):
    """Exit code, printed lines and error text of a started run."""
    try:
        out, err = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise
    return process.returncode, out.splitlines(), err


def klayout(script, mode="-zz", timeout=120, **values):
    return finish(start(script, mode, **values), timeout)


# CHECK INPUTS
def case_folder(tmp_path_factory, name, timeout=120):
    """A folder with the files of tests/cases/NAME_cases.py and a GDS file that is not one."""
    folder = tmp_path_factory.mktemp(name)
    code, _, err = klayout(ROOT / "tests" / "cases" / f"{name}_cases.py", timeout=timeout, out=folder)
    assert code == 0, err
    (folder / "garbled.gds").write_text("not a layout\n")
    return folder


def draw_stage4(gds, timeout=120):
    code, _, err = klayout(ROOT / "crisp" / "layout.py", timeout=timeout, sizing=ROOT / "designs" / "stage4.toml",
                           gds=gds)
    assert code == 0, err


# CHECK OUTPUT
def output(result):
    """Exit code and lines of a check run, which must have printed something."""
    code, lines, err = result
    assert "\n".join(lines).strip(), err
    return code, lines


def passed(run, verdict):
    code, lines = run
    assert code == 0, "\n".join(lines)
    assert lines[-1] == f"{verdict} PASS"
    return lines


def failed(run, verdict):
    """The FAIL lines of a run that must have failed."""
    code, lines = run
    assert code != 0
    assert lines[-1] == f"{verdict} FAIL"
    return [line.strip() for line in lines if line.lstrip().startswith("FAIL")]

