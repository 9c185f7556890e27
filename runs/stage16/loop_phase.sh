#!/usr/bin/env bash
# Loop gain of stage16 at 200 Hz, magnitude and phase, at every corner on the schematic: the
# loop bench with the phase at 200 Hz printed too, by signoff sim in a scratch clone of HEAD.
# The stage16 note computes the closed-loop gain from it by hand.
# Usage: runs/stage16/loop_phase.sh OUTPUT
set -euo pipefail
output=$(realpath -m "$1")
source "$(dirname "$0")/../scratch_clone.sh"
make -s netlist PYTHON="$root/.venv/bin/python" >/dev/null
line='let loop_gain_200 = 20 \* log10(magnitude_200)'
grep -q "^$line" benches/stage16/loop.sp
sed -i "s/^$line/&\nmeas ac phase_200 find loop_phase at=200\necho \"phase_200 = \$\&phase_200\"/" benches/stage16/loop.sp
grep -q '^echo "phase_200' benches/stage16/loop.sp
{
    echo "signoff sim signoff/stage16.toml loop --schematic, phase at 200 Hz added, in a clone of $(git rev-parse --short HEAD)"
    signoff sim signoff/stage16.toml loop --schematic --samples 0 | grep '^loop ' | tr ',' '\n' \
        | grep -E '^loop |magnitude_200|phase_200' | paste -sd' ' | sed 's/ loop /\nloop /g'
} > "$output"
cat "$output"
