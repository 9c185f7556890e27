"""Size a block with an Optuna study against the binding rows of its specification, on the schematic.

A study file holds the seed, the number of trials, the search space and the rules by which the
hand model proposes the first trial. The rows and corners come from the block's signoff
configuration. One trial is one candidate sizing: the tool emits its netlist and decks and runs
them at every corner through the project's runner, one folder and one ngspice thread a run.
"""

import csv
import dataclasses
import math
import os
import statistics
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from crisp import benches, model, netlist, simulate, sizing
from crisp.config import read_toml

GENERATOR = "python -m crisp optimise"

# BENCHES
# The study runs the fast benches first and the driven transient only for a candidate that
# meets every row of the fast ones. Rows of other benches are judged after the study, by
# signoff sim on the chosen sizing.
FAST = ("op", "ac", "loop")
SLOW = ("tran",)

# A figure that is missing, garbled or not run counts as this far past its limit.
MISSING = 1e6

STUDY_KEYS = {"config", "seed", "trials", "samples", "sampled", "sample_seed", "objective", "objectives", "margin",
              "budget_na", "start", "parameter"}
# signoff sim --seed N draws sample k with the seed N * SEED_STRIDE + k; its fixed draw, which
# signoff run judges, takes the seeds 1 to the row's sample count.
SEED_STRIDE = 10000
PARAMETER_KEYS = {"field", "low", "high", "step"}
START_KEYS = {"candidates", "least_crossover_khz", "least_drop_ut", "least_pair_area_um2", "least_fhp_hz",
              "greatest_fhp_hz"}


class OptimiseError(ValueError):
    """A study file, configuration or storage the study cannot use; the message names it."""


# STUDY FILE
@dataclass
class Parameter:
    """One value of the search space. Device widths are per finger; the sizing's w is the width
    times its finger count. capacitor.side sets both sides of the unit."""

    field: str
    low: float
    high: float
    step: float

    @property
    def integer(self):
        return self.field.endswith(".ng")

    def suggest(self, trial):
        if self.integer:
            return trial.suggest_int(self.field, int(self.low), int(self.high))
        return round(trial.suggest_float(self.field, self.low, self.high, step=self.step), 6)


@dataclass
class Start:
    candidates: int
    least_crossover_khz: float
    least_drop_ut: float
    least_pair_area_um2: float
    least_fhp_hz: float
    greatest_fhp_hz: float


@dataclass
class Study:
    config: str
    seed: int
    trials: int
    samples: int
    sampled: tuple
    objective: str
    parameters: list
    start: Start | None
    objectives: tuple = ()       # two or more rows for a study of their front; else the one objective
    sample_seed: int = 0         # 0: the seeds 1 to samples, which signoff run's fixed draw also takes
    margins: dict = field(default_factory=dict)
    budget_na: float | None = None

    @property
    def seeds(self):
        """The seed of each mismatch sample: the draw of signoff sim --seed SAMPLE_SEED."""
        if not self.sample_seed:
            return list(range(1, self.samples + 1))
        return [self.sample_seed * SEED_STRIDE + number for number in range(1, self.samples + 1)]


def _whole(value, where, least):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise OptimiseError(f"{where}: {value!r} is not a whole number of at least {least}")
    return value


