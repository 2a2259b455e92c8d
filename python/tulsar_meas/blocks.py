"""==========================================================================================
tulsar_meas.blocks -- block runs that give the real-number model its numbers
Used by : benches/model.py, benches/staircase.py (each runs its own; no result is shared)
==========================================================================================
Each function simulates one block of the transistor netlist that the sign-off hands the bench
($SIGNOFF_HEADER, $SIGNOFF_NETLIST) at the bench's corner, in the bench's run folder:
  capacitors  cdac_array: every cap_cmim unit, the bridge, the dummy and the wire loads, read
              from the devices ngspice built (@c...[capacitance]: the corner's value, times
              the unit's own mismatch draw when the capacitor library's mismatch section is
              on). Which unit sits on which plate is read from the netlist's cdac_array.
  comparator  the preamplifier held in its amplify state (benches/temphold.py's deck): the
              offset at which it balances at codes 55, 63 and 71 with the half step on; the
              step over 16 codes, and the offset at zero trim current.
  tracking    the sampler with the DAC's plates tracking and vcm, VIN through the specified
              1 kOhm: ramps of 1 V/us up and down through 0..1 V; tau(v) = the lag, behind
              the source (before the 1 kOhm) where it crosses v, of what the converter samples:
              the DAC's plates, charge-weighted (sum of w_k v(bp_k) / 1024, the plates' weights
              in the conversion 512 .. 32, 16 .. 1 and 1 for the termination unit); the mean of
              the two ramps.
"""
import math
import os
import re

from . import figures as fg
from . import run

UNIT_SEEDS = tuple(range(1001, 1021))          # the 20 capacitor draws of the model bench
TAU_LEVELS = tuple(k / 8 for k in range(9))     # 0 .. 1 V
RAMP_V_PER_S = 1e6                              # 1 V/us, about the sine's steepest (1.5 V/us)
_CAP_LINE = re.compile(r"^cap (\S+) ([-+0-9.eE]+)\s*$")
_CAP_RE = re.compile(r"^(\.lib\s+\S*cornerCAP\.lib\s+)(\w+?)(_mismatch)?\s*$", re.I)
_SEED_RE = re.compile(r"(\.option\s.*?)\bseed=\d+", re.I)


# ---- capacitors --------------------------------------------------------------------------
def subckt_instances(netlist_text, name):
    """Instance lines (continuations joined) of subcircuit `name` in a netlist text:
    [(instance, [nets], model or subcircuit, {param: value})]."""
    lines, cur = [], None
    for raw in netlist_text.splitlines():
        s = raw.strip()
        if s.startswith("+") and cur is not None:
            lines[-1] += " " + s[1:]
            continue
        lines.append(s)
        cur = s
    out, inside = [], False
    for s in lines:
        low = s.lower()
        if low.startswith(".subckt"):
            inside = low.split()[1] == name if len(low.split()) > 1 else False
            continue
        if low.startswith(".ends"):
            if inside:
                return out
            continue
        if inside and low[:1] == "x":
            words = [w for w in s.split(";")[0].split() if w]
            params = dict(w.split("=", 1) for w in words if "=" in w)
            pos = [w for w in words if "=" not in w]
            out.append((pos[0].lower(), [p.lower() for p in pos[1:-1]], pos[-1].lower(), params))
    if inside:
        raise run.BenchError(f"subcircuit {name} has no .ends")
    raise run.BenchError(f"subcircuit {name} not found in the netlist")


def classify_caps(insts):
    """Each capacitor of cdac_array by what it is: [(instance, kind, plate)] with kind one of
    unit (plate 9..0 or t), bridge, dummy, cpar_top, cpar_lsb, cpar_dum. A unit's plate is its
    MINUS net bpK; MSB plates 9..5 must sit on vtop and 4..0, t on vlsb. Anything else is an
    error: the model would not know where it goes."""
    out = []
    for inst, nets, model, _ in insts:
        if model not in ("cap_cmim", "cparasitic"):
            raise run.BenchError(f"cdac_array: {inst} is a {model}, which the model does not know")
        if len(nets) != 2:
            raise run.BenchError(f"cdac_array: {inst} has {len(nets)} nets")
        plus, minus = nets
        if model == "cparasitic":
            kinds = {"vtop": "cpar_top", "vlsb": "cpar_lsb", "vdum": "cpar_dum"}
            if plus not in kinds:
                raise run.BenchError(f"cdac_array: wire load {inst} on {plus}")
            out.append((inst, kinds[plus], None))
        elif plus == "vlsb" and minus == "vtop":
            out.append((inst, "bridge", None))
        elif plus == "vdum":
            out.append((inst, "dummy", None))
        elif minus.startswith("bp"):
            plate = minus[2:]
            msb = plate in ("9", "8", "7", "6", "5")
            if plate not in ("9", "8", "7", "6", "5", "4", "3", "2", "1", "0", "t"):
                raise run.BenchError(f"cdac_array: {inst} on plate net {minus}")
            if plus != ("vtop" if msb else "vlsb"):
                raise run.BenchError(f"cdac_array: unit {inst} of plate {plate} on {plus}")
            out.append((inst, "unit", plate))
        else:
            raise run.BenchError(f"cdac_array: {inst} between {plus} and {minus}")
    if sum(1 for _, k, _ in out if k == "bridge") != 1:
        raise run.BenchError("cdac_array: not exactly one bridge capacitor")
    return out


