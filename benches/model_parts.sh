# Block simulations that give the loop model its parameters, at the run's corner and sample.
# Sourced by the command benches; they run from the project root with SIGNOFF_* set.

for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_TEMP; do
  if [ -z "${!variable:-}" ]; then
    echo "model_parts.sh: $variable is not set; run this bench through signoff" >&2
    exit 2
  fi
done

# A bench file with the project's own includes written out, its title line and .end left off
inline() {
  local file=$1 folder line name
  folder=$(dirname "$file")
  while IFS= read -r line || [ -n "$line" ]; do
    case $line in
      .include\ /*) echo "$line" ;;
      .include\ *)
        name=${line#.include }
        inline "$folder/$name" ;;
      .end) ;;
      *) echo "$line" ;;
    esac
  done < "$file"
}

# deck NAME TITLE FILE [LINES]: the kit header, the cells, LINES and FILE's body
deck() {
  local name=$1 title=$2 file=$3 lines=${4:-}
  {
    echo "$title"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    [ -n "$lines" ] && printf '%s\n' "$lines"
    case $file in
      *.sp) inline "$file" | tail -n +2 ;;
      *) inline "$file" ;;
    esac
    echo ".end"
  } > "$SIGNOFF_DIR/$name.sp"
}

simulate() {
  local name=$1
  if ! (cd "$SIGNOFF_DIR" && ngspice -b "$name.sp" > "$name.log" 2>&1); then
    echo "model_parts.sh: ngspice failed on $name, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
  if grep -q -i "^error\|simulation interrupted\|doAnalyses: TRAN\|timestep too small" "$SIGNOFF_DIR/$name.log"; then
    echo "model_parts.sh: ngspice reported an error on $name, see $SIGNOFF_DIR/$name.log" >&2
    exit 1
  fi
}

# A block deck that another run has already simulated at the same corner and sample: the model bench,
# modulator_dc and ota_step write the same decks, which differ only in their title and comment lines
# and in the paths of the kit header and the netlist. ngspice reads the same input and gives the same
# output, so the first run to finish a deck keeps its log and the files that its wrdata lines write
# under build/block_cache, in a folder named by a hash of the ngspice version, the names, sizes and
# times of the kit's model files, the deck without its title and those two .include lines, and the
# header and netlist without their comment lines. A later run copies them and prints which run it
# took them from; a run that finds none simulates as before. make clean empties the folder.
block_cache=$PWD/build/block_cache

deck_key() {
  local name=$1 kit=${PDK_ROOT:-}/${PDK:-sky130A}
  if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit/libs.tech/combined" ] || [ ! -d "$kit/libs.ref/sky130_fd_pr/spice" ]; then
    echo "model_parts.sh: PDK_ROOT and PDK do not name a kit with libs.tech/combined and libs.ref/sky130_fd_pr/spice" >&2
    exit 2
  fi
  {
    ngspice -v 2>&1 | grep -i ngspice
    find "$kit/libs.tech/combined" "$kit/libs.ref/sky130_fd_pr/spice" -type f -printf '%p %s %T@\n' | LC_ALL=C sort
    tail -n +2 "$SIGNOFF_DIR/$name.sp" | grep -v -x -F -e ".include $SIGNOFF_HEADER" -e ".include $SIGNOFF_NETLIST"
    grep -v '^\*' "$SIGNOFF_HEADER"
    grep -v '^\*' "$SIGNOFF_NETLIST"
  } | sha256sum | cut -d ' ' -f 1
}

deck_outputs() {
  sed -n -E 's/^[[:space:]]*(wrdata|write)[[:space:]]+([^[:space:]]+).*/\2/p' "$SIGNOFF_DIR/$1.sp"
}