def _real(table, key, where):
    value = table.get(key)
    if value is None:
        raise OptimiseError(f"{where}.{key}: missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OptimiseError(f"{where}.{key}: {value!r} is not a number")
    return float(value)


def _unknown(table, known, where):
    unknown = set(table) - known
    if unknown:
        raise OptimiseError(f"{where}: unknown field {sorted(unknown)[0]!r}")


def _parameter(table, number):
    where = f"parameter {number}"
    if not isinstance(table, dict):
        raise OptimiseError(f"{where}: not a table")
    _unknown(table, PARAMETER_KEYS, where)
    name = table.get("field")
    if not isinstance(name, str):
        raise OptimiseError(f"{where}.field: missing")
    parts = name.split(".")
    if name not in ("bias.reference_na", "capacitor.w", "capacitor.l", "capacitor.side") and not (
            len(parts) == 3 and parts[0] == "device" and parts[1] in sizing.DEVICES and parts[2] in ("w", "l", "ng")):
        raise OptimiseError(f"{where}.field: {name!r} is not a field of the sizing")
    low, high = _real(table, "low", where), _real(table, "high", where)
    if not low < high:
        raise OptimiseError(f"{where}: low {low:g} is not under high {high:g}")
    if name.endswith(".ng"):
        if "step" in table or low != int(low) or high != int(high) or low < 1:
            raise OptimiseError(f"{where}: a finger count takes whole low and high of at least 1 and no step")
        return Parameter(name, low, high, 1.0)
    step = _real(table, "step", where)
    grid = 1.0 if name == "bias.reference_na" else sizing.GRID_UM
    for key, value in (("low", low), ("step", step)):
        if abs(value / grid - round(value / grid)) > 1e-6 or (key == "step" and value <= 0):
            raise OptimiseError(f"{where}.{key}: {value:g} is not a positive multiple of {grid:g}")
    if abs((high - low) / step - round((high - low) / step)) > 1e-6:
        raise OptimiseError(f"{where}: high - low is not a whole number of steps")
    return Parameter(name, low, high, step)


def load_study(path):
    path = Path(path)
    data = _read_toml(path)
    _unknown(data, STUDY_KEYS, str(path))
    config = data.get("config")
    if not isinstance(config, str):
        raise OptimiseError(f"{path}: config: missing")
    seed = _whole(data.get("seed"), f"{path}: seed", 0)
    trials = _whole(data.get("trials"), f"{path}: trials", 1)
    samples = _whole(data.get("samples"), f"{path}: samples", 0)
    sampled = data.get("sampled", [])
    if not isinstance(sampled, list) or any(bench not in FAST + SLOW for bench in sampled):
        raise OptimiseError(f"{path}: sampled: {sampled!r} is not a list of the study's benches {FAST + SLOW}")
    objective, objectives = data.get("objective"), data.get("objectives")
    if (objective is None) == (objectives is None):
        raise OptimiseError(f"{path}: give either objective or objectives")
    if objectives is not None:
        if not isinstance(objectives, list) or len(objectives) < 2 or len(set(objectives)) != len(objectives) \
                or not all(isinstance(name, str) for name in objectives):
            raise OptimiseError(f"{path}: objectives: {objectives!r} is not a list of two or more row names")
        objective = objectives[0]
    elif not isinstance(objective, str):
        raise OptimiseError(f"{path}: objective: missing")
    sample_seed = _whole(data.get("sample_seed", 0), f"{path}: sample_seed", 0)
    margins = data.get("margin", {})
    if not isinstance(margins, dict):
        raise OptimiseError(f"{path}: margin: not a table")
    for name, value in margins.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise OptimiseError(f"{path}: margin.{name}: {value!r} is not a number of at least 0")
    if objectives is not None and not margins:
        raise OptimiseError(f"{path}: a study of a front needs a [margin] for every row")
    budget = data.get("budget_na")
    if budget is not None and (isinstance(budget, bool) or not isinstance(budget, (int, float)) or budget <= 0):
        raise OptimiseError(f"{path}: budget_na: {budget!r} is not a positive number")
    tables = data.get("parameter")
    if not isinstance(tables, list) or not tables:
        raise OptimiseError(f"{path}: no [[parameter]]")
    parameters = [_parameter(table, number) for number, table in enumerate(tables, 1)]
    names = [item.field for item in parameters]
    if len(set(names)) != len(names):
        raise OptimiseError(f"{path}: a parameter is named twice")
    start = None
    if "start" in data:
        table = data["start"]
        if not isinstance(table, dict):
            raise OptimiseError(f"{path}: start: not a table")
        _unknown(table, START_KEYS, "start")
        start = Start(_whole(table.get("candidates"), "start.candidates", 1),
                      *(_real(table, key, "start") for key in ("least_crossover_khz", "least_drop_ut",
                                                              "least_pair_area_um2", "least_fhp_hz", "greatest_fhp_hz")))
    return Study(config, seed, trials, samples, tuple(sampled), objective, parameters, start,
                 tuple(objectives or ()), sample_seed, {name: float(value) for name, value in margins.items()},
                 None if budget is None else float(budget))


# ROWS AND CORNERS
@dataclass
class Row:
    """One row of the specification as the study judges it. A row with samples is judged on
    the study's own mismatch samples: the mean and 3 sigma of them for statistic 3sigma, else
    every sample."""

    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str = ""
    samples: int = 0
    statistic: str = ""
    margin: float = 0.0          # the study's design margin inside each limit, in the row's unit

    @property
    def scale(self):
        if self.low is not None and self.high is not None:
            return self.high - self.low
        limit = self.low if self.low is not None else self.high
        return abs(limit) or 1.0

    def excess(self, least, greatest):
        """How far the figures LEAST..GREATEST lie past the limits moved in by the margin, over the
        row's scale; positive is infeasible, zero or less feasible. A missing figure is MISSING."""
        for value in (least, greatest):
            if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                return MISSING
        amounts = []
        if self.low is not None:
            amounts.append(self.low + self.margin - least)
        if self.high is not None:
            amounts.append(greatest - (self.high - self.margin))
        return max(amounts) / self.scale

    def worst(self, least, greatest):
        """The end of LEAST..GREATEST nearer to, or further past, a limit."""
        if self.low is None:
            return greatest
        if self.high is None:
            return least
        return least if self.low - least >= greatest - self.high else greatest


def _read_toml(path):
    return read_toml(path, OptimiseError)


def load_rows(config_path, sampled, margins=None):
    """(rows the study judges, rows left to signoff sim, corner names) of a signoff configuration.
    With MARGINS, every row that is not a stretch row must have one, and each is set on its row."""
    tables, names = _config_tables(config_path)
    judged, later = [], []
    for table in tables:
        if table.get("stretch"):
            continue
        row = _row(table, config_path)
        studied = row.bench in FAST + SLOW and (not row.samples or row.bench in sampled)
        (judged if studied else later).append(row)
    if margins:
        rows = {row.name: row for row in judged + later}
        for name in margins:
            if name not in rows:
                raise OptimiseError(f"margin.{name}: no such row, other than a stretch row, in {config_path}")
        for name, row in rows.items():
            if name not in margins:
                raise OptimiseError(f"margin: row {name} of {config_path} has no margin")
            row.margin = margins[name]
    return judged, later, names


def objective_rows(config_path, names):
    """The rows NAMES of the configuration, stretch rows too, each with a max limit to minimise under."""
    tables, _ = _config_tables(config_path)
    found = {table.get("name"): table for table in tables}
    rows = []
    for name in names:
        if name not in found:
            raise OptimiseError(f"objective {name!r} is no row of {config_path}")
        row = _row(found[name], config_path)
        if row.samples or row.high is None or row.low is not None:
            raise OptimiseError(f"objective {name!r} is not a row with a max limit, judged without samples")
        rows.append(row)
    return rows


def _row(table, config_path):
    bench, _, figure = str(table.get("figure", "")).partition(".")
    if not isinstance(table.get("name"), str):
        raise OptimiseError(f"{config_path}: a [[spec]] row has no name")
    if not figure:
        raise OptimiseError(f"{config_path}: row {table.get('name')!r} has no BENCH.FIGURE")
    row = Row(table["name"], bench, figure, table.get("min"), table.get("max"), table.get("unit", ""),
              table.get("samples", 0), table.get("statistic", ""))
    if row.low is None and row.high is None:
        raise OptimiseError(f"{config_path}: row {row.name} has no limit")
    if row.statistic not in ("", "3sigma"):
        raise OptimiseError(f"{config_path}: row {row.name}: statistic {row.statistic!r} is not one the study "
                            f"estimates")
    return row


def _config_tables(config_path):
    """([[spec]] tables and corner names of a signoff configuration and the files it includes."""
    config = _read_toml(config_path)
    tables, corners = [], []
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(path, str) for path in includes):
        raise OptimiseError(f"{config_path}: include: {includes!r} is not a file or a list of files")
    for path in includes:
        included = _read_toml(path)
        tables += included.get("spec", [])
        corners += included.get("corner", [])
    tables += config.get("spec", [])
    corners += config.get("corner", [])
    if not tables:
        raise OptimiseError(f"{config_path}: no [[spec]] rows")
    names = []
    for corner in corners:
        name = corner.get("name")
        if name not in simulate.CORNERS:
            raise OptimiseError(f"{config_path}: corner {name!r} is not one of the runner's")
        process, cap, temp = simulate.CORNERS[name]
        if corner.get("process") != process or corner.get("temp") != temp or corner.get("cap", "typ") != cap:
            raise OptimiseError(f"{config_path}: corner {name} differs from the runner's {process} {cap} {temp} C")
        names.append(name)
    if not names:
        raise OptimiseError(f"{config_path}: no [[corner]]")
    return tables, names


