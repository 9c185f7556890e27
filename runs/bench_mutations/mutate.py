import os
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[2]
PYTHON = ROOT / ".venv" / "bin" / "python"
TARGET = "crisp/benches.py"
TESTS = "tests/test_benches.py"
RESULTS = ROOT / "runs" / "bench_mutations" / "results.txt"
TITLE = "Bench mutations"
WORKERS = 2

# MUTATIONS
# Name, what it breaks, old text of crisp/benches.py, new text. Every old text must occur
# exactly once, so a few carry the line after them to tell the ac and gate_bias decks apart.
MUTATIONS = [
    # title
    ("title_commented", "deck title line turned into a comment",
     'f"{block} {title}",',
     'f"* {block} {title}",'),

    # operating point
    ("supply_ignores_vref_draw", "supply current leaves out current drawn out of vref",
     '"let supply_current = vdd_current + (vref_current + abs(vref_current)) / 2",',
     '"let supply_current = vdd_current",'),
    ("supply_credits_vref_push", "supply current credits current pushed into vref",
     '"let supply_current = vdd_current + (vref_current + abs(vref_current)) / 2",',
     '"let supply_current = vdd_current + vref_current",'),
    ("vdd_current_sign", "vdd current read with the wrong sign",
     '"let vdd_current = -i(vdd) * 1e9",',
     '"let vdd_current = i(vdd) * 1e9",'),
    ("offset_sign", "offset taken as vref - out",
     '"let offset = (v(out) - v(vref)) * 1e3",',
     '"let offset = (v(vref) - v(out)) * 1e3",'),
    ("gp_drop_sign", "gp drop of the op and gate_bias decks taken as vref - gp",
     '"let gp_drop = (v(xdut.gp) - v(vref)) * 1e3",',
     '"let gp_drop = (v(vref) - v(xdut.gp)) * 1e3",'),
    ("gn_drop_sign", "gn drop of the op and gate_bias decks taken as gn - out",
     '"let gn_drop = (v(out) - v(xdut.gn)) * 1e3",',
     '"let gn_drop = (v(xdut.gn) - v(out)) * 1e3",'),

    # ac
    ("bandwidth_in_hz", "bandwidth printed in Hz instead of kHz",
     '"let bandwidth = bandwidth_hz / 1e3",',
     '"let bandwidth = bandwidth_hz",'),
    ("bandwidth_rising", "bandwidth taken on the rising crossing",
     '"meas ac bandwidth_hz when vm(out)=corner_level fall=last",',
     '"meas ac bandwidth_hz when vm(out)=corner_level rise=1",'),
    ("bandwidth_at_half", "bandwidth taken at half the gain instead of -3 dB",
     '"let corner_level = gain / sqrt(2)",\n        "meas ac bandwidth_hz',
     '"let corner_level = gain / 2",\n        "meas ac bandwidth_hz'),

    # tran
    ("thd_doubled", "THD printed twice its value",
     '"let thd = thd11",',
     '"let thd = 2 * thd11",'),
    ("thd_wrong_fundamental", "fourier taken at twice the figure frequency",
     'f"fourier {FIGURE_HZ} out",',
     'f"fourier {2 * FIGURE_HZ} out",'),
    ("thd_two_harmonics", "THD over harmonic 2 only instead of 2 to 9",
     '"set nfreqs=10",',
     '"set nfreqs=3",'),
    ("drive_double_swing", "drive set for 1.4 Vpp at the output instead of 0.7 Vpp",
     'f"let amplitude = {OUTPUT_VPP / 2} / small_signal_gain",',
     'f"let amplitude = {OUTPUT_VPP} / small_signal_gain",'),
    ("thd_probes_gn", "tran bench probes gn again, which a short across the pseudo-resistor removes",
     '*_driven_transient(["out"]),',
     '*_driven_transient(["out", "xdut.gn"]),'),

    # settling
    ("settle_window_short", "drift taken over 4 periods instead of 40",
     "SETTLE_PERIODS = 40",
     "SETTLE_PERIODS = 4"),
    ("settle_window_long", "drift taken over 200 periods instead of 40",
     "SETTLE_PERIODS = 40",
     "SETTLE_PERIODS = 200"),
    ("gate_drifts_of_out", "gate_bias bench takes its drifts from out instead of gp and gn",
     '*_driven_transient(["xdut.gp", "xdut.gn"]),\n        *_echo("gp_drift", "gn_drift"),',
     '*_driven_transient(["out"]),\n        "let gp_drift = out_drift",\n        "let gn_drift = out_drift",\n'
     '        *_echo("gp_drift", "gn_drift"),'),
    ("gn_dropped", "gn left out of the gate_bias transient",
     '*_driven_transient(["xdut.gp", "xdut.gn"]),',
     '*_driven_transient(["xdut.gp"]),'),
    ("cycle_half_period", "cycle means taken over half a period",
     "period_points = round(1e6 / FIGURE_HZ / STEP_US)",
     "period_points = round(1e6 / FIGURE_HZ / STEP_US / 2)"),
    ("drift_in_volts", "drifts printed in V, so the 1 mV of the settling rows reads as 1 V",
     '"let {name}_drift = abs({name}_last - mean({node}[earlier, earlier + span])) * 1e3",',
     '"let {name}_drift = abs({name}_last - mean({node}[earlier, earlier + span]))",'),

    # psrr
    ("psrr_inverted", "PSRR ratio taken as supply gain over signal gain",
     '"let psrr = 20 * log10($signal_gain / supply_gain)",',
     '"let psrr = 20 * log10(supply_gain / $signal_gain)",'),
    ("psrr_signal_left_on", "input drive left on during the supply run",
     '"alter vin ac = 0",\n',
     ""),

    # noise
    ("noise_band_in_deck", "noise sweep stops at 1 kHz in the deck",
     'f"noise v(out) vin dec 20 {low:g} {high:g}",',
     'f"noise v(out) vin dec 20 {low:g} 1e3",'),
    ("noise_band_constant", "NOISE_BAND_HZ upper limit set to 1 kHz instead of the 10 kHz of the limits",
     "NOISE_BAND_HZ = (1, 10e3)",
     "NOISE_BAND_HZ = (1, 1e3)"),
    ("noise_in_volts", "input noise printed in V instead of uV",
     '"let input_noise = inoise_total * 1e6",',
     '"let input_noise = inoise_total",'),

    # gate bias
    ("conductance_without_2pi", "conductance computed without 2 pi",
     '"let conductance = 2 * pi * fhp * unit_pf",',
     '"let conductance = fhp * unit_pf",'),
    ("unit_pf_without_2pi", "unit capacitance computed without 2 pi",
     'f"let unit_pf = unit_current / (2 * pi * {FIGURE_HZ}) * 1e12",',
     'f"let unit_pf = unit_current / {FIGURE_HZ} * 1e12",'),
    ("fhp_falling", "fhp taken on the falling crossing",
     '"meas ac fhp when vm(out)=corner_level rise=1",',
     '"meas ac fhp when vm(out)=corner_level fall=1",'),
    ("feedback_factor_inverted", "feedback factor taken as out over gn",
     '"let feedback_factor = gn_low / out_low",',
     '"let feedback_factor = out_low / gn_low",'),

    # loop
    ("loop_sign", "loop gain negated (T -> -T)",
     '"let loop_gain = double_injection / (1 - double_injection)",',
     '"let loop_gain = -double_injection / (1 - double_injection)",'),
    ("double_injection_sign", "cross term of the double injection with the wrong sign",
     '"let double_injection = 2 * (iv * vi - vv * ii) + vv + ii",',
     '"let double_injection = 2 * (vv * ii - iv * vi) + vv + ii",'),
    ("loop_inverse", "loop gain taken as 1/T",
     '"let loop_gain = double_injection / (1 - double_injection)",',
     '"let loop_gain = (1 - double_injection) / double_injection",'),
    ("phase_margin_mirrored", "phase margin taken as 180 - phase",
     '"let phase_margin = 180 + crossover_phase",',
     '"let phase_margin = 180 - crossover_phase",'),
    ("crossover_in_hz", "crossover printed in Hz instead of kHz",
     '"let crossover = crossover_hz / 1e3",',
     '"let crossover = crossover_hz",'),
    ("crossover_rising", "crossover and its phase taken on a rising crossing",
     '"meas ac crossover_hz when loop_magnitude=1 fall=1",\n'
     '        "meas ac crossover_phase find loop_phase when loop_magnitude=1 fall=1",',
     '"meas ac crossover_hz when loop_magnitude=1 rise=1",\n'
     '        "meas ac crossover_phase find loop_phase when loop_magnitude=1 rise=1",'),
    ("loop_gain_at_400", "loop gain read at 400 Hz instead of the figure frequency",
     'f"meas ac magnitude_200 find loop_magnitude at={FIGURE_HZ}",',
     'f"meas ac magnitude_200 find loop_magnitude at={2 * FIGURE_HZ}",'),
    ("start_phase_limit_91", "start phase accepted up to 91 degrees",
     '"if abs(start_phase) < 90",',
     '"if abs(start_phase) < 91",'),
    ("loop_sweep_to_100meg", "loop sweep runs to 100 MHz instead of 10 MHz",
     'LOOP_SWEEP = "dec 100 1m 10meg"',
     'LOOP_SWEEP = "dec 100 1m 100meg"'),
    ("loop_sweep_from_1hz", "loop sweep starts at 1 Hz instead of 1 mHz",
     'LOOP_SWEEP = "dec 100 1m 10meg"',
     'LOOP_SWEEP = "dec 100 1 10meg"'),
    ("probe_dc_offset", "voltage probe carries 0.3 mV at DC",
     '"vprobe fb out dc 0 ac 1",',
     '"vprobe fb out dc 0.3m ac 1",'),
]

