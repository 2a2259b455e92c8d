"""Tests of the comparator-noise estimate's parsing and its noise source (python/tulsar_meas/noise.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import noise, run  # noqa: E402

LOG = "gain_lf = 10.0\nohm_ldp = 4000\nonoise_total = 0.002\n"


class Parse(unittest.TestCase):
    def test_known(self):
        vin, gain, i_rms = noise.parse(LOG)
        self.assertAlmostEqual(vin, 200e-6)            # 2 mV at the output over a gain of 10
        self.assertAlmostEqual(gain, 10.0)
        self.assertAlmostEqual(i_rms, 0.002 / 4000)    # the same output from a current into ldp

    def test_gain_not_swapped(self):
        vin, _, _ = noise.parse("gain_lf = 20.0\nohm_ldp = 4000\nonoise_total = 0.002\n")
        self.assertAlmostEqual(vin, 100e-6)

    def test_missing_or_garbled(self):
        for bad in ("gain_lf = 10.0\nohm_ldp = 4000\n", "gain_lf = 10\nohm_ldp = 4000\nonoise_total = nan\n",
                    "gain_lf = 0.5\nohm_ldp = 4000\nonoise_total = 0.002\n",
                    LOG + "gain_lf = 11\n", "onoise_total = \n"):
            with self.assertRaises(run.BenchError):
                noise.parse(bad)


class Source(unittest.TestCase):
    def test_line(self):
        ln = noise.trrandom_source("inz", "0", "x.ldp", 45e-9, 21e-9, 62.5e-9)
        self.assertEqual(ln, "inz 0 x.ldp dc 0 trrandom(2 6.250000e-08 2.100000e-08 4.500000e-08 0)")

    def test_garbled(self):
        with self.assertRaises(run.BenchError):
            noise.trrandom_source("inz", "0", "a", float("nan"), 0, 1e-9)
        with self.assertRaises(run.BenchError):
            noise.trrandom_source("inz", "0", "a", -1e-9, 0, 1e-9)


if __name__ == "__main__":
    unittest.main()