# SEARCH SPACE
def design_values(study, design):
    """The search parameters' values in DESIGN, device widths per finger; each must lie in its range."""
    values = {}
    for parameter in study.parameters:
        parts = parameter.field.split(".")
        if parameter.field == "bias.reference_na":
            value = design.reference_na
        elif parts[0] == "capacitor":
            cap = design.capacitor
            if parts[1] == "side" and cap.w != cap.l:
                raise OptimiseError(f"capacitor.side: the unit of {design.block} is {cap.w:g} by {cap.l:g} um, not square")
            value = cap.w if parts[1] in ("side", "w") else cap.l
        else:
            device = design[parts[1]]
            value = {"w": device.w / device.ng, "l": device.l, "ng": device.ng}[parts[2]]
        if not parameter.low - 1e-9 <= value <= parameter.high + 1e-9:
            raise OptimiseError(f"{parameter.field}: {value:g} in {design.block} is outside the study's "
                                f"{parameter.low:g} to {parameter.high:g}")
        values[parameter.field] = int(value) if parameter.integer else round(value, 6)
    return values


def apply(start, values):
    """The sizing START with VALUES (field name to value) set, held to the kit's grid and ranges."""
    fingers = {name: {"w": device.w / device.ng, "l": device.l, "ng": device.ng}
               for name, device in start.devices.items()}
    capacitor = {"w": start.capacitor.w, "l": start.capacitor.l}
    reference = start.reference_na
    for name, value in values.items():
        parts = name.split(".")
        if name == "bias.reference_na":
            reference = value
        elif name == "capacitor.side":
            capacitor = {"w": value, "l": value}
        elif parts[0] == "capacitor":
            capacitor[parts[1]] = value
        else:
            fingers[parts[1]][parts[2]] = int(value) if parts[2] == "ng" else value
    devices = {name: dataclasses.replace(device, w=round(fingers[name]["w"] * fingers[name]["ng"], 6),
                                         l=fingers[name]["l"], ng=fingers[name]["ng"])
               for name, device in start.devices.items()}
    candidate = sizing.Sizing(start.block, start.kit,
                              dataclasses.replace(start.capacitor, w=capacitor["w"], l=capacitor["l"]),
                              reference, devices, start.source)
    sizing.parse(sizing.dump(candidate, ""), "candidate")
    return candidate


