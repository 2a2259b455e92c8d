"""==========================================================================================
tulsar_meas.model -- the real-number model's parameter file, and running it in Icarus or Verilator
Used by : benches/model.py (Verilator), benches/staircase.py (Icarus)
==========================================================================================
The parameter file holds what model/tulsar_analog.sv reads: one 'unit PLATE C' line a unit
capacitor, the bridge, the dummy, the wire loads, the comparator's offset at zero trim current,
its trim step and noise, the clock's jitter, the temperature and the tracking lag tau(v).
The same sources build in Icarus (build: vvp, under a second to compile) and in Verilator 5
(build_verilator: a C++ binary, about 7 s of one core to compile, and 20 to 30 times quicker to
run a dnl or sine record); both read the same plusargs and write the same out file, byte for
byte (python/tests/test_model.py).
"""
import os
import re
import subprocess

from . import run

SOURCES = ("rtl/tulsar_ctrl.sv", "model/tulsar_analog.sv", "model/tulsar_model.sv", "benches/model_tb.sv")
JITTER_S = 10e-12          # the bench clock's rms jitter at the sampling edge (the plan's)
_CODE = re.compile(r"^code (\d+)\s*$")
_TRANS = re.compile(r"^trans (\d+) ([-+0-9.eE]+)\s*$")
_TRIM = re.compile(r"^# trim (\d+)\s*$")


def write_params(path, caps, x0, step, noise_v, taus, temp_k, provenance):
    """Write the model's parameter file; provenance: comment lines naming the runs."""
    lines = [f"# {p}" for p in provenance]
    lines += [f"unit {plate} {c:.6e}" for plate, c in caps["units"]]
    lines += [f"bridge {caps['bridge']:.6e}", f"cpar_top {caps['cpar_top']:.6e}",
              f"cpar_lsb {caps['cpar_lsb']:.6e}", f"dummy {caps['dummy']:.6e}",
              f"cpar_dum {caps['cpar_dum']:.6e}",
              f"offset_v {x0:.6e}", f"step_v {step:.6e}", f"noise_v {noise_v:.6e}",
              f"jitter_s {JITTER_S:.3e}", f"temp_k {temp_k:.2f}"]
    lines += [f"tau {v:.4f} {t:.6e}" for v, t in sorted(taus.items())]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def build(d):
    """Compile the model and its test bench with Icarus into the run folder; returns the command
    that runs it (for simulate)."""
    return ["vvp", "-n", run.build_vvp(d, list(SOURCES), "model_tb", out="model_tb.vvp")]


def verilator_cmd(obj):
    """Verilator's command line for the model bench into folder obj: timing on (the test
    bench's delays and event waits), one C++ job, no threads, the compiler's default options
    (no -march), every warning fatal."""
    return ["verilator", "--binary", "--timing", "--build-jobs", "1", "--top-module", "model_tb",
            "--Mdir", obj, "-o", "model_tb"] + [os.path.join(run.ROOT, s) for s in SOURCES]


def build_verilator(d):
    """Compile the model and its test bench with Verilator into d/obj_model; returns the command
    that runs it (for simulate). Its log is d/verilator.log; a failed build raises BenchError."""
    obj = os.path.join(d, "obj_model")
    env = dict(os.environ, OBJCACHE="")          # no compiler cache: benches share no results
    cmd = verilator_cmd(obj)
    try:
        r = subprocess.run(cmd, cwd=d, capture_output=True, text=True, env=env)
    except FileNotFoundError as e:
        raise run.BenchError(f"verilator is not on PATH: {e}") from e
    with open(os.path.join(d, "verilator.log"), "w") as fh:
        fh.write(" ".join(cmd) + "\n" + r.stdout + r.stderr)
    exe = os.path.join(obj, "model_tb")
    if r.returncode != 0 or not os.path.isfile(exe):
        raise run.BenchError(f"verilator failed (exit {r.returncode}), verilator.log:\n"
                             + (r.stdout + r.stderr)[-2000:])
    return [exe]


def simulate(d, sim, params, out, mode, *plusargs):
    """Run the model bench in folder d with the command sim (from build or build_verilator);
    returns the out file's lines. A run that fails, or whose file does not end with '# end',
    raises BenchError."""
    args = [f"+mode={mode}", f"+out={out}", f"+tulsar_params={params}", *plusargs]
    cmd = list(sim) + args
    r = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    # Icarus writes FATAL and ERROR; Verilator %Fatal and %Error (and exits 1)
    if r.returncode != 0 or any(w in log for w in ("FATAL", "ERROR", "%Fatal", "%Error")):
        raise run.BenchError(f"the model run failed ({' '.join(args)}):\n{log[-2000:]}")
    p = os.path.join(d, out)
    if not os.path.isfile(p):
        raise run.BenchError(f"the model run wrote no {out}")
    with open(p) as fh:
        lines = fh.read().splitlines()
    if not lines or lines[-1].strip() != "# end":
        raise run.BenchError(f"{out} does not end with '# end': the run stopped early")
    return lines


def _parse(lines, pattern):
    """(trim code, [match groups]) of a model run's lines: the '# trim' line, one match of
    pattern a line, and '# end'; any other line is an error."""
    trim, got = None, []
    for ln in lines:
        s = ln.strip()
        m = pattern.match(s)
        if m:
            got.append(m.groups())
            continue
        m = _TRIM.match(s)
        if m:
            trim = int(m.group(1))
            continue
        if s != "# end":
            raise run.BenchError(f"model output: unread line {s!r}")
    if trim is None:
        raise run.BenchError("model output: no trim code")
    return trim, got


def parse_codes(lines):
    """(trim code, [codes]) from a sine or levels run's lines."""
    trim, got = _parse(lines, _CODE)
    return trim, [int(g[0]) for g in got]


def parse_transitions(lines):
    """(trim code, [T_1 .. T_1023]) from a dnl run's lines, each transition once and in order."""
    trim, got = _parse(lines, _TRANS)
    for k, (n, _) in enumerate(got, 1):
        if int(n) != k:
            raise run.BenchError(f"transition {n} out of order")
    return trim, [float(v) for _, v in got]
