#!/usr/bin/env python3
# =============================================================================
# flicker_share.py             flicker share of a .noise spectrum
# =============================================================================
import math
import sys

import numpy as np

SPECTRUM = "onoise_spectrum"
FLICKER = "1overf"

# Every device's total must match the output spectrum this closely, point by
# point, or the file is not what the deck wrote.
TOLERANCE = 1e-3


class RawError(Exception):
    pass


# -----------------------------------------------------------------------------
# ngspice binary raw file, one real plot
# -----------------------------------------------------------------------------
def read_raw(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except FileNotFoundError:
        raise RawError(f"{path}: no such file")
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error})")

    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RawError(f"{path}: no binary data section")
    try:
        lines = data[:marker].decode("ascii").splitlines()
    except UnicodeDecodeError:
        raise RawError(f"{path}: header is not text")

    fields = {}
    for line in lines:
        key, colon, value = line.partition(":")
        if colon and not line.startswith("\t"):
            fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise RawError(f"{path}: flags {fields.get('Flags')!r}, a real plot is needed")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        first = lines.index("Variables:") + 1
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no variable or point count")

    names = []
    for line in lines[first:first + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise RawError(f"{path}: bad variable line {line.strip()[:60]!r}")
        names.append(parts[1])
    if len(names) != count or count < 2 or points < 1:
        raise RawError(f"{path}: {len(names)} of {count} variables, {points} points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise RawError(f"{path}: {len(body)} bytes of data, {8 * count * points} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: data holds a value that is not finite")
    return dict(zip(names, values.T))


# -----------------------------------------------------------------------------
# Share of the summed output power that is flicker
# -----------------------------------------------------------------------------
# Every vector is a density in V/rtHz. A generator's vector is its device's
# name with a suffix (.id and .1overf for a MOSFET, _thermal and _1overf for
# a resistor), and the device totals add up, in power, to the output
# spectrum. Each point stands for a window of the same width.
def flicker_share(vectors, path="raw file"):
    if SPECTRUM not in vectors:
        raise RawError(f"{path}: no {SPECTRUM} vector")
    total = vectors[SPECTRUM] ** 2
    if np.any(total <= 0):
        raise RawError(f"{path}: {SPECTRUM} is not positive")

    names = set(vectors)
    devices = np.zeros_like(total)
    flicker = np.zeros_like(total)
    generators = 0
    for name, values in vectors.items():
        if not name.startswith("onoise") or name == SPECTRUM:
            continue
        device, generator = split(name, names)
        if device is None:
            devices += values ** 2
        elif generator.startswith(FLICKER):
            flicker += values ** 2
            generators += 1
    if generators == 0:
        raise RawError(f"{path}: no {FLICKER} generator; run .noise with one point a summary")
    mismatch = np.max(np.abs(devices / total - 1))
    if mismatch > TOLERANCE:
        raise RawError(f"{path}: device contributions do not add up to {SPECTRUM} ({100 * mismatch:.3g} % off)")
    return float(np.sum(flicker) / np.sum(total)), generators


def split(name, names):
    for separator in (".", "_"):
        device, found, generator = name.rpartition(separator)
        if found and device in names:
            return device, generator
    return None, None


def main(arguments):
    if len(arguments) != 1:
        print("flicker_share: give one ngspice raw file", file=sys.stderr)
        return 2
    try:
        share, generators = flicker_share(read_raw(arguments[0]), arguments[0])
    except RawError as error:
        print(f"flicker_share: {error}", file=sys.stderr)
        return 1
    if not (math.isfinite(share) and 0 <= share <= 1):
        print(f"flicker_share: share {share} outside 0 to 1", file=sys.stderr)
        return 1
    print(f"flicker_share = {share:.6g}")
    print(f"flicker_generators = {generators}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
