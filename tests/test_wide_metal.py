import json
import re
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest
from conftest import case_folder, draw_stage4, failed, kit_folder, klayout, output

ROOT = Path(__file__).resolve().parent.parent
KIT = kit_folder()
DECK = KIT / "tech" / "drc" / "ihp-sg13g2.drc"
VALUES = KIT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
CHECK = ROOT / "rules" / "wide_metal.py"
VERDICT = "WIDE METAL"
RUNNING = 4    # KLayout processes at once
TIMEOUT = 300  # s

# RULE COLUMNS
# kit name, layer, kit key, neighbour width and plain space of the cases (um)
COLUMNS = [("M1.e", "Metal1", "M1_e", 0.16, 0.20)]
COLUMNS += [(f"M{n}.e", f"Metal{n}", "Mn_e", 0.20, 0.22) for n in range(2, 6)]
COLUMNS += [("TM2.bR", "TopMetal2", "TM2_bR", 2.0, 3.0)]
COLUMNS += [("M1.f", "Metal1", "M1_f", 0.16, 0.5)]
COLUMNS += [(f"M{n}.f", f"Metal{n}", "Mn_f", 0.20, 0.5) for n in range(2, 6)]
NAMES = [name for name, *_ in COLUMNS]
KINDS = ["width_at", "width_over", "space_under", "space_over", "run_at", "run_over", "pair_near_left",
         "pair_near_right", "pair_under"]
PAST = {"width_over", "space_under", "run_over", "pair_under"}
COLUMN = 100.0
BAND = 100.0
STEP = 0.01

KIT_VALUES = json.loads(VALUES.read_text())["drc_rules"]
RUNS = {kind: (f"{kind}.gds", {}) for kind in KINDS}
RUNS |= {"no_metal": ("no_metal.gds", {}), "missing": ("none.gds", {}), "garbled": ("garbled.gds", {}),
         "no_cell": ("width_at.gds", {"cell": "absent"})}


# RUNS
def kit_run(folder):
    code, _, err = klayout(DECK, "-b", TIMEOUT, input=folder / "cases.gds", report=folder / "cases.lyrdb",
                           topcell="cases", run_mode="flat", thr=1, no_feol="true", no_beol="true",
                           tables="metal1 metaln topmetal2", log=folder / "kit.log")
    assert code == 0, err
    return folder / "cases.lyrdb"


def generated_run(folder):
    gds = folder / "stage4.gds"
    draw_stage4(gds, TIMEOUT)
    return klayout(CHECK, timeout=TIMEOUT, gds=gds)


# Every KLayout run of the module is started here, at most RUNNING at once, because most of each run is KLayout's
# own start-up.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = case_folder(tmp_path_factory, "wide_metal", TIMEOUT)
    with ThreadPoolExecutor(RUNNING) as pool:
        kit = pool.submit(kit_run, folder)
        generated = pool.submit(generated_run, folder)
        started = {case: pool.submit(klayout, CHECK, timeout=TIMEOUT, gds=folder / name, **values)
                   for case, (name, values) in RUNS.items()}
        done = {case: future.result() for case, future in started.items()}
        done["kit"] = kit.result()
        done["generated"] = generated.result()
    done["bands"] = (folder / "bands.txt").read_text().split()
    return done


# EXPECTED
def kit_values(key):
    return KIT_VALUES[f"{key}_w"], KIT_VALUES[f"{key}_cr"], KIT_VALUES[key]


def length(run):
    return run + 2.0 if run == 10.0 else run + 1.0


def expected(kind):
    """The line each rule prints for a case, and its FAIL line or None."""
    found = {}
    for index, (name, layer, key, narrow, plain) in enumerate(COLUMNS):
        width, run, space = kit_values(key)
        x0, middle, wide = index * COLUMN, length(run) / 2, width + STEP

        # The .e rules also count the .f column of their layer, whose lines are all wide to them.
        drawn = 3 if kind.startswith("pair") else 1
        count = 0 if kind == "width_at" else drawn
        if name.startswith("M") and name.endswith(".e"):
            count += drawn
        head = f"  {name} {layer}: "
        counted = f"{count} wide part{'s' if count > 1 else ''}"
        if count == 0:
            found[name] = (head + "no wide line", None)
            continue
        if kind in ("width_at", "run_at"):
            found[name] = (head + f"{counted}, no facing shape within {2 * space:.3f} um", None)
            continue
        if kind.startswith("pair"):
            other = wide
            gap, x = {"pair_near_left": (space + 2 * STEP, x0 - (space + 2 * STEP) / 2),
                      "pair_near_right": (space + 2 * STEP, x0 + wide + (space + 2 * STEP) / 2),
                      "pair_under": (space - 3 * STEP, x0 + wide + (space - 3 * STEP) / 2)}[kind]
        else:
            other = narrow
            gap = {"width_over": plain, "space_under": space - STEP, "space_over": space + STEP,
                   "run_over": space - STEP}[kind]
            x = x0 + wide + gap / 2
        place = f"({x:.3f}, {middle:.3f})"
        line = head + f"{counted}, least space {gap:.3f} um at {place}, widths {wide:.3f} and {other:.3f} um"
        fail = None
        if kind in PAST:
            under = 2 if kind == "pair_under" else 1
            fail = (f"FAIL {name} {layer}: {under} space{'s' if under > 1 else ''} under {space:.3f} um, "
                    f"least {gap:.3f} um at {place}")
        found[name] = (line, fail)
    return found


