"""Tests of the model's block-run readers (python/tulsar_meas/blocks.py): the capacitor
classification from a netlist, and the header with the capacitor mismatch switched on."""
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tulsar_meas import blocks  # noqa: E402
from tulsar_meas.run import BenchError  # noqa: E402

NETLIST = """* a small cdac_array of the same shape
.subckt other a b
XC1 a b cap_cmim w=7u l=7u
.ends other
.subckt cdac_array vtop vdum vssa bp9 bp4 bpt
XCbp9_0 vtop bp9 cap_cmim w=7u l=7u
XCbp9_1 vtop bp9
+ cap_cmim w=7u l=7u
XCbp4_0 vlsb bp4 cap_cmim w=7u l=7u
XCbpt_0 vlsb bpt cap_cmim w=7u l=7u
XCb vlsb vtop cap_cmim w=7.13u l=7.13u
XCdum vdum vssa cap_cmim w=39.85u l=39.85u
XCwtop vtop vssa cparasitic c=30f
XCwlsb vlsb vssa cparasitic c=10f
.ends cdac_array
"""


class Caps(unittest.TestCase):
    def test_classify(self):
        insts = blocks.subckt_instances(NETLIST, "cdac_array")
        got = blocks.classify_caps(insts)
        self.assertEqual([(i, k, p) for i, k, p in got], [
            ("xcbp9_0", "unit", "9"), ("xcbp9_1", "unit", "9"), ("xcbp4_0", "unit", "4"),
            ("xcbpt_0", "unit", "t"), ("xcb", "bridge", None), ("xcdum", "dummy", None),
            ("xcwtop", "cpar_top", None), ("xcwlsb", "cpar_lsb", None)])

    def test_unit_on_wrong_side(self):
        bad = NETLIST.replace("XCbp4_0 vlsb bp4", "XCbp4_0 vtop bp4")
        with self.assertRaises(BenchError):
            blocks.classify_caps(blocks.subckt_instances(bad, "cdac_array"))

    def test_unknown_device(self):
        bad = NETLIST.replace("XCdum vdum vssa cap_cmim", "XCdum vdum vssa cap_rfcmim")
        with self.assertRaises(BenchError):
            blocks.classify_caps(blocks.subckt_instances(bad, "cdac_array"))

    def test_no_bridge(self):
        bad = NETLIST.replace("XCb vlsb vtop cap_cmim w=7.13u l=7.13u\n", "")
        with self.assertRaises(BenchError):
            blocks.classify_caps(blocks.subckt_instances(bad, "cdac_array"))

    def test_missing_subckt(self):
        with self.assertRaises(BenchError):
            blocks.subckt_instances(NETLIST, "nokit_array")


HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerCAP.lib cap_typ
.option seed=1 reltol=1e-4 method=gear
.temp 27
"""


class Header(unittest.TestCase):
    def test_mismatch_on(self):
        h = blocks.mismatch_header(HEADER, 1007)
        self.assertIn(".lib /kit/models/cornerCAP.lib cap_typ_mismatch", h)
        self.assertIn(".option seed=1007 reltol=1e-4 method=gear", h)
        self.assertIn(".lib /kit/models/cornerMOSlv.lib mos_tt\n", h + "\n")

    def test_already_mismatch(self):
        h = blocks.mismatch_header(HEADER.replace("cap_typ", "cap_wcs_mismatch"), 3)
        self.assertIn("cornerCAP.lib cap_wcs_mismatch", h)
        self.assertNotIn("mismatch_mismatch", h)

    def test_no_cap_library(self):
        with self.assertRaises(BenchError):
            blocks.mismatch_header(HEADER.replace(".lib /kit/models/cornerCAP.lib cap_typ\n", ""), 3)


if __name__ == "__main__":
    unittest.main()
