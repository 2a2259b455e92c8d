"""rtl bench: the controller rtl/tulsar_ctrl.sv around the real-number model, self-checking, in Icarus.

What it runs, all inside $SIGNOFF_DIR (nothing under the project's tree):
  1. Writes an ideal parameter file for the model (params.txt; an ideal DAC for checking the
     logic, not a figure of the design) and the case file of the testbench (cases.txt).
  2. Compiles rtl/tulsar_ctrl.sv, model/tulsar_analog.sv, model/tulsar_model.sv and
     benches/rtl_tb.sv with iverilog -g2012, and runs them once in vvp with +tulsar_noiseless
     (no kT/C, comparator noise or jitter); its output is rtl.log.
  3. Reads every line of that output: the testbench's failed checks, unknown bits and summary.
The checks (benches/rtl_tb.sv says what each kind holds):
  conv   : mid-code inputs (k + 0.5) LSB give DOUT = k: every code once, then codes 0, 1, 31,
           32, 511, 512, 1022, 1023 and random ones after each calibration whose trim reaches
           the offset; other inputs give the model's ideal code (random, and beyond both ends)
  trim   : the trim code after CAL_DONE against a brute-force search of the offset, over
           offsets of both signs and steps of 0.25 to 0.35 mV, the ends of the trim's reach and
           beyond it; hs = 1 after the search; both held through the conversions; and searches
           with one of the three decisions of each majority bit inverted at the controller
  timing : CAL_DONE's edge after the release, DRDY's period, width and first edge, the sampling
           edge, DOUT changing only with DRDY
  reset  : RST_N pulses in the bias wait, the trim search (single and majority bits), the
           conversion's bit trials and its DRDY cycle, short (1 to 30 ns, between edges) and
           long (across edges): outputs 0 while low, then the calibration and conversions again
  unknown: X or Z bits on the outputs and the controller's outputs to the analog part, from RST_N
           low at time 0 on
Not run: the model's noise, tracking error or any corner (the logic does not depend on them); the
controller's parameters other than its defaults (the model instantiates it with them).

Figures (name = number on stdout; lines starting with '#' are comments):
  failures        : failed checks, plus one for each kind of check that ran none
  unknown_outputs : bits of the 32 that were X or Z at any sample
A failed compile or run, a time-out, a line of output not understood, a summary line missing or
given twice, or summary counts that do not add up exits non-zero.
"""
import os
import random
import re
import subprocess
import sys
import time

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import run  # noqa: E402

SOURCES = ["rtl/tulsar_ctrl.sv", "model/tulsar_analog.sv", "model/tulsar_model.sv",
           "benches/rtl_tb.sv"]
TOP = "rtl_tb"
VVP_TIMEOUT_S = 300     # the run takes well under a minute on one core
KINDS = ("conv", "trim", "timing", "reset")
NBITS = 32              # DOUT, DRDY, CAL_DONE, trk, cmp_en, d, trim, hs
VREF = 1.0              # the testbench's reference

# ---- the ideal DAC: equal units, and a bridge that makes the LSB array weigh one MSB unit ----
CU = 74.62e-15          # unit capacitor
CPAR_TOP = 20e-15       # small wire loads: they scale every weight alike
CPAR_LSB = 10e-15
CB = (32 * CU + CPAR_LSB) / 31

# ---- the trim search's cases ----
STEPS_MV = (0.25, 0.27, 0.30, 0.33, 0.35)
# -18 to +18 mV, each at least 0.1 of a step away from a tie at every step above
OFFSETS_MV = (-18.0, -17.28, -15.03, -12.73, -9.93, -6.94, -4.24, -2.93, -1.03, -0.13, 0.0,
              0.07, 0.87, 2.29, 3.66, 5.47, 8.1, 11.36, 13.87, 16.64, 17.99)
