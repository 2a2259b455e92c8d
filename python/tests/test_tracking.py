"""Tests of the tracking lag measured at the DAC's plates (python/tulsar_meas/figures.py): the
plates' weights, tau(v) from crossing times, the table's spread; known answers, both orders,
and missing or garbled input, which must fail."""
import math
import os
import re
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import figures as f  # noqa: E402

LEVELS = tuple(k / 8 for k in range(9))
RAMP = 1e6                      # V/s, as the bench's ramps
T_UP, T_DOWN = 150e-9, 2450e-9  # where the source ramps pass 0 V going up and coming down


def crossings(up_lag, down_lag):
    """Crossing times of a 1 V/us source up and down through LEVELS, and of a plate voltage
    that lags it by up_lag(v) on the up ramp and down_lag(v) on the down ramp."""
    out = {}
    for v in LEVELS:
        su = T_UP + v / RAMP
        sd = T_DOWN - v / RAMP
        out[v] = (su, su + up_lag(v), sd, sd + down_lag(v))
    return out


def plates(**volts):
    """Every plate at 0 V but those named."""
    out = {p: 0.0 for p, _ in f.PLATE_WEIGHTS}
    out.update(volts)
    return out


class Weights(unittest.TestCase):
    def test_conversion_weights(self):
        self.assertEqual(f.PLATE_WEIGHTS, (("bp9", 512), ("bp8", 256), ("bp7", 128), ("bp6", 64),
                                           ("bp5", 32), ("bp4", 16), ("bp3", 8), ("bp2", 4),
                                           ("bp1", 2), ("bp0", 1), ("bpt", 1)))
        self.assertEqual(sum(w for _, w in f.PLATE_WEIGHTS), f.PLATE_TOTAL)
        self.assertEqual(f.PLATE_TOTAL, 1024)

    def test_known(self):
        # all plates alike: that voltage; the MSB plate alone: half of it; an LSB plate weighs
        # 1/32 of its MSB counterpart (bp4 against bp9), the termination unit as bp0
        self.assertAlmostEqual(f.weighted_plate_v({p: 0.7 for p, _ in f.PLATE_WEIGHTS}), 0.7, places=12)
        self.assertAlmostEqual(f.weighted_plate_v(plates(bp9=1.0)), 0.5, places=12)
        self.assertAlmostEqual(f.weighted_plate_v(plates(bp5=1.0)), 1 / 32, places=12)
        self.assertAlmostEqual(f.weighted_plate_v(plates(bp4=1.0)), 1 / 64, places=12)
        self.assertAlmostEqual(f.weighted_plate_v(plates(bpt=1.0)), 1 / 1024, places=12)
        self.assertAlmostEqual(f.weighted_plate_v(plates(bp0=1.0)), 1 / 1024, places=12)
        # MSB array at 1 V, LSB array and termination at 0: 992/1024
        self.assertAlmostEqual(f.weighted_plate_v(plates(bp9=1, bp8=1, bp7=1, bp6=1, bp5=1)),
                               992 / 1024, places=12)

    def test_expression_is_the_same_sum(self):
        expr = f.weighted_plate_expr("xdac.")
        self.assertTrue(expr.startswith("(512*v(xdac.bp9)+256*v(xdac.bp8)"), expr)
        self.assertTrue(expr.endswith("+1*v(xdac.bp0)+1*v(xdac.bpt))/1024"), expr)
        volts = {p: 0.01 * (k + 1) ** 1.5 for k, (p, _) in enumerate(f.PLATE_WEIGHTS)}
        num = re.sub(r"v\(xdac\.(\w+)\)", lambda m: repr(volts[m.group(1)]), expr)
        self.assertRegex(num, r"^[-+*/()0-9.e]+$")
        self.assertAlmostEqual(eval(num), f.weighted_plate_v(volts), places=12)  # noqa: S307

    def test_garbled(self):
        for bad in (plates(bp9=float("nan")), plates(bp3="x"), plates(bp0=None)):
            with self.assertRaises(f.MeasurementError):
                f.weighted_plate_v(bad)
        missing = plates()
        del missing["bpt"]
        with self.assertRaises(f.MeasurementError):
            f.weighted_plate_v(missing)
        with self.assertRaises(f.MeasurementError):
            f.weighted_plate_v(plates(bus=0.5))
        with self.assertRaises(f.MeasurementError):
            f.weighted_plate_v([0.5] * 11)


