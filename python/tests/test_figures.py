"""Tests of the tulsar measurements: known answers, both orders where a worst is picked, and
missing or garbled input, which must fail."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import figures as f  # noqa: E402

LSB = 1.0 / 1024


class IdealCode(unittest.TestCase):
    def test_known(self):
        self.assertEqual(f.ideal_code(3.3 * LSB, 1.0), 3)
        self.assertEqual(f.ideal_code(511.7 * LSB, 1.0), 511)
        self.assertEqual(f.ideal_code(512.3 * LSB, 1.0), 512)
        # a reference of half the value doubles the code: catches a factor of 2
        self.assertEqual(f.ideal_code(255.6 * LSB, 0.5), 511)

    def test_clip(self):
        self.assertEqual(f.ideal_code(-0.01, 1.0), 0)
        self.assertEqual(f.ideal_code(1.2, 1.0), 1023)

    def test_garbled(self):
        for bad in (None, "x", float("nan")):
            with self.assertRaises(f.MeasurementError):
                f.ideal_code(bad, 1.0)
        with self.assertRaises(f.MeasurementError):
            f.ideal_code(0.5, 0.0)


class Bits(unittest.TestCase):
    def test_msb_first(self):
        # 10 0000 0001: a swapped bit order would read 1 + 512 the other way round (0b1000000001
        # is its own mirror), so use an asymmetric code too
        self.assertEqual(f.bits_to_code([1.2] + [0] * 8 + [1.2], 1.2), 513)
        self.assertEqual(f.bits_to_code([1.2, 1.2] + [0] * 8, 1.2), 768)
        self.assertEqual(f.bits_to_code([0] * 8 + [1.2, 1.2], 1.2), 3)

    def test_not_a_level(self):
        with self.assertRaises(f.MeasurementError):
            f.bits_to_code([0.6] + [0] * 9, 1.2)

    def test_wrong_width(self):
        with self.assertRaises(f.MeasurementError):
            f.bits_to_code([0] * 9, 1.2)


class CodeError(unittest.TestCase):
    def test_known(self):
        vins = [3.3 * LSB, 511.7 * LSB, 512.3 * LSB]
        self.assertEqual(f.code_error_max(vins, [3, 511, 512], 1.0), 0)
        self.assertEqual(f.code_errors(vins, [4, 509, 512], 1.0), [1, -2, 0])

    def test_worst_both_orders(self):
        vins = [100.5 * LSB, 700.5 * LSB]
        self.assertEqual(f.code_error_max(vins, [101, 697], 1.0), 3)
        self.assertEqual(f.code_error_max(vins[::-1], [697, 101], 1.0), 3)
        self.assertEqual(f.code_error_max(vins, [97, 701], 1.0), 3)
        self.assertEqual(f.code_error_max(vins[::-1], [701, 97], 1.0), 3)

    def test_missing(self):
        with self.assertRaises(f.MeasurementError):
            f.code_error_max([], [], 1.0)
        with self.assertRaises(f.MeasurementError):
            f.code_error_max([0.1, 0.2], [102], 1.0)
        with self.assertRaises(f.MeasurementError):
            f.code_error_max([0.1], [1024], 1.0)


class ParseMeas(unittest.TestCase):
    LOG = "noise\ntdr1                =  1.500000e-06\nq = -4.2e-04 from= 6.0e-08 to= 1.1e-07\n"

    def test_known(self):
        v = f.parse_meas(self.LOG, ["tdr1", "q"])
        self.assertAlmostEqual(v["tdr1"], 1.5e-6)
        self.assertAlmostEqual(v["q"], -4.2e-4)

    def test_missing(self):
        with self.assertRaises(f.MeasurementError):
            f.parse_meas(self.LOG, ["tdr1", "tdr2"])

    def test_garbled(self):
        with self.assertRaises(f.MeasurementError):
            f.parse_meas("tdr1 = 1.5e-06.3e\n", ["tdr1"])


class Pwl(unittest.TestCase):
    PTS = [(0.0, 0.1), (1e-6, 0.1), (1.01e-6, 0.3), (2e-6, 0.3)]

    def test_known(self):
        self.assertAlmostEqual(f.pwl_value(self.PTS, 0.5e-6), 0.1)
        self.assertAlmostEqual(f.pwl_value(self.PTS, 1.005e-6), 0.2)
        self.assertAlmostEqual(f.pwl_value(self.PTS, 5e-6), 0.3)

    def test_garbled(self):
        with self.assertRaises(f.MeasurementError):
            f.pwl_value([(1e-6, 0.1), (0.0, 0.2)], 0.5e-6)
        with self.assertRaises(f.MeasurementError):
            f.pwl_value([], 0.0)


class Cycles(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(f.cycles(1.0e-6, 1.0e-6 + 67 * 62.5e-9, 62.5e-9), 67)

    def test_swapped(self):
        with self.assertRaises(f.MeasurementError):
            f.cycles(2e-6, 1e-6, 62.5e-9)


class Pairing(unittest.TestCase):
    def test_known(self):
        p = f.pair_conversions([1.0, 2.0, 3.0], [1.6, 2.6])
        self.assertEqual(p, [(1.0, 1.6), (2.0, 2.6)])

    def test_strobe_first(self):
        with self.assertRaises(f.MeasurementError):
            f.pair_conversions([1.0], [0.5])

    def test_two_strobes(self):
        with self.assertRaises(f.MeasurementError):
            f.pair_conversions([1.0], [1.5, 1.7])


class Offset(unittest.TestCase):
    def test_sign_and_scale(self):
        step = 15.625e-6
        # final code 32 below mid: inn threshold 31.5 steps below inp: offset +0.49 mV
        self.assertAlmostEqual(f.offset_from_code(2016, 2048, step), 31.5 * step)
        self.assertAlmostEqual(f.offset_from_code(2080, 2048, step), -32.5 * step)

    def test_garbled(self):
        with self.assertRaises(f.MeasurementError):
            f.offset_from_code("x", 2048, 1e-5)
        with self.assertRaises(f.MeasurementError):
            f.offset_from_code(1, 2048, -1e-5)


class Reach(unittest.TestCase):
    def test_both_orders(self):
        # code 0 reaches +20 mV, code 127 reaches -15 mV from a mid offset of +1 mV
        self.assertAlmostEqual(f.trim_reach(0.021, -0.014, 0.001), 0.015)
        self.assertAlmostEqual(f.trim_reach(-0.014, 0.021, 0.001), 0.015)
        self.assertAlmostEqual(f.trim_reach(0.016, -0.019, 0.001), 0.015)

    def test_not_monotonic(self):
        with self.assertRaises(f.MeasurementError):
            f.trim_reach(0.02, 0.01, 0.0)


if __name__ == "__main__":
    unittest.main()


class Settled(unittest.TestCase):
    def test_known(self):
        # 51 nA against a final 50 nA: 2 %; 49 nA: 2 % as well (the distance, either side)
        self.assertAlmostEqual(f.settled_pct(51e-9, 50e-9), 2.0)
        self.assertAlmostEqual(f.settled_pct(49e-9, 50e-9), 2.0)
        # swapped arguments read against the other current: catches a swap
        self.assertAlmostEqual(f.settled_pct(50e-9, 25e-9), 100.0)
        self.assertAlmostEqual(f.settled_pct(25e-9, 50e-9), 50.0)

    def test_garbled(self):
        for bad in ((None, 1e-9), (1e-9, "x"), (1e-9, float("nan"))):
            with self.assertRaises(f.MeasurementError):
                f.settled_pct(*bad)
        # a bias that never started has no final current
        with self.assertRaises(f.MeasurementError):
            f.settled_pct(1e-9, 0.0)
        with self.assertRaises(f.MeasurementError):
            f.settled_pct(1e-9, -1e-9)


class TrimCode(unittest.TestCase):
    def test_known(self):
        self.assertEqual(f.trim_code("63"), 63)
        self.assertEqual(f.trim_code("6.400000e+01"), 64)
        self.assertEqual(f.trim_code(0), 0)
        self.assertEqual(f.trim_code(127), 127)

    def test_garbled(self):
        for bad in ("", None, "x", 63.5, -1, 128, float("inf")):
            with self.assertRaises(f.MeasurementError):
                f.trim_code(bad)


class BalancedOffset(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(f.balanced_offset("-3.5e-4", "1e-6", "40"), -3.5e-4)
        self.assertAlmostEqual(f.balanced_offset(1.2e-3, -2e-6, 4.0), 1.2e-3)

    def test_not_converged(self):
        # 20 uV left at the output of a gain of 4: 5 uV at the input, not balanced; the same
        # 20 uV behind a gain of 40 is 0.5 uV: balanced (catches a residual judged unscaled)
        with self.assertRaises(f.MeasurementError):
            f.balanced_offset(1e-3, 2e-5, 4.0)
        with self.assertRaises(f.MeasurementError):
            f.balanced_offset(1e-3, -2e-5, 4.0)
        self.assertAlmostEqual(f.balanced_offset(1e-3, 2e-5, 40.0), 1e-3)

    def test_garbled(self):
        for bad in ((None, 0, 4), ("", 0, 4), (1e-3, "x", 4), (1e-3, 0, 0), (1e-3, 0, -4), (0.2, 0, 4)):
            with self.assertRaises(f.MeasurementError):
                f.balanced_offset(*bad)


class TrimStep(unittest.TestCase):
    def test_known(self):
        # codes 55 and 71 at -2.24 mV and +2.24 mV: 0.28 mV a step
        self.assertAlmostEqual(f.trim_step(-0.00224, 0.00224, 16), 0.00028)
        self.assertAlmostEqual(f.trim_step(-0.010, 0.0254, 127), 0.0354 / 127)

    def test_wrong_way(self):
        with self.assertRaises(f.MeasurementError):
            f.trim_step(0.00224, -0.00224, 16)
        with self.assertRaises(f.MeasurementError):
            f.trim_step(0.001, 0.001, 16)

    def test_garbled(self):
        for bad in ((None, 0.01, 16), (0.0, 0.01, 0), (0.0, 0.01, 2.5), (0.0, "x", 16)):
            with self.assertRaises(f.MeasurementError):
                f.trim_step(*bad)
