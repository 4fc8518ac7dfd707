#!/bin/bash
# Carvox controller in Icarus: the closed-loop bench with the model, and the reset test
set -euo pipefail

if [ -z "${SIGNOFF_DIR:-}" ]; then
  echo "logic.sh: SIGNOFF_DIR is not set; run this bench through signoff" >&2
  exit 2
fi

full_scale=$(python3 -c "import sys; sys.path.insert(0, 'measure'); import codes; print(codes.FULL_SCALE_PER_VDDA)")

# Build, run, and pass on the bench's one figure line
run() {
  local top=$1 figure=$2
  shift 2
  if ! iverilog -g2012 -DCARVOX_FULL_SCALE="$full_scale" -s "$top" -o "$SIGNOFF_DIR/$top.vvp" "$@" > "$SIGNOFF_DIR/$top.build.log" 2>&1; then
    cat "$SIGNOFF_DIR/$top.build.log" >&2
    echo "logic.sh: $top did not compile" >&2
    exit 1
  fi
  if ! (cd "$SIGNOFF_DIR" && vvp -n "$top.vvp" > "$top.log" 2>&1); then
    tail -20 "$SIGNOFF_DIR/$top.log" >&2
    echo "logic.sh: $top stopped, see $SIGNOFF_DIR/$top.log" >&2
    exit 1
  fi
  local lines
  lines=$(grep -E "^$figure = [0-9]+\$" "$SIGNOFF_DIR/$top.log" || true)
  if [ -z "$lines" ] || [ "$(printf '%s\n' "$lines" | wc -l)" -ne 1 ]; then
    echo "logic.sh: $top printed no single '$figure' line, see $SIGNOFF_DIR/$top.log" >&2
    exit 1
  fi
  printf '%s\n' "$lines"
}

run carvox_ctrl_tb failures tb/carvox_ctrl_tb.sv rtl/carvox_ctrl.sv model/carvox_model.sv
run carvox_ctrl_reset_tb reset_unknown_outputs tb/carvox_ctrl_reset_tb.sv rtl/carvox_ctrl.sv
