#!/usr/bin/env bash
# Run signoff on one block in a clone of HEAD and record what it wrote under runs/BLOCK/signoff/:
# run.md (commit, command, exit status and the run's output), signoff's own table.md and
# values.csv, the spec check of report.json (spec.json) and every figure that the benches printed
# at the corners (figures.csv). The clone sits beside the project, so signoff finds
# ../shared/lock and compares the lock as in CI.
# Usage: runs/signoff_record.sh BLOCK
set -euo pipefail
block=${1:?usage: runs/signoff_record.sh BLOCK}
root=$(cd "$(dirname "$0")/.." && pwd)
python=$root/.venv/bin/python
[ -f "$root/signoff/$block.toml" ] || { echo "signoff_record: no signoff/$block.toml" >&2; exit 2; }
[ -x "$python" ] || { echo "signoff_record: no $python; make the venv first" >&2; exit 2; }

clone=$(mktemp -d "$(dirname "$root")/record-$block-XXXXXX")
trap 'rm -rf "$clone"' EXIT
git clone -q "$root" "$clone"
cd "$clone"
export TMPDIR=$clone/tmp
mkdir -p "$TMPDIR"
commit=$(git rev-parse --short HEAD)
command="signoff run signoff/$block.toml"

make -s build PYTHON="$python" > "$TMPDIR/build.txt" 2>&1 || { cat "$TMPDIR/build.txt" >&2; exit 1; }
status=0
$command > "$TMPDIR/signoff.txt" 2>&1 || status=$?
report=build/signoff/$block/report.json
[ -f "$report" ] || { tail -20 "$TMPDIR/signoff.txt" >&2; echo "signoff_record: no $report" >&2; exit 1; }

out=$root/runs/$block/signoff
"$python" -c 'import sys; from crisp import records; records.keep(sys.argv[1], sys.argv[2])' \
    "build/signoff/$block" "$out"
{
    echo "$command at $commit, in a clone of the project, exit $status"
    echo
    echo '```'
    cat "$TMPDIR/signoff.txt"
    echo '```'
} > "$out/run.md"
tail -1 "$TMPDIR/signoff.txt"
