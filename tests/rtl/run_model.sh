#!/usr/bin/env bash
# ==========================================================================================
# run_model.sh -- tests of the real-number model (model/tulsar_analog.sv) with known answers,
# on the ideal parameters of tests/cases/model_ideal_params.txt:
#   dnl        every transition by bisection (noise off) at k LSB, within 0.002 LSB
#   lag_flat   a constant tau is a pure delay: SNDR with the lag within 0.5 dB of without
#              (kT/C, comparator noise and jitter on, the same seed)
#   lag_steep  tau rising 15 -> 25 ns over 0..1 V distorts: SNDR with the lag 10 dB lower
#   garbled    a parameter file without its step, or with a unit on no plate, is refused
# ==========================================================================================
set -euo pipefail
root=$(pwd)
out=${1:-build/rtltest}/model
mkdir -p "$out"
out=$(cd "$out" && pwd)
iverilog -g2012 -s model_tb -o "$out/model_tb.vvp" rtl/tulsar_ctrl.sv model/tulsar_analog.sv \
    model/tulsar_model.sv benches/model_tb.sv 2> "$out/iverilog.log"
p=$root/tests/cases/model_ideal_params.txt
sine() {  # params, out file, extra plusargs
    vvp -n "$out/model_tb.vvp" +mode=sine +n=1024 +cycles=509 +amp=0.98 +out="$2" \
        +tulsar_params="$1" +tulsar_seed=3 "${@:3}" > "$2.log"
}
vvp -n "$out/model_tb.vvp" +mode=dnl +out="$out/dnl.txt" +tulsar_params="$p" +tulsar_noiseless > "$out/dnl.log"
sine "$p" "$out/flat_lag.txt"
sine "$p" "$out/flat_nt.txt" +tulsar_notrack
sed -e 's/^tau 1.0 1.5e-8$/tau 1.0 2.5e-8/' "$p" > "$out/steep.txt"
sine "$out/steep.txt" "$out/steep_lag.txt"
grep -v '^step_v' "$p" > "$out/garbled.txt"
if vvp -n "$out/model_tb.vvp" +mode=dnl +out="$out/garbled_out.txt" +tulsar_params="$out/garbled.txt" \
    > "$out/garbled.log" 2>&1 && ! grep -q FATAL "$out/garbled.log"; then
    echo "FAIL model_garbled: a file without step_v was taken"; exit 1
fi
{ cat "$p"; echo "unit 9x 7.462e-14"; } > "$out/garbled2.txt"
if vvp -n "$out/model_tb.vvp" +mode=dnl +out="$out/garbled2_out.txt" +tulsar_params="$out/garbled2.txt" \
    > "$out/garbled2.log" 2>&1 && ! grep -q FATAL "$out/garbled2.log"; then
    echo "FAIL model_garbled: a unit on plate 9x was taken"; exit 1
fi
echo "ok   model_garbled (both refused)"
cd python
python3 - "$out" <<'PY'
import sys
from tulsar_meas import adc
out = sys.argv[1]
def codes(f):
    return [int(l.split()[1]) for l in open(f) if l.startswith("code")]
t = [float(l.split()[2]) for l in open(f"{out}/dnl.txt") if l.startswith("trans")]
err = max(abs(x * 1024 - k) for k, x in enumerate(t, 1))
ok = len(t) == 1023 and err < 0.002
print(f"{'ok  ' if ok else 'FAIL'} model_dnl: transitions at k LSB within {err:.4f} LSB")
flat = adc.sndr_db(codes(f"{out}/flat_lag.txt"), 509)
nt = adc.sndr_db(codes(f"{out}/flat_nt.txt"), 509)
ok2 = abs(flat - nt) < 0.5
print(f"{'ok  ' if ok2 else 'FAIL'} model_lag_flat: SNDR {flat:.2f} dB with a constant tau, {nt:.2f} dB without the lag")
st = adc.sndr_db(codes(f"{out}/steep_lag.txt"), 509)
ok3 = st < nt - 10
print(f"{'ok  ' if ok3 else 'FAIL'} model_lag_steep: SNDR {st:.2f} dB with tau 15 -> 25 ns")
sys.exit(0 if ok and ok2 and ok3 else 1)
PY
