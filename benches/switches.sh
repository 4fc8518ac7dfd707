#!/bin/bash
# Carvox mid-rail switches: benches/switches.sp with the drawn banks' and adder's devices under their extracted names
set -euo pipefail

for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [ -z "${!variable:-}" ]; then
    echo "switches.sh: $variable is not set; run this bench through signoff" >&2
    exit 2
  fi
done
source benches/model_parts.sh

deck switches "Carvox mid-rail switches, on-resistance and residual at the end of each phase" benches/switches.sp
python3 measure/device_names.py --deck "$SIGNOFF_DIR/switches.sp" --netlist "$SIGNOFF_NETLIST" \
  --schematic "$PWD/build/netlist/int1_bank.spice" "$PWD/build/netlist/int2_bank.spice" "$PWD/build/netlist/adder.spice"
simulate switches
python3 measure/switch_residuals.py --folder "$SIGNOFF_DIR"