# the ends of the reach, as u = 63.25 - off / step (the code of least |x| is u rounded,
# clipped to 0..127): just inside and just beyond each end
ENDS_U = (0.3, -0.3, 1.3, 125.6, 126.7, 127.4)
FAR_MV = (-40.0, 40.0)
TIE_MIN = 0.05          # least distance of u's fraction from 1/2 (a tie between two codes)
# offsets whose codes have trim bits 2..0 at 000, 111 and mixed, for the majority's cases
FLIP_CASES = ((-1.03, 0.30), (-3.2, 0.30), (1.3, 0.30), (4.4, 0.27), (-8.3, 0.33), (12.1, 0.25))
FLIPS = ((0, 1, 2), (1, 2, 0), (2, 0, 1), (0, 0, 0), (1, 1, 1), (2, 2, 2))
# reset pulses (anchor, edge, ofs ns, width ns, phase; benches/rtl_tb.sv's pulse command): in the
# bias wait, on a single-decision trim bit, across edges on a majority bit, a 1 ns glitch the
# cycle before CAL_DONE; in the bit trials between and across edges, in the DRDY cycle, in
# tracking across edges; each with the offset and step (mV) of the calibration that follows
PULSES = (("release", 10, 12.0, 20.0, "cal"), ("release", 44, 20.0, 30.0, "cal"),
          ("release", 58, 30.0, 100.0, "cal"), ("release", 66, 5.0, 1.0, "cal"),
          ("drdy", 9, 10.0, 20.0, "conv"), ("drdy", 8, 40.0, 200.0, "conv"),
          ("drdy", 0, 5.0, 20.0, "track"), ("drdy", 2, 20.0, 150.0, "track"))
PULSE_OFFSETS = ((4.3, 0.30), (-7.7, 0.27), (11.3, 0.33), (-2.9, 0.25),
                 (0.9, 0.35), (-13.1, 0.30), (6.3, 0.28), (-0.5, 0.31))
NAMED_CODES = (0, 1, 31, 32, 511, 512, 1022, 1023)
SEED = 20240611


def params_text():
    """The model's parameter file: an ideal DAC for checking the logic, not a figure of the
    design. Offset and step are written by the testbench for each case before RST_N rises;
    noise and jitter are given because the model needs them, and the bench runs noiseless."""
    lines = ["# tulsar rtl bench: an ideal DAC for checking the controller's logic, not a figure of the design",
             f"# equal units of {CU * 1e15:.2f} fF; bridge (32 Cu + cpar_lsb) / 31: the LSB array weighs one MSB unit"]
    for plate, n in ((9, 16), (8, 8), (7, 4), (6, 2), (5, 1), (4, 16), (3, 8), (2, 4), (1, 2), (0, 1), ("t", 1)):
        lines += [f"unit {plate} {CU!r}"] * n
    lines += [f"bridge {CB!r}", f"cpar_top {CPAR_TOP!r}", f"cpar_lsb {CPAR_LSB!r}",
              f"dummy {64 * CU!r}", "cpar_dum 2e-14",
              "offset_v 0.0", "step_v 3e-4",
              "noise_v 2e-4", "jitter_s 1e-12", "temp_k 300.15",
              "tau 0.0 2e-9", "tau 1.0 2e-9"]
    return "\n".join(lines) + "\n"


