#!/bin/bash
# Carvox controller through the stock OpenROAD flow on sky130_fd_sc_hd
set -euo pipefail

for variable in FLOW_HOME PDK_ROOT; do
  if [ -z "${!variable:-}" ]; then
    echo "flow/run.sh: $variable is not set" >&2
    exit 2
  fi
done

# The flow runs on one thread, beside the simulations.
work=build/flow
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/$work" NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow/run.sh: the flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow/run.sh: the flow took $(( $(date +%s) - start )) s" >> "$work/flow.log"

python3 measure/flow_reports.py "$work"
