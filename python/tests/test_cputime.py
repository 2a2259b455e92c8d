"""Tests of tulsar_meas.cputime: known sums, grouping, and folders that give no figure."""
import os
import tempfile
import unittest

from tulsar_meas import cputime


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as fh:
        fh.write(text)


class CpuTimeTest(unittest.TestCase):
    def setUp(self):
        self.tmp = tempfile.TemporaryDirectory()
        self.top = os.path.join(self.tmp.name, "tulsar")

    def tearDown(self):
        self.tmp.cleanup()

    def test_known_sums(self):
        # a command bench takes its last cpu_s line (not its ngspice logs too); a deck bench
        # sums ngspice's analysis time; unequal runs in both orders give the same longest
        write(f"{self.top}/spec/cal/tt_sample_1/command.log", "# cpu_s = 10.0\noffset = 1\n# cpu_s = 70.5\n")
        write(f"{self.top}/spec/cal/tt_sample_1/cal.log", "Total analysis time (seconds) = 999\n")
        write(f"{self.top}/spec/cal/tt_sample_2/command.log", "# cpu_s = 29.5\n")
        write(f"{self.top}/spec/comparator/tt/run.log", "Total analysis time (seconds) = 120.25\n")
        write(f"{self.top}/spec/comparator/ss_cold/run.log", "Total analysis time (seconds) = 200\n")
        write(f"{self.top}/faults/f1/spec/comparator/tt/run.log", "Total analysis time (seconds) = 5\n")
        g = cputime.collect(self.top)
        self.assertEqual(sorted(g["cal"]), [29.5, 70.5])
        self.assertEqual(sorted(g["comparator"]), [120.25, 200.0])
        self.assertEqual(g["faults/f1/comparator"], [5.0])
        lines, total = cputime.report([self.top])
        self.assertAlmostEqual(total, 70.5 + 29.5 + 120.25 + 200 + 5)
        row = [ln for ln in lines if ln.startswith("tulsar: comparator ")][0]
        self.assertEqual(row.split()[-1], "200")

    def test_missing_figure_fails(self):
        write(f"{self.top}/spec/cal/tt_sample_1/command.log", "offset = 1\n")
        with self.assertRaises(cputime.CpuError):
            cputime.collect(self.top)
        write(f"{self.top}/spec/cal/tt_sample_1/command.log", "# cpu_s = 1\n")
        write(f"{self.top}/spec/comparator/tt/run.log", "Total analysis time (seconds) = garbled\n")
        with self.assertRaises(cputime.CpuError):
            cputime.collect(self.top)

    def test_fault_run_without_figure_is_listed(self):
        # a planted fault's bench that stopped is counted and named, not summed; outside
        # faults/ the same folder is an error (test_missing_figure_fails)
        write(f"{self.top}/spec/cal/tt_sample_1/command.log", "# cpu_s = 3\n")
        write(f"{self.top}/faults/f1/run/spec/model/tt/command.log", "bench failed\n")
        write(f"{self.top}/faults/f1/run/spec/model/ss_cold/command.log", "# cpu_s = 4\n")
        g = cputime.collect(self.top)
        self.assertEqual(sorted(g["faults/f1/run/model"], key=str), [4.0, None])
        lines, total = cputime.report([self.top])
        self.assertAlmostEqual(total, 7.0)
        row = [ln for ln in lines if "faults/f1/run/model" in ln][0]
        self.assertIn("1 run(s) stopped by the fault", row)
        self.assertEqual(row.split()[2], "2")

    def test_missing_or_empty_output_fails(self):
        with self.assertRaises(cputime.CpuError):
            cputime.report([os.path.join(self.tmp.name, "nothing")])
        os.makedirs(self.top)
        with self.assertRaises(cputime.CpuError):
            cputime.report([self.top])
        self.assertEqual(cputime.main([os.path.join(self.tmp.name, "nothing")]), 1)


if __name__ == "__main__":
    unittest.main()
