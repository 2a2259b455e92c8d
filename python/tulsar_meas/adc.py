"""==========================================================================================
tulsar_meas.adc -- static and dynamic figures of a converter: DNL, INL and SNDR (numpy)
Used by : benches/model.py (model.dnl_lsb, model.inl_lsb, model.sndr_db, model.sndr_notrack_db)
==========================================================================================
DNL and INL from the code transitions T_1 .. T_1023 (T_k: the least input that converts to k or
above), against the endpoint line through T_1 and T_1023:
    LSB   = (T_1023 - T_1) / 1022
    DNL_k = (T_{k+1} - T_k) / LSB - 1            k = 1 .. 1022 (the width of code k)
    INL_k = (T_k - T_1) / LSB - (k - 1)          k = 1 .. 1023
SNDR of a coherent record (a whole number of input cycles in the record, no window):
    P_signal = |X[m]|^2 at the input's bin m;  P_nd = sum over bins 1 .. N/2 but m of |X[k]|^2
    SNDR = 10 log10(P_signal / P_nd)       (DC, bin 0, is left out)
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


def sndr_db(codes, signal_bin):
    """SNDR in dB of a coherent record of codes with the input in bin signal_bin."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    if n < 16 or n & (n - 1):
        raise MeasurementError(f"record length {n} is not a power of two of 16 or more")
    if not np.all(np.isfinite(x)):
        raise MeasurementError("a code is not a finite number")
    if not (isinstance(signal_bin, int) and 0 < signal_bin < n // 2):
        raise MeasurementError(f"signal bin {signal_bin!r} outside 1 .. {n // 2 - 1}")
    if math.gcd(signal_bin, n) != 1:
        raise MeasurementError(f"bin {signal_bin} shares a factor with {n}: codes would repeat")
    p = np.abs(np.fft.rfft(x)) ** 2
    sig = p[signal_bin]
    nd = p[1:].sum() - sig
    if sig <= 0:
        raise MeasurementError("no signal in the signal bin")
    if nd <= 0:
        raise MeasurementError("no noise or distortion at all: not a converter's record")
    return 10.0 * math.log10(sig / nd)


def spectrum_dbfs(codes):
    """One-sided spectrum in dB of full scale (a full-scale sine at 0 dB), bins 0 .. N/2."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    p = np.abs(np.fft.rfft(x - x.mean())) ** 2
    full = (CODES / 2 * n / 2) ** 2
    return 10 * np.log10(np.maximum(p, 1e-30) / full)
