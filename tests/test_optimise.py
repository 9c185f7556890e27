import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from crisp import optimise, sizing

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "stage4_hand.toml"
CONFIG = ROOT / "signoff" / "stage4.toml"
STUDY = ROOT / "runs" / "optimise" / "stage4.study.toml"
SHORT = ROOT / "tests" / "cases" / "optimise_short.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot")


@pytest.fixture(scope="module")
def rows():
    os.chdir(ROOT)
    judged, later, corners = optimise.load_rows(CONFIG, ("op",))
    assert tuple(corners) == CORNERS
    return {row.name: row for row in judged}


# LIMITS, A FIGURE JUST EITHER SIDE
# (row, figure just past its limit, figure just inside)
EDGES = [
    ("supply_current", 350.01, 349.99),
    ("gain", 3.9199, 3.9201),
    ("gain", 4.0801, 4.0799),
    ("bandwidth", 9.999, 10.001),
    ("phase_margin", 54.99, 55.01),
    ("thd", 1.001, 0.999),
    ("out_settling", 1.001, 0.999),
]


@pytest.mark.parametrize("name, past, inside", EDGES)
def test_a_figure_just_past_a_limit_is_infeasible(rows, name, past, inside):
    row = rows[name]
    assert row.excess(past, past) > 0
    assert row.excess(inside, inside) <= 0


def test_a_figure_on_its_limit_is_feasible(rows):
    assert rows["supply_current"].excess(350.0, 350.0) <= 0
    assert rows["gain"].excess(3.92, 4.08) <= 0


# 3 SIGMA OF THE SAMPLES
# Mean 0 and sample standard deviation s give -3s..3s; s is set for a 3 sigma just either side of 20 mV.
@pytest.mark.parametrize("sigma, feasible", [(6.6667, False), (6.6666, True), (-6.6667, False)])
def test_offset_estimate_against_its_limits(rows, sigma, feasible):
    row = rows["offset"]
    spread = sigma * math.sqrt(9 / 10)
    values = [spread * (1 if k % 2 else -1) for k in range(10)]
    results = {("op", "tt", seed): {"offset": value} for seed, value in enumerate(values, 1)}
    least, greatest = optimise._judged(row, "tt", results, range(1, 11))
    assert greatest == pytest.approx(3 * abs(sigma), rel=1e-4)
    assert least == pytest.approx(-3 * abs(sigma), rel=1e-4)
    assert (row.excess(least, greatest) <= 0) == feasible


def test_offset_estimate_takes_the_mean_into_account(rows):
    values = [16.5, 18.5, 16.5, 18.5]
    results = {("op", "ff_hot", seed): {"offset": value} for seed, value in enumerate(values, 1)}
    least, greatest = optimise._judged(rows["offset"], "ff_hot", results, range(1, 5))
    assert (least + greatest) / 2 == pytest.approx(17.5)
    assert rows["offset"].excess(least, greatest) > 0


@pytest.mark.parametrize("least, greatest", [(-20.5, 0.0), (0.0, 20.5), (-20.5, 20.5)])
def test_either_end_of_the_samples_past_a_limit_is_infeasible(rows, least, greatest):
    assert rows["offset"].excess(least, greatest) > 0
    assert rows["offset"].excess(-19.5, 19.5) <= 0


def test_every_sample_holds_for_a_row_without_a_statistic(rows):
    results = {("op", "tt", seed): {"supply_current": value} for seed, value in enumerate([300, 350.5, 200], 1)}
    least, greatest = optimise._judged(rows["supply_current_mismatch"], "tt", results, range(1, 4))
    assert (least, greatest) == (200, 350.5)
    assert rows["supply_current_mismatch"].excess(least, greatest) > 0


# WORST CORNER, BOTH ORDERS
@pytest.mark.parametrize("first, second", [(180.0, 190.0), (190.0, 180.0)])
def test_worst_corner_is_the_greatest_current(rows, first, second):
    evaluation = optimise.Evaluation({("supply_current", "tt"): (first, first),
                                      ("supply_current", "ff_hot"): (second, second)})
    value, corner = optimise.worst_corner(evaluation, rows["supply_current"], ["tt", "ff_hot"])
    assert value == 190.0
    assert corner == ("ff_hot" if second > first else "tt")


@pytest.mark.parametrize("low, high, worst", [(3.95, 4.07, 4.07), (3.93, 4.05, 3.93)])
def test_worst_end_of_a_two_sided_row(rows, low, high, worst):
    assert rows["gain"].worst(low, high) == worst


@pytest.mark.parametrize("first, second", [(3.9, 4.0), (4.0, 3.9)])
def test_a_miss_at_either_corner_makes_the_trial_infeasible(rows, first, second):
    evaluation = optimise.Evaluation({("gain", "tt"): (first, first), ("gain", "ss_cold"): (second, second)})
    values = optimise.constraints(evaluation, [rows["gain"]], ["tt", "ss_cold"])
    assert [value > 0 for value in values] == [first < 3.92, second < 3.92]


