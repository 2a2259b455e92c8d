#!/usr/bin/env bash
# ==========================================================================================
# run_ctrl.sh -- the controller's Icarus tests (tests/rtl/ctrl_tb.sv): each case of known
# answer must print PASS; the garbled case (every decision unknown) must print FAILED.
# ==========================================================================================
set -euo pipefail
out=${1:-build/rtltest}
mkdir -p "$out"
run() {  # name, expected word, parameters...
    local name=$1 want=$2; shift 2
    iverilog -g2012 -s ctrl_tb "$@" -o "$out/ctrl_$name.vvp" tests/rtl/ctrl_tb.sv rtl/tulsar_ctrl.sv \
        2> "$out/ctrl_$name.iverilog.log"
    vvp -n "$out/ctrl_$name.vvp" > "$out/ctrl_$name.log"
    if grep -q "^$want" "$out/ctrl_$name.log"; then
        echo "ok   ctrl_$name ($want)"
    else
        echo "FAIL ctrl_$name: expected $want"; cat "$out/ctrl_$name.log"; exit 1
    fi
}
run plain      PASS
run wait_70    PASS   -P ctrl_tb.WAIT=70                       # a wait above 63 cycles
run offset_neg PASS   -P ctrl_tb.VOS_MV=-4.1 -P ctrl_tb.CODE_IN=1
run x_vote     PASS   -P ctrl_tb.XVOTE=1                       # two equal votes decide
run top_code   PASS   -P ctrl_tb.CODE_IN=1023 -P ctrl_tb.VOS_MV=11.9 -P ctrl_tb.STEP_MV=0.2
run garbled    FAILED -P ctrl_tb.GARBLE=1