def rule_lines(lines):
    return {line.split()[0]: line for line in lines if re.match(r"  \S+ \S+: ", line)}


# CHECK RESULTS
def test_rule_values_match_kit(runs):
    _, lines = output(runs["width_at"])
    typed = {}
    for line in lines:
        match = re.match(r"rule (\S+): width over ([\d.]+) um, run over ([\d.]+) um, least space ([\d.]+) um", line)
        if match:
            typed[match[1]] = tuple(float(value) for value in match.groups()[1:])
    keys = {"M1.e": "M1_e", "M1.f": "M1_f", "Mn.e": "Mn_e", "Mn.f": "Mn_f", "TM2.bR": "TM2_bR"}
    assert typed.keys() == keys.keys()
    for rule, key in keys.items():
        assert typed[rule] == pytest.approx(kit_values(key), abs=1e-6), rule


@pytest.mark.parametrize("kind", KINDS)
def test_case(runs, kind):
    code, lines = output(runs[kind])
    printed = rule_lines(lines)
    assert sorted(printed) == sorted(NAMES)
    fails = []
    for name, (line, fail) in expected(kind).items():
        assert printed[name] == line
        if fail:
            fails.append(fail)
    assert sorted(line for line in lines if line.startswith("FAIL")) == sorted(fails)
    assert lines[-1] == ("WIDE METAL FAIL" if kind in PAST else "WIDE METAL PASS")
    assert (code == 0) == (kind not in PAST)


@pytest.mark.parametrize("case, reason", [
    ("missing", "none.gds: no such file"), ("garbled", "garbled.gds: not a GDS file"),
    ("no_cell", "width_at.gds: no cell absent"),
    ("no_metal", "no shape on Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal2 in cell no_metal")])
def test_unreadable_or_empty_input_fails(runs, case, reason):
    failures = failed(output(runs[case]), VERDICT)
    assert len(failures) == 1 and failures[0].endswith(reason)


# KIT COMPARISON
def kit_flags(report, bands):
    """(case, rule, column) of every item of the kit's report, the case found by the band of the item's centre."""
    flagged = []
    for item in ElementTree.parse(report).getroot().find("items").iter("item"):
        category = item.findtext("category").strip("'")
        numbers = [float(number) for value in item.iter("value") for number in re.findall(r"-?[\d.]+", value.text)]
        x = sum(numbers[0::2]) / len(numbers[0::2])
        y = sum(numbers[1::2]) / len(numbers[1::2])
        index = round(x / COLUMN)
        flagged.append((bands[int(y // BAND)], category, NAMES[index] if 0 <= index < len(NAMES) else "inductor"))
    return flagged


# The kit's deck runs its separation check shielded, so the wide part of a wide line shields it from a wide
# neighbour and two wide lines under the least space go unflagged. The pair_under case, which this check fails,
# is therefore left out of the kit's run.
def test_kit_flags_exactly_the_cases_past_the_limit(runs):
    bands = runs["bands"]
    assert "pair_under" not in bands and len(bands) == len(KINDS) - 1
    flagged = kit_flags(runs["kit"], bands)
    assert all(category == column for _, category, column in flagged), flagged
    assert len(flagged) == len(set(flagged))

    past = {(kind, name) for kind in PAST - {"pair_under"} for name in NAMES}
    assert {(case, category) for case, category, _ in flagged} == past

    failing = set()
    for case in bands:
        for line in output(runs[case])[1]:
            if line.startswith("FAIL"):
                failing.add((case, line.split()[1]))
    assert failing == past


def test_generated_layout_passes(runs):
    code, lines, err = runs["generated"]
    assert code == 0, "\n".join(lines) + err
    assert lines[-1] == "WIDE METAL PASS"
    printed = rule_lines(lines)
    assert sorted(printed) == sorted(NAMES)
    for line in printed.values():
        assert re.search(r"no wide line$|wide parts?, (no facing shape within|least space)", line), line
