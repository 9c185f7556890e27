import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SPEC = importlib.util.spec_from_file_location("mutate", ROOT / "runs" / "bench_mutations" / "mutate.py")
campaign = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(campaign)

# The two-trial study on the block takes most of a minute and checks repeatability, not the
# constraints, and the samples' test runs signoff sim on a build that a copy does not have, so
# both are left out of every copy.
campaign.TITLE = "Constraint mutations"
campaign.TARGET = "crisp/optimise.py"
campaign.TESTS = ("tests/test_optimise.py --deselect tests/test_optimise.py::test_two_trials_at_tt_repeat "
                  "--deselect tests/test_optimise.py::test_a_study_sample_is_signoffs_seeded_draw_and_not_its_fixed_one")
campaign.RESULTS = ROOT / "runs" / "optimise" / "mutations.txt"

# MUTATIONS
# Name, what it breaks, old text of crisp/optimise.py, new text.
campaign.MUTATIONS = [
    # limits
    ("low_limit_ignored", "a row's minimum is never checked",
     "        if self.low is not None:\n            amounts.append(self.low + self.margin - least)",
     "        if False:\n            amounts.append(self.low + self.margin - least)"),
    ("high_limit_ignored", "a row's maximum is never checked",
     "        if self.high is not None:\n            amounts.append(greatest - (self.high - self.margin))",
     "        if False:\n            amounts.append(greatest - (self.high - self.margin))"),
    ("low_limit_on_greatest", "the minimum is held against the greatest figure",
     "amounts.append(self.low + self.margin - least)",
     "amounts.append(self.low + self.margin - greatest)"),
    ("limit_slack", "a figure 1% of the row's scale past a limit counts as met",
     "        return max(amounts) / self.scale",
     "        return max(amounts) / self.scale - 0.01"),
    ("limit_exclusive", "a figure on its limit counts as a miss",
     "        return max(amounts) / self.scale",
     "        return max(amounts) / self.scale + 1e-12"),

    # missing figures
    ("missing_is_met", "a missing figure counts as met",
     "                return MISSING\n        amounts",
     "                return 0.0\n        amounts"),
    ("nan_taken", "a figure that is not finite is judged as a number",
     "or isinstance(value, bool) or not isinstance(value, (int, float)) \\\n"
     "                    or not math.isfinite(value):",
     "or isinstance(value, bool) or not isinstance(value, (int, float)):"),
    ("not_run_is_zero", "a row and corner that never ran reads as figure 0",
     "least, greatest = evaluation.figures.get((row.name, corner), (None, None))\n"
     "            values.append",
     "least, greatest = evaluation.figures.get((row.name, corner), (0.0, 0.0))\n"
     "            values.append"),
    ("failed_sample_dropped", "a failed mismatch sample is left out of the estimate",
     "    if len(values) < 2 or any(value is None for value in values):",
     "    values = [value for value in values if value is not None]\n"
     "    if len(values) < 2:"),

    # worst figures
    ("worst_corner_least", "the objective takes the corner of least current",
     "    return max(found)",
     "    return min(found)"),
    ("worst_end_swapped", "the worst end of a two-sided row is the one further inside",
     "return least if self.low - least >= greatest - self.high else greatest",
     "return least if self.low - least <= greatest - self.high else greatest"),
    ("samples_first_and_last", "a row without a statistic takes the first and last sample",
     "    return min(values), max(values)",
     "    return values[0], values[-1]"),

    # 3 sigma estimate
    ("two_sigma", "the offset estimate takes 2 sigma",
     "return mean - 3 * sigma, mean + 3 * sigma",
     "return mean - 2 * sigma, mean + 2 * sigma"),
    ("population_sigma", "the standard deviation of the samples is taken without Bessel's correction",
     "statistics.stdev(values)",
     "statistics.pstdev(values)"),
    ("mean_left_out", "the estimate is centred on zero",
     "return mean - 3 * sigma, mean + 3 * sigma",
     "return -3 * sigma, 3 * sigma"),

    # design margins
    ("low_margin_ignored", "a row's minimum is held without its margin",
     "amounts.append(self.low + self.margin - least)",
     "amounts.append(self.low - least)"),
    ("high_margin_ignored", "a row's maximum is held without its margin",
     "amounts.append(greatest - (self.high - self.margin))",
     "amounts.append(greatest - self.high)"),
    ("high_margin_outward", "the margin moves a maximum out instead of in",
     "amounts.append(greatest - (self.high - self.margin))",
     "amounts.append(greatest - (self.high + self.margin))"),
    ("margin_not_set", "the study's margins never reach the rows",
     "            row.margin = margins[name]",
     "            pass"),

    # the study's own samples
    ("sample_seed_ignored", "the study draws the seeds 1 to samples, signoff's fixed draw",
     "        if not self.sample_seed:",
     "        if True:"),

    # the front
    ("front_keeps_dominated", "a point worse in one figure and equal in the other stays on the front",
     "any(a < b for a, b in zip(other, point))",
     "all(a < b for a, b in zip(other, point))"),
    ("front_drops_trades", "a point that trades one figure for the other is dropped",
     "if not any(all(a <= b for a, b in zip(other, point))",
     "if not any(any(a <= b for a, b in zip(other, point))"),

    # feasibility of a stored trial
    ("stored_feasible_without_constraints", "a stored trial with no constraints counts as feasible",
     "    return bool(values) and all(value <= 0 for value in values)",
     "    return all(value <= 0 for value in values)"),
]

if __name__ == "__main__":
    campaign.main()