def mismatch_header(header_text, seed):
    """The sign-off's header with the capacitor library's mismatch section on and the seed
    set: the kit's section NAME_mismatch of the same corner."""
    out, n_cap, n_seed = [], 0, 0
    for ln in header_text.splitlines():
        m = _CAP_RE.match(ln.strip())
        if m:
            ln = f"{m.group(1)}{m.group(2)}_mismatch"
            n_cap += 1
        if _SEED_RE.search(ln):
            ln = _SEED_RE.sub(lambda mm: f"{mm.group(1)}seed={seed}", ln)
            n_seed += 1
        out.append(ln)
    if n_cap != 1:
        raise run.BenchError(f"header: {n_cap} capacitor library lines, expected one")
    if n_seed == 0:
        out.append(f".option seed={seed}")
    return "\n".join(out)


def read_caps(d, name, seed=None):
    """The capacitors of cdac_array as this corner builds them; with a seed, on that mismatch
    draw of the capacitor library. Returns {kind: value} for bridge, dummy and the wire loads,
    and 'units': [(plate, farad)]."""
    netlist = open(run.env("SIGNOFF_NETLIST")).read()
    caps = classify_caps(subckt_instances(netlist, "cdac_array"))
    header = run.header_lines()
    if header.startswith(".include "):
        header = open(header.split(None, 1)[1].strip()).read()
    if seed is not None:
        header = mismatch_header(header, seed)
    ports = "vtop vdum 0 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpt"
    lines = [f"* tulsar cdac_array capacitors at {run.env('SIGNOFF_CORNER')}"
             f"{'' if seed is None else f', capacitor draw {seed}'} (deck written by python/tulsar_meas/blocks.py)",
             header.rstrip("\n"), run.netlist_lines().rstrip("\n"),
             f"xarr {ports} cdac_array"]
    lines += [f"r{n} {n} 0 1meg" for n in ports.split() if n != "0"]
    lines += [".control", "op"]
    for inst, _, _ in caps:
        lines += [f"let cc = @c.xarr.{inst}.c1[capacitance]", f'echo "cap {inst} $&cc"']
    lines += [".endc", ".end"]
    text = run.ngspice(d, "\n".join(lines) + "\n", name, attempts=run.ATTEMPTS[:1])
    got = {}
    for ln in text.splitlines():
        m = _CAP_LINE.match(ln.strip())
        if m:
            if m.group(1) in got:
                raise run.BenchError(f"capacitor {m.group(1)} read twice")
            got[m.group(1)] = fg._finite(m.group(2), m.group(1))
    out = {"units": []}
    for inst, kind, plate in caps:
        if inst not in got:
            raise run.BenchError(f"capacitor {inst} not read")
        c = got[inst]
        if not 0 < c < 1e-9:
            raise run.BenchError(f"capacitor {inst} reads {c} F")
        if kind == "unit":
            out["units"].append((plate, c))
        else:
            out[kind] = out.get(kind, 0.0) + c
    for k in ("bridge", "dummy", "cpar_top", "cpar_lsb", "cpar_dum"):
        out.setdefault(k, 0.0)
    if out["dummy"] <= 0:
        raise run.BenchError("cdac_array has no dummy capacitor")
    return out


# ---- comparator ----------------------------------------------------------------------------
CODES_READ = (55, 63, 71)


