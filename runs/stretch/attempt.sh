#!/usr/bin/env bash
# Judge one stretch attempt by a whole sign-off run in a clone of HEAD beside the project: the
# attempt's sizing is copied over designs/stage4.toml, an optional patch changes the layout
# generator, the committed views are rebuilt from them, and the configuration is left as it is, so
# the rows, the mismatch rows and the planted faults all judge the attempt. The clone has its own
# TMPDIR, so attempts can run side by side.
# Writes runs/stretch/NAME/: run.md (started from, change, command, exit status and output) and
# signoff's own table.md, values.csv, spec.json and figures.csv.
# Usage: runs/stretch/attempt.sh NAME SIZING "CHANGE" [PATCH]
set -euo pipefail
name=${1:?usage: runs/stretch/attempt.sh NAME SIZING CHANGE [PATCH]}
sizing=$(realpath "${2:?no sizing}")
change=${3:?no change}
patch=${4:+$(realpath "$4")}
root=$(cd "$(dirname "$0")/../.." && pwd)
python=$root/.venv/bin/python
[ -x "$python" ] || { echo "attempt: no $python; make the venv first" >&2; exit 2; }
"$python" -m crisp check "$sizing" > /dev/null

clone=$(mktemp -d "$(dirname "$root")/attempt-$name-XXXXXX")
trap 'rm -rf "$clone"' EXIT
git clone -q "$root" "$clone"
cd "$clone"
export TMPDIR=$clone/tmp
mkdir -p "$TMPDIR"
commit=$(git rev-parse --short HEAD)
cp "$sizing" designs/stage4.toml
[ -z "$patch" ] || patch -p1 -s < "$patch"
command="signoff run signoff/stage4.toml"

make -s update PYTHON="$python" > "$TMPDIR/build.txt" 2>&1 || { tail -20 "$TMPDIR/build.txt" >&2; exit 1; }
status=0
$command > "$TMPDIR/signoff.txt" 2>&1 || status=$?
[ -f build/signoff/stage4/report.json ] || { tail -20 "$TMPDIR/signoff.txt" >&2; exit 1; }

out=$root/runs/stretch/$name
"$python" -c 'import sys; from crisp import records; records.keep(sys.argv[1], sys.argv[2])' \
    build/signoff/stage4 "$out"
{
    echo "$command at $commit, in a clone of the project, exit $status"
    echo
    echo "Started from designs/stage4.toml at $commit. Change: $change."
    echo "Sizing: ${2} copied over designs/stage4.toml${4:+, generator patched with $4}, views rebuilt by make update."
    echo
    echo '```'
    cat "$TMPDIR/signoff.txt"
    echo '```'
} > "$out/run.md"
tail -1 "$TMPDIR/signoff.txt"