# EVALUATION
@dataclass
class Evaluation:
    """Figures of one candidate: (row, corner) to (least, greatest), and the first error."""

    figures: dict = field(default_factory=dict)
    error: str = ""
    benches: tuple = ()


def _run(job):
    deck, folder, corner, cell, seed = job
    return simulate.run(deck, folder, corner=corner, cells=[cell], seed=seed)


def _runs(jobs, workers):
    """Figures or the SimulationError of each job, in order."""
    def guarded(job):
        try:
            return _run(job)
        except simulate.SimulationError as error:
            return error
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(guarded, jobs))


def evaluate(design, folder, study, rows, corners, workers, slow=SLOW):
    """Run the benches of ROWS on DESIGN at CORNERS in FOLDER; the SLOW ones only if every row of
    the fast ones is met with its margin."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / f"{design.block}.spice"
    cell.write_text(netlist.emit(design, GENERATOR))
    evaluation = Evaluation()
    seeds = study.seeds

    def stage(names):
        wanted = [row for row in rows if row.bench in names]
        decks = {bench: benches.DECKS[bench](design, GENERATOR) for bench in {row.bench for row in wanted}}
        jobs, keys = [], []
        for corner in corners:
            for bench in sorted(decks):
                jobs.append((decks[bench], folder / bench / corner, corner, cell, None))
                keys.append((bench, corner, None))
                if bench in study.sampled:
                    for seed in seeds:
                        jobs.append((decks[bench], folder / bench / f"{corner}_sample_{seed}", corner, cell, seed))
                        keys.append((bench, corner, seed))
        results = dict(zip(keys, _runs(jobs, workers)))
        for result in results.values():
            if isinstance(result, Exception) and not evaluation.error:
                evaluation.error = str(result)
        for row in wanted:
            for corner in corners:
                evaluation.figures[(row.name, corner)] = _judged(row, corner, results, seeds)
        evaluation.benches += tuple(sorted(decks))
        return [row.excess(*evaluation.figures[(row.name, corner)]) for row in wanted for corner in corners]

    fast = stage(FAST)
    if all(value <= 0 for value in fast):
        stage(slow)
    return evaluation


def _figure(result, name):
    if isinstance(result, Exception) or result is None:
        return None
    return result.get(name)


def _judged(row, corner, results, seeds):
    if not row.samples:
        value = _figure(results.get((row.bench, corner, None)), row.figure)
        return value, value
    values = [_figure(results.get((row.bench, corner, seed)), row.figure) for seed in seeds]
    if len(values) < 2 or any(value is None for value in values):
        return None, None
    if row.statistic == "3sigma":
        mean, sigma = statistics.fmean(values), statistics.stdev(values)
        return mean - 3 * sigma, mean + 3 * sigma
    return min(values), max(values)


def constraints(evaluation, rows, corners):
    """One value a row and corner, positive where the row is missed or its figure missing or not run."""
    values = []
    for row in rows:
        for corner in corners:
            least, greatest = evaluation.figures.get((row.name, corner), (None, None))
            values.append(row.excess(least, greatest))
    return values


def worst_corner(evaluation, row, corners):
    """(figure, corner) of the corner at which ROW's figure is greatest, or (None, None) where one is missing."""
    found = []
    for corner in corners:
        least, greatest = evaluation.figures.get((row.name, corner), (None, None))
        if greatest is None or not math.isfinite(greatest):
            return None, None
        found.append((greatest, corner))
    return max(found)


def sampler(seed):
    import optuna
    return optuna.samplers.TPESampler(seed=seed, multivariate=True)


