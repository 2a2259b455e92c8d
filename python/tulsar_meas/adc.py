"""==========================================================================================
tulsar_meas.adc -- static and dynamic figures of a converter: DNL, INL, SNDR, SFDR, THD, ENOB
Used by : benches/model.py (the model bench's dnl_lsb, inl_lsb, sndr_db, sndr_notrack_db,
          sfdr_db, thd_db, enob_bits and their low-frequency twins *_lf_*)
==========================================================================================
DNL and INL from the code transitions T_1 .. T_1023 (T_k: the least input that converts to k or
above), against the endpoint line through T_1 and T_1023:
    LSB   = (T_1023 - T_1) / 1022
    DNL_k = (T_{k+1} - T_k) / LSB - 1            k = 1 .. 1022 (the width of code k)
    INL_k = (T_k - T_1) / LSB - (k - 1)          k = 1 .. 1023
Spectral figures of a coherent record (N codes, N a power of two, M input cycles in the record
with M and N coprime; no window), X = the record's DFT, input in bin M:
    SNDR = 10 log10(P_signal / P_nd),  P_signal = |X[M]|^2,
           P_nd = sum over bins 1 .. N/2 but M of |X[k]|^2   (DC, bin 0, is left out)
    THD  = 10 log10(sum over h = 2..5 of P[b_h] / P[M])  dBc, negative: the harmonics 2 to 5,
           each in the bin b_h it aliases to, b_h = hM mod N, folded to N - b_h above N/2
    SFDR = 10 log10(P[M] / max over bins 1 .. N/2 but M of P[k])  dB, positive: the carrier over
           the largest other bin, harmonic or not (DC left out)
    ENOB = (SNDR - 1.76) / 6.02  bits
For THD and SFDR, P is the one-sided power of each bin (|X[k]|^2 doubled for 0 < k < N/2, the
Nyquist bin N/2 once), so that a spur at N/2 weighs as it would elsewhere; SNDR keeps |X[k]|^2
as it was (its Nyquist bin weighs 1 of its 2047 noise bins double).
"""
import math

import numpy as np

from .figures import MeasurementError

CODES = 1024


