"""Tests of DNL, INL, SNDR, THD, SFDR and ENOB (python/tulsar_meas/adc.py): signals with known answers."""
import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import adc  # noqa: E402
from tulsar_meas.figures import MeasurementError  # noqa: E402

LSB = 1.0 / 1024


def ideal():
    return np.arange(1, 1024) * LSB


class DnlInl(unittest.TestCase):
    def test_ideal(self):
        dnl, inl = adc.dnl_inl(ideal())
        self.assertLess(np.max(np.abs(dnl)), 1e-9)
        self.assertLess(np.max(np.abs(inl)), 1e-9)

    def test_offset_and_gain_removed(self):
        # an endpoint fit takes out offset and gain
        dnl, inl = adc.dnl_inl(0.013 + 1.07 * ideal())
        self.assertLess(np.max(np.abs(inl)), 1e-9)
        self.assertLess(np.max(np.abs(dnl)), 1e-9)

    def test_wide_code(self):
        # code 512 one half LSB wider: T_513 and every transition above it move by half an LSB
        t = ideal().copy()
        t[512:] += 0.5 * LSB                     # t[512] is T_513
        dnl, inl = adc.dnl_inl(t)
        lsb = (t[-1] - t[0]) / 1022
        self.assertAlmostEqual(dnl[511], 1.5 * LSB / lsb - 1, places=9)   # the width of code 512
        self.assertAlmostEqual(adc.worst(dnl), dnl[511], places=12)
        self.assertGreater(dnl[511], 0.45)
        # INL is a half-LSB step at 513, tilted back by the endpoint line
        self.assertAlmostEqual(inl[0], 0.0, places=12)
        self.assertAlmostEqual(inl[-1], 0.0, places=12)
        self.assertAlmostEqual(abs(adc.worst(inl)), 0.25, delta=0.005)

    def test_narrow_code_sign(self):
        t = ideal().copy()
        t[700:] -= 0.4 * LSB                     # code 700 narrower
        dnl, _ = adc.dnl_inl(t)
        self.assertLess(adc.worst(dnl), -0.35)   # a narrow code is negative DNL

    def test_worst_either_order(self):
        self.assertEqual(adc.worst([0.3, -0.5]), -0.5)
        self.assertEqual(adc.worst([-0.5, 0.3]), -0.5)
        self.assertEqual(adc.worst([0.7, -0.5]), 0.7)
        self.assertEqual(adc.worst([-0.5, 0.7]), 0.7)

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            adc.dnl_inl(ideal()[:-1])            # one transition missing
        t = ideal().copy()
        t[5] = float("nan")
        with self.assertRaises(MeasurementError):
            adc.dnl_inl(t)
        with self.assertRaises(MeasurementError):
            adc.dnl_inl(ideal()[::-1])           # reversed
        with self.assertRaises(MeasurementError):
            adc.worst([])


def quantised_sine(n, m, amp, bits=10, extra=None):
    k = np.arange(n)
    v = 0.5 + amp * 0.5 * np.sin(2 * math.pi * m * k / n + 0.3)
    if extra is not None:
        v = v + extra(k)
    return np.clip(np.floor(v * 2 ** bits), 0, 2 ** bits - 1)


class Sndr(unittest.TestCase):
    def test_ideal_quantiser(self):
        # an ideal 10-bit quantiser at full scale: 6.02 x 10 + 1.76 = 61.96 dB
        s = adc.sndr_db(quantised_sine(4096, 2039, 0.999), 2039)
        self.assertAlmostEqual(s, 61.96, delta=0.4)

    def test_amplitude(self):
        # half the amplitude: 6 dB less
        s = adc.sndr_db(quantised_sine(4096, 2039, 0.5), 2039)
        self.assertAlmostEqual(s, 61.96 - 6.02, delta=0.5)

    def test_distortion(self):
        # a third harmonic 40 dB below the signal (amplitude 0.01 of it) caps SNDR near 40 dB
        n, m = 4096, 401
        s = adc.sndr_db(quantised_sine(n, m, 0.9, bits=16,
                                       extra=lambda k: 0.01 * 0.45 * np.sin(2 * math.pi * 3 * m * k / n)), m)
        self.assertAlmostEqual(s, 40.0, delta=0.2)

    def test_wrong_bin(self):
        # the signal is in 2039: naming a neighbour bin reads it as noise
        c = quantised_sine(4096, 2039, 0.999)
        self.assertLess(adc.sndr_db(c, 2037), -20)

    def test_garbled(self):
        c = quantised_sine(4096, 2039, 0.999)
        with self.assertRaises(MeasurementError):
            adc.sndr_db(c[:4000], 2039)          # not a power of two
        with self.assertRaises(MeasurementError):
            adc.sndr_db(c, 2048)                 # Nyquist bin
        with self.assertRaises(MeasurementError):
            adc.sndr_db(c, 2040)                 # not coprime with 4096
        bad = c.copy()
        bad[3] = float("nan")
        with self.assertRaises(MeasurementError):
            adc.sndr_db(bad, 2039)
        with self.assertRaises(MeasurementError):
            adc.sndr_db(np.full(4096, 5.0), 2039)   # no signal


def tone(n, bin_, dbc, amp=0.45, phase=0.7):
    """A tone in bin bin_ of an n-point record, dbc below a carrier of amplitude amp (power
    ratio), as a function of the sample index k."""
    a = amp * 10 ** (dbc / 20)
    return lambda k: a * np.sin(2 * math.pi * bin_ * k / n + phase)


