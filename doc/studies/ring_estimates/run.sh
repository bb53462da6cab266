#!/bin/sh
# Each deck also runs alone: mkdir -p runs/NAME && cp spiceinit runs/NAME/.spiceinit && cd runs/NAME && ngspice -b ../../NAME.sp
set -e
cd "$(dirname "$0")"
PYTHON=${PYTHON:-../../../.venv/bin/python}
FAILED="^ *(error|fatal)|warning|could not|can't|cannot|no such|unable to open|singular|too small|aborted|undefined parameter|unknown subckt|too (few|many) parameters|not a valid|zero length"
rm -rf runs
mkdir runs
start=$(date +%s)
for deck in ring_*.sp; do
  name=${deck%.sp}
  mkdir runs/$name
  cp spiceinit runs/$name/.spiceinit
  status=0
  (cd runs/$name && ngspice -b ../../$deck > ngspice.log 2>&1) || status=$?
  # ngspice goes on after an error in a .control block and exits 0, so a logged error fails the study
  if [ $status -ne 0 ] || grep -q -i -E "$FAILED" runs/$name/ngspice.log; then
    echo "run.sh: $deck: ngspice exit status $status" >&2
    echo "run.sh: $deck: $(grep -i -m 1 -E "$FAILED" runs/$name/ngspice.log)" >&2
    exit 1
  fi
done
end=$(date +%s)

tree="clean"
if [ -n "$(git status --porcelain -- . ../../../tests/cases ':!analysis.md' ':!ngspice.json' ':!comparison.md' ':!comparison.json')" ]; then
  tree="with uncommitted changes in this folder or tests/cases"
fi
cat > runs/run.txt <<END
date = $(date -u +%Y-%m-%d)
command = ./run.sh
commit = $(git rev-parse --short HEAD)
tree = $tree
ngspice = $(ngspice --version | grep -o -m 1 'ngspice-[0-9]*')
seconds = $((end - start))
END
"$PYTHON" analyse.py
"$PYTHON" compare.py