def code_of(off_mv, step_mv):
    """Expected trim code and u = 63.25 - off / step; raises on a case near a tie."""
    u = 63.25 - off_mv / step_mv
    frac = u - int(u // 1)
    if abs(frac - 0.5) < TIE_MIN:
        raise run.BenchError(f"trim case {off_mv} mV / {step_mv} mV lies near a tie (u = {u:.4f})")
    return min(127, max(0, round(u))), u


def cases_text():
    """The testbench's commands, their count, the number of grid cases and the expected trim
    code of each calibration."""
    rng = random.Random(SEED)
    out = ["# tulsar rtl bench cases (benches/rtl.py)"]
    codes = []

    def mids(ks):
        out.extend(f"mid {k}" for k in ks)

    def vins(vs):
        out.extend(f"vin {v:.9f}" for v in vs)

    def cal_case(off_mv, step_mv, flips=None, convert=True):
        code, u = code_of(off_mv, step_mv)
        codes.append(code)
        out.extend([f"start {off_mv * 1e-3:.9e} {step_mv * 1e-3:.9e}",
                     "cal" if flips is None else "calflip " + " ".join(str(p) for p in flips)])
        if convert:
            if -0.5 < u < 127.5:       # residual within half a step: mid-codes hold
                mids(NAMED_CODES + tuple(rng.randrange(1024) for _ in range(2)))
            vins(rng.uniform(0.0, VREF) for _ in range(2))

    # every code once, after a calibration in reach
    cal_case(1.3, 0.30, convert=False)
    mids(range(1024))
    vins(rng.uniform(0.0, VREF) for _ in range(64))
    vins((-0.01, VREF + 0.01))
    n_grid = 0
    for s in STEPS_MV:
        for o in OFFSETS_MV:
            cal_case(o, s)
            n_grid += 1
    for s in STEPS_MV:
        for u in ENDS_U:
            cal_case((63.25 - u) * s, s)
    for o in FAR_MV:
        cal_case(o, 0.30)
    # one decision of each majority bit inverted (which one: for trim bits 2, 1, 0)
    for (o, s), flips in zip(FLIP_CASES, FLIPS):
        cal_case(o, s, flips)
    # a calibration (interrupted by the pulse, or run through before it), the pulse, and the
    # calibration again at the pulse's offset
    for (anchor, e, ofs, width, phase), (o, s) in zip(PULSES, PULSE_OFFSETS):
        if anchor == "release":
            out.append("start 2.1e-3 3e-4")
        else:
            cal_case(2.1, 0.30, convert=False)
            mids(rng.randrange(1024) for _ in range(3))
        codes.append(code_of(o, s)[0])
        out.append(f"pulse {anchor} {e} {ofs} {width} {phase} {o * 1e-3:.9e} {s * 1e-3:.9e}")
        out.append("cal")
        mids(NAMED_CODES)
        vins(rng.uniform(0.0, VREF) for _ in range(2))
    n_cmd = sum(1 for ln in out if not ln.startswith("#"))
    return "\n".join(out) + "\n", n_cmd, n_grid, codes


LINE_RES = {
    "fail": re.compile(r"^FAIL (\w+): (.+)$"),
    "unknown_bit": re.compile(r"^UNKNOWN (\S+) at ([0-9.]+) ns$"),
    "cases": re.compile(r"^RTL cases (\d+)$"),
    "kind": re.compile(r"^RTL kind (\w+) checks (\d+) failures (\d+)$"),
    "bits": re.compile(r"^RTL unknown bits (\d+) of (\d+) samples (\d+)$"),
    "total": re.compile(r"^RTL checks (\d+) failures (\d+) unknown (\d+)$"),
    "finish": re.compile(r"^\S+\.sv:\d+: \$finish called at \d+ \(\w+\)$"),
}


def parse(text):
    """Every line of the testbench's output, or BenchError."""
    fails, bits, kinds = [], [], {}
    once = {}
    for ln in text.splitlines():
        if not ln.strip():
            continue
        for name, rx in LINE_RES.items():
            m = rx.match(ln)
            if m:
                break
        else:
            raise run.BenchError(f"line not understood in the testbench's output: {ln!r}")
        if name == "fail":
            if m.group(1) not in KINDS:
                raise run.BenchError(f"failed check of unknown kind: {ln!r}")
            fails.append((m.group(1), m.group(2)))
        elif name == "unknown_bit":
            bits.append(m.group(1))
        elif name == "kind":
            k = m.group(1)
            if k not in KINDS or k in kinds:
                raise run.BenchError(f"kind line unknown or repeated: {ln!r}")
            kinds[k] = (int(m.group(2)), int(m.group(3)))
        else:
            if name in once:
                raise run.BenchError(f"summary line given twice: {ln!r}")
            once[name] = tuple(int(g) for g in m.groups())
    for name in ("cases", "bits", "total", "finish"):
        if name not in once:
            raise run.BenchError(f"summary line missing from the testbench's output: {name}")
    for k in KINDS:
        if k not in kinds:
            raise run.BenchError(f"summary line missing for the checks of kind {k}")
    return fails, bits, kinds, once


def body():
    d = run.run_dir()
    t0 = time.time()
    c0 = os.times()
    pfile = os.path.join(d, "params.txt")
    cfile = os.path.join(d, "cases.txt")
    with open(pfile, "w") as fh:
        fh.write(params_text())
    text, n_cmd, n_grid, codes = cases_text()
    with open(cfile, "w") as fh:
        fh.write(text)
    vvp = run.build_vvp(d, SOURCES, TOP, out="rtl.vvp")
    cmd = ["vvp", "-n", vvp, f"+tulsar_params={pfile}", f"+cases={cfile}", "+tulsar_noiseless"]
    log = os.path.join(d, "rtl.log")
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=d, timeout=VVP_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise run.BenchError(f"vvp timed out after {VVP_TIMEOUT_S} s")
    with open(log, "w") as fh:
        fh.write(r.stdout)
        if r.stderr:
            fh.write("---- stderr\n" + r.stderr)
    if r.returncode != 0:
        tail = "\n".join((r.stdout + r.stderr).splitlines()[-10:])
        raise run.BenchError(f"vvp exited {r.returncode} (log {log}):\n{tail}")
    if r.stderr.strip():
        raise run.BenchError(f"vvp wrote to stderr (log {log}): {r.stderr.strip().splitlines()[0]}")
    fails, bits, kinds, once = parse(r.stdout)

    # the counts must agree with each other and with the cases written
    (n_cases,) = once["cases"]
    n_bits, n_of, n_samples = once["bits"]
    n_checks, n_failures, n_unknown = once["total"]
    if n_cases != n_cmd:
        raise run.BenchError(f"the testbench ran {n_cases} commands of the {n_cmd} written")
    if n_of != NBITS or n_unknown != n_bits or len(bits) != n_bits:
        raise run.BenchError(f"unknown bits: {n_bits} of {n_of}, total line {n_unknown}, {len(bits)} named")
    if n_samples == 0:
        raise run.BenchError("the outputs were never sampled for unknown bits")
    if sum(c for c, _ in kinds.values()) != n_checks or sum(f for _, f in kinds.values()) != n_failures:
        raise run.BenchError("the kinds' counts do not add up to the total line")
    for k in KINDS:
        if sum(1 for kk, _ in fails if kk == k) != kinds[k][1]:
            raise run.BenchError(f"kind {k}: {kinds[k][1]} failures counted, "
                                 f"{sum(1 for kk, _ in fails if kk == k)} printed")

    failures = n_failures
    for k in KINDS:
        c, f = kinds[k]
        print(f"# {k}: {c} checks, {f} failed")
        if c == 0:
            print(f"# {k}: no check ran; counted as one failure")
            failures += 1
    print(f"# trim cases: {n_grid} on the grid of {len(OFFSETS_MV)} offsets x {len(STEPS_MV)} steps "
          f"({OFFSETS_MV[0]} to {OFFSETS_MV[-1]} mV, {STEPS_MV[0]} to {STEPS_MV[-1]} mV), "
          f"{len(ENDS_U) * len(STEPS_MV)} at the ends of the reach, {len(FAR_MV)} far beyond it, "
          f"{len(FLIPS)} with inverted majority decisions, {len(PULSES)} after reset pulses")
    print(f"# expected trim codes: {len(codes)} calibrations, {len(set(codes))} distinct codes, "
          f"{codes.count(0)} at 0, {codes.count(127)} at 127")
    print(f"# unknown outputs: {n_bits} of {NBITS} bits X or Z over {n_samples} samples"
          + (": " + " ".join(bits) if bits else ""))
    for k, what in fails[:12]:
        print(f"# FAIL {k}: {what}")
    if len(fails) > 12:
        print(f"# ... {len(fails) - 12} more failed checks in {log}")
    c1 = os.times()
    print(f"# {n_cmd} commands; Icarus {time.time() - t0:.1f} s wall, "
          f"{c1.children_user - c0.children_user + c1.children_system - c0.children_system:.1f} s CPU")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {n_bits}")


if __name__ == "__main__":
    run.main(body)
