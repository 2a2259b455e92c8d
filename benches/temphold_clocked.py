"""==========================================================================================
temphold_clocked bench -- the trim code held over temperature by the clocked comparator
Blocks  : bias, clkgen, comparator (comparator_core and trim_dac); the controller and the
          bench sequencer (benches/cal_wrap.sv) in d_cosim (Icarus): the cal bench's deck
Prints  : hold_offset_mv (twice: code from -40 C measured at 85 C, and the reverse)
Runs    : outside CI, by `make temphold-clocked` (5 draws at each corner); no row judges it
==========================================================================================
Three ngspice sessions a sample, all on the same deck and the same seed (the sign-off's
header), so that every session draws the same mismatch: only the temperature (option temp in
the control section) and the sequencer's compiled parameters differ between them.
  A  at -40 C: the controller's search; the code found (code_cold) and its residual there
  B  at 85 C: the controller's search (code_hot), then the offset with code_cold forced
  C  at -40 C: the offset with code_hot forced
Each offset is the cal bench's clocked bisection of the input (phase 0 of benches/cal_wrap.sv
with a window of 2^9 codes, +/-6.4 mV at 25 uV, half-step unit on), with the comparator's
noise from .noise at the corner's temperature (an estimate, held for the other temperature).
hold_offset_mv is B's and C's offset; the plan's bound is +/-0.6 mV.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
import cal  # noqa: E402  (benches/cal.py: the deck, its results and offsets)
from tulsar_meas import run  # noqa: E402

T_COLD = -40
T_HOT = 85
NB0 = 9                 # phase 0's window: 2^9 codes, +/-6.4 mV
CYCLES = 67 + 1 + cal.SETTLE[0] + NB0 + 1   # reset to CAL_DONE, hand-over, phase 0, margin
SOURCES = ["benches/cal_wrap.sv", "rtl/tulsar_ctrl.sv"]
FOUND = __import__("re").compile(r"^cal_found trim=(\d+) hs=(\d)\s*$")


def session(d, vdd, tag, temp_c, force):
    """One session: the search at temp_c and phase 0 at the code found, or at force (>= 0).
    Returns (the controller's code, phase 0's trim, its offset in V)."""
    vvp = run.build_vvp(d, SOURCES, "tulsar_cal_bench", out=f"ctrl_{tag}.vvp",
                        params={"NB0": NB0, "LAST_PHASE": 0, "FORCE_TRIM": force})
    text, step, _ = cal.deck(d, vdd, vvp, CYCLES,
                             f"* tulsar temphold_clocked bench, session {tag} at {temp_c} C "
                             "(deck written by benches/temphold_clocked.py)", temp_c=temp_c,
                             phases=(0,))
    log = run.ngspice(d, text, f"hold_{tag}")
    if f"Doing analysis at TEMP = {float(temp_c):f}" not in log:
        raise run.BenchError(f"session {tag}: the log does not show the analysis at {temp_c} C")
    found = [FOUND.match(ln.strip()) for ln in log.splitlines()]
    found = [m for m in found if m]
    if len(found) != 1:
        raise run.BenchError(f"session {tag}: {len(found)} cal_found lines, expected 1")
    res = cal.results(log, (0,), bits={0: NB0})
    trim = res[0][0]
    if force >= 0 and trim != force:
        raise run.BenchError(f"session {tag}: phase 0 ran at trim {trim}, not the forced {force}")
    print(cal.cpu_line(log) + f", session {tag}")
    return int(found[0].group(1)), trim, cal.offset_of(res[0], step)


def body():
    d = run.run_dir()
    vdd = float(run.env("SIGNOFF_VDD"))
    run.write_spiceinit(d)
    code_cold, _, res_cold = session(d, vdd, "a", T_COLD, -1)
    code_hot, _, c2h = session(d, vdd, "b", T_HOT, code_cold)
    _, _, h2c = session(d, vdd, "c", T_COLD, code_hot)
    print(f"# calibrated at {T_COLD} C: code {code_cold}, residual {res_cold * 1e3:+.4f} mV there")
    print(f"# calibrated at {T_HOT} C: code {code_hot}")
    print(f"# the same seed in every session ({run.env('SIGNOFF_SEED')}): one mismatch draw")
    print(f"hold_offset_mv = {c2h * 1e3:.4f}")
    print(f"hold_offset_mv = {h2c * 1e3:.4f}")


if __name__ == "__main__":
    run.main(body)
