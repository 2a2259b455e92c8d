#!/usr/bin/env bash
# Runs the cal bench's offset-search test (tests/rtl/cal_search_tb.sv) in Icarus: cases of known
# answer must print PASS; the garbled case (an unknown decision) must print FAILED. Offsets are
# chosen off the exact decision ties of the behavioural comparator (a tie is decided by rounding).
set -euo pipefail
out=${1:-build/rtltest}
mkdir -p "$out"
srcs="tests/rtl/cal_search_tb.sv benches/cal_wrap.sv rtl/tulsar_ctrl.sv"
run() {  # name, expected word, parameters...
    local name=$1 want=$2; shift 2
    iverilog -g2012 -s cal_search_tb "$@" -o "$out/$name.vvp" $srcs 2> "$out/$name.iverilog.log"
    vvp -n "$out/$name.vvp" > "$out/$name.log"
    if grep -q "^$want" "$out/$name.log"; then
        echo "ok   $name ($want)"
    else
        echo "FAIL $name: expected $want"; cat "$out/$name.log"; exit 1
    fi
}
run offset_pos   PASS   -P cal_search_tb.VOS_MV=2.0  -P cal_search_tb.STEP_MV=0.3
run offset_neg   PASS   -P cal_search_tb.VOS_MV=-3.7 -P cal_search_tb.STEP_MV=0.21
run offset_large PASS   -P cal_search_tb.VOS_MV=11.913 -P cal_search_tb.STEP_MV=0.4
run step_low     PASS   -P cal_search_tb.VOS_MV=-5.2 -P cal_search_tb.STEP_MV=0.24
run step_high    PASS   -P cal_search_tb.VOS_MV=4.4 -P cal_search_tb.STEP_MV=0.40
run step_far     PASS   -P cal_search_tb.VOS_MV=2.01 -P cal_search_tb.STEP_MV=0.7 -P cal_search_tb.IN_WINDOW=0
run garbled      FAILED -P cal_search_tb.GARBLE=1
