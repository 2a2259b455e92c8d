"""Tests of the model run's output readers (python/tulsar_meas/model.py)."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import model  # noqa: E402
from tulsar_meas.run import BenchError  # noqa: E402


class Readers(unittest.TestCase):
    def test_codes(self):
        self.assertEqual(model.parse_codes(["# trim 61", "code 5", "code 1023", "# end"]), (61, [5, 1023]))

    def test_transitions(self):
        t = model.parse_transitions(["# trim 63", "trans 1 9.7e-04", "trans 2 1.95e-03", "# end"])
        self.assertEqual(t, (63, [9.7e-4, 1.95e-3]))

    def test_out_of_order(self):
        with self.assertRaises(BenchError):
            model.parse_transitions(["# trim 63", "trans 2 9.7e-04", "trans 1 1.95e-03", "# end"])

    def test_garbled(self):
        with self.assertRaises(BenchError):
            model.parse_codes(["# trim 61", "code 5", "code x", "# end"])
        with self.assertRaises(BenchError):
            model.parse_codes(["code 5", "# end"])          # no trim line


if __name__ == "__main__":
    unittest.main()
