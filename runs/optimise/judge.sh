#!/usr/bin/env bash
# Every bench of signoff/stage4.toml on the schematic of one sizing at every corner, the op and
# ac benches over 40 mismatch samples. The sizing is copied over designs/stage4.toml in a scratch
# clone of HEAD, and the configuration is left as it is.
# Usage: runs/optimise/judge.sh SIZING OUTPUT
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
sizing=$(realpath "$1")
output=$(realpath -m "$2")
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT

git clone -q "$root" "$scratch/tree"
cd "$scratch/tree"
cp "$sizing" designs/stage4.toml
make -s netlist benches PYTHON="$root/.venv/bin/python"
cp build/benches/stage4/*.sp benches/stage4/

{
    echo "signoff sim on the schematic of $1, copied over designs/stage4.toml in a clone of $(git rev-parse --short HEAD)"
    for bench in op ac; do
        signoff sim signoff/stage4.toml "$bench" --schematic --samples 40
    done
    for bench in loop tran noise psrr gate_bias; do
        signoff sim signoff/stage4.toml "$bench" --schematic
    done
} > "$output"
grep '^row ' "$output"
