#!/bin/sh
# run.sh: the decaying-ring study (issue 7, case 1). Runs every deck, one run folder each (runs/NAME/ngspice.log), then analyse.py (its tables: analysis.md).
# Each deck is also runnable alone from this folder: ngspice -b NAME.sp
set -e
cd "$(dirname "$0")"
for d in op_res op_gain lin tran_a_mid tran_a_low tran_b_mid tran_b_low tran_c_mid tran_c_low; do
  mkdir -p runs/$d
  ngspice -b $d.sp > runs/$d/ngspice.log 2>&1
done
python3 analyse.py > analysis.md
