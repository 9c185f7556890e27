from pathlib import Path

import pytest
from conftest import case_folder, draw_stage4, failed, finish, klayout, output, passed, start

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / "rules" / "guard_ring.py"
VERDICT = "GUARD RING"

# case: (file, nets, other values)
RUNS = {
    "closed": ("closed.gds", "gp", {}),
    "ntap_gap": ("ntap_gap.gds", "gp", {}),
    "ptap_gap": ("ptap_gap.gds", "gp", {}),
    "no_ring": ("no_ring.gds", "gp", {}),
    "gn_outside": ("gn_outside.gds", "gp,gn", {}),
    "gp_outside": ("gp_outside.gds", "gp,gn", {}),
    "unnamed": ("closed.gds", "gp,gn,loose,idle", {}),
    "missing": ("none.gds", "gp", {}),
    "garbled": ("garbled.gds", "gp", {}),
    "no_cell": ("closed.gds", "gp", {"cell": "absent"}),
}


# The check runs are started together, because most of each run is KLayout's own start-up.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = case_folder(tmp_path_factory, "guard_ring")
    started = {case: start(CHECK, gds=folder / name, nets=nets, **values) for case, (name, nets, values) in RUNS.items()}
    return {case: output(finish(process)) for case, process in started.items()}


def test_closed_rings_pass(runs):
    lines = passed(runs["closed"], VERDICT)
    assert "gp: 1 gate" in lines
    assert "  ntap ring (-2.000, -2.000)-(4.000, 4.000) um encloses 1 of 1" in lines
    assert "  ptap ring (-4.000, -4.000)-(6.000, 6.000) um encloses 1 of 1" in lines


@pytest.mark.parametrize("case, kind", [("ntap_gap", "ntap"), ("ptap_gap", "ptap")])
def test_ring_with_gap_fails(runs, case, kind):
    reason = f"FAIL gp: gate (0.750, 0.000)-(1.250, 1.000) um is outside every closed {kind} ring"
    assert failed(runs[case], VERDICT) == [reason]


def test_no_ring_fails(runs):
    assert len(failed(runs["no_ring"], VERDICT)) == 2
    assert "closed rings: 0 ntap, 0 ptap" in runs["no_ring"][1]


@pytest.mark.parametrize("case, outside, inside", [("gn_outside", "gn", "gp"), ("gp_outside", "gp", "gn")])
def test_gate_outside_the_rings_fails(runs, case, outside, inside):
    failures = failed(runs[case], VERDICT)
    assert len(failures) == 2
    assert all(line.startswith(f"FAIL {outside}: gate (12.750, 0.000)-(13.250, 1.000) um") for line in failures)
    assert f"{inside}: 1 gate" in runs[case][1]


def test_net_without_label_or_gate_fails(runs):
    failures = failed(runs["unnamed"], VERDICT)
    assert failures == ["FAIL gn: no label in cell block", "FAIL loose: label on no metal shape at Metal2 (11.000, 3.000)",
                        "FAIL idle: no gate on the net"]


@pytest.mark.parametrize("case, reason", [("missing", "none.gds: no such file"), ("garbled", "garbled.gds: not a GDS file"),
                                          ("no_cell", "closed.gds: no cell absent")])
def test_unreadable_input_fails(runs, case, reason):
    failures = failed(runs[case], VERDICT)
    assert len(failures) == 1 and failures[0].endswith(reason)


def test_generated_layout_passes(tmp_path):
    gds = tmp_path / "stage4.gds"
    draw_stage4(gds)
    lines = passed(output(klayout(CHECK, gds=gds, nets="gp,gn")), VERDICT)
    assert "gp: 2 gates" in lines and "gn: 2 gates" in lines
