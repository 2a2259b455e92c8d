"""Tests of DNL, INL and SNDR (python/tulsar_meas/adc.py): signals with known answers."""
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


if __name__ == "__main__":
    unittest.main()