def feasible(trial):
    """Whether a finished trial met every constraint; one with none set is not feasible."""
    values = list(trial.constraints.values()) if trial.constraints else []
    return bool(values) and all(value <= 0 for value in values)


# THE HAND MODEL'S START
def model_excess(candidate, rules, corners, data):
    """(predicted worst-corner supply current in nA, how far the start rules are missed, over their limits)."""
    predictions = [model.predict(candidate, corner, data) for corner in corners]
    pair = candidate["pair"]
    misses = [1 - pair.w * pair.l / rules.least_pair_area_um2]
    for item in predictions:
        misses.append(1 - item["crossover"] / (rules.least_crossover_khz * 1e3))
        least = min(item["bias_drop"], item["top_drop"], item["bottom_drop"])
        misses.append(1 - least / (rules.least_drop_ut * item["thermal_voltage"]))
        misses.append(1 - item["fhp"] / rules.least_fhp_hz)
        misses.append(item["fhp"] / rules.greatest_fhp_hz - 1)
    return max(item["supply_current"] for item in predictions) * 1e9, max(misses)


def propose(study, start_design, corners, data=None, log=print):
    """The sizing of least predicted worst-corner supply current that meets the start rules at
    every corner, from a study of study.start.candidates trials on the hand model; None if none does."""
    import optuna

    rules = study.start
    data = data or model.load_fits()

    def objective(trial):
        values = {item.field: item.suggest(trial) for item in study.parameters}
        try:
            current, excess = model_excess(apply(start_design, values), rules, corners, data)
        except (sizing.SizingError, model.ModelError):
            current, excess = MISSING, MISSING
        trial.set_constraint("start", excess)
        return current

    search = optuna.create_study(sampler=sampler(study.seed), direction="minimize")
    search.optimize(objective, n_trials=rules.candidates)
    met = [trial for trial in search.trials if feasible(trial)]
    if not met:
        log(f"start: none of {rules.candidates} trials on the hand model meets the start rules")
        return None
    best = min(met, key=lambda trial: trial.value)
    log(f"start: the hand model proposes trial {best.number} of its {rules.candidates}, "
        f"{best.value:.1f} nA predicted at the worst corner")
    return {name: round(value, 6) for name, value in best.params.items()}


# LOG
def objective_columns(study):
    """The log's objective columns: one for a single objective, one for each objective of a front."""
    return [f"objective.{name}" for name in study.objectives] if study.objectives else ["objective"]


def columns(study, rows, corners):
    names = ["trial", "seed"] + [item.field for item in study.parameters]
    names += [f"{row.name}@{corner}" for row in rows for corner in corners]
    return names + ["benches", "feasible", *objective_columns(study), "seconds", "error"]


def _number(value):
    return "" if value is None else f"{value:.6g}"


def log_line(study, rows, corners, number, values, evaluation, feasible, objective, seconds):
    """One line of the log; OBJECTIVE is a figure, or a list of them for a front."""
    line = [number, study.seed] + [_number(values.get(item.field)) for item in study.parameters]
    for row in rows:
        for corner in corners:
            least, greatest = evaluation.figures.get((row.name, corner), (None, None))
            line.append(_number(None if least is None else row.worst(least, greatest)))
    objectives = objective if isinstance(objective, (list, tuple)) else [objective]
    return line + [" ".join(evaluation.benches), "yes" if feasible else "no", *map(_number, objectives),
                   f"{seconds:.1f}", evaluation.error.replace("\n", " ")]


def read_log(path):
    with Path(path).open(newline="") as stream:
        return list(csv.DictReader(stream))


