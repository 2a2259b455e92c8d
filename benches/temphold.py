"""temphold bench: the trim code held over temperature, on one mismatch draw.

One ngspice session a sample (one mismatch draw, which holds across temperature changes in a
session), at the corner's process and supply: bias, clkgen (unpowered: it is there so that a
seed draws the cal bench's mismatch) and the comparator with its trim DAC. The search and the
offsets are taken on the preamplifier held in its amplify phase (stage 2 on, the latch in
reset), by operating points:
  search : the controller's 7-bit successive approximation of the trim code with the half-step
           unit off, MSB first, a trial bit kept while V(s2p) > V(s2n) with the inputs shorted
           at vcm (the latch would give dcmp = 1), then the half-step unit on
  offset : inp - inn at which V(s2p) = V(s2n) (secant steps from 0 and +0.2 mV), in mV
Calibrated at -40 C and measured at 85 C with that code, then calibrated at 85 C and measured at
-40 C: temphold.offset_mv is printed for both directions. Also printed: the step at either end
of the range (step_cold_mv, step_hot_mv: the offsets at codes 55 and 71, over 16), and, at the
corner's own temperature, the code found and the offsets at code 63 and at the code found, for
comparison with the clocked cal bench on the same draw and the same netlists (the latch's own
offset, divided by the preamplifier's gain, the equalisation and the other dynamic errors of a
clocked decision are not in this bench; the cal bench includes them). The comparator has no
noise source here (a static search has no use for one).
"""
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "python"))
from tulsar_meas import figures as fg  # noqa: E402
from tulsar_meas import run  # noqa: E402
from cal import instance  # noqa: E402  (benches/cal.py: ports connected by name)

T_COLD = -40
T_HOT = 85
VCM = 0.58             # input common mode (the macro's vcm)
DV = 0.2e-3            # first secant step of the offset search
SECANT_STEPS = 3       # further secant steps (the preamplifier is linear within a few mV)
STEP_SPAN = (55, 71)   # the step is taken over these codes, either side of mid code
PARENTS = ("spice/comparator.spice",)
LINE = re.compile(r"^th (\w+) (\S+) (\S+) (\S+)\s*$")


def set_code(var, hs, vdd):
    """Control lines that put the trim code held in variable var on t6..t0, and hs."""
    out = []
    for i in range(7):
        out += [f"let bb = floor(${var} / {2 ** i}) - 2 * floor(${var} / {2 ** (i + 1)})",
                f"let vb = bb * {vdd}", f"alter vt{i} dc = $&vb"]
    out.append(f"alter vhs dc = {vdd if hs else 0}")
    return out


def diff():
    """The preamplifier's differential output: stage 2's, which the latch samples."""
    return "let dd = v(xcmp.xcore.s2p) - v(xcmp.xcore.s2n)"


def search(tag, vdd):
    """The controller's search on the static preamplifier; the code found is left in $code."""
    out = ["alter vinn dc = %g" % VCM, "set code = 64"]
    bit = 64
    while bit >= 1:
        out += set_code("code", False, vdd) + ["op", diff(),
                                               "if dd <= 0",
                                               f"  let tmp = $code - {bit}",
                                               '  set code = "$&tmp"',
                                               "end"]
        bit //= 2
        if bit:
            out += [f"let tmp = $code + {bit}", 'set code = "$&tmp"']
    out += [f'echo "th code_{tag} $code 0 0"']
    return out


def offset(tag, var):
    """Offset (inp - inn at V(s2p) = V(s2n)) at the code in $var with the half-step unit on:
    secant steps from 0 and +DV, each from the last two points."""
    out = [f"alter vinn dc = {VCM}", "op", diff(), 'set thxa = "0"', 'set thda = "$&dd"',
           f"alter vinn dc = {VCM - DV}", "op", diff(), f'set thxb = "{DV}"', 'set thdb = "$&dd"',
           f"let g0 = ($thdb - $thda) / {DV}", 'set thg = "$&g0"']
    for _ in range(SECANT_STEPS):
        # a vector lives in the plot it was made in (each op makes a new one): values are carried
        # from one operating point to the next in variables
        # (a step once the last two outputs agree to a nanovolt would divide by nothing: stop)
        out += ["let den = $thdb - $thda", "if abs(den) > 1e-9",
                "let xn = $thxb - $thdb * ($thxb - $thxa) / den", 'set thxn = "$&xn"',
                f"let vn = {VCM} - xn", "alter vinn dc = $&vn", "op", diff(),
                'set thxa = "$thxb"', 'set thda = "$thdb"', 'set thxb = "$thxn"', 'set thdb = "$&dd"',
                "end"]
    out += [f'echo "th off_{tag} $thxb $thdb $thg"']
    return out


def fixed(tag, code, vdd):
    return [f"set fixc = {code}"] + set_code("fixc", True, vdd) + offset(tag, "fixc")