print_lock = threading.Lock()


class Undecided(RuntimeError):
    """A run ended without a result that says pass or fail."""


def say(text):
    with print_lock:
        print(text, flush=True)


# COPY AND RUN
def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, check=True, capture_output=True).stdout


def check_mutations(source):
    names = [name for name, *_ in MUTATIONS]
    if len(set(names)) != len(names):
        raise SystemExit("mutate: mutation names repeat")
    for name, _, old, new in MUTATIONS:
        found = source.count(old)
        if found != 1:
            raise SystemExit(f"mutate: {name}: old text found {found} times in {TARGET}, "
                             f"not exactly once:\n{old}")
        if old == new:
            raise SystemExit(f"mutate: {name}: old and new text are the same")


def mutate(folder, old, new):
    path = folder / TARGET
    text = path.read_text()
    if text.count(old) != 1:
        raise Undecided(f"old text not found exactly once in {path}")
    path.write_text(text.replace(old, new))


def environment(folder):
    return dict(os.environ, PYTHONPATH=str(folder), PYTHONDONTWRITEBYTECODE="1")


def imported_target(folder):
    module = TARGET.removesuffix(".py").replace("/", ".")
    result = subprocess.run([str(PYTHON), "-c", f"import {module}; print({module}.__file__)"],
                            cwd=folder, env=environment(folder), capture_output=True, text=True)
    if result.returncode != 0:
        raise Undecided(f"import of crisp failed in {folder}:\n{result.stderr}")
    return Path(result.stdout.strip()).resolve()