# STUDY
def run_study(design_path, study_path, csv_path, build, best_path=None, start=True, trials=None, corners=None,
              workers=None, stop_at_feasible=False, log=print):
    """Run or continue the study; return (trial number, value, sizing) of the best feasible trial or None."""
    import warnings

    import optuna
    from optuna.trial import TrialState
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)

    study = load_study(study_path)
    if study.objectives:
        raise OptimiseError(f"{study_path} names {len(study.objectives)} objectives; its front is run by run_front")
    design = sizing.load(design_path)
    rows, later, all_corners = load_rows(study.config, study.sampled, study.margins)
    corners = corners or all_corners
    if any(corner not in all_corners for corner in corners):
        raise OptimiseError(f"corners {corners} are not all in {study.config}")
    objective_rows = [row for row in rows if row.name == study.objective]
    if len(objective_rows) != 1 or objective_rows[0].samples:
        raise OptimiseError(f"objective {study.objective!r} is not a row judged without samples")
    objective_row = objective_rows[0]
    trials = trials or study.trials
    workers = workers or os.cpu_count() or 1
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    csv_path = Path(csv_path)

    name = f"{design.block}-seed{study.seed}-{'start' if start else 'nostart'}-{'-'.join(corners)}"
    storage = f"sqlite:///{build / 'study.db'}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    existing = [summary.study_name for summary in optuna.get_all_study_summaries(storage)]
    if name not in existing and csv_path.exists():
        raise OptimiseError(f"{csv_path} exists, and {build / 'study.db'} has no study {name} to continue; "
                            f"move the log away or name another with --csv")
    optuna_study = optuna.create_study(study_name=name, storage=storage, sampler=sampler(study.seed),
                                       direction="minimize", load_if_exists=True)
    for trial in optuna_study.get_trials(deepcopy=False, states=(TrialState.RUNNING, TrialState.WAITING)):
        if trial.state == TrialState.RUNNING:
            optuna_study.tell(trial.number, state=TrialState.FAIL)
            log(f"trial {trial.number}: stopped before it finished, so it is run again")

    log(f"study {name}: {len(study.parameters)} parameters, {trials} trials, corners {' '.join(corners)}")
    log(f"rows judged: {', '.join(row.name for row in rows)}")
    log(f"rows left to signoff sim on the chosen sizing: {', '.join(row.name for row in later) or 'none'}")
    if study.samples:
        log(f"rows with samples are estimated on {study.samples} mismatch samples (seeds {study.seeds[0]} to "
            f"{study.seeds[-1]}) of "
            f"{', '.join(study.sampled)} at each corner: statistic 3sigma as the mean and 3 sample standard "
            f"deviations, the others as the least and greatest sample; the chosen sizing is held to the "
            f"specification's own sample count by signoff sim")

    done = [trial for trial in optuna_study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]
    if not done and not csv_path.exists():
        csv_path.parent.mkdir(parents=True, exist_ok=True)
        with csv_path.open("w", newline="") as stream:
            csv.writer(stream).writerow(columns(study, rows, corners))
        if start and study.start:
            proposal = propose(study, design, corners, log=log)
            if proposal:
                optuna_study.enqueue_trial(proposal)
        elif start:
            values = design_values(study, design)
            optuna_study.enqueue_trial(values)
            log("start: the study file has no [start] rules, so the sizing the study starts from is the first trial")

    best = _best(optuna_study, design, log)
    while True:
        done = [trial for trial in optuna_study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]
        if len(done) >= trials or (stop_at_feasible and best):
            break
        trial = optuna_study.ask()
        began = time.monotonic()
        values = {item.field: item.suggest(trial) for item in study.parameters}
        try:
            candidate = apply(design, values)
        except sizing.SizingError as error:
            evaluation = Evaluation(error=f"sizing: {error}")
        else:
            evaluation = evaluate(candidate, build / f"trial_{trial.number}", study, rows, corners, workers)
        limits = constraints(evaluation, rows, corners)
        current, _ = worst_corner(evaluation, objective_row, corners)
        feasible = all(value <= 0 for value in limits)
        objective = current if current is not None else MISSING
        seconds = time.monotonic() - began
        keys = [f"{row.name}@{corner}" for row in rows for corner in corners]
        for key, value in zip(keys, limits):
            trial.set_constraint(key, value)
        trial.set_user_attr("error", evaluation.error)
        with csv_path.open("a", newline="") as stream:
            csv.writer(stream).writerow(log_line(study, rows, corners, trial.number, values, evaluation, feasible,
                                                 current, seconds))
        optuna_study.tell(trial, objective)
        if feasible and (best is None or objective < best[1]):
            best = (trial.number, objective, candidate)
        state = (f"feasible, {objective:.1f} {objective_row.unit}" if feasible else
                 f"infeasible ({_first_miss(rows, corners, limits, evaluation.error)})")
        best_text = f"{best[1]:.1f} {objective_row.unit} (trial {best[0]})" if best else "none"
        log(f"trial {len(done) + 1} of {trials} (number {trial.number}): {state}; best feasible so far {best_text}; "
            f"{seconds:.0f} s")

    if best and best_path:
        write_best(best, design_path, study_path, best_path)
        log(f"wrote {best_path} from trial {best[0]}")
    return best


# FRONT OF TWO OR MORE OBJECTIVES
def front(points):
    """Indices of the POINTS (tuples of figures to minimise) that no other point dominates."""
    kept = []
    for index, point in enumerate(points):
        if not any(all(a <= b for a, b in zip(other, point)) and any(a < b for a, b in zip(other, point))
                   for other in points):
            kept.append(index)
    return kept


