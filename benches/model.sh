#!/bin/bash
# Carvox loop model at the run's corner: SNDR, noise contributions and integrator peaks
set -euo pipefail

source benches/model_parts.sh
parameters=$SIGNOFF_DIR/model.params
model_parameters "$parameters"
model_build

# -6 dBFS tone in bin 67 of 65,536, and 1.8 Vpp at 297 Hz (bin 19), where the swings peak
samples=65536
tone=1046.875
low_tone=296.875
full_scale=$(python3 -c "import sys; sys.path.insert(0, 'measure'); import codes; print(codes.FULL_SCALE_PER_VDDA * $SIGNOFF_VDD)")
full_swing=$(python3 -c "print(0.9 / $full_scale)")

start=$(date +%s.%N)
model_run +parameters="$parameters" +samples=$samples +amplitude=0.5 +frequency=$tone +noise=all \
  +codes="$SIGNOFF_DIR/codes_all.txt" +noise_trace="$SIGNOFF_DIR/noise_all.txt"
end=$(date +%s.%N)
echo "model_seconds = $(python3 -c "print(round($end - $start, 3))")"
grep '^integrator[12]_peak_fs = ' "$SIGNOFF_DIR/model_run.log"
model_run +parameters="$parameters" +samples=$samples +amplitude=0.5 +frequency=$tone +noise=none \
  +codes="$SIGNOFF_DIR/codes_none.txt"
python3 measure/model_report.py --parameters "$parameters" --frequency $tone \
  --all "$SIGNOFF_DIR/codes_all.txt" --none "$SIGNOFF_DIR/codes_none.txt" --trace "$SIGNOFF_DIR/noise_all.txt"

# 1.8 Vpp at the corner's supply, as measured and with both thresholds pulled in by three times the
# 2 mV comparator offset at the summing node
model_run +parameters="$parameters" +samples=$samples +amplitude="$full_swing" +frequency=$low_tone +noise=all \
  +codes="$SIGNOFF_DIR/codes_full_swing.txt"
python3 measure/sndr.py "$SIGNOFF_DIR/codes_full_swing.txt" --frequency $low_tone \
  --full-scale "$full_scale" | sed -n 's/^sndr_db/full_swing_sndr_db/p'
python3 measure/model_swing.py --parameters "$parameters" --log "$SIGNOFF_DIR/model_run.log" --name full_swing

python3 measure/model_swing.py --parameters "$parameters" --pull-in-mv 6 --write "$SIGNOFF_DIR/pulled.params"
model_run +parameters="$SIGNOFF_DIR/pulled.params" +samples=$samples +amplitude="$full_swing" +frequency=$low_tone \
  +noise=all +codes="$SIGNOFF_DIR/codes_pulled.txt"
python3 measure/model_swing.py --parameters "$parameters" --log "$SIGNOFF_DIR/model_run.log" --name pulled
