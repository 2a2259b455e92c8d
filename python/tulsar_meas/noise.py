"""==========================================================================================
tulsar_meas.noise -- the comparator's input-referred noise, estimated from .noise
Used by : benches/staircase.py, benches/cal.py (seeded noise source at the comparator input)
==========================================================================================
ngspice has no periodic noise analysis, and its devices are silent in a transient. The
converter benches therefore estimate the comparator's noise from a .noise run of its
preamplifier held in the amplify state (stage 2 on, latch in reset), at the sign-off's corner
and mismatch draw: the output noise between stage 2's outputs, integrated over frequency,
divided by the preamplifier's low-frequency gain, is the input-referred rms. It is an
estimate: the clocked preamplifier integrates for about half a cycle, which the static
amplifier's own bandwidth stands in for. The .noise run uses ngspice's default solver (KLU
breaks .noise).
"""
import math
import re

from . import run

# the noise deck's frequency range: well below the 16 MHz clock to well above the
# preamplifier's bandwidth (its output noise has fallen away by 10 GHz)
F_START = 1e3
F_STOP = 10e9
VCM = 0.58
_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def deck_lines(vdd, vref):
    """The .noise deck's circuit and control lines (after the sign-off's header and netlist)."""
    return [
        "* comparator preamplifier in its amplify state: stage 2 on, latch in reset",
        f"vvdd vdda_s 0 {vdd}", "rvdd vdda_s vdda 1",
        f"vvref vref_s 0 {vref}", "rvref vref_s vref 10",
        "xbias vdda 0 vbn vbp bias",
        "* phases held: phi_amp high, phi_lat low, through 1 kOhm",
        "rpa vdda phi_amp 1k", "rpab phi_ampb 0 1k", "rpl phi_lat 0 1k", "rplb vdda phi_latb 1k",
        "* equalisation off (it ends ~13 ns into the amplify phase)",
        "rpe phi_eq 0 1k", "rpeb vdda phi_eqb 1k",
        "* trim at code 63 with the half step on (the code nearest zero)",
        "rt6 t6 0 1k", *[f"rt{i} t{i} vdda 1k" for i in range(6)], "rhs hs vdda 1k",
        "* inputs at vcm through 1 kOhm each; the small-signal drive on inn",
        f"vinp inp_s 0 {VCM}", "rinp inp_s inp 1k",
        f"vinn inn_s 0 dc {VCM} ac 1", "rinn inn_s inn 1k",
        "xcmp vdda 0 0 vref inp inn vbn vbp phi_amp phi_ampb phi_lat phi_latb phi_eq phi_eqb "
        "t6 t5 t4 t3 t2 t1 t0 hs dcmp dcmpb comparator",
        "* test current into stage 1's load node ldp (the converter benches inject their noise there)",
        "itest 0 xcmp.ldp dc 0 ac 0",
        ".control",
        "op",
        "ac lin 1 1k 1k",
        "let g = mag(v(xcmp.xcore.s2p) - v(xcmp.xcore.s2n))",
        "let gain_lf = g",
        'echo "gain_lf = $&gain_lf"',
        "alter vinn acmag = 0",
        "alter itest acmag = 1",
        "ac lin 1 1k 1k",
        "let gi = mag(v(xcmp.xcore.s2p) - v(xcmp.xcore.s2n))",
        "let ohm_ldp = gi",
        'echo "ohm_ldp = $&ohm_ldp"',
        "alter itest acmag = 0",
        "alter vinn acmag = 1",
        f"noise v(xcmp.xcore.s2p, xcmp.xcore.s2n) vinn dec 20 {F_START:g} {F_STOP:g}",
        "* the current plot is now the integrated noise",
        'echo "onoise_total = $&onoise_total"',
        ".endc", ".end",
    ]


def parse(text):
    """From the noise deck's log: the input-referred rms in volts, onoise_total / gain_lf
    (ngspice's onoise_total is the output noise integrated over the range, already in V rms),
    the gain, and the rms of the current into ldp that gives the same output noise,
    rms x gain_lf / ohm_ldp (ohm_ldp: stage 2's output difference per ampere into ldp).
    Every value must be present once, finite and positive; a gain below 1 is refused.
    """
    vals = {}
    for line in text.splitlines():
        m = _VALUE.match(line)
        if m and m.group(1) in ("gain_lf", "onoise_total", "ohm_ldp"):
            if m.group(1) in vals:
                raise run.BenchError(f"{m.group(1)} printed twice in the noise log")
            vals[m.group(1)] = float(m.group(2))
    for k in ("gain_lf", "onoise_total", "ohm_ldp"):
        if k not in vals:
            raise run.BenchError(f"noise deck: {k} missing from the log")
        if not math.isfinite(vals[k]) or vals[k] <= 0:
            raise run.BenchError(f"noise deck: {k} = {vals[k]} is not a positive number")
    if vals["gain_lf"] < 1:
        raise run.BenchError(f"noise deck: preamplifier gain {vals['gain_lf']:.3g} below 1")
    vin = vals["onoise_total"] / vals["gain_lf"]
    return vin, vals["gain_lf"], vin * vals["gain_lf"] / vals["ohm_ldp"]


def input_noise_v(d, name="cmpnoise"):
    """Run the noise deck in folder d at the sign-off's corner; returns (input-referred rms in
    volts, the preamplifier's gain, the rms in amperes of the equivalent current into ldp)."""
    vdd = float(run.env("SIGNOFF_VDD"))
    vref = float(run.env("SIGNOFF_VREF"))
    lines = run.deck_head(f"* tulsar comparator noise at {run.env('SIGNOFF_CORNER')} "
                          "(deck written by python/tulsar_meas/noise.py)", ("spice/comparator.spice",))
    text = run.ngspice(d, "\n".join(lines + deck_lines(vdd, vref)) + "\n", name,
                       attempts=run.ATTEMPTS[:1])
    return parse(text)


def trrandom_source(name, node_p, node_n, sigma, t_first, tclk):
    """A seeded zero-mean Gaussian source of rms sigma, held one clock cycle and changing at
    t_first + k tclk (trrandom repeats with the run's seed; trnoise does not). It has no DC
    part: a level goes in a separate source in series (trrandom's mean would add to it)."""
    if not (isinstance(sigma, (int, float)) and math.isfinite(sigma) and sigma >= 0):
        raise run.BenchError(f"noise source {name}: rms {sigma!r} is not a number >= 0")
    return f"{name} {node_p} {node_n} dc 0 trrandom(2 {tclk:.6e} {t_first:.6e} {sigma:.6e} 0)"
