#!/bin/sh
# Each deck is also runnable alone from this folder: ngspice -b NAME.sp
set -e
cd "$(dirname "$0")"
for d in op_res op_gain lin tran; do
  mkdir -p runs/$d
  ngspice -b $d.sp > runs/$d/ngspice.log 2>&1
  # ngspice goes on after an error in a .control block and exits 0: a logged error fails the study
  if grep -q -i "^error" runs/$d/ngspice.log; then
    echo "run.sh: $d.sp: $(grep -i -m 1 '^error' runs/$d/ngspice.log)" >&2
    exit 1
  fi
done
python3 analyse.py > analysis.md
