"""Run the hand model's comparison on each trial of the front at or under the study's budget, and
print each trial's current, noise and the comparison's last line. A record, not a gate.

    .venv/bin/python runs/optimise/front_check.py DESIGN STUDY LOG > runs/optimise/stage4_front_model_check.txt
"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "runs" / "optimise"))

from crisp import optimise  # noqa: E402
from plot_front import front_of, points  # noqa: E402

BUILD = ROOT / "build" / "optimise" / "front_check"


def main(design, study_path, log):
    study = optimise.load_study(study_path)
    if study.budget_na is None:
        raise SystemExit(f"front_check: {study_path} names no budget")
    feasible, _ = points(optimise.read_log(log))
    chosen = [point for point in front_of(feasible) if point[1] <= study.budget_na]
    print(f"$ .venv/bin/python runs/optimise/front_check.py {design} {study_path} {log}")
    print(f"front trials at or under {study.budget_na:g} nA: {len(chosen)}")
    failed = 0
    for trial, current, noise in chosen:
        path = BUILD / f"trial{trial}.toml"
        optimise.write_trial(design, study_path, log, trial, path)
        result = subprocess.run([sys.executable, "-m", "crisp", "compare", str(path), "--build",
                                 str(BUILD / f"trial{trial}")], cwd=ROOT, capture_output=True, text=True)
        lines = result.stdout.strip().splitlines()
        verdict = lines[-1] if lines else f"no output ({result.stderr.strip().splitlines()[-1:]})"
        failed += not verdict.startswith("MODEL CHECK PASS")
        print(f"trial {trial}: {current:.1f} nA, {noise:.1f} uVrms: {verdict}")
        for line in lines:
            if line.endswith(" miss"):
                print(f"  {' '.join(line.split())}")
    print(f"{len(chosen) - failed} of {len(chosen)} pass the comparison")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    sys.exit(main(*sys.argv[1:]))
