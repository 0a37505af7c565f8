#!/usr/bin/env python3
# =============================================================================
# sndr.py                      in-band SNDR of a bitstream or sample record
# =============================================================================
import sys

import numpy as np

BAND = 25e3
FS = 6.4e6

# A coherent tone under the four-term Blackman-Harris window fills exactly
# its own bin and three either side, and DC fills bins 0 to 3.
SIDE_BINS = 3
DC_BINS = 4
MIN_BAND_BINS = 32

# tone power below this fraction of the record's is numerical residue
MIN_TONE_FRACTION = 1e-12


class RecordError(Exception):
    pass


# -----------------------------------------------------------------------------
# Input
# -----------------------------------------------------------------------------
def read_record(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file")
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: cannot read ({error})")

    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text:
            continue
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number: {text[:40]!r}")
        if not np.isfinite(value):
            raise RecordError(f"{path}:{number}: not a finite number: {text[:40]!r}")
        values.append(value)

    if not values:
        raise RecordError(f"{path}: empty record")
    record = np.array(values)

    # decisions 0 and 1 stand for -1 and +1
    if np.all((record == 0.0) | (record == 1.0)):
        record = 2.0 * record - 1.0
    return record


def parse_arguments(arguments):
    options = {"band": BAND, "fs": FS, "bin": None}
    files = []
    for argument in arguments:
        if argument.startswith("+"):
            name, _, text = argument[1:].partition("=")
            if name not in options or not text:
                raise RecordError(f"unknown option {argument} (use +band=HZ, +fs=HZ, +bin=K)")
            try:
                options[name] = int(text) if name == "bin" else float(text)
            except ValueError:
                raise RecordError(f"bad value in {argument}")
        else:
            files.append(argument)
    if len(files) != 1:
        raise RecordError("give one record file (sndr.py FILE [+band=HZ] [+fs=HZ] [+bin=K])")
    if options["band"] <= 0.0 or options["fs"] <= 0.0 or options["band"] > options["fs"] / 2.0:
        raise RecordError("+band must lie between 0 and +fs/2")
    return files[0], options


# -----------------------------------------------------------------------------
# Spectrum and SNDR
# -----------------------------------------------------------------------------
def blackman_harris(points):
    phase = 2.0 * np.pi * np.arange(points) / points
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2.0 * phase)
            - 0.01168 * np.cos(3.0 * phase))


def sndr(record, band=BAND, fs=FS, tone_bin=None):
    points = len(record)
    band_bins = int(np.floor(band * points / fs))
    if band_bins < MIN_BAND_BINS:
        raise RecordError(f"too few points: {points} give {band_bins} bins in "
                          f"{band:g} Hz, at least {MIN_BAND_BINS} are needed")

    power = np.abs(np.fft.rfft(record * blackman_harris(points))) ** 2
    in_band = np.arange(DC_BINS, band_bins + 1)

    forced = tone_bin is not None
    if not forced:
        tone_bin = int(in_band[np.argmax(power[in_band])])
    elif not DC_BINS <= tone_bin <= band_bins:
        raise RecordError(f"+bin={tone_bin} lies outside bins {DC_BINS} to {band_bins}")

    signal_bins = np.arange(max(tone_bin - SIDE_BINS, DC_BINS), tone_bin + SIDE_BINS + 1)
    noise_bins = np.setdiff1d(in_band, signal_bins)
    signal = power[signal_bins].sum()
    noise = max(power[noise_bins].sum(), np.finfo(float).tiny)

    # a tone given by +bin may lie under the noise, and then reads negative
    if signal <= MIN_TONE_FRACTION * power.sum() or (signal <= noise and not forced):
        raise RecordError("no tone: nothing in the band stands above the noise")
    return 10.0 * np.log10(signal / noise), tone_bin, tone_bin * fs / points


def main(arguments):
    try:
        path, options = parse_arguments(arguments)
        record = read_record(path)
        value, tone_bin, tone_hz = sndr(record, options["band"], options["fs"], options["bin"])
    except RecordError as error:
        print(f"sndr: {error}", file=sys.stderr)
        return 1
    print(f"sndr_db = {value:.2f}\n"
          f"tone_bin = {tone_bin}\n"
          f"tone_hz = {tone_hz:.1f}\n"
          f"points = {len(record)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
