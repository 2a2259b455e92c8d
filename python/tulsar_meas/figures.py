"""Figures of the tulsar benches, computed from values that ngspice measured.

Each function refuses input it cannot judge (missing, not a number, out of range) by raising
MeasurementError, so that a bench that cannot measure fails instead of printing a figure.
"""
import math
import re

BITS = 10
CODES = 1 << BITS


class MeasurementError(Exception):
    """A figure cannot be computed from what the simulation gave."""


def _finite(x, what):
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise MeasurementError(f"{what}: not a number: {x!r}")
    if not math.isfinite(v):
        raise MeasurementError(f"{what}: not finite: {x!r}")
    return v


_MEAS_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")


def parse_meas(text, names):
    """Values of the named ngspice measures in a log: {name: float}.

    ngspice prints a measure as 'name = value' (lower case). Every name must appear, with a
    number; a measure that failed prints no such line, and is an error here.
    """
    found = {}
    for line in text.splitlines():
        m = _MEAS_LINE.match(line)
        if m and m.group(1).lower() in names:
            found[m.group(1).lower()] = m.group(2)
    missing = [n for n in names if n not in found]
    if missing:
        raise MeasurementError("measures missing from the log: " + ", ".join(missing[:8]))
    return {n: _finite(found[n], n) for n in names}


def ideal_code(vin, vref):
    """Ideal code floor(1024 vin / vref), clipped to 0..1023; transitions at whole LSBs."""
    vin = _finite(vin, "vin")
    vref = _finite(vref, "vref")
    if vref <= 0:
        raise MeasurementError(f"vref must be positive: {vref}")
    return min(CODES - 1, max(0, math.floor(CODES * vin / vref)))


def bits_to_code(levels, vhigh):
    """Output code from the voltages of its bits, MSB first, at logic levels 0 and vhigh.

    A bit between 20% and 80% of vhigh is neither 0 nor 1, and is an error.
    """
    vhigh = _finite(vhigh, "vhigh")
    if vhigh <= 0:
        raise MeasurementError(f"logic high must be positive: {vhigh}")
    if len(levels) != BITS:
        raise MeasurementError(f"need {BITS} bits, got {len(levels)}")
    code = 0
    for i, v in enumerate(levels):
        v = _finite(v, f"bit {BITS - 1 - i}")
        if v <= 0.2 * vhigh:
            bit = 0
        elif v >= 0.8 * vhigh:
            bit = 1
        else:
            raise MeasurementError(f"bit {BITS - 1 - i} at {v:.3f} V is not a logic level")
        code = (code << 1) | bit
    return code


def code_errors(vins, codes, vref):
    """Code minus ideal code for each conversion (signed, in LSB)."""
    if not vins or len(vins) != len(codes):
        raise MeasurementError(f"{len(vins)} inputs against {len(codes)} codes")
    out = []
    for v, c in zip(vins, codes):
        if not isinstance(c, int) or not 0 <= c < CODES:
            raise MeasurementError(f"not a {BITS}-bit code: {c!r}")
        out.append(c - ideal_code(v, vref))
    return out


def code_error_max(vins, codes, vref):
    """Largest |code - floor(1024 vin / vref)| over the conversions, in LSB."""
    return max(abs(e) for e in code_errors(vins, codes, vref))


def pwl_value(points, t):
    """Value at time t of a piecewise-linear source given as [(t0, v0), (t1, v1), ...]."""
    t = _finite(t, "time")
    if not points:
        raise MeasurementError("empty PWL")
    if any(b[0] < a[0] for a, b in zip(points, points[1:])):
        raise MeasurementError("PWL times must not decrease")
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def cycles(t_from, t_to, period):
    """Clock cycles from t_from to t_to; the later time must come second."""
    t_from = _finite(t_from, "start time")
    t_to = _finite(t_to, "end time")
    period = _finite(period, "period")
    if period <= 0:
        raise MeasurementError(f"period must be positive: {period}")
    if t_to < t_from:
        raise MeasurementError(f"end {t_to} before start {t_from}")
    return (t_to - t_from) / period


def pair_conversions(samples, strobes):
    """For each result strobe, the latest sampling instant before it.

    samples: times of the sampling edges; strobes: times of the result strobes. A strobe with no
    sampling instant before it, or two strobes on one sampling instant, is an error.
    """
    samples = sorted(_finite(s, "sampling time") for s in samples)
    used = set()
    pairs = []
    for d in strobes:
        d = _finite(d, "strobe time")
        before = [s for s in samples if s < d]
        if not before:
            raise MeasurementError(f"strobe at {d} has no sampling instant before it")
        s = before[-1]
        if s in used:
            raise MeasurementError(f"two strobes after the sampling instant at {s}")
        used.add(s)
        pairs.append((s, d))
    return pairs