def run_front(design_path, study_path, csv_path, build, start=True, trials=None, corners=None, workers=None,
              log=print):
    """Run or continue the study of a front; return [(trial number, objective figures)] of its
    feasible front, in trial order."""
    import warnings

    import optuna
    from optuna.trial import TrialState
    warnings.filterwarnings("ignore", category=optuna.exceptions.ExperimentalWarning)

    study = load_study(study_path)
    if not study.objectives:
        raise OptimiseError(f"{study_path} names one objective; it is run by run_study")
    if study.start:
        raise OptimiseError(f"{study_path}: the hand model's [start] serves a study of one objective")
    design = sizing.load(design_path)
    rows, later, all_corners = load_rows(study.config, study.sampled, study.margins)
    goals = objective_rows(study.config, study.objectives)
    corners = corners or all_corners
    if any(corner not in all_corners for corner in corners):
        raise OptimiseError(f"corners {corners} are not all in {study.config}")
    slow = SLOW + tuple(sorted({row.bench for row in goals} - set(FAST + SLOW)))
    logged = rows + [row for row in goals if row.name not in {item.name for item in rows}]
    trials = trials or study.trials
    workers = workers or os.cpu_count() or 1
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    csv_path = Path(csv_path)

    name = f"{design.block}-seed{study.seed}-front-{'start' if start else 'nostart'}-{'-'.join(corners)}"
    storage = f"sqlite:///{build / 'study.db'}"
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    existing = [summary.study_name for summary in optuna.get_all_study_summaries(storage)]
    if name not in existing and csv_path.exists():
        raise OptimiseError(f"{csv_path} exists, and {build / 'study.db'} has no study {name} to continue; "
                            f"move the log away or name another with --csv")
    optuna_study = optuna.create_study(study_name=name, storage=storage, sampler=sampler(study.seed),
                                       directions=["minimize"] * len(goals), load_if_exists=True)
    for trial in optuna_study.get_trials(deepcopy=False, states=(TrialState.RUNNING,)):
        optuna_study.tell(trial.number, state=TrialState.FAIL)
        log(f"trial {trial.number}: stopped before it finished, so it is run again")

    log(f"study {name}: {len(study.parameters)} parameters, {trials} trials, corners {' '.join(corners)}")
    log(f"objectives, each the worst corner: {', '.join(f'{row.name} ({row.unit})' for row in goals)}")
    log("rows judged, with their margins: " + ", ".join(f"{row.name} {row.margin:g} {row.unit}".rstrip()
                                                       for row in rows))
    log(f"rows left to signoff sim on the chosen sizing: {', '.join(row.name for row in later) or 'none'}")
    log(f"rows with samples are estimated on {study.samples} mismatch samples (seeds {study.seeds[0]} to "
        f"{study.seeds[-1]}, the draw of signoff sim --seed {study.sample_seed}) of {', '.join(study.sampled)}")
    log(f"benches after the fast rows are met: {', '.join(slow)}")

    done = [trial for trial in optuna_study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]
    if not done and not csv_path.exists():
        csv_path.parent.mkdir(parents=True, exist_ok=True)
        with csv_path.open("w", newline="") as stream:
            csv.writer(stream).writerow(columns(study, logged, corners))
        if start:
            optuna_study.enqueue_trial(design_values(study, design))
            log("start: the sizing the study starts from is the first trial")

    while True:
        done = [trial for trial in optuna_study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]
        if len(done) >= trials:
            break
        trial = optuna_study.ask()
        began = time.monotonic()
        values = {item.field: item.suggest(trial) for item in study.parameters}
        try:
            candidate = apply(design, values)
        except sizing.SizingError as error:
            evaluation = Evaluation(error=f"sizing: {error}")
        else:
            evaluation = evaluate(candidate, build / f"trial_{trial.number}", study, logged, corners, workers, slow)
        limits = constraints(evaluation, rows, corners)
        figures = [worst_corner(evaluation, row, corners)[0] for row in goals]
        feasible_trial = all(value <= 0 for value in limits) and None not in figures
        seconds = time.monotonic() - began
        for key, value in zip([f"{row.name}@{corner}" for row in rows for corner in corners], limits):
            trial.set_constraint(key, value)
        trial.set_constraint("objectives", 0.0 if None not in figures else MISSING)
        trial.set_user_attr("error", evaluation.error)
        with csv_path.open("a", newline="") as stream:
            csv.writer(stream).writerow(log_line(study, logged, corners, trial.number, values, evaluation,
                                                 feasible_trial, figures, seconds))
        optuna_study.tell(trial, [MISSING if value is None else value for value in figures])
        points = feasible_points(optuna_study)
        shown = ", ".join(f"{value:.1f} {row.unit}" for value, row in zip(figures, goals) if value is not None)
        state = f"feasible, {shown}" if feasible_trial else \
            f"infeasible ({_first_miss(rows, corners, limits, evaluation.error)})"
        log(f"trial {len(done) + 1} of {trials} (number {trial.number}): {state}; front of {len(points)} "
            f"feasible trials; {seconds:.0f} s")

    points = feasible_points(optuna_study)
    for number, figures in points:
        log(f"front: trial {number}, " + ", ".join(f"{value:.1f} {row.unit}" for value, row in zip(figures, goals)))
    return points


