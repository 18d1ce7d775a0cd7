#!/usr/bin/env bash
# Controller testbench and reset test in Icarus; prints failures and unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
params=$root/benches/logic/thermo_model_tt.params
mkdir -p "$work"

# run TOP FIGURE [SOURCE...]
run() {
    local top=$1 figure=$2 log="$work/$1.log"
    shift 2
    iverilog -g2012 -Wall -o "$work/$top.vvp" -s "$top" "$root/rtl/thermo_ctrl.sv" "$@" "$root/benches/logic/$top.sv"
    vvp -n "$work/$top.vvp" "+model_params=$params" > "$log" || { tail -n 20 "$log" >&2; echo "$top exited with an error" >&2; exit 1; }
    grep -q '\$finish called' "$log" || { echo "$top did not finish" >&2; exit 1; }
    grep -E "^$figure = [0-9]+$" "$log" || { echo "$top printed no $figure" >&2; exit 1; }
    grep -E "^(FAIL|unknown output)" "$log" >&2 || true
}

test -f "$params" || { echo "no model parameters at $params" >&2; exit 1; }
run thermo_ctrl_tb failures "$root/model/thermo_model.sv"
run thermo_ctrl_reset_tb unknown_outputs
