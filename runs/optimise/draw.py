"""Draw 300 mismatch samples of the op bench for one sizing at chosen corners, on the schematic
or on the extracted layout, and hold the output offset of each disjoint 40-sample set of the draw
to the offset row.

The sizing is copied over designs/BLOCK.toml in a clone of HEAD beside the project, and the
draw is signoff sim's with --seed SEED, which signoff run never takes. Each set is judged as the
offset row is, by its mean plus and minus 3 sample standard deviations within +-20 mV. With
--gain the ac bench is drawn too, and the least and greatest gain sample of each corner reported.

    .venv/bin/python runs/optimise/draw.py SIZING CORNER,CORNER SEED OUTPUT [--extracted] [--gain]

OUTPUT.csv gets every sample's figures, OUTPUT.txt the commands, signoff's own row lines and the sets.
"""

import argparse
import csv
import re
import shutil
import statistics
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SAMPLES = 300
SET = 40
LIMIT_MV = 20.0
OFFSET = re.compile(r"^offset = (\S+)$", re.M)
GAIN = re.compile(r"^gain = (\S+)$", re.M)


def sets(values, size=SET):
    """(mean - 3 sigma, mean + 3 sigma) of each disjoint run of SIZE values, in order."""
    found = []
    for start in range(0, len(values) - size + 1, size):
        part = values[start:start + size]
        mean, sigma = statistics.fmean(part), statistics.stdev(part)
        found.append((mean - 3 * sigma, mean + 3 * sigma))
    return found


def held(bounds, limit=LIMIT_MV):
    return -limit <= bounds[0] and bounds[1] <= limit


def read_offsets(folder, corner, samples):
    """The offset (mV) of each sample at CORNER, in seed order, from signoff sim's run logs."""
    return read_figure(folder, corner, samples, OFFSET, "offset")


