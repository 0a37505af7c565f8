#!/usr/bin/env python3
# =============================================================================
# plots.py                           datasheet curves from the sign-off runs
# =============================================================================
"""Draw the datasheet curves into doc/.

Reads the last `make test` run under build/signoff/chord/ and reruns the
first-integrator step at each corner with its waveform written out. Needs
matplotlib, which CI does not install (`pip install matplotlib`)."""

import os
import re
import shutil
import subprocess
import sys

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sndr

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
INPUTS = [-0.6, -0.3, 0.0, 0.3, 0.6]
RUN = os.path.join("build", "signoff", "chord", "spec")
STEP = os.path.join("build", "plots", "step")
SIZE = (6.0, 3.6)
DPI = 110


def figure_of(log, name):
    with open(log) as handle:
        for line in handle:
            match = re.match(rf"\s*{name}\s*=\s*(\S+)", line)
            if match:
                return float(match.group(1))
    sys.exit(f"plots: no {name} in {log}")


def save(fig, name):
    path = os.path.join("doc", name)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    print(f"wrote {path}")


# -----------------------------------------------------------------------------
# Five-point transfer
# -----------------------------------------------------------------------------
def transfer():
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        means = []
        for vin in INPUTS:
            log = os.path.join(RUN, "transfer", f"{corner}_vin_{vin:.1f}", "run.log")
            means.append(figure_of(log, "mean"))
        axis.plot(INPUTS, means, "o-", label=corner)
    ideal = np.array([-0.6, 0.6])
    axis.plot(ideal, ideal / 0.8, "k:", label="ideal")
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("256-cycle bitstream mean")
    axis.set_title("DC transfer (transistors, extracted svma)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "transfer.png")


# -----------------------------------------------------------------------------
# First-integrator step at each corner
# -----------------------------------------------------------------------------
# signoff sim exits 1 when the row is missed, so the deck it leaves decides.
def step_run(corner):
    folder = os.path.join(STEP, "spec", "int1_settle", corner)
    shutil.rmtree(folder, ignore_errors=True)
    subprocess.run(["signoff", "sim", "signoff/chord.toml", "int1_settle",
                    "--corner", corner, "--out", STEP], stdout=subprocess.DEVNULL)
    if not os.path.exists(os.path.join(folder, "run.sp")):
        sys.exit(f"plots: no int1_settle deck at {corner}")
    deck = open(os.path.join(folder, "run.sp")).read()
    marker = "tran 0.1n 625n\n"
    if marker not in deck:
        sys.exit("plots: int1_settle deck has no 625 ns transient")
    wave = "wrdata step$sg v(outp) v(outn)\n"
    with open(os.path.join(folder, "wave.sp"), "w") as handle:
        handle.write(deck.replace(marker, marker + wave, 1))
    subprocess.run(["ngspice", "-b", "wave.sp"], cwd=folder, check=True,
                   stdout=subprocess.DEVNULL)
    data = np.loadtxt(os.path.join(folder, "step1"))
    return data[:, 0], data[:, 1] - data[:, 3]


def step():
    if shutil.which("signoff") is None or shutil.which("ngspice") is None:
        sys.exit("plots: signoff and ngspice are needed for the step curves")
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        time, differential = step_run(corner)
        axis.plot(time * 1e9, differential, label=corner, linewidth=0.9)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("OUTP - OUTN (V)")
    axis.set_title("First integrator, steps to +0.47, +0.67, +0.20 V (extracted svma)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    save(fig, "int1_step.png")


# -----------------------------------------------------------------------------
# Model spectrum at tt
# -----------------------------------------------------------------------------
def spectrum():
    bits = os.path.join(RUN, "model", "tt", "model_sndr.bits")
    record = sndr.read_record(bits)
    points = len(record)
    window = sndr.blackman_harris(points)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    power /= power.max()
    frequency = np.arange(len(power)) * sndr.FS / points
    value, _, _ = sndr.sndr(record)

    fig, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-30), linewidth=0.6)
    axis.axvline(sndr.BAND, color="k", linestyle=":", linewidth=0.8)
    axis.set_xlim(frequency[1], sndr.FS / 2)
    axis.set_ylim(-180, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dB relative to the tone")
    axis.set_title(f"Model output at tt, -6 dBFS at 4.93 kHz, SNDR {value:.1f} dB")
    axis.grid(True, alpha=0.3)
    save(fig, "model_spectrum.png")


def main():
    transfer()
    spectrum()
    step()
    return 0


if __name__ == "__main__":
    sys.exit(main())
