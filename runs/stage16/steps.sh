#!/usr/bin/env bash
# The sizing steps of the stage16 note, each judged by signoff sim on the schematic: the op and
# ac benches over 40 mismatch samples at every corner. Each step is designs/stage16.toml with
# the fields of its line changed (device widths whole, not per finger), in a scratch clone of
# HEAD. Writes the row lines of every step to OUTPUT. The list "probes" holds changes that were
# tried on the sizing and not kept.
# Usage: runs/stage16/steps.sh steps|probes OUTPUT
set -euo pipefail
list=$1
output=$(realpath -m "$2")
case "$list" in steps|probes) ;; *) echo "steps: list $list is not steps or probes" >&2; exit 2 ;; esac
source "$(dirname "$0")/../scratch_clone.sh"
python="$root/.venv/bin/python"
cp designs/stage16.toml "$scratch/stage16.toml"

# name | fields
probes=(
  "2 um by 2 um pair|pair.w=2 pair.l=2"
  "4 um top cascode|top_cascode.w=5.6 top_cascode.l=4"
  "2 um pair length|pair.l=2"
)
steps=(
  "first cut|capacitor.w=14 capacitor.l=14 tail.w=3.6 pair.w=1 pair.l=1 bottom_cascode.w=11.2 bottom_cascode.ng=2 bottom_cascode.l=8 replica_sink.w=0.35"
  "larger unit, more element current, wider tail|pair.w=1 pair.l=1 bottom_cascode.w=11.2 bottom_cascode.ng=2 bottom_cascode.l=8"
  "wider bottom cascode|pair.w=1 pair.l=1"
  "designs/stage16.toml|"
  "12 um unit, element current scaled|capacitor.w=12 capacitor.l=12 replica_sink.w=0.34"
  "20 um unit, element current scaled|capacitor.w=20 capacitor.l=20 replica_sink.w=0.56"
)

echo "signoff sim on the schematic of stage16 sizing $list, in a clone of $(git rev-parse --short HEAD)" > "$output"
declare -n chosen=$list
for step in "${chosen[@]}"; do
    name=${step%%|*}
    fields=${step#*|}
    "$python" - "$scratch/stage16.toml" designs/stage16.toml $fields <<'EOF'
import sys
from crisp import sizing
design = sizing.load(sys.argv[1])
for item in sys.argv[3:]:
    key, value = item.split("=")
    part, field = key.split(".")
    target = design.capacitor if part == "capacitor" else design[part]
    setattr(target, field, int(value) if field == "ng" else float(value))
text = sizing.dump(design, "a sizing step of runs/stage16/steps.sh")
sizing.parse(text)
open(sys.argv[2], "w").write(text)
EOF
    make -s netlist PYTHON="$python" >/dev/null
    {
        echo
        echo "== $name: ${fields:-as committed}"
        for bench in op ac; do
            # A missed row makes signoff sim exit non-zero; it is a result here. A run that
            # printed no row is not.
            rows=$(signoff sim signoff/stage16.toml "$bench" --schematic --samples 40 | grep '^row ' || true)
            [ -n "$rows" ] || { echo "steps: $name: no rows from the $bench bench" >&2; exit 1; }
            echo "$rows"
        done
    } >> "$output"
done
cat "$output"
