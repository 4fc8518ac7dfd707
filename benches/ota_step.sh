#!/bin/bash
# Step error at the end of each OTA hold, referred to the output through each hold's feedback factor
# over the drawn loads
set -euo pipefail
source benches/model_parts.sh

deck ota_beta "Carvox OTA feedback factors over the drawn loads" benches/ota_beta.sp
deck ota_step "Carvox shared OTA, step error at the end of each hold" benches/ota_step.sp
simulate ota_beta
simulate_shared ota_step
grep -E '^(beta_int1|beta_int2) = ' "$SIGNOFF_DIR/ota_beta.log"
python3 measure/step_error.py "$SIGNOFF_DIR/step.txt" "$SIGNOFF_DIR/step_negative.txt" \
  --beta-log "$SIGNOFF_DIR/ota_beta.log" --hold int1:p12t:inverse_beta_int1 --hold int2:p3:inverse_beta_int2
