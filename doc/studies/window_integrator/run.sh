#!/usr/bin/env bash
# The large-signal estimate stepped for all points together against the LSODA integration of commit
# 2e7266b, at the 99 points of that commit's designs/ring.yaml, schematic and extracted. Outputs beside this script.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../../.." && pwd)
python=$root/.venv/bin/python
runs=$here/runs
rm -rf "$runs"
mkdir -p "$runs/present"
git -C "$root" archive 2e7266b | tar -x -C "$runs/present"

design=$runs/present/designs/ring.yaml
commit=$(git -C "$root" rev-parse --short HEAD)
[ -z "$(git -C "$root" status --porcelain -- bobtau doc/studies/window_integrator)" ] || commit="$commit with uncommitted changes"

cd "$runs"
PYTHONPATH=$runs/present "$python" "$here/figures.py" --each "$design" "$runs/cache_present" "$runs/present.json"
PYTHONPATH=$root "$python" "$here/figures.py" --batch "$design" "$runs/cache_batch" "$runs/batch.json"
PYTHONPATH=$root "$python" "$here/figures.py" --batch-tight "$design" "$runs/cache_batch" "$runs/tight.json"
PYTHONPATH=$root "$python" "$here/compare.py" "$runs/present.json" "$runs/batch.json" "$runs/tight.json" "$here" 2e7266b "$commit"
