#!/usr/bin/env python3
# =============================================================================
# test_flicker_share.py          known-answer tests of tools/flicker_share.py
# =============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "flicker_share.py")
CASES = os.path.join(ROOT, "tests", "cases")

DEVICE = "onoise.m.xint1.xamp.xmi1.msky130_fd_pr__nfet_01v8_lvt"
LOAD = "onoise_r.xint1.rload"


def write_raw(path, vectors, flags="real", points=None, cut=0):
    names = list(vectors)
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    points = table.shape[0] if points is None else points
    header = ["Title: * test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    body = table.astype("<f8").tobytes()
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode("ascii"))
        handle.write(body[:len(body) - cut])


def spectrum(flicker, channel, load, load_flicker=None):
    # densities in V/rtHz; the device's total and the output add in power
    flicker, channel, load = (np.asarray(values, dtype=float) for values in (flicker, channel, load))
    load_flicker = np.zeros_like(load) if load_flicker is None else np.asarray(load_flicker, dtype=float)
    device = np.hypot(flicker, channel)
    resistor = np.hypot(load, load_flicker)
    return {
        "frequency": np.arange(len(flicker)) * 6.4e6 + 3.2e6,
        "inoise_spectrum": np.ones(len(flicker)),
        DEVICE: device,
        DEVICE + ".1overf": flicker,
        DEVICE + ".id": channel,
        LOAD: resistor,
        LOAD + "_1overf": load_flicker,
        LOAD + "_thermal": load,
        "onoise_spectrum": np.hypot(device, resistor),
    }


class FlickerRun(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "run.raw")

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)

    def share(self, vectors):
        write_raw(self.path, vectors)
        result = self.run_script(self.path)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = dict(line.split(" = ") for line in result.stdout.splitlines())
        return float(figures["flicker_share"])

    def assert_fails(self, message, *arguments):
        result = self.run_script(*arguments)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
class KnownAnswer(FlickerRun):

    def test_power_over_all_windows(self):
        # Flicker 1 of 4 in the first window and none of 9 in the second
        # give 1/13. Amplitudes instead of power read 0.2, and a mean of the
        # two windows' shares reads 0.125.
        vectors = spectrum([1e-8, 0.0], [1e-8, 3e-8], [np.sqrt(2) * 1e-8, 0.0])
        self.assertAlmostEqual(self.share(vectors), 1 / 13, delta=1e-6)

    def test_resistor_flicker_counts(self):
        # the resistor's flicker is named with an underscore
        vectors = spectrum([1e-8, 0.0], [1e-8, 3e-8], [1e-8, 0.0], [1e-8, 0.0])
        self.assertAlmostEqual(self.share(vectors), 2 / 13, delta=1e-6)

    def test_all_flicker_and_none(self):
        self.assertAlmostEqual(self.share(spectrum([2e-8, 1e-8], [0.0, 0.0], [0.0, 0.0])), 1.0, delta=1e-9)
        self.assertAlmostEqual(self.share(spectrum([0.0, 0.0], [2e-8, 1e-8], [1e-8, 1e-8])), 0.0, delta=1e-9)

    def test_vector_order(self):
        vectors = spectrum([1e-8, 2e-8], [3e-8, 1e-8], [1e-8, 1e-8])
        forward = self.share(vectors)
        backward = self.share(dict(reversed(list(vectors.items()))))
        self.assertAlmostEqual(forward, 5 / 17, delta=1e-6)
        self.assertEqual(forward, backward)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
class BadInput(FlickerRun):

    def test_missing_file(self):
        self.assert_fails("no such file", os.path.join(CASES, "missing.raw"))

    def test_garbled_file(self):
        self.assert_fails("no binary data section", os.path.join(CASES, "garbled.raw"))

    def test_short_data(self):
        write_raw(self.path, spectrum([1e-8], [1e-8], [1e-8]), cut=8)
        self.assert_fails("bytes of data", self.path)

    def test_complex_plot(self):
        write_raw(self.path, spectrum([1e-8], [1e-8], [1e-8]), flags="complex")
        self.assert_fails("a real plot is needed", self.path)

    def test_not_finite(self):
        vectors = spectrum([1e-8, 1e-8], [1e-8, 1e-8], [1e-8, 1e-8])
        vectors[DEVICE + ".id"] = np.array([1e-8, np.nan])
        write_raw(self.path, vectors)
        self.assert_fails("not finite", self.path)

    def test_no_generators(self):
        vectors = spectrum([1e-8], [1e-8], [1e-8])
        del vectors[DEVICE + ".1overf"], vectors[LOAD + "_1overf"]
        write_raw(self.path, vectors)
        self.assert_fails("no 1overf generator", self.path)

    def test_parts_do_not_add_up(self):
        vectors = spectrum([1e-8, 1e-8], [1e-8, 1e-8], [1e-8, 1e-8])
        vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * np.sqrt(2)
        write_raw(self.path, vectors)
        self.assert_fails("do not add up", self.path)

    def test_no_output_spectrum(self):
        vectors = spectrum([1e-8], [1e-8], [1e-8])
        del vectors["onoise_spectrum"]
        write_raw(self.path, vectors)
        self.assert_fails("no onoise_spectrum", self.path)

    def test_arguments(self):
        self.assert_fails("give one ngspice raw file")


if __name__ == "__main__":
    unittest.main()
