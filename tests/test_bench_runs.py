#!/usr/bin/env python3
# =============================================================================
# test_bench_runs.py           known-answer tests of the command-bench helpers
# =============================================================================
import importlib
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

PULSE = """v1 a 0 pulse(0 1 1n 1n 1n 5n 20n)
r1 a 0 1k
"""


class BenchHelpers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        work = Path(self.folder.name)
        (work / "header.spice").write_text("* empty header\n")
        (work / "netlist.spice").write_text("* empty netlist\n")
        settings = {"SIGNOFF_DIR": str(work), "SIGNOFF_HEADER": str(work / "header.spice"),
                    "SIGNOFF_NETLIST": str(work / "netlist.spice"), "SIGNOFF_CORNER": "tt"}
        with mock.patch.dict(os.environ, settings):
            import bench_runs
            import model_bench
            self.runs = importlib.reload(bench_runs)
            self.bench = importlib.reload(model_bench)

    def tearDown(self):
        self.folder.cleanup()

    # -------------------------------------------------------------------------
    # Figures from ngspice
    # -------------------------------------------------------------------------
    def test_figures_read_names_and_values(self):
        found = self.runs.figures("gain_db = 58.43\n  g = -6.2e-4  (resonator)\nnot a figure\n")
        self.assertEqual(found, {"gain_db": 58.43, "g": -6.2e-4})

    def test_garbled_value_is_not_a_number(self):
        self.assertTrue(math.isnan(self.runs.figures("mean = 0.5x")["mean"]))

    def test_ngspice_value(self):
        body = PULSE + '.control\ntran 0.1n 10n\nmeas tran peak max v(a)\necho "peak = $&peak"\n.endc'
        run = self.runs.ngspice("pulse", body, ["peak"])
        self.assertAlmostEqual(run["peak"], 1.0, places=6)

    def test_failed_measure_fails(self):
        body = PULSE + '.control\ntran 0.1n 10n\nmeas tran x when v(a)=5\necho "y = 2.5"\n.endc'
        with self.assertRaises(self.runs.BenchFailure):
            self.runs.ngspice("failed", body, ["y"])

    def test_missing_value_fails(self):
        body = PULSE + '.control\ntran 0.1n 10n\necho "y = 2.5"\n.endc'
        with self.assertRaises(self.runs.BenchFailure):
            self.runs.ngspice("missing", body, ["y", "z"])

    def test_within_holds_both_sides(self):
        self.assertEqual(self.runs.within({"g": 6e-4}, "g", -0.1, 0.1), 6e-4)
        for value in (-1e9, 1e9, math.nan):
            with self.assertRaises(self.runs.BenchFailure):
                self.runs.within({"g": value}, "g", -0.1, 0.1)

    # -------------------------------------------------------------------------
    # Bitstream mean and agreement
    # -------------------------------------------------------------------------
    def test_bitstream_mean(self):
        self.assertEqual(self.runs.bitstream_mean(["1"] * 192 + ["0"] * 64), 0.5)
        self.assertEqual(self.runs.bitstream_mean(["0"] * 192 + ["1"] * 64), -0.5)

    def test_blank_or_garbled_bitstream_fails(self):
        for case in ("blank.bits", "empty.bits", "garbled.bits"):
            with self.subTest(case=case), self.assertRaises(self.runs.BenchFailure):
                self.runs.bitstream_mean((CASES / case).read_text().split())

    def test_agreement_in_both_orders(self):
        self.assertAlmostEqual(self.runs.agreement_pct(0.5, 0.4921875), 0.390625)
        self.assertAlmostEqual(self.runs.agreement_pct(0.4921875, 0.5), 0.390625)
        self.assertAlmostEqual(self.runs.agreement_pct(-0.5, 0.5), 50.0)

    # -------------------------------------------------------------------------
    # Settling time constant of the model bench
    # -------------------------------------------------------------------------
    def test_time_constant_without_slewing(self):
        tau = self.bench.time_constant(math.exp(-5), 0.5, 1e15, 50e-9)
        self.assertAlmostEqual(tau / 10e-9, 1.0, places=6)

    def test_time_constant_after_slewing(self):
        error = self.bench.settled_error(0.67, 580e6, 9.11e-9, 68e-9)
        tau = self.bench.time_constant(error / 0.67, 0.67, 580e6, 68e-9)
        self.assertAlmostEqual(tau / 9.11e-9, 1.0, places=6)

    def test_error_past_reach_fails(self):
        with self.assertRaises(self.runs.BenchFailure):
            self.bench.time_constant(0.95, 0.67, 1e6, 68e-9)


if __name__ == "__main__":
    unittest.main()
