#!/bin/bash
# Carvox quantizer, one threshold, with the adder's capacitors read from the cells' netlist
set -euo pipefail

threshold=${1:?usage: quantizer.sh high|low}
case $threshold in
  high|low) ;;
  *) echo "quantizer.sh: no threshold $threshold" >&2; exit 2 ;;
esac
for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [ -z "${!variable:-}" ]; then
    echo "quantizer.sh: $variable is not set; run this bench through signoff" >&2
    exit 2
  fi
done
source benches/model_parts.sh

name=quantizer_$threshold
deck "$name" "$(head -1 "benches/$name.sp")" "benches/$name.sp"
python3 measure/bank_capacitors.py --netlist "$SIGNOFF_NETLIST" --deck "$SIGNOFF_DIR/$name.sp" --bank adder
simulate "$name"
grep -E '^(cp_ff|ga|c1_ratio|c2_ratio) = [-+0-9.e]+$' "$SIGNOFF_DIR/$name.log"
python3 measure/quantizer.py --thresholds "$threshold" --refined