# MISSING OR GARBLED FIGURES
@pytest.mark.parametrize("figure", [None, float("nan"), float("inf"), "12.0", True])
def test_a_missing_or_garbled_figure_is_infeasible(rows, figure):
    assert rows["gain"].excess(figure, figure) >= optimise.MISSING
    assert rows["supply_current"].excess(300.0, figure) >= optimise.MISSING


def test_a_figure_never_run_is_infeasible(rows):
    evaluation = optimise.Evaluation({("thd", "tt"): (0.1, 0.1)})
    values = optimise.constraints(evaluation, [rows["thd"]], ["tt", "ff_hot"])
    assert values[0] <= 0
    assert values[1] >= optimise.MISSING


def test_a_failed_sample_voids_the_estimate(rows):
    results = {("op", "tt", 1): {"offset": 1.0}, ("op", "tt", 2): RuntimeError("ngspice exited 1"),
               ("op", "tt", 3): {"offset": -1.0}}
    assert optimise._judged(rows["offset"], "tt", results, range(1, 4)) == (None, None)


def test_worst_corner_with_a_missing_current(rows):
    evaluation = optimise.Evaluation({("supply_current", "tt"): (180.0, 180.0)})
    assert optimise.worst_corner(evaluation, rows["supply_current"], ["tt", "ff_hot"]) == (None, None)


# STORED TRIALS
@pytest.mark.parametrize("constraints, expected", [({}, False), ({"gain@tt": 0.0}, True),
                                                   ({"gain@tt": -0.1, "thd@tt": 0.01}, False)])
def test_a_stored_trial_is_feasible_only_with_every_constraint_met(constraints, expected):
    import optuna
    trial = optuna.trial.create_trial(value=100.0, constraints=constraints)
    assert optimise.feasible(trial) == expected


# STUDY FILE
def study_text(old="", new=""):
    text = STUDY.read_text()
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new, words", [
    ("seed = 4", "seed = -1", "seed"),
    ("trials = 200", 'trials = "many"', "trials"),
    ('field = "device.tail.w"', 'field = "device.tail.width"', "not a field"),
    ('field = "device.tail.w"', 'field = "device.mirror.w"', "not a field"),
    ("low = 0.3\nhigh = 8.0", "low = 0.3021\nhigh = 8.0", "multiple"),
    ("low = 0.3\nhigh = 8.0", "low = 8.5\nhigh = 8.0", "not under"),
    ("low = 0.3\nhigh = 8.0\nstep = 0.005", "low = 0.3\nhigh = 8.0\nstep = 0.4", "whole number of steps"),
    ('sampled = ["op"]', 'sampled = ["noise"]', "sampled"),
    ("objective", "goal", "unknown field"),
    ("[start]", "[start]\nspeed = 1", "unknown field"),
    ("[[parameter]]", "[[parameter]\n", "not TOML"),
])
def test_a_bad_study_file_is_refused(tmp_path, old, new, words):
    path = tmp_path / "study.toml"
    path.write_text(study_text(old, new))
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.load_study(path)


def test_a_missing_study_file_is_refused(tmp_path):
    with pytest.raises(optimise.OptimiseError, match="cannot read"):
        optimise.load_study(tmp_path / "none.toml")


def test_a_corner_unlike_the_runners_is_refused(tmp_path):
    limits = (ROOT / "signoff" / "stage4.limits.toml").read_text()
    edited = limits.replace('name = "ss_hot"\nprocess = "ss"\nvdd = 1.2\ntemp = 85',
                            'name = "ss_hot"\nprocess = "ss"\nvdd = 1.2\ntemp = 125', 1)
    assert edited != limits
    (tmp_path / "limits.toml").write_text(edited)
    config = CONFIG.read_text().replace('"signoff/stage4.limits.toml"', f'"{tmp_path / "limits.toml"}"')
    (tmp_path / "config.toml").write_text(config)
    with pytest.raises(optimise.OptimiseError, match="ss_hot differs"):
        optimise.load_rows(tmp_path / "config.toml", ("op",))


def test_rows_left_to_signoff_sim(rows):
    _, later, _ = optimise.load_rows(CONFIG, ("op",))
    assert {row.name for row in later} == {"gain_mismatch", "gp_settling", "gn_settling"}
    assert "noise" not in rows and "area" not in rows


# SEARCH SPACE
def test_apply_sets_widths_per_finger():
    design = sizing.load(DESIGN)
    candidate = optimise.apply(design, {"device.pair.w": 1.5, "device.tail.w": 3.0, "capacitor.side": 25.0,
                                        "bias.reference_na": 15.0})
    assert candidate["pair"].w == pytest.approx(3.0) and candidate["pair"].ng == 2
    assert candidate["tail"].w == pytest.approx(3.0)
    assert (candidate.capacitor.w, candidate.capacitor.l) == (25.0, 25.0)
    assert candidate.reference_na == 15.0
    assert candidate["replica"].w == design["replica"].w


