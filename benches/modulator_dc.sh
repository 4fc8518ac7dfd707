#!/bin/bash
# Carvox modulator, DC input at +0.25 FS on transistors
set -euo pipefail

root=$PWD
for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [ -z "${!variable:-}" ]; then
    echo "modulator_dc.sh: $variable is not set; run this bench through signoff" >&2
    exit 2
  fi
done

source benches/model_parts.sh

# Deck from the shared pieces
deck=$SIGNOFF_DIR/modulator_dc.sp
{
  echo "Carvox modulator, DC input at +0.25 FS"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $SIGNOFF_NETLIST"
  cat spice/carvox_analog.spice
  echo ".param trelease = 2u"
  inline benches/modulator.inc | sed -e "s|\$ROOT|$root|g"
  cat benches/loop_tolerance.inc
  echo ".param input_fs = 0.25"
  cat benches/modulator_dc.inc
  sed -n '/^\.control/,/^\.endc/p' benches/modulator_dc_negative.sp
  echo ".end"
} > "$deck"

# Transistor run
cd "$SIGNOFF_DIR"
rm -f codes.txt loop.txt
if ! ngspice -b modulator_dc.sp > modulator_dc.log 2>&1; then
  echo "modulator_dc.sh: ngspice failed, see $SIGNOFF_DIR/modulator_dc.log" >&2
  exit 1
fi
if grep -q -i "^error\|simulation interrupted\|doAnalyses: TRAN" modulator_dc.log; then
  echo "modulator_dc.sh: ngspice reported an error, see $SIGNOFF_DIR/modulator_dc.log" >&2
  exit 1
fi

# Supply currents, from the run's own measurements
for name in vdda_current_ua vccd_current_ua; do
  line=$(grep -E "^$name += +[-+0-9.eE]+" modulator_dc.log | tail -1)
  if [ -z "$line" ]; then
    echo "modulator_dc.sh: no $name in $SIGNOFF_DIR/modulator_dc.log" >&2
    exit 1
  fi
  echo "$name = $(echo "$line" | awk '{print $3}')"
done

# Weighted mean
cd "$root"
python3 measure/dc_error.py --file "$SIGNOFF_DIR/codes.txt"
python3 measure/decisions.py --codes "$SIGNOFF_DIR/codes.txt" --loop "$SIGNOFF_DIR/loop.txt"
python3 measure/adder_fit.py --codes "$SIGNOFF_DIR/codes.txt" --loop "$SIGNOFF_DIR/loop.txt"
python3 measure/cpu_time.py --log "$SIGNOFF_DIR/modulator_dc.log" --periods 160

# The model on the same input, with the block figures of this corner and sample, from the
# transistors' integrator states at the strobe before the window. Its noise is off, as the
# transistors' is in a transient run.
# No row compares the model with the transistors at supplies apart, so those runs leave out its
# block simulations, about a third of a run.
if [ "${SIGNOFF_VCCD:-$SIGNOFF_VDD}" != "$SIGNOFF_VDD" ]; then
  exit 0
fi
model_build
model_parameters "$SIGNOFF_DIR/model.params"
start=$(python3 measure/model_gap.py --start-state --codes "$SIGNOFF_DIR/codes.txt" --loop "$SIGNOFF_DIR/loop.txt")
model_run +parameters="$SIGNOFF_DIR/model.params" +samples=160 +dc=0.25 $start \
  +table="$SIGNOFF_DIR/model_codes.txt" +loop="$SIGNOFF_DIR/model_loop.txt"
python3 measure/model_gap.py --codes "$SIGNOFF_DIR/codes.txt" --loop "$SIGNOFF_DIR/loop.txt" \
  --model-codes "$SIGNOFF_DIR/model_codes.txt" --model-loop "$SIGNOFF_DIR/model_loop.txt"
