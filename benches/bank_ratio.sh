#!/bin/bash
# Capacitor ratios of one drawn bank or the adder, from its units and the wiring across their plates
set -euo pipefail

bank=${1:?usage: bank_ratio.sh int1_bank|int2_bank|adder}
for variable in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST; do
  if [ -z "${!variable:-}" ]; then
    echo "bank_ratio.sh: $variable is not set; run this bench through signoff" >&2
    exit 2
  fi
done

# Every pin on ground except the supply, so that the operating point only sets up the devices
case $bank in
  int1_bank)
    instance="xfirst $(printf '0 %.0s' $(seq 24))vdda 0 int1_bank"
    ratios='let full_scale_ratio = (cd1 + cd2) / cs1
let a1_ratio = cs1 / ch1
print full_scale_ratio a1_ratio' ;;
  int2_bank)
    instance="xsecond $(printf '0 %.0s' $(seq 16))vdda 0 int2_bank"
    ratios='let a2_ratio = cs2 / ch2
print a2_ratio' ;;
  adder)
    instance="xadder $(printf '0 %.0s' $(seq 14))vdda 0 adder"
    ratios='let c1_ratio = ca1 / ca
let c2_ratio = ca2 / ca1
print c1_ratio c2_ratio' ;;
  *) echo "bank_ratio.sh: no bank $bank" >&2; exit 2 ;;
esac

deck=$SIGNOFF_DIR/bank_ratio.sp
cat > "$deck" <<DECK
Carvox $bank capacitor ratios
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
vdda vdda 0 {vdd}
$instance
.control
set num_threads=1
op
* Bank capacitors
$ratios
.endc
.end
DECK
python3 measure/bank_capacitors.py --netlist "$SIGNOFF_NETLIST" --deck "$deck" --bank "$bank"

cd "$SIGNOFF_DIR"
if ! ngspice -b bank_ratio.sp > bank_ratio.log 2>&1 || grep -q -i "^error" bank_ratio.log; then
  echo "bank_ratio.sh: ngspice failed, see $SIGNOFF_DIR/bank_ratio.log" >&2
  exit 1
fi
grep -E '^(full_scale_ratio|a1_ratio|a2_ratio|c1_ratio|c2_ratio) = ' bank_ratio.log