class Taus(unittest.TestCase):
    def test_known(self):
        # up lag 20 ns + 4 ns x v, down lag 22 ns - 2 ns x v: tau = 21 ns + 1 ns x v
        got = f.tracking_taus(LEVELS, crossings(lambda v: 20e-9 + 4e-9 * v, lambda v: 22e-9 - 2e-9 * v))
        self.assertEqual(list(got), list(LEVELS))
        for v in LEVELS:
            self.assertAlmostEqual(got[v], 21e-9 + 1e-9 * v, delta=1e-15)
        # equal lags on both ramps: that lag (not twice it, not half of it)
        got = f.tracking_taus(LEVELS, crossings(lambda v: 17e-9, lambda v: 17e-9))
        for v in LEVELS:
            self.assertAlmostEqual(got[v], 17e-9, delta=1e-15)

    def test_lag_limits(self):
        # just inside 0 .. 200 ns goes through; on or past either end fails, on either ramp
        got = f.tracking_taus(LEVELS, crossings(lambda v: 1e-12, lambda v: 199e-9))
        self.assertAlmostEqual(got[0.5], 0.5 * (1e-12 + 199e-9), delta=1e-15)
        for up, down in ((0.0, 20e-9), (20e-9, 0.0), (201e-9, 20e-9), (20e-9, 201e-9), (-5e-9, 25e-9)):
            with self.assertRaises(f.MeasurementError):
                f.tracking_taus(LEVELS, crossings(lambda v, u=up: u, lambda v, d=down: d))

    def refused(self, table):
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus(LEVELS, table)

    def test_source_and_plate_swapped(self):
        # plate's time given as the source's and back: every lag negative
        good = crossings(lambda v: 20e-9, lambda v: 21e-9)
        self.refused({v: (pu, su, pd, sd) for v, (su, pu, sd, pd) in good.items()})
        # on one ramp only
        self.refused({v: (su, pu, pd, sd) for v, (su, pu, sd, pd) in good.items()})

    def test_up_and_down_swapped(self):
        good = crossings(lambda v: 20e-9, lambda v: 21e-9)
        # the two ramps' times exchanged (down given as up): the source crosses the levels in
        # the wrong order, and its down crossing comes first
        self.refused({v: (sd, pd, su, pu) for v, (su, pu, sd, pd) in good.items()})
        # the plate's ramps exchanged against the source's: -1.3 us on one ramp, +1.3 us on the other
        self.refused({v: (su, pd, sd, pu) for v, (su, pu, sd, pd) in good.items()})
        # the levels' order reversed against their times
        self.refused({v: good[w] for v, w in zip(LEVELS, LEVELS[::-1])})

    def test_missing_or_garbled(self):
        good = crossings(lambda v: 20e-9, lambda v: 21e-9)
        missing = dict(good)
        del missing[0.5]
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus(LEVELS, missing)
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus(LEVELS, dict(good, **{"1.5": good[1.0]}))
        for k, bad in ((0, float("nan")), (1, "x"), (2, None), (3, float("inf"))):
            c = dict(good)
            t = list(c[0.25])
            t[k] = bad
            c[0.25] = tuple(t)
            with self.assertRaises(f.MeasurementError):
                f.tracking_taus(LEVELS, c)
        for bad in ((1e-7, 2e-7, 3e-7), "abcd", 1e-7, None):
            c = dict(good)
            c[0.25] = bad
            with self.assertRaises(f.MeasurementError):
                f.tracking_taus(LEVELS, c)
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus((), {})
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus(LEVELS[::-1], good)
        with self.assertRaises(f.MeasurementError):
            f.tracking_taus(LEVELS, list(good.values()))


class Spread(unittest.TestCase):
    def test_known(self):
        taus = {0.0: 20.1e-9, 0.25: 21.5e-9, 0.5: 22.4e-9, 0.75: 21.0e-9, 1.0: 19.3e-9}
        self.assertAlmostEqual(f.tau_spread(taus), 3.1e-9, delta=1e-15)
        self.assertAlmostEqual(f.tau_spread({0.0: 5e-9, 1.0: 5e-9}), 0.0, delta=1e-18)

    def test_both_orders(self):
        # the largest and the smallest picked wherever they stand, the same either way
        self.assertAlmostEqual(f.tau_spread({0.0: 18e-9, 0.5: 21e-9, 1.0: 24e-9}), 6e-9, delta=1e-15)
        self.assertAlmostEqual(f.tau_spread({0.0: 24e-9, 0.5: 21e-9, 1.0: 18e-9}), 6e-9, delta=1e-15)
        self.assertAlmostEqual(f.tau_spread({1.0: 18e-9, 0.5: 24e-9, 0.0: 21e-9}), 6e-9, delta=1e-15)

    def test_from_crossings(self):
        # tau = 21 ns + 1 ns x v over 0..1 V: a spread of 1 ns
        taus = f.tracking_taus(LEVELS, crossings(lambda v: 20e-9 + 4e-9 * v, lambda v: 22e-9 - 2e-9 * v))
        self.assertAlmostEqual(f.tau_spread(taus), 1e-9, delta=1e-15)

    def test_garbled(self):
        for bad in ({}, {0.5: 20e-9}, {0.0: 20e-9, 0.5: float("nan")}, {0.0: 20e-9, 0.5: "x"},
                    {0.0: 20e-9, 0.5: None}, {0.0: 20e-9, 0.5: -1e-9}, {0.0: 20e-9, 0.5: 0.0},
                    [20e-9, 21e-9], None):
            with self.assertRaises(f.MeasurementError):
                f.tau_spread(bad)
        self.assertFalse(math.isnan(f.tau_spread({0.0: 20e-9, 1.0: 21e-9})))


if __name__ == "__main__":
    unittest.main()