simulate_shared() {
  local name=$1 key entry output staging
  key=$(deck_key "$name")
  entry=$block_cache/$key
  if [ -f "$entry/complete" ]; then
    cp "$entry/log" "$SIGNOFF_DIR/$name.log"
    for output in $(deck_outputs "$name"); do
      cp "$entry/files/$output" "$SIGNOFF_DIR/$output"
    done
    echo "model_parts.sh: $name as simulated in $(cat "$entry/complete")" >&2
    return
  fi
  simulate "$name"
  mkdir -p "$block_cache"
  staging=$(mktemp -d "$block_cache/.staging.XXXXXX")
  mkdir "$staging/files"
  cp "$SIGNOFF_DIR/$name.log" "$staging/log"
  for output in $(deck_outputs "$name"); do
    cp "$SIGNOFF_DIR/$output" "$staging/files/$output"
  done
  echo "$SIGNOFF_DIR/$name.sp" > "$staging/complete"
  # Another run may have kept the same deck meanwhile; its copy is the same, so this one is dropped.
  mv -T "$staging" "$entry" 2> /dev/null || rm -rf "$staging"
}

# Decks that do not depend on each other, side by side, so that a run on a quiet machine (the faults
# stage) takes the longest deck's time and not the sum
simulate_together() {
  local name pid failed=0
  local -a pids=()
  for name in "$@"; do
    simulate_shared "$name" &
    pids+=("$!")
  done
  for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
  done
  if [ "$failed" -ne 0 ]; then
    exit 1
  fi
}

# The blocks ahead of the OTA in carvox_analog, grounded, so that its mismatch draw is the modulator's
ota_prefix="xphase $(printf '0 %.0s' $(seq 39))phase_driver
xref 0 0 0 0 0 0 0 0 references
xswitchp 0 0 0 0 0 0 bootstrap
xswitchn 0 0 0 0 0 0 bootstrap"

model_parameters() {
  local parameters=$1
  deck model_thresholds "Carvox model parameters, quantizer thresholds and capacitors" benches/model_thresholds.inc
  deck model_ac "Carvox model parameters, OTA loop gain and noise" benches/ota_ac.sp
  deck model_offset "Carvox model parameters, OTA offset" benches/ota_offset.sp "$ota_prefix"
  deck model_step "Carvox model parameters, OTA step error" benches/ota_step.sp
  if ! python3 measure/bank_capacitors.py --netlist "$SIGNOFF_NETLIST" --deck "$SIGNOFF_DIR/model_thresholds.sp"; then
    echo "model_parts.sh: the bank capacitors could not be read from $SIGNOFF_NETLIST" >&2
    exit 1
  fi

  simulate_together model_thresholds model_step model_ac model_offset

  python3 measure/quantizer.py --file "$SIGNOFF_DIR/quantizer.txt" --settle 0 --paths input \
    --directions search > "$SIGNOFF_DIR/thresholds.txt"
  python3 measure/step_error.py "$SIGNOFF_DIR/step.txt" "$SIGNOFF_DIR/step_negative.txt" --beta-log "$SIGNOFF_DIR/model_ac.log" \
    --hold int1:p12t:inverse_beta_int1 --hold int2:p3:inverse_beta_int2 \
    > "$SIGNOFF_DIR/step_error.txt"
  python3 measure/model_parameters.py --vdda "$SIGNOFF_VDD" --temperature "$SIGNOFF_TEMP" \
    --thresholds "$SIGNOFF_DIR/model_thresholds.log" "$SIGNOFF_DIR/thresholds.txt" \
    --ota "$SIGNOFF_DIR/model_ac.log" "$SIGNOFF_DIR/model_offset.log" --step "$SIGNOFF_DIR/step_error.txt" \
    --output "$parameters"
}

# The controller and the model, built by make model
model_binary=$PWD/build/model/carvox_run
model_build() {
  if [ ! -x "$model_binary" ]; then
    echo "model_parts.sh: $model_binary is missing; run make model" >&2
    exit 1
  fi
}

model_run() {
  if ! "$model_binary" "$@" > "$SIGNOFF_DIR/model_run.log" 2>&1; then
    cat "$SIGNOFF_DIR/model_run.log" >&2
    echo "model_parts.sh: the model run $* failed" >&2
    exit 1
  fi
}