def run_tests(folder, scratch):
    """Return the number of tests run and the ids of those that failed or errored."""
    report = scratch / "junit.xml"
    command = [str(PYTHON), "-m", "pytest", "-q", "--no-header", "-p", "no:cacheprovider",
               f"--basetemp={scratch / 'pytest'}", f"--junitxml={report}", *TESTS.split()]
    result = subprocess.run(command, cwd=folder, env=environment(folder), capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode not in (0, 1) or not report.is_file():
        raise Undecided(f"pytest exited {result.returncode} in {folder}:\n{log[-3000:]}")

    cases = ElementTree.parse(report).getroot().iter("testcase")
    count, failed = 0, []
    for case in cases:
        count += 1
        outcomes = {child.tag for child in case} & {"failure", "error", "skipped"}
        if "skipped" in outcomes:
            raise Undecided(f"{case.get('name')} was skipped in {folder}")
        if outcomes:
            failed.append(case.get("name"))
    if count == 0 or (result.returncode == 1) != bool(failed):
        raise Undecided(f"pytest exited {result.returncode} with {len(failed)} of {count} "
                        f"tests failed in {folder}:\n{log[-3000:]}")
    return count, failed


def trial(name, old, new):
    with tempfile.TemporaryDirectory(prefix=f"mutation_{name}_") as scratch:
        folder = Path(scratch).resolve() / "tree"
        folder.mkdir()
        subprocess.run(["tar", "-x", "-C", str(folder)], input=git("archive", "--format=tar", "HEAD"),
                       check=True)
        if old is not None:
            mutate(folder, old, new)
        location = imported_target(folder)
        if location != folder / TARGET:
            raise Undecided(f"{TARGET} came from {location}, not from the copy in {folder}")
        if old is not None and new not in location.read_text():
            raise Undecided(f"{location} does not hold the mutated text")
        return run_tests(folder, folder.parent)


# BASELINE
def main():
    if not PYTHON.is_file():
        raise SystemExit(f"mutate: no {PYTHON}")
    commit = git("rev-parse", "HEAD").decode().strip()
    check_mutations(git("show", f"HEAD:{TARGET}").decode())
    start = time.monotonic()

    say(f"baseline: unmutated copy of {commit[:12]}")
    total, failed = trial("baseline", None, None)
    if failed:
        raise SystemExit(f"mutate: the unmutated copy fails {len(failed)} of {total} tests: "
                         + ", ".join(failed))
    say(f"baseline: {total} passed")

    # MUTATED COPIES
    def one(mutation):
        name, breaks, old, new = mutation
        count, failed = trial(name, old, new)
        if count != total:
            raise Undecided(f"{name}: {count} tests ran, the baseline ran {total}")
        verdict = "CAUGHT" if failed else "MISSED"
        say(f"{name}: {verdict}, {len(failed)} of {count} failed")
        return name, breaks, failed, verdict

    # Pending runs are cancelled on the first undecided one, so it stops the script at once.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    futures = [pool.submit(one, mutation) for mutation in MUTATIONS]
    try:
        rows = [future.result() for future in futures]
    except BaseException:
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()

    # RESULTS
    elapsed = time.monotonic() - start
    missed = [name for name, _, _, verdict in rows if verdict == "MISSED"]
    lines = [f"{TITLE} of {TARGET} at {commit}, checked by {TESTS} ({total} tests).",
             f"{len(rows) - len(missed)} caught, {len(missed)} missed, run time {elapsed:.0f} s.",
             "Columns: mutation | what it breaks | failing tests | verdict.", ""]
    for name, breaks, failed, verdict in rows:
        lines.append(f"{name} | {breaks} | {', '.join(failed) if failed else 'none'} | {verdict}")
    RESULTS.write_text("\n".join(lines) + "\n")
    say(f"wrote {RESULTS.relative_to(ROOT)}: {len(rows) - len(missed)} caught, {len(missed)} missed "
        f"in {elapsed:.0f} s")
    if missed:
        say("missed: " + ", ".join(missed))
        sys.exit(1)


if __name__ == "__main__":
    main()
