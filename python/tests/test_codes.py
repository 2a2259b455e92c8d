"""Tests of the staircase's exact-code check (python/tulsar_meas/codes.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import codes as cd  # noqa: E402
from tulsar_meas.figures import MeasurementError  # noqa: E402

LSB = 1.0 / 1024


class Distance(unittest.TestCase):
    def test_known(self):
        self.assertAlmostEqual(cd.distance_to_transition(31.7 * LSB, 1.0), 0.3, places=9)
        self.assertAlmostEqual(cd.distance_to_transition(32.3 * LSB, 1.0), 0.3, places=9)
        self.assertAlmostEqual(cd.distance_to_transition(767.5 * LSB, 1.0), 0.5, places=9)
        # a half reference doubles the distance in LSB
        self.assertAlmostEqual(cd.distance_to_transition(31.7 * LSB, 2.0), 0.15, places=9)

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            cd.distance_to_transition("x", 1.0)
        with self.assertRaises(MeasurementError):
            cd.distance_to_transition(0.1, 0.0)


class ExactMisses(unittest.TestCase):
    LEVELS = [3.3, 31.7, 32.3, 255.6, 511.7, 512.3, 767.5, 1020.4]

    def vins(self):
        return [x * LSB for x in self.LEVELS]

    def test_all_right(self):
        codes = [3, 31, 32, 255, 511, 512, 767, 1020]
        self.assertEqual(cd.exact_misses(self.vins(), codes, 1.0), (0, 8))

    def test_offset_of_07_lsb(self):
        # 0.7 LSB low, as the ff_hot staircase once read: six levels one below
        codes = [2, 31, 31, 254, 511, 511, 766, 1019]
        self.assertEqual(cd.exact_misses(self.vins(), codes, 1.0), (6, 8))

    def test_stuck_b0(self):
        codes = [c & ~1 for c in [3, 31, 32, 255, 511, 512, 767, 1020]]
        self.assertEqual(cd.exact_misses(self.vins(), codes, 1.0), (5, 8))

    def test_near_levels_left_out(self):
        # 31.9 is 0.1 LSB from 32: a wrong code there is not judged here
        self.assertEqual(cd.exact_misses([31.9 * LSB, 767.5 * LSB], [32, 767], 1.0), (0, 1))

    def test_one_high_one_low_both_orders(self):
        v = [255.6 * LSB, 767.5 * LSB]
        self.assertEqual(cd.exact_misses(v, [256, 767], 1.0), (1, 2))
        self.assertEqual(cd.exact_misses(v[::-1], [767, 256], 1.0), (1, 2))
        self.assertEqual(cd.exact_misses(v, [255, 766], 1.0), (1, 2))
        self.assertEqual(cd.exact_misses(v[::-1], [766, 255], 1.0), (1, 2))

    def test_missing_or_garbled(self):
        with self.assertRaises(MeasurementError):
            cd.exact_misses([], [], 1.0)
        with self.assertRaises(MeasurementError):
            cd.exact_misses(self.vins(), [3, 31], 1.0)
        with self.assertRaises(MeasurementError):
            cd.exact_misses([31.9 * LSB], [32], 1.0)
        with self.assertRaises(MeasurementError):
            cd.exact_misses([0.5], [1024], 1.0)


if __name__ == "__main__":
    unittest.main()
