"""Tests of the bench mutation study: its list of mutations and how it reads a test run."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mutate", ROOT / "runs" / "bench_mutations" / "mutate.py")
mutate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mutate)


def test_every_mutation_applies_once_to_the_benches():
    mutate.check_mutations((ROOT / mutate.TARGET).read_text())


@pytest.mark.parametrize("mutations, message", [
    ([("a", "", "x = 1", "x = 2"), ("a", "", "y = 1", "y = 2")], "names repeat"),
    ([("a", "", "z = 1", "z = 2")], "found 0 times"),
    ([("a", "", "x = 1", "x = 1")], "the same"),
])
def test_a_bad_mutation_list_stops_the_study(monkeypatch, mutations, message):
    monkeypatch.setattr(mutate, "MUTATIONS", mutations)
    with pytest.raises(SystemExit, match=message):
        mutate.check_mutations("x = 1\ny = 1\n")


def test_old_text_twice_is_undecided(tmp_path):
    path = tmp_path / mutate.TARGET
    path.parent.mkdir(parents=True)
    path.write_text("x = 1\nx = 1\n")
    with pytest.raises(mutate.Undecided):
        mutate.mutate(tmp_path, "x = 1", "x = 2")


def run_suite(folder, body):
    path = folder / mutate.TESTS
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("import pytest\n\n" + body)
    scratch = folder / "scratch"
    scratch.mkdir()
    return mutate.run_tests(folder, scratch)


def test_a_failing_test_is_reported(tmp_path):
    count, failed = run_suite(tmp_path, "def test_holds():\n    pass\n\n"
                                        "def test_breaks():\n    assert False\n")
    assert (count, failed) == (2, ["test_breaks"])


def test_a_passing_suite_reports_no_failure(tmp_path):
    assert run_suite(tmp_path, "def test_holds():\n    pass\n") == (1, [])


@pytest.mark.parametrize("body", [
    "def test_skipped():\n    pytest.skip('no simulator')\n",
    "import no_such_module\n",
    "",
])
def test_a_run_without_a_verdict_is_undecided(tmp_path, body):
    with pytest.raises(mutate.Undecided):
        run_suite(tmp_path, body)


def test_every_constraint_mutation_applies_once_to_the_optimiser():
    spec = importlib.util.spec_from_file_location("optimise_mutations", ROOT / "runs" / "optimise" / "mutate.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert module.campaign.TARGET == "crisp/optimise.py"
    module.campaign.check_mutations((ROOT / module.campaign.TARGET).read_text())
