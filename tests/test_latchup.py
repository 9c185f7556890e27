import re
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import case_folder, draw_stage4, failed, kit_folder, klayout, output, passed

ROOT = Path(__file__).resolve().parent.parent
DECK = kit_folder() / "tech" / "drc" / "ihp-sg13g2.drc"
CHECK = ROOT / "rules" / "latchup.py"
VERDICT = "LATCHUP"
PARALLEL = 4    # KLayout runs at once
GREATEST = re.compile(r"greatest distance (\S+) um at \((\S+), (\S+)\) um, limit 20\.000 um$")

# case: (file, other values)
RUNS = {
    "inside": ("inside.gds", {}),
    "past": ("past.gds", {}),
    "near_first": ("near_first.gds", {}),
    "far_first": ("far_first.gds", {}),
    "diagonal": ("diagonal.gds", {}),
    "strip": ("strip.gds", {}),
    "outside_pwell": ("outside_pwell.gds", {}),
    "pplus_in_nwell": ("pplus_in_nwell.gds", {}),
    "no_tie": ("no_tie.gds", {}),
    "no_nplus": ("no_nplus.gds", {}),
    "two_tops": ("two_tops.gds", {}),
    "picked_cell": ("two_tops.gds", {"cell": "block"}),
    "missing": ("none.gds", {}),
    "garbled": ("garbled.gds", {}),
    "no_cell": ("inside.gds", {"cell": "absent"}),
}
KIT_CASES = ["inside", "past", "strip"]


def check(gds, **values):
    return output(klayout(CHECK, gds=gds, **values))


def kit_flags(folder, case):
    """Markers of LU.b that the kit's deck reports on the case."""
    report = folder / f"{case}.lyrdb"
    code, lines, err = klayout(DECK, "-b", input=folder / f"{case}.gds", report=report, topcell="block",
                               run_mode="flat", threads=1, no_feol="true", no_beol="true", tables="latchup",
                               log=folder / f"{case}.log")
    assert code == 0 and report.is_file(), "\n".join(lines) + err
    items = ElementTree.parse(report).getroot().iter("item")
    return sum(1 for item in items if item.findtext("category", "").strip("'") == "LU.b")


def generated(folder):
    gds = folder / "stage4.gds"
    draw_stage4(gds)
    return check(gds)


# Every run goes through one pool, because most of each run is KLayout's own start-up.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = case_folder(tmp_path_factory, "latchup")
    with ThreadPoolExecutor(PARALLEL) as pool:
        stage4 = pool.submit(generated, folder)
        kit = {case: pool.submit(kit_flags, folder, case) for case in KIT_CASES}
        checks = {case: pool.submit(check, folder / name, **values) for case, (name, values) in RUNS.items()}
        results = {case: job.result() for case, job in checks.items()}
        results["stage4"] = stage4.result()
        results["kit"] = {case: job.result() for case, job in kit.items()}
    return results


def greatest(lines):
    found = [GREATEST.match(line) for line in lines if GREATEST.match(line)]
    assert len(found) == 1, "\n".join(lines)
    return tuple(float(value) for value in found[0].groups())


# LIMIT
def test_just_inside_passes(runs):
    lines = passed(runs["inside"], VERDICT)
    assert "N+ areas: 1, substrate ties: 1" in lines
    assert greatest(lines) == (19.99, 21.99, 2.0)


def test_just_past_fails(runs):
    reason = ("FAIL greatest distance 20.010 um at (22.010, 2.000) um is over the limit of 20.000 um, "
              "N+ areas over: 1 of 1")
    assert failed(runs["past"], VERDICT) == [reason]
    assert greatest(runs["past"][1]) == (20.01, 22.01, 2.0)


# GREATEST
@pytest.mark.parametrize("case, place, other", [("near_first", (17.0, 2.0), (-12.0, 2.0)),
                                                ("far_first", (-15.0, 2.0), (14.0, 2.0))])
def test_greatest_of_two_areas(runs, case, place, other):
    lines = passed(runs[case], VERDICT)
    assert greatest(lines) == (15.0, *place)
    listed = [line for line in lines if line.startswith("  ") and " um at (" in line]
    assert listed[0].startswith(f"  15.000 um at ({place[0]:.3f}, {place[1]:.3f}) um")
    assert listed[1].startswith(f"  12.000 um at ({other[0]:.3f}, {other[1]:.3f}) um")


def test_diagonal_distance_is_euclidean(runs):
    distance, x, y = greatest(passed(runs["diagonal"], VERDICT))
    assert distance == pytest.approx(12.0 * 2 ** 0.5, abs=0.003)
    assert (x, y) == pytest.approx((14.0, 16.0), abs=0.002)


def test_far_end_of_strip_fails(runs):
    assert len(failed(runs["strip"], VERDICT)) == 1
    assert greatest(runs["strip"][1]) == (31.0, 33.0, 1.5)


# DERIVATIONS
def test_nplus_outside_pwell_not_counted(runs):
    lines = passed(runs["outside_pwell"], VERDICT)
    assert "N+ areas: 1, substrate ties: 1" in lines
    assert greatest(lines) == (19.99, 21.99, 2.0)


def test_pplus_in_nwell_is_no_tie(runs):
    assert len(failed(runs["pplus_in_nwell"], VERDICT)) == 1
    assert "N+ areas: 1, substrate ties: 1" in runs["pplus_in_nwell"][1]
    assert greatest(runs["pplus_in_nwell"][1]) == (30.0, 32.0, 2.0)


# NOTHING MEASURED
@pytest.mark.parametrize("case, reason", [("no_tie", "FAIL no substrate tie in cell block, N+ areas unmeasured: 1"),
                                          ("no_nplus", "FAIL no N+ area in cell block, nothing to measure")])
def test_nothing_measured_fails(runs, case, reason):
    assert failed(runs[case], VERDICT) == [reason]


@pytest.mark.parametrize("case, reason", [("missing", "none.gds: no such file"),
                                          ("garbled", "garbled.gds: not a GDS file"),
                                          ("no_cell", "inside.gds: no cell absent"),
                                          ("two_tops", "several top cells (spare, block); give -rd cell=NAME")])
def test_unreadable_input_fails(runs, case, reason):
    failures = failed(runs[case], VERDICT)
    assert len(failures) == 1 and failures[0].endswith(reason)


def test_picked_cell_passes(runs):
    assert greatest(passed(runs["picked_cell"], VERDICT)) == (9.0, 11.0, 2.0)


# GENERATED LAYOUT
def test_generated_layout_passes(runs):
    lines = passed(runs["stage4"], VERDICT)
    distance, _, _ = greatest(lines)
    assert 0 < distance <= 20.0
    assert any(re.fullmatch(r"worst \d of \d+ N\+ areas:", line) for line in lines)


# KIT DECK
# The kit passes an N+ area when any part of it lies within 20 um of a tie, and we hold its farthest point to
# 20 um. The limit cases are 5 nm wide, so both rules agree on them. The strip is the known difference, failed
# here and passed by the kit.
@pytest.mark.parametrize("case, flags", [("inside", 0), ("past", 1)])
def test_kit_agrees_at_the_limit(runs, case, flags):
    assert runs["kit"][case] == flags
    assert (flags > 0) == (runs[case][0] != 0)


def test_kit_passes_the_strip(runs):
    assert runs["kit"]["strip"] == 0
    assert runs["strip"][0] != 0
