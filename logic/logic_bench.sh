#!/usr/bin/env bash
# Controller testbench and reset test, run from the project root
set -euo pipefail

work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

fail() {
    echo "logic bench: $1" >&2
    exit 1
}

# compile
iverilog -g2012 -s tb_rm_ctrl -o "$work/tb_rm_ctrl.vvp" \
    model/rm_model.sv logic/rm_ctrl.sv logic/tb_rm_ctrl.sv || fail "tb_rm_ctrl does not compile"
iverilog -g2012 -s tb_rm_ctrl_reset -o "$work/tb_rm_ctrl_reset.vvp" \
    logic/rm_ctrl.sv logic/tb_rm_ctrl_reset.sv || fail "tb_rm_ctrl_reset does not compile"

# run
vvp -n "$work/tb_rm_ctrl.vvp" > "$work/tb_rm_ctrl.log" 2>&1 || fail "tb_rm_ctrl stopped, see $work/tb_rm_ctrl.log"
vvp -n "$work/tb_rm_ctrl_reset.vvp" > "$work/tb_rm_ctrl_reset.log" 2>&1 ||
    fail "tb_rm_ctrl_reset stopped, see $work/tb_rm_ctrl_reset.log"

# The logs carry failure messages beside the figures, so only the figure lines go to stdout.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = [0-9]+\$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" = 1 ] || fail "no single '$name' line in $log"
    echo "$lines"
}

grep '^FAIL' "$work/tb_rm_ctrl.log" | head -n 20 >&2 || true
grep 'unknown output bits' "$work/tb_rm_ctrl_reset.log" | head -n 20 >&2 || true

figure failures "$work/tb_rm_ctrl.log"
figure marked_high "$work/tb_rm_ctrl.log"
figure marked_low "$work/tb_rm_ctrl.log"
figure checks "$work/tb_rm_ctrl.log"
figure reset_unknowns "$work/tb_rm_ctrl_reset.log"
