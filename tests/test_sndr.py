#!/usr/bin/env python3
# =============================================================================
# test_sndr.py                         known-answer tests of tools/sndr.py
# =============================================================================
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "tools", "sndr.py")
CASES = os.path.join(ROOT, "tests", "cases")

POINTS = 2 ** 17
FS = 6.4e6
BAND = 25e3
TONE_BIN = 101


def tone(bin_number, amplitude=1.0, phase=0.3, points=POINTS):
    return amplitude * np.sin(2.0 * np.pi * bin_number * np.arange(points) / points + phase)


def noise_for(sndr_db, amplitude=1.0, band=BAND):
    # white noise spreads evenly over 0 to fs/2
    in_band = (amplitude ** 2 / 2.0) / 10.0 ** (sndr_db / 10.0)
    return np.sqrt(in_band * (FS / 2.0) / band)


class SndrRun(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, path, *options):
        return subprocess.run([sys.executable, SCRIPT, path, *options],
                              capture_output=True, text=True)

    def measure(self, record, *options, integers=False):
        path = os.path.join(self.folder.name, "record.txt")
        np.savetxt(path, record, fmt="%d" if integers else "%.17g")
        result = self.run_script(path, *options)
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        return figures

    def assert_fails(self, path, message, *options):
        result = self.run_script(path, *options)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertEqual(result.stdout, "")


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------
class KnownAnswer(SndrRun):

    def test_sine_in_white_noise(self):
        # One record in the 25 kHz band reads within about 0.35 dB rms, so
        # four are averaged.
        generator = np.random.default_rng(11)
        for expected in (40.0, 60.0, 80.0):
            readings = []
            for _ in range(4):
                record = tone(TONE_BIN) + generator.normal(0.0, noise_for(expected), POINTS)
                figures = self.measure(record)
                self.assertEqual(figures["tone_bin"], TONE_BIN)
                self.assertAlmostEqual(figures["tone_hz"], 4931.6, delta=0.05)
                self.assertEqual(figures["points"], POINTS)
                readings.append(figures["sndr_db"])
            self.assertAlmostEqual(np.mean(readings), expected, delta=0.5)

    def test_wide_band_is_tight(self):
        # 8192 noise bins hold the estimate within about 0.1 dB, so a factor
        # of 2 in power or a band off by a factor of 2 shows clearly
        generator = np.random.default_rng(12)
        band = 400e3
        record = tone(TONE_BIN) + generator.normal(0.0, noise_for(70.0, band=band), POINTS)
        figures = self.measure(record, f"+band={band:g}")
        self.assertAlmostEqual(figures["sndr_db"], 70.0, delta=0.25)

    def test_clock_and_band_options(self):
        generator = np.random.default_rng(13)
        record = tone(TONE_BIN) + generator.normal(0.0, noise_for(60.0, band=50e3), POINTS)
        figures = self.measure(record, "+fs=12.8e6", "+band=50e3")
        self.assertAlmostEqual(figures["tone_hz"], 9863.3, delta=0.05)

        # the same band is half as wide a share of a 12.8 MHz clock
        self.assertAlmostEqual(figures["sndr_db"], 60.0 + 10.0 * np.log10(2.0), delta=0.75)

    def test_leaky_window_would_fail(self):
        # A tone a quarter bin off leaks 73 dB below itself under the
        # Blackman-Harris window but 45 dB under a Hann window.
        generator = np.random.default_rng(14)
        band = 400e3
        record = tone(TONE_BIN + 0.25) + generator.normal(0.0, noise_for(50.0, band=band), POINTS)
        figures = self.measure(record, f"+band={band:g}")
        self.assertAlmostEqual(figures["sndr_db"], 50.0, delta=0.25)

    def test_signal_bins_hold_whole_tone(self):
        # Bins 3 either side carry 2.6e-4 of a coherent tone, so a narrower
        # or shifted set of signal bins reads near 36 dB here.
        generator = np.random.default_rng(15)
        record = tone(TONE_BIN) + generator.normal(0.0, noise_for(100.0), POINTS)
        figures = self.measure(record)
        self.assertAlmostEqual(figures["sndr_db"], 100.0, delta=0.6)

    def test_dc_is_left_out(self):
        generator = np.random.default_rng(16)
        record = 10.0 + tone(TONE_BIN) + generator.normal(0.0, noise_for(80.0), POINTS)
        figures = self.measure(record)
        self.assertAlmostEqual(figures["sndr_db"], 80.0, delta=0.6)

    def test_distortion_counts(self):
        # third harmonic 60 dB down and no noise
        record = tone(TONE_BIN) + tone(3 * TONE_BIN, 1e-3)
        figures = self.measure(record)
        self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.01)