def feasible_points(optuna_study):
    """[(trial number, objective figures)] of the front of the feasible complete trials."""
    from optuna.trial import TrialState
    met = [trial for trial in optuna_study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,))
           if feasible(trial)]
    return [(met[index].number, tuple(met[index].values)) for index in front([tuple(trial.values) for trial in met])]


def _first_miss(rows, corners, limits, error=""):
    """The first row and corner missed by a figure, else the first failed run, else the first
    row and corner whose figure is missing or not run."""
    keys = [f"{row.name} at {corner}" for row in rows for corner in corners]
    missed = [key for key, value in zip(keys, limits) if 0 < value < MISSING]
    if missed:
        return missed[0]
    if error:
        return error
    absent = [key for key, value in zip(keys, limits) if value >= MISSING]
    return f"{absent[0]}, no figure" if absent else ""


def _best(optuna_study, design, log=print):
    """(trial number, value, sizing) of the best feasible complete trial in storage, or None.
    A stored trial that the sizing reader now refuses is passed over, and said so."""
    from optuna.trial import TrialState
    best = None
    for trial in optuna_study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)):
        if not feasible(trial) or (best and trial.value >= best[1]):
            continue
        try:
            best = (trial.number, trial.value, apply(design, trial.params))
        except sizing.SizingError as error:
            log(f"trial {trial.number}: feasible in storage, passed over because the sizing reader refuses it ({error})")
    return best


def write_best(best, design_path, study_path, path):
    number, value, candidate = best
    comment = (f"{candidate.block}: generated by {GENERATOR} {design_path} --study {study_path}, do not edit.\n"
               f"Trial {number} of the study, the least worst-corner supply current of its feasible trials that\n"
               f"the sizing reader takes "
               f"({value:.1f} nA on the schematic, offset estimated on the study's samples).")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(sizing.dump(candidate, comment))


# ONE LOGGED TRIAL
def logged_trial(design, study, log_path, number):
    """(sizing, log record) of trial NUMBER of the log at LOG_PATH, its parameters set on DESIGN."""
    try:
        records = [record for record in read_log(log_path) if record.get("trial") == str(number)]
    except OSError as error:
        raise OptimiseError(f"{log_path}: cannot read ({error.strerror})") from None
    if len(records) != 1:
        raise OptimiseError(f"{log_path}: {len(records)} trials numbered {number}")
    record = records[0]
    values = {}
    for parameter in study.parameters:
        try:
            values[parameter.field] = float(record[parameter.field])
        except (KeyError, TypeError, ValueError):
            raise OptimiseError(f"{log_path}: trial {number} has no figure for {parameter.field}") from None
    return apply(design, values), record


def write_trial(design_path, study_path, log_path, number, out):
    """Write the sizing of one feasible logged trial to OUT, naming the command and the study."""
    study = load_study(study_path)
    candidate, record = logged_trial(sizing.load(design_path), study, log_path, number)
    if record.get("feasible") != "yes":
        raise OptimiseError(f"{log_path}: trial {number} is not feasible")
    figures = ", ".join(f"{name} {record[column]}" for column, name in
                        zip(objective_columns(study), study.objectives or (study.objective,)))
    comment = (f"{candidate.block}: generated by {GENERATOR} {design_path} --study {study_path} --trial {number}, "
               f"do not edit.\n"
               f"Trial {number} of the study ({log_path}), worst corner on the schematic: {figures}.")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text(sizing.dump(candidate, comment))
    return candidate


def main(design_path, study_path, csv_path, build, best_path, start=True, trials=None, corners=None, workers=None,
         stop_at_feasible=False):
    show = lambda line: print(line, flush=True)  # noqa: E731
    try:
        if load_study(study_path).objectives:
            if best_path or stop_at_feasible:
                raise OptimiseError("a study of a front has no one best trial: --best and --stop-at-feasible "
                                    "serve a study of one objective")
            points = run_front(design_path, study_path, csv_path, build, start, trials, corners, workers, log=show)
            print(f"optimise: {len(points)} feasible trials on the front")
            return 0 if points else 1
        best = run_study(design_path, study_path, csv_path, build, best_path, start, trials, corners, workers,
                         stop_at_feasible, log=show)
    except (OptimiseError, sizing.SizingError, model.ModelError) as error:
        print(f"crisp optimise: {error}", file=sys.stderr)
        return 2
    if best is None:
        print("optimise: no feasible trial")
        return 1
    print(f"optimise: best feasible trial {best[0]}, {best[1]:.1f} nA")
    return 0
