#!/usr/bin/env bash
# Controller testbench and reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$work"

run() {
    local top=$1 figure=$2 log="$work/$1.log"
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/rtl/thermo_ctrl.sv" "$root/benches/logic/$top.sv"
    vvp -n "$work/$top.vvp" > "$log"
    grep -q '\$finish called' "$log" || { echo "$top did not finish" >&2; exit 1; }
    grep -E "^$figure = [0-9]+$" "$log" || { echo "$top printed no $figure" >&2; exit 1; }
    grep -E "^(FAIL|unknown output)" "$log" >&2 || true
}

run thermo_ctrl_tb failures
run thermo_ctrl_reset_tb unknown_outputs