def test_apply_keeps_the_finger_width_when_the_count_changes():
    candidate = optimise.apply(sizing.load(DESIGN), {"device.replica.ng": 5})
    assert (candidate["replica"].w, candidate["replica"].ng) == (37.5, 5)


@pytest.mark.parametrize("values, words", [
    ({"device.tail.w": 12.0}, "maximum"),
    ({"device.tail.w": 2.0021}, "grid"),
    ({"bias.reference_na": 200.0}, "reference_na"),
])
def test_apply_holds_the_kits_limits(values, words):
    with pytest.raises(sizing.SizingError, match=words):
        optimise.apply(sizing.load(DESIGN), values)


def test_a_candidate_keeps_the_plate_on_the_gate():
    design = sizing.load(ROOT / "designs" / "stage16.toml")
    assert design.capacitor.gate_plate == "bottom"
    candidate = optimise.apply(design, {"capacitor.side": 14.0, "device.tail.w": 3.5})
    assert candidate.capacitor.gate_plate == "bottom" and candidate.capacitor.units == 16
    assert candidate.capacitor.w == candidate.capacitor.l == 14.0


def test_no_values_leave_the_start_as_it_is():
    design = sizing.load(DESIGN)
    assert sizing.dump(optimise.apply(design, {}), "x") == sizing.dump(design, "x")


# STUDY ON A STAND-IN
# The stand-in block's figures follow the reference current and the tail width, so the study
# runs in a fraction of a second a trial. Reference currents under 12 nA make the op bench fail.
def stand_in(candidate, folder, study, rows, corners, workers):
    evaluation = optimise.Evaluation(benches=("op",))
    if candidate.reference_na < 12:
        evaluation.error = f"{folder}/op/tt: ngspice exited 1"
        return evaluation
    figures = {"supply_current": 10 * candidate.reference_na, "gain": 4.0,
               "bandwidth": 4 * candidate["tail"].w, "phase_margin": 80.0, "thd": 0.2, "offset": 0.0,
               "supply_current_mismatch": 10 * candidate.reference_na, "out_settling": 0.1}
    for row in rows:
        for corner in corners:
            value = figures[row.name]
            evaluation.figures[(row.name, corner)] = (value - 1, value + 1) if row.name == "offset" else (value, value)
    return evaluation


def short_study(tmp_path, trials=8, **options):
    return optimise.run_study(DESIGN, SHORT, tmp_path / "log.csv", tmp_path / "build", tmp_path / "best.toml",
                              trials=trials, log=lambda line: None, **options)


def test_study_on_the_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    best = short_study(tmp_path)
    records = optimise.read_log(tmp_path / "log.csv")
    assert [int(record["trial"]) for record in records] == list(range(8))
    feasible = [record for record in records if record["feasible"] == "yes"]
    assert feasible
    for record in feasible:
        assert float(record["bias.reference_na"]) >= 12 and 4 * float(record["device.tail.w"]) >= 10
    assert best[1] == min(float(record["objective"]) for record in feasible)
    assert sizing.load(tmp_path / "best.toml").reference_na == pytest.approx(best[1] / 10)