# -----------------------------------------------------------------------------
# Decisions
# -----------------------------------------------------------------------------
class Decisions(SndrRun):

    def bitstream(self, amplitude=0.5, seed=21):
        # first-order loop with dither, enough for a tone in shaped noise
        generator = np.random.default_rng(seed)
        signal = tone(TONE_BIN, amplitude) + generator.normal(0.0, 0.01, POINTS)
        bits = np.empty(POINTS, dtype=int)
        state = 0.0
        for index, value in enumerate(signal):
            bits[index] = 1 if state >= 0.0 else 0
            state += value - (2 * bits[index] - 1)
        return bits

    def test_decisions_map_to_plus_and_minus_one(self):
        bits = self.bitstream()
        as_bits = self.measure(bits, integers=True)
        as_levels = self.measure(2 * bits - 1, integers=True)
        inverted = self.measure(1 - bits, integers=True)
        self.assertEqual(as_bits["tone_bin"], TONE_BIN)
        self.assertAlmostEqual(as_bits["sndr_db"], as_levels["sndr_db"], delta=1e-6)
        self.assertAlmostEqual(as_bits["sndr_db"], inverted["sndr_db"], delta=1e-6)
        self.assertGreater(as_bits["sndr_db"], 40.0)

    def test_forced_bin(self):
        bits = self.bitstream()
        found = self.measure(bits, integers=True)
        forced = self.measure(bits, "+bin=101", integers=True)
        self.assertEqual(found["sndr_db"], forced["sndr_db"])


# -----------------------------------------------------------------------------
# Largest tone, in both orders
# -----------------------------------------------------------------------------
class LargestTone(SndrRun):

    def test_larger_tone_first(self):
        figures = self.measure(tone(101) + tone(301, 0.1))
        self.assertEqual(figures["tone_bin"], 101)
        self.assertAlmostEqual(figures["sndr_db"], 20.0, delta=0.01)

    def test_larger_tone_second(self):
        figures = self.measure(tone(101, 0.1) + tone(301))
        self.assertEqual(figures["tone_bin"], 301)
        self.assertAlmostEqual(figures["sndr_db"], 20.0, delta=0.01)

    def test_smaller_tone_forced_reads_negative(self):
        figures = self.measure(tone(101) + tone(301, 0.1), "+bin=301")
        self.assertEqual(figures["tone_bin"], 301)
        self.assertAlmostEqual(figures["sndr_db"], -20.0, delta=0.01)

    def test_tone_outside_band_ignored(self):
        # bin 2000 is 97.7 kHz, beyond the band, and larger or smaller than
        # the tone in the band
        for outside in (10.0, 0.1):
            generator = np.random.default_rng(31)
            record = (tone(TONE_BIN) + tone(2000, outside)
                      + generator.normal(0.0, noise_for(60.0), POINTS))
            figures = self.measure(record)
            self.assertEqual(figures["tone_bin"], TONE_BIN)
            self.assertAlmostEqual(figures["sndr_db"], 60.0, delta=0.6)


# -----------------------------------------------------------------------------
# Bad inputs
# -----------------------------------------------------------------------------
class BadInput(SndrRun):

    def test_missing_file(self):
        self.assert_fails(os.path.join(CASES, "missing.bits"), "no such file")

    def test_empty_file(self):
        self.assert_fails(os.path.join(CASES, "empty.bits"), "empty record")

    def test_blank_file(self):
        self.assert_fails(os.path.join(CASES, "blank.bits"), "empty record")

    def test_garbled_file(self):
        self.assert_fails(os.path.join(CASES, "garbled.bits"), "garbled.bits:6: not a number")

    def test_not_finite(self):
        path = os.path.join(self.folder.name, "nan.txt")
        np.savetxt(path, np.r_[tone(TONE_BIN)[:1000], np.nan, tone(TONE_BIN)[1001:]])
        self.assert_fails(path, "nan.txt:1001: not a finite number")

    def test_binary_file(self):
        path = os.path.join(self.folder.name, "binary.txt")
        with open(path, "wb") as handle:
            handle.write(bytes(range(256)) * 4)
        self.assert_fails(path, "cannot read")

    def test_too_few_points(self):
        path = os.path.join(self.folder.name, "short.txt")
        np.savetxt(path, tone(5, points=4096))
        self.assert_fails(path, "too few points: 4096 give 16 bins")

    def test_no_tone_constant(self):
        path = os.path.join(self.folder.name, "constant.txt")
        np.savetxt(path, np.ones(POINTS), fmt="%d")
        self.assert_fails(path, "no tone")

    def test_no_tone_white_noise(self):
        path = os.path.join(self.folder.name, "noise.txt")
        np.savetxt(path, np.random.default_rng(41).normal(0.0, 1.0, POINTS))
        self.assert_fails(path, "no tone")

    def test_bad_options(self):
        path = os.path.join(self.folder.name, "record.txt")
        np.savetxt(path, tone(TONE_BIN))
        self.assert_fails(path, "unknown option", "+span=25e3")
        self.assert_fails(path, "bad value", "+band=wide")
        self.assert_fails(path, "+band must lie", "+band=4e6")
        self.assert_fails(path, "lies outside bins", "+bin=2")
        result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("give one record file", result.stderr)


if __name__ == "__main__":
    unittest.main()