def read_figure(folder, corner, samples, pattern, name):
    """The figure NAME of each sample at CORNER, in seed order, from signoff sim's run logs."""
    logs = sorted(Path(folder).glob(f"{corner}_sample_*/run.log"), key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != samples:
        raise SystemExit(f"draw: {len(logs)} samples at {corner} in {folder}, not {samples}")
    values = []
    for log in logs:
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise SystemExit(f"draw: {log} prints {len(found)} {name}s")
        try:
            values.append(float(found[0]))
        except ValueError:
            raise SystemExit(f"draw: {log}: {name} {found[0]!r} is not a number") from None
    return values, [int(log.parent.name.rsplit("_", 1)[1]) for log in logs]


def finished(returncode, output):
    """Whether signoff sim ran every sample: it exits 1 where a row is missed, which the draw reports,
    and prints its closing line either way."""
    lines = output.strip().splitlines()
    return returncode in (0, 1) and bool(lines) and lines[-1].startswith("Not a sign-off.")


def extremes(values, seeds):
    """(least, its seed, greatest, its seed) of VALUES."""
    low, high = min(range(len(values)), key=values.__getitem__), max(range(len(values)), key=values.__getitem__)
    return values[low], seeds[low], values[high], seeds[high]


def report(name, corner, values):
    lines = [f"{name} at {corner}: {len(values)} samples, mean {statistics.fmean(values):.2f} mV, "
             f"sigma {statistics.stdev(values):.2f} mV"]
    for number, bounds in enumerate(sets(values), 1):
        lines.append(f"  set {number} (samples {SET * (number - 1) + 1} to {SET * number}): "
                     f"{bounds[0]:.2f} to {bounds[1]:.2f} mV, {'held' if held(bounds) else 'missed'}")
    return lines


def main(sizing_path, corners, seed, output, extracted=False, gain=False):
    sizing_path, output = Path(sizing_path).resolve(), Path(output)
    text = sizing_path.read_text()
    block = re.search(r'^block = "(\w+)"$', text, re.M)
    if not block:
        raise SystemExit(f"draw: {sizing_path} names no block")
    block = block.group(1)
    corners = corners.split(",")
    benches = ["op", "ac"] if gain else ["op"]
    netlist = "" if extracted else " --schematic"
    commands = {bench: (f"signoff sim signoff/{block}.toml {bench}{netlist} --samples {SAMPLES} --seed {seed} "
                        f"--corner {','.join(corners)}") for bench in benches}
    clone = Path(tempfile.mkdtemp(prefix=f"draw-{block}-", dir=ROOT.parent))
    outputs, drawn, gains = {}, {}, {}
    try:
        subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=clone, capture_output=True, text=True,
                                check=True).stdout.strip()
        shutil.copy(sizing_path, clone / "designs" / f"{block}.toml")
        targets = ["build"] if extracted else ["netlist", "benches", "config"]
        subprocess.run(["make", "-s", *targets, f"PYTHON={ROOT / '.venv' / 'bin' / 'python'}"],
                       cwd=clone, check=True, capture_output=True)
        for bench, command in commands.items():
            result = subprocess.run(command.split(), cwd=clone, capture_output=True, text=True)
            if not finished(result.returncode, result.stdout):
                raise SystemExit(f"draw: {command} exited {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
            outputs[bench] = result.stdout
            folder = clone / "build" / "signoff" / f"{block}.sim.{bench}" / "spec" / bench
            if bench == "op":
                drawn = {corner: read_offsets(folder, corner, SAMPLES) for corner in corners}
            else:
                gains = {corner: read_figure(folder, corner, SAMPLES, GAIN, "gain") for corner in corners}
    finally:
        shutil.rmtree(clone, ignore_errors=True)

    output.parent.mkdir(parents=True, exist_ok=True)
    with output.with_suffix(".csv").open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "seed", "offset_mv"] + (["gain"] if gain else []))
        for corner, (values, seeds) in drawn.items():
            if gain and gains[corner][1] != seeds:
                raise SystemExit(f"draw: the op and ac benches drew other samples at {corner}")
            for index, (number, value) in enumerate(zip(seeds, values)):
                row = [corner, number, f"{value:.6g}"]
                if gain:
                    row.append(f"{gains[corner][0][index]:.6g}")
                writer.writerow(row)
    where = f"{sizing_path.relative_to(ROOT)} over designs/{block}.toml in a clone of {commit}"
    lines = [f"{command}, with {where}" for command in commands.values()] + [""]
    lines += [line for bench in benches for line in outputs[bench].splitlines()
              if line.startswith(("row offset", "row gain"))]
    lines.append("")
    for corner, (values, _) in drawn.items():
        lines += report(sizing_path.stem, corner, values)
    for corner, (values, seeds) in gains.items():
        low, low_seed, high, high_seed = extremes(values, seeds)
        lines.append(f"{sizing_path.stem} at {corner}: gain {low:.5f} V/V least (sample {low_seed}), "
                     f"{high:.5f} V/V greatest (sample {high_seed}) of {len(values)} samples")
    every = all(held(bounds) for values, _ in drawn.values() for bounds in sets(values))
    lines.append(f"offset row held on every {SET}-sample set: {'yes' if every else 'no'}")
    output.with_suffix(".txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="300-sample draw of the offset row on chosen corners")
    parser.add_argument("sizing")
    parser.add_argument("corners", help="CORNER,CORNER")
    parser.add_argument("seed", help="the seed of signoff sim --seed, which signoff run never takes")
    parser.add_argument("output", help="OUTPUT.csv and OUTPUT.txt are written")
    parser.add_argument("--extracted", action="store_true", help="on the extracted layout, not the schematic")
    parser.add_argument("--gain", action="store_true", help="draw the ac bench too and report its extreme gains")
    args = parser.parse_args()
    sys.exit(main(args.sizing, args.corners, args.seed, args.output, args.extracted, args.gain))
