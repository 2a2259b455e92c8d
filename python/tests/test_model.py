"""Tests of the model run's output readers, and of its two builds (python/tulsar_meas/model.py):
Icarus and Verilator write the same records of the same sources."""
import os
import shutil
import sys
import tempfile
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


class Builds(unittest.TestCase):
    """Icarus (the staircase bench's build) and Verilator (the model bench's) on the ideal
    parameters of tests/cases/model_ideal_params.txt: the same file, byte for byte, for a dnl
    run and for sine runs with noise, jitter and the tracking lag on, and with the lag off."""

    def test_verilator_options(self):
        cmd = model.verilator_cmd("obj")
        self.assertIn("--timing", cmd)
        i = cmd.index("--build-jobs")
        self.assertEqual(cmd[i + 1], "1")
        self.assertFalse([a for a in cmd if "march" in a or a.startswith("--threads")])

    @classmethod
    def setUpClass(cls):
        for tool in ("iverilog", "vvp", "verilator"):
            if shutil.which(tool) is None:
                raise RuntimeError(f"{tool} is not on PATH")
        cls.tmp = tempfile.TemporaryDirectory()
        cls.d = cls.tmp.name
        shutil.copy(os.path.join(model.run.ROOT, "tests", "cases", "model_ideal_params.txt"),
                    os.path.join(cls.d, "p.txt"))
        cls.sims = {"icarus": model.build(cls.d), "verilator": model.build_verilator(cls.d)}

    @classmethod
    def tearDownClass(cls):
        cls.tmp.cleanup()

    def test_same_records(self):
        runs = (("dnl", "+tulsar_noiseless"),
                ("sine", "+n=1024", "+cycles=509", "+amp=0.98", "+tulsar_seed=3"),
                ("sine", "+n=1024", "+cycles=67", "+amp=0.98", "+tulsar_seed=5", "+tulsar_notrack"))
        for k, (mode, *args) in enumerate(runs):
            got = {name: model.simulate(self.d, sim, "p.txt", f"{name}_{k}.txt", mode, *args)
                   for name, sim in self.sims.items()}
            self.assertGreater(len(got["icarus"]), 1000, f"run {k}")
            self.assertEqual(got["icarus"], got["verilator"], f"run {k}: {mode} {args}")

    def test_fatal_raises(self):
        # a parameter file without its step: both builds' runs stop, and simulate raises
        with open(os.path.join(self.d, "p.txt")) as fi, open(os.path.join(self.d, "bad.txt"), "w") as fo:
            fo.writelines(ln for ln in fi if not ln.startswith("step_v"))
        for name, sim in self.sims.items():
            with self.assertRaises(BenchError, msg=name):
                model.simulate(self.d, sim, "bad.txt", "bad_out.txt", "dnl", "+tulsar_noiseless")


if __name__ == "__main__":
    unittest.main()
