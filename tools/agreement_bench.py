#!/usr/bin/env python3
# =============================================================================
# agreement_bench.py           256-cycle mean, model against transistors
# =============================================================================
import sys

from bench_runs import (FS, MODEL_SEED, VFS, BenchFailure, agreement_pct, bitstream_mean, build_model,
                        cpu_minutes, include, int2_coefficients, ngspice, resonator_coefficients,
                        run_model, within)

VIN    = 0.4
CYCLES = 256


# Gain, settling, noise and offset stay at the model's ideal values. With the
# figures of the model bench they move this mean by one count at most.
def model_mean():
    loop = {}
    resonator_coefficients(loop)
    int2_coefficients(loop)
    settings = {"fs": FS, "vfs": VFS, "seed": MODEL_SEED, **loop, "vin": VIN, "cycles": CYCLES}
    _, decisions = run_model(build_model(), "model_dc", settings)
    return bitstream_mean(decisions)


# The decisions against the sign of y2 are printed for their own row
# (agreement_decisions), so that a run the solver did not resolve fails that
# row and still gives its mean.
def transistor_mean():
    run = ngspice("convert", include("benches/convert.sp"), ["mean", "wrong_decisions"])
    return within(run, "mean", -1.001, 1.001), within(run, "wrong_decisions", -0.5, CYCLES + 0.5)


def main():
    try:
        mean_model = model_mean()
        before = cpu_minutes()
        mean_transistors, wrong = transistor_mean()
    except BenchFailure as failure:
        print(f"agreement bench: {failure}", file=sys.stderr)
        return 1

    print(f"mean_model = {mean_model:.6f}  (model, {CYCLES} decisions at +{VIN} V)")
    print(f"mean_transistors = {mean_transistors:.6f}  (convert deck, {CYCLES} cycles at +{VIN} V)")
    print(f"agreement_pct = {agreement_pct(mean_model, mean_transistors):.4f}")
    print(f"wrong_decisions = {wrong:g}  (convert deck, against the sign of y2)")
    print(f"cpu_minutes = {cpu_minutes():.2f}  (every simulation of this run, {before:.2f} before the convert deck)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
