"""==========================================================================================
tulsar_meas.codes -- exact-code check of the staircase
Used by : benches/staircase.py (staircase.exact_misses)
==========================================================================================
A level at least GUARD_LSB from every code transition must convert to exactly its ideal code
floor(1024 vin / vref); levels nearer a transition are left to the 1 LSB rows. This tells a
0.7 LSB offset, or a stuck low bit, from a good converter where the 1 LSB rows cannot.
"""
import math

from .figures import CODES, MeasurementError, _finite, ideal_code

GUARD_LSB = 0.3


def distance_to_transition(vin, vref):
    """Distance in LSB from vin to the nearest code transition (transitions at whole LSBs,
    inside 1..1023)."""
    vin = _finite(vin, "vin")
    vref = _finite(vref, "vref")
    if vref <= 0:
        raise MeasurementError(f"vref must be positive: {vref}")
    x = CODES * vin / vref
    k = min(CODES - 1, max(1, round(x)))
    return abs(x - k)


def exact_misses(vins, codes, vref, guard=GUARD_LSB):
    """(misses, judged): how many of the levels at least `guard` LSB from a transition did not
    read exactly their ideal code, and how many such levels there were. No judged level, or
    inputs and codes of unequal count, is an error."""
    if not vins or len(vins) != len(codes):
        raise MeasurementError(f"{len(vins)} inputs against {len(codes)} codes")
    guard = _finite(guard, "guard")
    misses = judged = 0
    for v, c in zip(vins, codes):
        if not isinstance(c, int) or not 0 <= c < CODES:
            raise MeasurementError(f"not a 10-bit code: {c!r}")
        if distance_to_transition(v, vref) + 1e-9 < guard:
            continue
        judged += 1
        if c != ideal_code(v, vref):
            misses += 1
    if judged == 0:
        raise MeasurementError(f"no level is {guard} LSB or more from a transition")
    return misses, judged