def comparator(d, name="cmpoffset"):
    """(offset at zero trim current, step, offset at code 63), in V, from the preamplifier held
    in its amplify state (temphold's deck: offsets by secant steps at each code, half step on)."""
    import sys
    sys.path.insert(0, os.path.join(run.ROOT, "benches"))
    import temphold as th  # noqa: E402  (the deck's pieces; its body is not run)
    from cal import instance  # noqa: E402
    vdd = float(run.env("SIGNOFF_VDD"))
    vref = float(run.env("SIGNOFF_VREF"))
    lines = run.deck_head(f"* tulsar comparator offset and trim step at {run.env('SIGNOFF_CORNER')} "
                          "(deck written by python/tulsar_meas/blocks.py)", th.PARENTS)
    lines += th.sources(vdd, vref) + [
        "xbias vdda 0 vbn vbp bias",
        instance("xcmp", "spice/comparator.spice", "comparator", {"vssa": "0", "vss2": "0"}),
        "cdc dcmpb 0 5f",
        ".control",
    ]
    for c in CODES_READ:
        lines += th.fixed(f"c{c}", c, vdd)
    lines += [".endc", ".end"]
    text = run.ngspice(d, "\n".join(lines) + "\n", name, attempts=run.ATTEMPTS[:1])
    got = {}
    for ln in text.splitlines():
        m = th.LINE.match(ln.strip())
        if m:
            got[m.group(1)] = (m.group(2), m.group(3), m.group(4))
    off = {}
    for c in CODES_READ:
        if f"off_c{c}" not in got:
            raise run.BenchError(f"comparator offset at code {c} not reported")
        off[c] = fg.balanced_offset(*got[f"off_c{c}"])
    step = fg.trim_step(off[55], off[71], 71 - 55)
    # x(k, hs = 1) = x0 + step (k - 63.5 + 0.25): the offset at zero trim current
    x0 = off[63] - step * (63 - 63.5 + 0.25)
    return x0, step, off[63]


# ---- tracking ------------------------------------------------------------------------------
def tracking(d, name="tracking"):
    """{v: tau in s} at TAU_LEVELS: the sampler tracking through the 1 kOhm source, loaded by
    the DAC's plates (cdac, tracking) with vcm on the top switches; tau measured at the plates,
    charge-weighted (figures.tracking_taus, figures.weighted_plate_expr)."""
    vdd = float(run.env("SIGNOFF_VDD"))
    vref = float(run.env("SIGNOFF_VREF"))
    lo, hi = -0.05, 1.05
    t0 = 100e-9
    tr = (hi - lo) / RAMP_V_PER_S
    t1 = t0 + tr
    t2 = t1 + 200e-9
    t3 = t2 + tr
    plates = " ".join(f"v(xdac.{p})" for p, _ in fg.PLATE_WEIGHTS)
    lines = run.deck_head(f"* tulsar sampler tracking lag at {run.env('SIGNOFF_CORNER')} "
                          "(deck written by python/tulsar_meas/blocks.py)", ("spice/cdac.spice",))
    lines += [
        "* ---- sources: supply, reference, VIN ramps through the specified 1 kOhm",
        f"vvdda vdda_s 0 {vdd}", "rvdda vdda_s vdda 1",
        f"vvref vref_s 0 {vref}", "rvref vref_s vref 10",
        f"vvin vin_s 0 pwl(0 {lo} {t0:.4e} {lo} {t1:.4e} {hi} {t2:.4e} {hi} {t3:.4e} {lo})",
        "rvin vin_s vin 1k",
        "* ---- controls held in tracking, each through 200 Ohm: top and input switches on,",
        "*      plates on the bus (dac_en low), code 0",
        "rtop top_on vdda 200", "rtopb top_onb 0 200", "rinon in_on vdda 200", "rinonb in_onb 0 200",
        "rden dac_en 0 200", "rdenb dac_enb vdda 200",
        *[f"rd{i} d{i} 0 1k" for i in range(10)],
        "* ---- device under test: sampler, DAC, vcm",
        "xsmp vdda 0 vin bus vtop vdum vcm top_on top_onb in_on in_onb sampler",
        "xdac vdda 0 vref bus vtop vdum d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 dac_en dac_enb cdac",
        "xvcm vref 0 vcm vcm",
        "* ---- probes: the source before the 1 kOhm and the 11 plate nets of the DAC; vw is",
        "*      their charge-weighted sum, what the conversion samples",
        "* ---- control",
        ".control",
        f"save v(vin_s) {plates}",
        f"tran 0.5n {t3 + 20e-9:.4e} 0 1n",
        f"let vw = {fg.weighted_plate_expr('xdac.')}",
    ]
    names = []
    for k, v in enumerate(TAU_LEVELS):
        lines += [f"meas tran su{k} when v(vin_s)={v} rise=1", f"meas tran pu{k} when vw={v} rise=1",
                  f"meas tran sd{k} when v(vin_s)={v} fall=1", f"meas tran pd{k} when vw={v} fall=1"]
        names += [f"su{k}", f"pu{k}", f"sd{k}", f"pd{k}"]
    lines += ["rusage time", ".endc", ".end"]
    text = run.ngspice(d, "\n".join(lines) + "\n", name, attempts=run.ATTEMPTS[:1])
    m = fg.parse_meas(text, names)
    return fg.tracking_taus(TAU_LEVELS, {v: (m[f"su{k}"], m[f"pu{k}"], m[f"sd{k}"], m[f"pd{k}"])
                                         for k, v in enumerate(TAU_LEVELS)})


def kelvin():
    return float(run.env("SIGNOFF_TEMP")) + 273.15


def check_finite(*vals):
    for v in vals:
        if not (isinstance(v, float) and math.isfinite(v)):
            raise run.BenchError(f"block run gave {v!r}")