def test_a_failed_trial_is_logged_with_its_error(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    short_study(tmp_path, trials=12)
    failed = [record for record in optimise.read_log(tmp_path / "log.csv")
              if float(record["bias.reference_na"]) < 12]
    assert failed
    for record in failed:
        assert record["feasible"] == "no" and "ngspice exited 1" in record["error"]


def test_a_stopped_study_continues_from_its_storage(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    short_study(tmp_path, trials=3)
    short_study(tmp_path, trials=5)
    records = optimise.read_log(tmp_path / "log.csv")
    assert [int(record["trial"]) for record in records] == list(range(5))


def test_a_log_without_its_storage_is_not_overwritten(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    (tmp_path / "log.csv").write_text("trial\n0\n")
    with pytest.raises(optimise.OptimiseError, match="move the log away"):
        short_study(tmp_path, trials=2)
    assert (tmp_path / "log.csv").read_text() == "trial\n0\n"


def test_the_model_proposes_the_first_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    lines = []
    optimise.run_study(DESIGN, SHORT, tmp_path / "log.csv", tmp_path / "build", trials=1, log=lines.append)
    first = optimise.read_log(tmp_path / "log.csv")[0]
    assert any(line.startswith("start: the hand model proposes") for line in lines)
    study = optimise.load_study(SHORT)
    proposal = optimise.propose(study, sizing.load(DESIGN), list(CORNERS), log=lambda line: None)
    for name, value in proposal.items():
        assert float(first[name]) == pytest.approx(value)


def without_start(tmp_path):
    text = SHORT.read_text()
    start = text[text.index("[start]"):text.index("[[parameter]]")]
    path = tmp_path / "nostart.toml"
    path.write_text(text.replace(start, ""))
    return path


def test_without_start_rules_the_sizing_is_the_first_trial(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    lines = []
    optimise.run_study(DESIGN, without_start(tmp_path), tmp_path / "log.csv", tmp_path / "build", trials=2,
                       log=lines.append)
    first = optimise.read_log(tmp_path / "log.csv")[0]
    design = sizing.load(DESIGN)
    assert any(line.startswith("start: the study file has no [start] rules") for line in lines)
    assert float(first["bias.reference_na"]) == design.reference_na
    assert float(first["device.tail.w"]) == design["tail"].w
    assert float(first["device.pair.w"]) == design["pair"].w / design["pair"].ng


def test_without_start_no_first_trial_is_set(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", stand_in)
    lines = []
    optimise.run_study(DESIGN, without_start(tmp_path), tmp_path / "log.csv", tmp_path / "build", trials=1,
                       log=lines.append, start=False)
    assert not any(line.startswith("start:") for line in lines)


@pytest.mark.parametrize("field, low, high, words", [
    ("device.tail.w", 0.5, 2.795, "outside"),
    ("device.tail.w", 2.805, 8.0, "outside"),
    ("capacitor.side", 10.0, 40.0, None),
    ("device.pair.ng", 1, 4, None),
])
def test_design_values_lie_in_their_range(field, low, high, words):
    study = optimise.load_study(SHORT)
    study.parameters = [optimise.Parameter(field, low, high, 0.005)]
    design = sizing.load(DESIGN)
    if words:
        with pytest.raises(optimise.OptimiseError, match=words):
            optimise.design_values(study, design)
    else:
        value = optimise.design_values(study, design)[field]
        assert value == {"capacitor.side": 31.0, "device.pair.ng": 2}[field]


def test_design_values_of_a_unit_that_is_not_square_are_refused():
    study = optimise.load_study(SHORT)
    study.parameters = [optimise.Parameter("capacitor.side", 10.0, 40.0, 0.5)]
    design = sizing.parse(sizing.dump(sizing.load(DESIGN), "test").replace("l = 31\n", "l = 30\n"))
    with pytest.raises(optimise.OptimiseError, match="not square"):
        optimise.design_values(study, design)


# SHORT STUDY ON THE BLOCK
# Two trials at tt on stage4, run twice with the same seed, side by side.
def test_two_trials_at_tt_repeat(tmp_path):
    def run(name):
        folder = tmp_path / name
        command = [sys.executable, "-m", "crisp", "optimise", str(DESIGN), "--study", str(SHORT), "--trials", "2",
                   "--corner", "tt", "--csv", str(folder / "log.csv"), "--build", str(folder / "build"),
                   "--workers", "1"]
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(run, ["first", "second"]))
    for result in results:
        assert "trial 2 of 2" in result.stdout, result.stdout + result.stderr
    logs = [optimise.read_log(tmp_path / name / "log.csv") for name in ("first", "second")]
    study = optimise.load_study(SHORT)
    names = [item.field for item in study.parameters]
    assert len(logs[0]) == 2
    assert [[record[name] for name in names] for record in logs[0]] == \
           [[record[name] for name in names] for record in logs[1]]
    for record in logs[0]:
        assert record["error"] or record["supply_current@tt"]


# MISMATCH SAMPLES OF THE RUNNER
def test_a_sample_takes_the_kits_mismatch_models_and_its_seed():
    from crisp import simulate
    nominal = simulate.header("ff_hot")
    sample = simulate.header("ff_hot", seed=7)
    assert "mos_ff\n" in nominal and "cap_bcs\n" in nominal and "seed" not in nominal
    assert sample.count("mos_ff_mismatch") == 2 and "cap_bcs_mismatch" in sample
    assert ".option seed=7\n" in sample


@pytest.mark.parametrize("seed", [0, -3, 2.5, True, "1"])
def test_a_bad_seed_is_refused(seed):
    from crisp import simulate
    with pytest.raises(simulate.SimulationError, match="seed"):
        simulate.header("tt", seed=seed)


# PLOT OF THE LOG
def plot_script(log, picture):
    return subprocess.run([sys.executable, str(ROOT / "runs" / "optimise" / "plot.py"), str(log), str(picture)],
                          capture_output=True, text=True)


def write_log(path, lines):
    path.write_text("trial,seed,feasible,objective\n" + "".join(line + "\n" for line in lines))


def test_plot_of_a_log(tmp_path):
    write_log(tmp_path / "log.csv", ["0,4,no,310.5", "1,4,yes,250.0", "2,4,no,", "3,4,yes,240.0"])
    result = plot_script(tmp_path / "log.csv", tmp_path / "trials.png")
    assert result.returncode == 0, result.stderr
    assert "2 feasible of 4 trials" in result.stdout
    assert (tmp_path / "trials.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("lines, words", [
    ([], "no trial"),
    (["0,4,maybe,250.0"], "feasible is 'maybe'"),
    (["0,4,yes,"], "without its current"),
    (["zero,4,yes,250.0"], "not a trial"),
    (["0,4,yes,many"], "not a trial"),
])
def test_plot_refuses_a_bad_log(tmp_path, lines, words):
    write_log(tmp_path / "log.csv", lines)
    result = plot_script(tmp_path / "log.csv", tmp_path / "trials.png")
    assert result.returncode != 0 and words in result.stderr
    assert not (tmp_path / "trials.png").exists()


def test_plot_of_a_missing_log(tmp_path):
    result = plot_script(tmp_path / "none.csv", tmp_path / "trials.png")
    assert result.returncode != 0 and "cannot read" in result.stderr


# PROGRESS LINE
def test_progress_names_a_miss_before_a_failed_run(rows):
    judged = [rows["gain"], rows["thd"]]
    limits = [optimise.MISSING, 0.5]
    assert optimise._first_miss(judged, ["tt"], limits, "op/tt: ngspice exited 1") == "thd at tt"
    assert optimise._first_miss(judged, ["tt"], [optimise.MISSING, -1], "op/tt: ngspice exited 1") == \
        "op/tt: ngspice exited 1"
    assert optimise._first_miss(judged, ["tt"], [optimise.MISSING, -1]) == "gain at tt, no figure"


def test_a_stored_trial_the_reader_refuses_is_passed_over():
    import optuna
    from optuna.distributions import FloatDistribution
    study = optuna.create_study()
    distribution = {"device.top_source.w": FloatDistribution(0.15, 2.0, step=0.005)}
    for width, value in ((0.175, 100.0), (0.2, 110.0), (0.3, 105.0)):
        study.add_trial(optuna.trial.create_trial(value=value, params={"device.top_source.w": width},
                                                  distributions=distribution, constraints={"gain@tt": -0.1}))
    lines = []
    number, value, candidate = optimise._best(study, sizing.load(DESIGN), lines.append)
    assert (number, value, candidate["top_source"].w) == (2, 105.0, 0.3)
    assert len(lines) == 1 and lines[0].startswith("trial 0: feasible in storage, passed over")


@pytest.mark.parametrize("old, new, words", [
    ('name = "gain_mismatch"\n', "", "has no name"),
    ('"signoff/stage4.limits.toml"', '"signoff/none.limits.toml"', "cannot read"),
    ('include = ["signoff/stage4.limits.toml", "signoff/stage4.faults.toml"]', 'include = 4', "not a file"),
    ('figure = "ac.gain"\nmin = 3.92\nmax = 4.08\nunit = "V/V"\nsamples',
     'figure = "gain"\nmin = 3.92\nmax = 4.08\nunit = "V/V"\nsamples', "BENCH.FIGURE"),
])
def test_a_bad_configuration_is_refused(tmp_path, old, new, words):
    text = CONFIG.read_text()
    assert old in text
    (tmp_path / "config.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.load_rows(tmp_path / "config.toml", ("op",))


# A STUDY OF THE FRONT
FRONT = ROOT / "runs" / "optimise" / "stage4_front.study.toml"
FRONT_SHORT = ROOT / "tests" / "cases" / "optimise_front_short.toml"


def front_text(old="", new="", path=FRONT):
    text = path.read_text()
    assert old in text, old
    return text.replace(old, new, 1)


def test_the_front_study_names_its_seed_margins_objectives_and_budget():
    study = optimise.load_study(FRONT)
    assert study.objectives == ("supply_current", "noise")
    assert study.sample_seed == 26 and study.budget_na == 300
    judged, later, _ = optimise.load_rows(study.config, study.sampled, study.margins)
    assert all(row.margin > 0 for row in judged + later)
    assert {row.name for row in judged + later} == set(study.margins)


def test_the_studys_samples_are_none_of_signoffs_fixed_draw():
    study = optimise.load_study(FRONT)
    assert study.seeds == list(range(260001, 260031))
    assert not set(study.seeds) & set(range(1, 41))
    assert optimise.load_study(STUDY).seeds == list(range(1, 11))


# signoff sim --seed 26 draws the study's samples, and its fixed draw, which signoff run judges,
# takes the seeds 1 to 40. The study's first sample at tt is signoff's first of --seed 26 and none
# of its 40 (supply current and offset of the op bench on the schematic, to the printed digits).
def signoff_samples(seed_words, samples):
    result = subprocess.run(["signoff", "sim", str(CONFIG), "op", "--schematic", "--corner", "tt", "--samples",
                             str(samples), *seed_words], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    folder = ROOT / "build" / "signoff" / "stage4.sim.op" / "spec" / "op"
    found = {}
    for log in folder.glob("tt_sample_*/run.log"):
        figures = dict(line.split(" = ") for line in log.read_text().splitlines()
                       if line.startswith(("supply_current = ", "offset = ")))
        found[int(log.parent.name.rsplit("_", 1)[1])] = (float(figures["supply_current"]), float(figures["offset"]))
    assert len(found) == samples
    return found


def test_a_study_sample_is_signoffs_seeded_draw_and_not_its_fixed_one(tmp_path):
    from crisp import benches, netlist, simulate
    design = sizing.load(ROOT / "designs" / "stage4.toml")
    cell = tmp_path / "stage4.spice"
    cell.write_text(netlist.emit(design, "test"))
    deck = benches.op_deck(design, "test")
    seed = optimise.load_study(FRONT).seeds[0]
    ours = simulate.run(deck, tmp_path / "op", corner="tt", cells=[cell], seed=seed)
    ours = (ours["supply_current"], ours["offset"])
    seeded = signoff_samples(["--seed", "26"], 2)
    assert sorted(seeded) == [seed, seed + 1]
    assert seeded[seed] == pytest.approx(ours, rel=1e-4, abs=1e-4)
    fixed = signoff_samples([], 40)
    assert sorted(fixed) == list(range(1, 41))
    assert not any(value == pytest.approx(ours, rel=1e-4, abs=1e-4) for value in fixed.values())


@pytest.mark.parametrize("old, new, words", [
    ('objectives = ["supply_current", "noise"]', 'objectives = ["noise"]', "two or more"),
    ('objectives = ["supply_current", "noise"]', 'objectives = ["noise", "noise"]', "two or more"),
    ('objectives = ["supply_current", "noise"]', 'objectives = ["noise", "supply_current"]\nobjective = "noise"',
     "either objective or objectives"),
    ("sample_seed = 26", "sample_seed = -26", "sample_seed"),
    ("budget_na = 300", "budget_na = 0", "budget_na"),
    ("budget_na = 300", 'budget_na = "300"', "budget_na"),
    ("offset = 5.0", "offset = -0.1", "margin.offset"),
    ("offset = 5.0", 'offset = "5"', "margin.offset"),
])
def test_a_bad_front_study_file_is_refused(tmp_path, old, new, words):
    path = tmp_path / "study.toml"
    path.write_text(front_text(old, new))
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.load_study(path)


def test_a_front_without_margins_is_refused(tmp_path):
    text = FRONT.read_text()
    start, end = text.index("[margin]"), text.index("# SEARCH SPACE")
    path = tmp_path / "study.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(optimise.OptimiseError, match="needs a \\[margin\\]"):
        optimise.load_study(path)


@pytest.mark.parametrize("margins, words", [
    ({"gain": 0.02}, "row supply_current of .* has no margin"),
    ({**optimise.load_study(FRONT).margins, "noise": 5.0}, "margin.noise: no such row"),
    ({**optimise.load_study(FRONT).margins, "gain_at_1k": 5.0}, "margin.gain_at_1k: no such row"),
])
def test_margins_must_name_every_row_and_no_other(margins, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.load_rows(CONFIG, ("op",), margins)


# A MARGIN, A FIGURE JUST EITHER SIDE
# (row, margin, figure just past the limit less the margin, figure just inside)
MARGIN_EDGES = [
    ("supply_current", 20.0, 330.01, 329.99),
    ("gain", 0.02, 3.9399, 3.9401),
    ("gain", 0.02, 4.0601, 4.0599),
    ("bandwidth", 2.0, 11.999, 12.001),
    ("offset", 5.0, 15.01, 14.99),
    ("offset", 5.0, -15.01, -14.99),
]


@pytest.mark.parametrize("name, margin, past, inside", MARGIN_EDGES)
def test_a_figure_just_past_its_margin_is_infeasible(name, margin, past, inside):
    judged, _, _ = optimise.load_rows(CONFIG, ("op",), optimise.load_study(FRONT).margins)
    row = next(item for item in judged if item.name == name)
    assert row.margin == margin
    assert row.excess(past, past) > 0
    assert row.excess(inside, inside) <= 0


@pytest.mark.parametrize("names, words", [
    (["gain"], "not a row with a max limit"),
    (["supply_current_mismatch"], "not a row with a max limit"),
    (["noise_at_1k"], "no row"),
])
def test_an_objective_must_be_a_row_to_minimise(names, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.objective_rows(CONFIG, names)


def test_the_noise_stretch_row_can_be_an_objective():
    (row,) = optimise.objective_rows(CONFIG, ["noise"])
    assert (row.bench, row.figure, row.high) == ("noise", "input_noise", 40)


# FRONT
@pytest.mark.parametrize("order", [1, -1])
def test_the_front_keeps_the_points_that_none_dominates(order):
    points = [(100.0, 90.0), (120.0, 80.0), (110.0, 95.0), (130.0, 80.0), (100.0, 90.0), (90.0, 120.0)][::order]
    kept = sorted(points[index] for index in optimise.front(points))
    assert kept == [(90.0, 120.0), (100.0, 90.0), (100.0, 90.0), (120.0, 80.0)]


@pytest.mark.parametrize("first, second", [((1.0, 2.0), (2.0, 1.0)), ((2.0, 1.0), (1.0, 2.0))])
def test_two_points_that_trade_are_both_on_the_front(first, second):
    assert optimise.front([first, second]) == [0, 1]


def test_a_point_worse_in_one_figure_and_equal_in_the_other_is_off_the_front():
    assert optimise.front([(1.0, 2.0), (1.0, 2.5)]) == [0]
    assert optimise.front([(1.5, 2.0), (1.0, 2.0)]) == [1]


def front_stand_in(candidate, folder, study, rows, corners, workers, slow=optimise.SLOW):
    """The stand-in of the study of one objective, with noise that falls as the reference rises."""
    evaluation = stand_in(candidate, folder, study, [row for row in rows if row.name != "noise"], corners, workers)
    if not evaluation.error:
        for corner in corners:
            evaluation.figures[("noise", corner)] = (2000 / candidate.reference_na,) * 2
    return evaluation


def test_front_on_the_stand_in(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", front_stand_in)
    points = optimise.run_front(DESIGN, FRONT_SHORT, tmp_path / "log.csv", tmp_path / "build", trials=10,
                                log=lambda line: None)
    records = optimise.read_log(tmp_path / "log.csv")
    assert [int(record["trial"]) for record in records] == list(range(10))
    assert "objective.supply_current" in records[0] and "objective.noise" in records[0] and "noise@tt" in records[0]
    feasible = [record for record in records if record["feasible"] == "yes"]
    for record in feasible:
        # 10 nA a nanoampere of reference, within 330 nA with the margin; bandwidth 4 tail.w at least 12 kHz
        assert 12 <= float(record["bias.reference_na"]) <= 33 and 4 * float(record["device.tail.w"]) >= 12
    figures = {int(record["trial"]): (float(record["objective.supply_current"]), float(record["objective.noise"]))
               for record in feasible}
    expected = [list(figures)[index] for index in optimise.front(list(figures.values()))]
    assert [number for number, _ in points] == expected
    # the first trial is the sizing the study starts from, whose stand-in bandwidth of 11.2 kHz
    # meets the row but not its margin
    assert float(records[0]["bias.reference_na"]) == 20 and float(records[0]["device.tail.w"]) == 2.8
    assert records[0]["feasible"] == "no" and float(records[0]["bandwidth@tt"]) == pytest.approx(11.2)


def test_a_front_study_continues_from_its_storage(tmp_path, monkeypatch):
    monkeypatch.setattr(optimise, "evaluate", front_stand_in)
    run = lambda trials: optimise.run_front(DESIGN, FRONT_SHORT, tmp_path / "log.csv",  # noqa: E731
                                            tmp_path / "build", trials=trials, log=lambda line: None)
    run(4)
    run(7)
    assert [int(record["trial"]) for record in optimise.read_log(tmp_path / "log.csv")] == list(range(7))


def test_a_front_study_refuses_best_and_one_objective_runs(tmp_path):
    assert optimise.main(str(DESIGN), str(FRONT_SHORT), str(tmp_path / "log.csv"), str(tmp_path / "build"),
                         str(tmp_path / "best.toml")) == 2
    assert not (tmp_path / "best.toml").exists()
    with pytest.raises(optimise.OptimiseError, match="run_front"):
        optimise.run_study(DESIGN, FRONT_SHORT, tmp_path / "log.csv", tmp_path / "build")
    with pytest.raises(optimise.OptimiseError, match="run_study"):
        optimise.run_front(DESIGN, SHORT, tmp_path / "log.csv", tmp_path / "build")


# PLOT OF THE FRONT
def plot_front(log, picture, *words):
    return subprocess.run([sys.executable, str(ROOT / "runs" / "optimise" / "plot_front.py"), str(log), str(picture),
                           *words], capture_output=True, text=True)


def write_front_log(path, lines):
    path.write_text("trial,seed,feasible,objective.supply_current,objective.noise\n"
                    + "".join(line + "\n" for line in lines))


@pytest.mark.parametrize("order", [1, -1])
def test_plot_of_a_front_lists_its_trials_in_order_of_current(tmp_path, order):
    lines = ["0,26,yes,250.0,90.0", "1,26,yes,200.0,100.0", "2,26,no,150.0,80.0", "3,26,yes,260.0,95.0",
             "4,26,no,,", "5,26,yes,320.0,70.0"][::order]
    write_front_log(tmp_path / "log.csv", lines)
    result = plot_front(tmp_path / "log.csv", tmp_path / "front.png", "--budget", "300")
    assert result.returncode == 0, result.stderr
    assert "4 feasible of 6 trials, 3 on the front" in result.stdout
    assert [line for line in result.stdout.splitlines() if line.startswith("front:")] == [
        "front: trial 1, 200.0 nA, 100.0 uVrms", "front: trial 0, 250.0 nA, 90.0 uVrms",
        "front: trial 5, 320.0 nA, 70.0 uVrms, over the budget"]
    assert (tmp_path / "front.png").read_bytes()[:4] == b"\x89PNG"


@pytest.mark.parametrize("lines, words", [
    ([], "no trial"),
    (["0,26,maybe,250.0,90.0"], "feasible is 'maybe'"),
    (["0,26,yes,250.0,"], "without its current and noise"),
    (["0,26,yes,250.0,loud"], "not a trial of a front"),
])
def test_plot_of_a_front_refuses_a_bad_log(tmp_path, lines, words):
    write_front_log(tmp_path / "log.csv", lines)
    result = plot_front(tmp_path / "log.csv", tmp_path / "front.png")
    assert result.returncode != 0 and words in result.stderr
    assert not (tmp_path / "front.png").exists()


def test_plot_of_a_front_refuses_a_log_of_one_objective(tmp_path):
    write_log(tmp_path / "log.csv", ["0,4,yes,250.0"])
    result = plot_front(tmp_path / "log.csv", tmp_path / "front.png")
    assert result.returncode != 0 and "not a trial of a front" in result.stderr


# ONE LOGGED TRIAL
LOG = ROOT / "runs" / "optimise" / "stage4.csv"


def test_a_logged_trial_is_written_with_its_command_and_study(tmp_path):
    out = tmp_path / "stage4.toml"
    result = subprocess.run([sys.executable, "-m", "crisp", "optimise", "designs/stage4_hand.toml", "--study",
                             "runs/optimise/stage4.study.toml", "--csv", "runs/optimise/stage4.csv", "--trial", "194",
                             "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert text.splitlines()[0] == ("# stage4: generated by python -m crisp optimise designs/stage4_hand.toml --study "
                                    "runs/optimise/stage4.study.toml --trial 194, do not edit.")
    assert "worst corner on the schematic: supply_current 144.068." in text.splitlines()[1]
    assert sizing.dump(sizing.load(out), "") == sizing.dump(sizing.load(ROOT / "designs" / "stage4_optimised.toml"), "")


@pytest.mark.parametrize("number, words", [(0, "not feasible"), (99999, "0 trials numbered 99999")])
def test_a_trial_not_logged_or_not_feasible_is_not_written(tmp_path, number, words):
    with pytest.raises(optimise.OptimiseError, match=words):
        optimise.write_trial(DESIGN, STUDY, LOG, number, tmp_path / "out.toml")
    assert not (tmp_path / "out.toml").exists()


def test_a_trial_without_a_parameter_is_not_written(tmp_path):
    lines = LOG.read_text().splitlines()
    header = lines[0].replace("device.tail.w", "device.tail.width")
    (tmp_path / "log.csv").write_text("\n".join([header, *lines[1:]]) + "\n")
    with pytest.raises(optimise.OptimiseError, match="no figure for device.tail.w"):
        optimise.write_trial(DESIGN, STUDY, tmp_path / "log.csv", 194, tmp_path / "out.toml")


@pytest.mark.parametrize("words", [["--trial", "194"], ["--out", "x.toml"]])
def test_trial_and_out_go_together(words):
    result = subprocess.run([sys.executable, "-m", "crisp", "optimise", "designs/stage4.toml", *words], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 2 and "go together" in result.stderr


# MODEL CHECK OF THE FRONT

def load_front_check():
    import importlib.util
    spec = importlib.util.spec_from_file_location("front_check", ROOT / "runs" / "optimise" / "front_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def front_log(tmp_path, rows):
    study = optimise.load_study(FRONT)
    values = optimise.design_values(study, sizing.load(DESIGN))
    names = ["trial", "seed", *values, "feasible", "objective.supply_current", "objective.noise"]
    lines = [",".join(names)]
    for trial, verdict, current, noise in rows:
        lines.append(",".join([str(trial), "26", *(str(value) for value in values.values()), verdict, current, noise]))
    path = tmp_path / "log.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_front_check_runs_the_comparison_on_each_point_under_the_budget(tmp_path, capsys, monkeypatch):
    module = load_front_check()
    monkeypatch.setattr(module, "BUILD", tmp_path / "build")
    log = front_log(tmp_path, [(0, "yes", "243.3", "120.0"), (1, "yes", "310.0", "100.0"), (2, "no", "200.0", "90.0")])
    assert module.main(str(DESIGN), str(FRONT), str(log)) == 0
    printed = capsys.readouterr().out.splitlines()
    assert "front trials at or under 300 nA: 1" in printed
    assert any(line.startswith("trial 0: 243.3 nA, 120.0 uVrms: MODEL CHECK PASS") for line in printed)
    assert printed[-1] == "1 of 1 pass the comparison"


def test_the_front_check_needs_a_budget(tmp_path):
    module = load_front_check()
    path = tmp_path / "study.toml"
    path.write_text(front_text("budget_na = 300\n", ""))
    with pytest.raises(SystemExit, match="names no budget"):
        module.main(str(DESIGN), str(path), str(front_log(tmp_path, [])))
