#!/usr/bin/env bash
# Judge one sizing with signoff in a scratch clone of HEAD, with the sizing copied over
# designs/BLOCK.toml, BLOCK being the sizing's block, and the configuration left as it is.
#   sim: every bench on the schematic at every corner, the op and ac benches over 40 mismatch
#        samples (signoff sim); with SEED, the samples are the draw of signoff sim --seed SEED
#        instead of signoff run's fixed draw, for a sizing that is still being chosen
#   run: the layout by the generator and the whole sign-off (signoff run); writes the run's
#        last lines and its table of rows
# Usage: runs/optimise/judge.sh sim|run SIZING OUTPUT [SEED]
set -euo pipefail
mode=$1
sizing=$(realpath "$2")
output=$(realpath -m "$3")
seed=${4:-}
draw=${seed:+--seed $seed}
case "$mode" in sim|run) ;; *) echo "judge: mode $mode is not sim or run" >&2; exit 2 ;; esac
block=$(sed -n 's/^block = "\(.*\)"$/\1/p' "$sizing")
[ -n "$block" ] || { echo "judge: $2 names no block" >&2; exit 2; }

source "$(dirname "$0")/../scratch_clone.sh"
[ -f "signoff/$block.toml" ] || { echo "judge: no signoff/$block.toml" >&2; exit 2; }
cp "$sizing" "designs/$block.toml"
clone=$(git rev-parse --short HEAD)

# SCHEMATIC
if [ "$mode" = sim ]; then
    make -s netlist benches PYTHON="$root/.venv/bin/python"
    cp build/benches/$block/*.sp benches/$block/
    {
        echo "signoff sim on the schematic of $2, copied over designs/$block.toml in a clone of $clone${seed:+, samples of --seed $seed}"
        for bench in op ac; do
            signoff sim signoff/$block.toml "$bench" --schematic --samples 40 $draw
        done
        for bench in loop tran noise psrr gate_bias; do
            signoff sim signoff/$block.toml "$bench" --schematic
        done
    } > "$output"
    grep '^row ' "$output"
    exit 0
fi

# LAYOUT AND SIGN-OFF
make -s update PYTHON="$root/.venv/bin/python"
status=0
signoff run signoff/$block.toml > "$scratch/signoff.txt" 2>&1 || status=$?
{
    echo "signoff run signoff/$block.toml on $2, copied over designs/$block.toml in a clone of $clone, exit $status"
    echo
    echo '```'
    tail -40 "$scratch/signoff.txt"
    echo '```'
    echo
    cat build/signoff/$block/spec/table.md
} > "$output"
tail -1 "$scratch/signoff.txt"
