"""Tests of the benches' ngspice runner: where a retry's lines go, and when it retries."""
import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import run  # noqa: E402

DECK = "* t\nv1 a 0 1\n.control\ntran 1n 10n\n.endc\n.end\n"
STOP = "doAnalyses: TRAN:  Timestep too small; time = 2.05e-06, timestep = 6.25e-22: cause unrecorded.\n"


def fake_ngspice(outputs, calls):
    """A stand-in for subprocess.run: writes the next (exit code, log) to the log file."""
    def fake(cmd, cwd, stdout, stderr):
        rc, text = outputs[len(calls)]
        calls.append(open(cmd[-1]).read())
        stdout.write(text)
        return mock.Mock(returncode=rc)
    return fake


class Orders(unittest.TestCase):
    def test_shunt_first_same_settings(self):
        self.assertEqual(run.SHUNT_FIRST[0][0], "gear, rshunt 1e12")
        self.assertEqual(sorted(run.SHUNT_FIRST), sorted(run.ATTEMPTS))


class WithControlLines(unittest.TestCase):
    def test_after_control(self):
        out = run.with_control_lines(DECK, ["option method=trap"])
        self.assertIn(".control\noption method=trap\ntran 1n 10n\n", out)

    def test_nothing_to_add(self):
        self.assertEqual(run.with_control_lines(DECK, []), DECK)

    def test_no_control(self):
        with self.assertRaises(run.BenchError):
            run.with_control_lines("* t\n.end\n", ["option method=trap"])


class Retry(unittest.TestCase):
    def call(self, outputs):
        calls = []
        with tempfile.TemporaryDirectory() as d, \
                mock.patch.object(run.subprocess, "run", fake_ngspice(outputs, calls)):
            buf = io.StringIO()
            with redirect_stdout(buf):
                try:
                    text = run.ngspice(d, DECK, "x")
                except run.BenchError as e:
                    return None, calls, buf.getvalue(), e
            return text, calls, buf.getvalue(), None

    def test_first_runs_through(self):
        text, calls, out, err = self.call([(0, "tcal = 1e-06\n")])
        self.assertIsNone(err)
        self.assertEqual(len(calls), 1)
        self.assertEqual(calls[0], DECK)
        self.assertEqual(out, "setting = 1\n")

    def test_second_after_a_stop(self):
        text, calls, out, err = self.call([(0, STOP), (0, "tcal = 1e-06\n")])
        self.assertIsNone(err)
        self.assertEqual(text, "tcal = 1e-06\n")
        self.assertEqual(len(calls), 2)
        self.assertIn(".control\noption method=trap\n", calls[1])
        self.assertTrue(out.startswith("# ngspice ran through with trap (attempt 2)"))
        self.assertIn("gear stopped at t = 2.05e-06 s", out)
        self.assertIn("(x.log)", out)
        # ngspice's own words stay in its log: a sign-off voids a run that prints them
        self.assertNotIn("imestep too small", out)
        self.assertTrue(out.endswith("setting = 2\n"))

    def test_every_attempt_stops(self):
        text, calls, out, err = self.call([(1, STOP)] * len(run.ATTEMPTS))
        self.assertIsNotNone(err)
        self.assertEqual(len(calls), len(run.ATTEMPTS))
        self.assertIn(".control\noption method=trap\noption klu\n", calls[2])
        self.assertIn(".control\noption rshunt=1e12\n", calls[3])

    def test_other_error_no_retry(self):
        text, calls, out, err = self.call([(1, "Error: unknown subckt: xdut\n"), (0, "")])
        self.assertIsNotNone(err)
        self.assertEqual(len(calls), 1)

    def test_error_line_with_exit_zero(self):
        text, calls, out, err = self.call([(0, "Error: measure tdone out of interval\n")])
        self.assertIsNotNone(err)
        self.assertEqual(len(calls), 1)


class CapitalisedFolder(unittest.TestCase):
    """A d_cosim deck run from a folder whose path holds capitals: ngspice lowercases the
    .model line, so the compiled design must be named relative to the run folder. Needs
    ngspice with d_cosim and Icarus; without them the test fails."""

    def test_dcosim_in_capitals(self):
        with tempfile.TemporaryDirectory(prefix="Tulsar_") as top:
            d = os.path.join(top, "Build", "Typ")
            os.makedirs(d)
            vvp = run.build_vvp(d, ["tests/cases/dcosim_echo.sv"], "dcosim_echo", out="echo.vvp")
            deck = "\n".join([
                "* d_cosim from a capitalised folder",
                "vclk clk 0 pulse(0 1.2 5n 0.1n 0.1n 4.9n 10n)",
                "vd d 0 pwl(0 0 12n 0 12.1n 1.2)",
                "aadc [clk d] [dclk dd] adcb",
                ".model adcb adc_bridge(in_low=0.6 in_high=0.6)",
                "actl [dclk dd] [dq] ctrl",
                f'.model ctrl d_cosim simulation="ivlng" sim_args=["{os.path.basename(vvp)}"]',
                "adac [dq] [q] dacb",
                ".model dacb dac_bridge(out_low=0 out_high=1.2 t_rise=0.1n t_fall=0.1n)",
                "rq q 0 1meg",
                ".control", "tran 0.1n 40n",
                "meas tran qa find v(q) at=10n",
                "meas tran qb find v(q) at=30n",
                ".endc", ".end", ""])
            buf = io.StringIO()
            with redirect_stdout(buf):
                text = run.ngspice(d, deck, "echo")
            from tulsar_meas import figures as fg
            v = fg.parse_meas(text, ["qa", "qb"])
            self.assertLess(v["qa"], 0.1)       # d low at the 5 ns edge
            self.assertGreater(v["qb"], 1.1)    # d high at the 15 and 25 ns edges
            self.assertIn("setting = 1", buf.getvalue())


if __name__ == "__main__":
    unittest.main()