def offset_from_code(code, code_mid, step_v):
    """Input offset by bisection of the input against the comparator, in volts.

    The bench steps the input inn = vcm + (code - code_mid) step_v while inp stays at vcm; the
    search ends on the last code whose decision was dcmp = 1 (inp above inn + offset). The
    offset (inp - inn at the threshold) is then -(code - code_mid + 1/2) step_v: half a step
    from the final code toward the next.
    """
    code = _finite(code, "code")
    code_mid = _finite(code_mid, "mid code")
    step_v = _finite(step_v, "step")
    if step_v <= 0:
        raise MeasurementError(f"input step must be positive: {step_v}")
    return -(code - code_mid + 0.5) * step_v


def trim_reach(off_low, off_high, off_mid):
    """Smaller correction reachable at either end of the trim: min(|low - mid|, |high - mid|).

    The two ends must lie on opposite sides of the mid-code offset, else the trim is not
    monotonic over its range and no reach is defined.
    """
    lo = _finite(off_low, "offset at code 0") - _finite(off_mid, "offset at mid code")
    hi = _finite(off_high, "offset at code 127") - _finite(off_mid, "offset at mid code")
    if lo * hi >= 0:
        raise MeasurementError(f"trim ends on one side of mid code: {lo:+.6f}, {hi:+.6f} V")
    return min(abs(lo), abs(hi))


def settled_pct(i_at, i_final):
    """How far a current stood from its final value, in percent: 100 |i_at - i_final| / i_final.

    The final current must be positive: a bias that never started has no final value to settle to.
    """
    i_at = _finite(i_at, "current")
    i_final = _finite(i_final, "final current")
    if i_final <= 0:
        raise MeasurementError(f"final current must be positive: {i_final}")
    return 100.0 * abs(i_at - i_final) / i_final


def trim_code(x):
    """A 7-bit trim code as a bench printed it (an integer 0..127, possibly as a float)."""
    v = _finite(x, "trim code")
    if v != int(v) or not 0 <= v <= 127:
        raise MeasurementError(f"not a 7-bit trim code: {x!r}")
    return int(v)


def balanced_offset(vos, residual, gain):
    """Offset found by a secant search of the input at which the preamplifier balances.

    vos: the input difference found (V); residual: the preamplifier's differential output left
    there (V); gain: its small-signal gain at the search's start (output over input, positive).
    The search must have converged: a residual worth more than 1 uV at the input is refused, as
    is an offset larger than 100 mV, which no search of this trim could return.
    """
    vos = _finite(vos, "offset")
    residual = _finite(residual, "residual")
    gain = _finite(gain, "gain")
    if gain <= 0:
        raise MeasurementError(f"preamplifier gain must be positive: {gain}")
    if abs(residual / gain) > 1e-6:
        raise MeasurementError(f"offset search not converged: {residual / gain:+.3e} V at the input "
                               f"left at {vos:+.6e} V")
    if abs(vos) > 0.1:
        raise MeasurementError(f"offset beyond 100 mV: {vos:+.6f} V")
    return vos


def trim_step(off_lo, off_hi, n_codes):
    """Trim step from the offsets at two codes n_codes apart: (off_hi - off_lo) / n_codes.

    Raising the code raises the offset (inp - inn at the threshold), so the step is positive; a
    trim whose codes read the wrong way round, or equal, is refused.
    """
    lo = _finite(off_lo, "offset at the lower code")
    hi = _finite(off_hi, "offset at the higher code")
    n = _finite(n_codes, "codes apart")
    if n <= 0 or n != int(n):
        raise MeasurementError(f"codes apart must be a positive whole number: {n_codes!r}")
    if hi <= lo:
        raise MeasurementError(f"offset at the higher code ({hi:+.6f} V) not above the lower ({lo:+.6f} V)")
    return (hi - lo) / n


# ---- tracking lag at the DAC's plates ------------------------------------------------------
# Each plate's weight in the conversion, in unit charges of the MSB array: bp9..bp5 carry 16 8 4
# 2 1 units of the MSB array, bp4..bp0 and the termination unit bpt 16 8 4 2 1 and 1 units of
# the LSB array, which weighs 1/32 of the MSB array through the bridge. They sum to 1024.
PLATE_WEIGHTS = (("bp9", 512), ("bp8", 256), ("bp7", 128), ("bp6", 64), ("bp5", 32),
                 ("bp4", 16), ("bp3", 8), ("bp2", 4), ("bp1", 2), ("bp0", 1), ("bpt", 1))