def sources(vdd, vref):
    """The deck's sources: supply, reference, inputs (inn moved by the offset search), trim
    lines, and the comparator's phases held in its amplify state."""
    return [
        "* ---- sources: supply, reference, inputs (inn moved by the offset search), trim lines",
        f"vvdda vdda 0 {vdd}",
        f"vvref vref_s 0 {vref}", "rvref vref_s vref 1",
        f"vinp inp_s 0 {VCM}", "rinp inp_s inp 1k",
        f"vinn inn_s 0 {VCM}", "rinn inn_s inn 1k",
        *[f"vt{i} t{i} 0 0" for i in range(7)], "vhs hs 0 0",
        "* ---- the comparator in its amplify phase, held: stage 2 on, the latch in reset (clkgen's",
        "*      levels with CLK high and its enable high, through 100 Ohm)",
        f"vpa pa_s 0 {vdd}", "rpa pa_s phi_amp 100", "vpab pab_s 0 0", "rpab pab_s phi_ampb 100",
        "vpl pl_s 0 0", "rpl pl_s phi_lat 100", f"vplb plb_s 0 {vdd}", "rplb plb_s phi_latb 100",
        "*      equalisation off (it shorts ldp-ldn and s2p-s2n only at the start of the phase)",
        "vpe pe_s 0 0", "rpe pe_s phi_eq 100", f"vpeb peb_s 0 {vdd}", "rpeb peb_s phi_eqb 100",
    ]


def body():
    d = run.run_dir()
    vdd = float(run.env("SIGNOFF_VDD"))
    t_corner = float(run.env("SIGNOFF_TEMP"))
    run.write_spiceinit(d)
    lines = run.deck_head(f"* tulsar temphold bench at {run.env('SIGNOFF_CORNER')} (deck written by benches/temphold.py)",
                          PARENTS)
    lines += sources(vdd, 1.0) + [
        "* ---- blocks, in the cal bench's order (bias, clkgen, comparator), so that a seed draws the",
        "*      same mismatch as there; clkgen stands unpowered (its latches would leave the",
        "*      operating point ambiguous) and drives nothing",
        "xbias vdda 0 vbn vbp bias",
        instance("xclk", "spice/clkgen.spice", "clkgen", {p: "0" for p in ("vdda", "vssa", "clk", "trk", "cmp_en")},
                 lambda p: "k_" + p),
        instance("xcmp", "spice/comparator.spice", "comparator", {"vssa": "0", "vss2": "0"}),
        "cdc dcmpb 0 5f",
        ".control",
    ]
    ctl = []
    # at the corner's own temperature: for comparison with the cal bench on the same draw
    ctl += [f"option temp={t_corner:g}"] + search("corner", vdd) + ['set cc = "$code"']
    ctl += set_code("cc", True, vdd) + offset("corner_after", "cc") + fixed("corner_63", 63, vdd)
    for t_cal, t_meas, tag in ((T_COLD, T_HOT, "c2h"), (T_HOT, T_COLD, "h2c")):
        ctl += [f"option temp={t_cal}"] + search(tag, vdd) + [f'set k_{tag} = "$code"']
        ctl += set_code(f"k_{tag}", True, vdd) + offset(f"{tag}_cal", f"k_{tag}")
        ctl += [f"option temp={t_meas}"] + set_code(f"k_{tag}", True, vdd) + offset(f"{tag}_meas", f"k_{tag}")
    for t, tag in ((T_COLD, "cold"), (T_HOT, "hot")):
        ctl += [f"option temp={t}"] + fixed(f"{tag}_lo", STEP_SPAN[0], vdd) + fixed(f"{tag}_hi", STEP_SPAN[1], vdd)
    lines += ctl + [".endc", ".end"]
    log = run.ngspice(d, "\n".join(lines) + "\n", "temphold")
    got = {}
    for ln in log.splitlines():
        m = LINE.match(ln.strip())
        if m:
            if m.group(1) in got:
                raise run.BenchError(f"{m.group(1)} reported twice")
            got[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    want = ["code_corner", "off_corner_after", "off_corner_63", "code_c2h", "off_c2h_cal", "off_c2h_meas",
            "code_h2c", "off_h2c_cal", "off_h2c_meas", "off_cold_lo", "off_cold_hi", "off_hot_lo", "off_hot_hi"]
    missing = [w for w in want if w not in got]
    if missing:
        raise run.BenchError("not reported: " + ", ".join(missing))
    code = {k: fg.trim_code(got[f"code_{k}"][0]) for k in ("corner", "c2h", "h2c")}
    off = {}
    for w in want:
        if w.startswith("off_"):
            off[w[4:]] = fg.balanced_offset(*got[w])
    step = {t: fg.trim_step(off[f"{t}_lo"], off[f"{t}_hi"], STEP_SPAN[1] - STEP_SPAN[0]) for t in ("cold", "hot")}
    print(f"# at {t_corner:g} C (the corner's): code found {code['corner']}, offset at code 63 "
          f"{off['corner_63'] * 1e3:+.4f} mV, at the code found {off['corner_after'] * 1e3:+.4f} mV")
    print(f"# calibrated at {T_COLD} C: code {code['c2h']}, residual {off['c2h_cal'] * 1e3:+.4f} mV there")
    print(f"# calibrated at {T_HOT} C: code {code['h2c']}, residual {off['h2c_cal'] * 1e3:+.4f} mV there")
    print(f"# step (codes {STEP_SPAN[0]} to {STEP_SPAN[1]}): {step['cold'] * 1e3:.4f} mV at {T_COLD} C, "
          f"{step['hot'] * 1e3:.4f} mV at {T_HOT} C, hot / cold {step['hot'] / step['cold']:.3f}")
    print(f"offset_mv = {off['c2h_meas'] * 1e3:.4f}")
    print(f"offset_mv = {off['h2c_meas'] * 1e3:.4f}")
    print(f"step_cold_mv = {step['cold'] * 1e3:.4f}")
    print(f"step_hot_mv = {step['hot'] * 1e3:.4f}")


if __name__ == "__main__":
    run.main(body)
