# Sourced by the run scripts that judge in a scratch clone of HEAD: sets root (the project) and
# scratch (a folder removed on exit), clones HEAD into $scratch/tree, enters it and keeps every
# temporary file under $scratch.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
git clone -q "$root" "$scratch/tree"
cd "$scratch/tree"
export TMPDIR="$scratch"