def with_tones(n, m, *tones, bits=12):
    """A 12-bit quantised sine of amplitude 0.9 of full scale (0.45 about 0.5) in bin m, plus
    the tones (functions of k): its own harmonics are near -108 dBc, below the 0.1 dB asked."""
    return quantised_sine(n, m, 0.9, bits=bits, extra=lambda k: sum(t(k) for t in tones))


class Spectral(unittest.TestCase):
    N = 4096

    def test_hd3(self):
        # HD3 at -60 dBc, low frequency and near Nyquist (its bin folds to 2021): THD -60, SFDR 60
        for m in (67, 2039):
            c = with_tones(self.N, m, tone(self.N, 3 * m, -60))
            self.assertAlmostEqual(adc.thd_db(c, m), -60.0, delta=0.1, msg=f"bin {m}")
            self.assertAlmostEqual(adc.sfdr_db(c, m), 60.0, delta=0.1, msg=f"bin {m}")

    def test_folded_harmonics_add(self):
        # HD2 at -60 (aliases to bin 18) and HD5 at -66 dBc (to bin 2003) near Nyquist: THD is
        # their power sum, SFDR the larger
        n, m = self.N, 2039
        self.assertEqual(adc.harmonic_bins(m, n), {2: 18, 3: 2021, 4: 36, 5: 2003})
        c = with_tones(n, m, tone(n, 2 * m, -60), tone(n, 5 * m, -66))
        self.assertAlmostEqual(adc.thd_db(c, m), 10 * math.log10(1e-6 + 10 ** -6.6), delta=0.1)
        self.assertAlmostEqual(adc.thd_db(c, m), -59.03, delta=0.1)
        self.assertAlmostEqual(adc.sfdr_db(c, m), 60.0, delta=0.1)

    def test_harmonics_two_to_five_only(self):
        # HD6 at -50 dBc is no part of THD (HD3 at -70 is), but it is SFDR's spur
        n, m = self.N, 67
        c = with_tones(n, m, tone(n, 6 * m, -50), tone(n, 3 * m, -70))
        self.assertAlmostEqual(adc.thd_db(c, m), -70.0, delta=0.1)
        self.assertAlmostEqual(adc.sfdr_db(c, m), 50.0, delta=0.1)

    def test_spur_not_harmonic(self):
        # a spur in bin 1000 at -55 dBc sets SFDR, not THD; the record's DC (code 512) is no spur
        n, m = self.N, 2039
        c = with_tones(n, m, tone(n, 1000, -55), tone(n, 3 * m, -65))
        self.assertAlmostEqual(adc.sfdr_db(c, m), 55.0, delta=0.1)
        self.assertAlmostEqual(adc.thd_db(c, m), -65.0, delta=0.1)

    def test_spur_at_nyquist(self):
        # a tone at N/2 carrying 1e-6 of the carrier's power: SFDR 60 dB (bin N/2 weighs once)
        n, m = self.N, 67
        a = 0.45 / math.sqrt(2) * 1e-3            # power a^2 against the carrier's 0.45^2 / 2
        c = with_tones(n, m, lambda k: a * np.cos(math.pi * k), bits=16)
        self.assertAlmostEqual(adc.sfdr_db(c, m), 60.0, delta=0.1)

    def test_enob(self):
        self.assertAlmostEqual(adc.enob_bits(61.96), 10.0, places=9)
        self.assertAlmostEqual(adc.enob_bits(1.76), 0.0, places=9)
        self.assertAlmostEqual(adc.enob_bits(56.0), 9.010, places=3)
        # an ideal 10-bit quantiser near full scale: 10 bits
        c = quantised_sine(4096, 2039, 0.999)
        f = adc.spectral(c, 2039)
        self.assertAlmostEqual(f["enob"], 10.0, delta=0.07)
        self.assertEqual(f["sndr"], adc.sndr_db(c, 2039))
        self.assertEqual(f["sfdr"], adc.sfdr_db(c, 2039))
        self.assertEqual(f["thd"], adc.thd_db(c, 2039))
        with self.assertRaises(MeasurementError):
            adc.enob_bits(float("nan"))

    def test_worst_index_either_order(self):
        self.assertEqual(adc.worst_index([57.2, 57.6], low_is_worse=True), 0)
        self.assertEqual(adc.worst_index([57.6, 57.2], low_is_worse=True), 1)
        self.assertEqual(adc.worst_index([-62.0, -58.0], low_is_worse=False), 1)
        self.assertEqual(adc.worst_index([-58.0, -62.0], low_is_worse=False), 0)
        for bad in ([], [57.0, float("nan")], [[57.0, 58.0]]):
            with self.assertRaises(MeasurementError):
                adc.worst_index(bad, low_is_worse=True)
        with self.assertRaises(MeasurementError):
            adc.worst_index([1.0, 2.0], low_is_worse="low")

    def test_garbled(self):
        c = with_tones(self.N, 2039, tone(self.N, 3 * 2039, -60))
        nan = c.copy()
        nan[7] = float("nan")
        for f in (adc.thd_db, adc.sfdr_db, adc.spectral):
            for bad, b in (([], 2039), (c[:4095], 2039), (nan, 2039), (c.reshape(64, 64), 31),
                           (c, 0), (c, 2048), (c, 2040), (c, 2039.0)):
                with self.assertRaises(MeasurementError, msg=f"{f.__name__} bin {b!r}"):
                    f(bad, b)
            with self.assertRaises(MeasurementError):
                f(np.full(self.N, 512.0), 2039)   # no signal


if __name__ == "__main__":
    unittest.main()
