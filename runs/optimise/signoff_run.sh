#!/usr/bin/env bash
# signoff run of signoff/stage4.toml on one sizing, laid out by the generator, in a scratch
# clone of HEAD with the sizing copied over designs/stage4.toml and the configuration left as
# it is. Writes the run's last lines and its table of rows.
# Usage: runs/optimise/signoff_run.sh SIZING OUTPUT.md
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
sizing=$(realpath "$1")
output=$(realpath -m "$2")
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

git clone -q "$root" "$scratch/tree"
cd "$scratch/tree"
cp "$sizing" designs/stage4.toml
export TMPDIR="$scratch"
make -s update PYTHON="$root/.venv/bin/python"
status=0
signoff run signoff/stage4.toml > "$scratch/signoff.txt" 2>&1 || status=$?

{
    echo "signoff run signoff/stage4.toml on $1, copied over designs/stage4.toml in a clone of $(git rev-parse --short HEAD), exit $status"
    echo
    echo '```'
    tail -40 "$scratch/signoff.txt"
    echo '```'
    echo
    cat build/signoff/stage4/spec/table.md
} > "$output"
tail -1 "$scratch/signoff.txt"