PLATE_TOTAL = 1024
LAG_MAX_S = 200e-9          # a lag outside 0 .. 200 ns is no tracking lag: the run is refused


def weighted_plate_v(volts):
    """Charge-weighted plate voltage sum_k w_k v_k / 1024 from {plate: volts}, with the plates'
    weights in the conversion (PLATE_WEIGHTS). Every plate must be there, with a number, and no
    other net."""
    if not isinstance(volts, dict):
        raise MeasurementError(f"plate voltages must be a table by plate: {volts!r}")
    names = [p for p, _ in PLATE_WEIGHTS]
    missing = [p for p in names if p not in volts]
    extra = [p for p in volts if p not in names]
    if missing or extra:
        raise MeasurementError(f"plate voltages: missing {missing}, unknown {extra}")
    return sum(w * _finite(volts[p], f"v({p})") for p, w in PLATE_WEIGHTS) / PLATE_TOTAL


def weighted_plate_expr(prefix):
    """The same sum as an ngspice expression over the plate nets under instance path prefix
    (e.g. 'xdac.'): '(512*v(xdac.bp9)+...+1*v(xdac.bpt))/1024'."""
    return "(" + "+".join(f"{w}*v({prefix}{p})" for p, w in PLATE_WEIGHTS) + f")/{PLATE_TOTAL}"


def tracking_taus(levels, crossings, lag_max=LAG_MAX_S):
    """Tracking lag tau(v) at each level: {v: tau in s}.

    crossings: {v: (source_up, plate_up, source_down, plate_down)}, the times (s) at which the
    source and the charge-weighted plate voltage cross v on the up ramp and on the down ramp
    (the up ramp first). tau(v) is the mean of the up lag (plate_up - source_up) and the down lag
    (plate_down - source_down). Refused: a level missing or extra, a time that is not a number,
    a source that does not cross the levels in the ramps' order (up ramp rising through them,
    then down ramp falling), and a lag outside 0 .. lag_max on either ramp (swapped source and
    plate, or swapped ramps, give one).
    """
    if not levels:
        raise MeasurementError("no levels")
    lv = [_finite(v, "level") for v in levels]
    if any(b <= a for a, b in zip(lv, lv[1:])):
        raise MeasurementError(f"levels must rise: {list(levels)}")
    if not isinstance(crossings, dict):
        raise MeasurementError(f"crossings must be a table by level: {crossings!r}")
    missing = [v for v in levels if v not in crossings]
    extra = [v for v in crossings if v not in levels]
    if missing or extra:
        raise MeasurementError(f"crossings: levels missing {missing}, unknown {extra}")
    t = {}
    for v in levels:
        c = crossings[v]
        if isinstance(c, (str, bytes)) or not hasattr(c, "__len__") or len(c) != 4:
            raise MeasurementError(f"crossings at {v} V: need (source up, plate up, source down, "
                                   f"plate down), got {c!r}")
        t[v] = [_finite(x, f"crossing at {v} V") for x in c]
    for a, b in zip(levels, levels[1:]):
        if not t[a][0] < t[b][0]:
            raise MeasurementError(f"source up ramp crosses {b} V before {a} V")
        if not t[a][2] > t[b][2]:
            raise MeasurementError(f"source down ramp crosses {a} V before {b} V")
    taus = {}
    for v in levels:
        su, pu, sd, pd = t[v]
        if not su < sd:
            raise MeasurementError(f"at {v} V the source's down crossing comes before its up crossing")
        up, down = pu - su, pd - sd
        if not (0 < up < lag_max and 0 < down < lag_max):
            raise MeasurementError(f"tracking lag at {v} V: {up:.3e} s up, {down:.3e} s down, "
                                   f"outside 0 .. {lag_max:.0e} s")
        taus[v] = 0.5 * (up + down)
    return taus


def tau_spread(taus):
    """Largest minus smallest tau of a table {v: tau} of two levels at least; every tau a
    positive number."""
    if not isinstance(taus, dict) or len(taus) < 2:
        raise MeasurementError(f"tau table needs two levels at least: {taus!r}")
    vals = [_finite(t, f"tau at {v} V") for v, t in taus.items()]
    if any(t <= 0 for t in vals):
        raise MeasurementError(f"tau must be positive: {taus!r}")
    return max(vals) - min(vals)
