"""==========================================================================================
tulsar_meas.model -- the real-number model's parameter file, and running it in Icarus
Used by : benches/model.py, benches/staircase.py
==========================================================================================
The parameter file holds what model/tulsar_analog.sv reads: one 'unit PLATE C' line a unit
capacitor, the bridge, the dummy, the wire loads, the comparator's offset at zero trim current,
its trim step and noise, the clock's jitter, the temperature and the tracking lag tau(v).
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
    """Compile the model and its test bench into the run folder; returns the vvp path."""
    return run.build_vvp(d, list(SOURCES), "model_tb", out="model_tb.vvp")


def simulate(d, vvp, params, out, mode, *plusargs):
    """Run the model bench in folder d; returns the out file's lines. A run that fails, or
    whose file does not end with '# end', raises BenchError."""
    cmd = ["vvp", "-n", vvp, f"+mode={mode}", f"+out={out}", f"+tulsar_params={params}", *plusargs]
    r = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
    log = r.stdout + r.stderr
    if r.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise run.BenchError(f"the model run failed ({' '.join(cmd[3:])}):\n{log[-2000:]}")
    p = os.path.join(d, out)
    if not os.path.isfile(p):
        raise run.BenchError(f"the model run wrote no {out}")
    lines = open(p).read().splitlines()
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