def _transitions(trans):
    t = np.asarray(trans, dtype=float)
    if t.ndim != 1 or t.size != CODES - 1:
        raise MeasurementError(f"expected {CODES - 1} transitions, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise MeasurementError("a transition is not a finite number")
    if t[-1] <= t[0]:
        raise MeasurementError("the last transition is not above the first")
    return t


def dnl_inl(trans):
    """(dnl, inl) arrays from the 1023 transitions, endpoint fit, in LSB."""
    t = _transitions(trans)
    lsb = (t[-1] - t[0]) / (CODES - 2)
    dnl = np.diff(t) / lsb - 1.0
    inl = (t - t[0]) / lsb - np.arange(CODES - 1)
    return dnl, inl


def worst(values):
    """The value of largest magnitude, sign kept."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasurementError("no finite values to take the worst of")
    return float(v[np.argmax(np.abs(v))])


def _record(codes, signal_bin):
    """The codes as a float array, checked: one dimension, a power of two of 16 or more, all
    finite, and signal_bin an integer in 1 .. N/2 - 1 coprime with N."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    if x.ndim != 1 or n < 16 or n & (n - 1):
        raise MeasurementError(f"record length {n} is not a power of two of 16 or more")
    if not np.all(np.isfinite(x)):
        raise MeasurementError("a code is not a finite number")
    if not (isinstance(signal_bin, int) and 0 < signal_bin < n // 2):
        raise MeasurementError(f"signal bin {signal_bin!r} outside 1 .. {n // 2 - 1}")
    if math.gcd(signal_bin, n) != 1:
        raise MeasurementError(f"bin {signal_bin} shares a factor with {n}: codes would repeat")
    return x


def sndr_db(codes, signal_bin):
    """SNDR in dB of a coherent record of codes with the input in bin signal_bin:
    10 log10(|X[M]|^2 / sum of |X[k]|^2 over bins 1 .. N/2 but M)."""
    x = _record(codes, signal_bin)
    p = np.abs(np.fft.rfft(x)) ** 2
    sig = p[signal_bin]
    nd = p[1:].sum() - sig
    if sig <= 0:
        raise MeasurementError("no signal in the signal bin")
    if nd <= 0:
        raise MeasurementError("no noise or distortion at all: not a converter's record")
    return 10.0 * math.log10(sig / nd)


def _one_sided_power(x):
    """One-sided power of each bin 0 .. N/2 (|X[k]|^2 doubled for 0 < k < N/2)."""
    p = np.abs(np.fft.rfft(x)) ** 2
    p[1:-1] *= 2.0
    return p


def alias_bin(k, n):
    """The bin 0 .. N/2 that frequency bin k of an N-point record shows in: k mod N, folded
    to N - b above N/2."""
    b = k % n
    return n - b if b > n // 2 else b


def harmonic_bins(signal_bin, n):
    """{h: bin} of the harmonics h = 2..5 of an input in bin signal_bin of an N-point record,
    each aliased (alias_bin)."""
    return {h: alias_bin(h * signal_bin, n) for h in range(2, 6)}


def thd_db(codes, signal_bin):
    """THD in dBc (negative) of a coherent record: 10 log10 of the power of the harmonics 2..5,
    each in the bin it aliases to, over the carrier's power."""
    x = _record(codes, signal_bin)
    p = _one_sided_power(x)
    sig = p[signal_bin]
    if sig <= 0:
        raise MeasurementError("no signal in the signal bin")
    bins = harmonic_bins(signal_bin, x.size)
    if any(b in (0, signal_bin) for b in bins.values()):      # cannot be for M coprime with N
        raise MeasurementError(f"a harmonic of bin {signal_bin} aliases onto DC or the carrier")
    hd = sum(p[b] for b in bins.values())
    if hd <= 0:
        raise MeasurementError("no power at all in the harmonics: not a converter's record")
    return 10.0 * math.log10(hd / sig)


def sfdr_db(codes, signal_bin):
    """SFDR in dB (positive) of a coherent record: 10 log10 of the carrier's power over the
    largest power of any other bin 1 .. N/2 (DC left out), harmonic or not."""
    x = _record(codes, signal_bin)
    p = _one_sided_power(x)
    sig = p[signal_bin]
    if sig <= 0:
        raise MeasurementError("no signal in the signal bin")
    others = np.delete(p[1:], signal_bin - 1)
    spur = float(others.max())
    if spur <= 0:
        raise MeasurementError("no spur at all: not a converter's record")
    return 10.0 * math.log10(sig / spur)


def enob_bits(sndr):
    """ENOB in bits from SNDR in dB: (SNDR - 1.76) / 6.02."""
    s = float(sndr)
    if not math.isfinite(s):
        raise MeasurementError(f"SNDR {sndr!r} is not a finite number")
    return (s - 1.76) / 6.02


def spectral(codes, signal_bin):
    """{'sndr', 'sfdr', 'thd', 'enob'} of a coherent record (dB, dB, dBc, bits)."""
    s = sndr_db(codes, signal_bin)
    return {"sndr": s, "sfdr": sfdr_db(codes, signal_bin), "thd": thd_db(codes, signal_bin),
            "enob": enob_bits(s)}


def worst_index(values, low_is_worse):
    """Index of the worst of values: the lowest if low_is_worse (SNDR, SFDR), else the highest
    (THD); the first such on a tie."""
    if not isinstance(low_is_worse, bool):
        raise MeasurementError(f"low_is_worse must be True or False, not {low_is_worse!r}")
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasurementError("no finite values to take the worst of")
    return int(np.argmin(v) if low_is_worse else np.argmax(v))


def spectrum_dbfs(codes):
    """One-sided spectrum in dB of full scale (a full-scale sine at 0 dB), bins 0 .. N/2."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    full = (CODES / 2 * n / 2) ** 2
    return 10 * np.log10(np.maximum(p, 1e-30) / full)
