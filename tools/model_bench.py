#!/usr/bin/env python3
# =============================================================================
# model_bench.py               model parameters and SNDR from short runs
# =============================================================================
import math
import re
import statistics
import subprocess
import sys

from bench_runs import (CORNER, FS, HEADER, MODEL_SEED, NETLIST, ROOT, VFS, WORK, BenchFailure,
                        build_model, cpu_minutes, figures, include, int2_coefficients, ngspice,
                        report, resonator_coefficients, run_model, within)

# -----------------------------------------------------------------------------
# Record and run settings
# -----------------------------------------------------------------------------
OSR         = 128
RECORD      = 2**17
TONE_BIN    = 101
TONE_V      = 0.4
OFFSET_RUNS = 8

# int1_settle reads its error 68 ns after the hold release, after a step of
# at most 0.67 V; ota2_loop reads its error 60 ns after its step.
TSET1  = 68e-9
STEP1  = 0.67
TSET2  = 60e-9


# -----------------------------------------------------------------------------
# Settling time constant that leaves a measured error
# -----------------------------------------------------------------------------
# The same slew-then-exponential step as the model's settle function.
def settled_error(step, slew, tau, tset):
    linear = slew * tau
    if step <= linear:
        return step * math.exp(-tset / tau)
    slewing = (step - linear) / slew
    if slewing >= tset:
        return step - slew * tset
    return linear * math.exp(-(tset - slewing) / tau)


def time_constant(error_fraction, step, slew, tset):
    target = error_fraction * step
    low, high = 1e-13, tset
    if settled_error(step, slew, high, tset) < target:
        raise BenchFailure(f"no time constant under {tset:g} s leaves {100 * error_fraction:g} %")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if settled_error(step, slew, middle, tset) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# -----------------------------------------------------------------------------
# Transistor runs for the parameters
# -----------------------------------------------------------------------------
def first_integrator(parameters):
    gain = ngspice("svma_gain", include("benches/svma_gain.sp"), ["gain_db"])
    parameters["gain1"] = 10 ** (within(gain, "gain_db", 0, 200) / 20)
    report("gain1_db", gain["gain_db"], "svma_gain")

    # steepest differential slope inside the step windows of svma_slew
    slope = """.control
let slope = abs(deriv(yd)) * wstep
let slew_v_us = vecmax(slope) / 1e6
echo "slew_v_us = $&slew_v_us"
.endc"""
    slew = ngspice("svma_slew", include("benches/svma_slew.sp", slope), ["peak_ratio", "peak_ua", "slew_v_us"])
    parameters["slew1"] = within(slew, "slew_v_us", 0, 1e6) * 1e6
    report("slew1_v_us", slew["slew_v_us"], "svma_slew, steepest output slope of its full-scale steps")
    report("peak_ua", slew["peak_ua"], "svma_slew")

    settle = ngspice("int1_settle", include("benches/int1_settle.sp"), ["error_pct"])
    parameters["tset1"] = TSET1
    parameters["tau1"] = time_constant(within(settle, "error_pct", 0, 100) / 100, STEP1, parameters["slew1"], TSET1)
    report("settle1_pct", settle["error_pct"], "int1_settle")
    report("tset1_ns", TSET1 * 1e9, "int1_settle, hold release to the reading of its error")
    report("tau1_ns", parameters["tau1"] * 1e9,
           f"the time constant that leaves that error after a {STEP1} V step in {TSET1 * 1e9:g} ns at slew1")

    resonator_coefficients(parameters)


def second_integrator(parameters):
    # The drive edge (5 to 5.5 ns) first kicks the output the wrong way
    # through the capacitors, so the slope is read after it.
    slope = """.control
let slope = abs(deriv(vout)) * (time ge 6e-9)
let slew_v_us = vecmax(slope) / 1e6
let step_v = abs(step)
echo "slew_v_us = $&slew_v_us"
echo "step_v = $&step_v"
.endc"""
    loop = ngspice("ota2_loop", include("benches/ota2_loop.sp", slope),
                   ["gain_db", "settle_pct", "slew_v_us", "step_v"])
    parameters["gain2"] = 10 ** (within(loop, "gain_db", 0, 200) / 20)
    parameters["slew2"] = within(loop, "slew_v_us", 0, 1e6) * 1e6
    parameters["tset2"] = TSET2
    parameters["tau2"] = time_constant(within(loop, "settle_pct", 0, 100) / 100, within(loop, "step_v", 0.01, 1),
                                       parameters["slew2"], TSET2)
    report("gain2_db", loop["gain_db"], "ota2_loop")
    report("slew2_v_us", loop["slew_v_us"],
           f"ota2_loop, steepest slope of its {loop['step_v']:.3g} V step after the drive edge")
    report("settle2_pct", loop["settle_pct"], "ota2_loop")
    report("tset2_ns", TSET2 * 1e9, "ota2_loop, step to the reading of its error")
    report("tau2_ns", parameters["tau2"] * 1e9,
           f"the time constant that leaves that error in {TSET2 * 1e9:g} ns at slew2")

    int2_coefficients(parameters)


def noise(parameters):
    switches = ngspice("ktc_noise", include("benches/model/ktc_noise.sp"), ["ktc_cs2_v2"])
    integrator = ngspice("int1_noise", include("benches/int1_noise.sp"), ["inband_v2", "ktc1_v2", "referral"])

    # Per sample and differential, referred to the modulator input: the
    # in-band noise of the closed phase-2 integrator after the fs/2 chop and
    # the phase-1 kT/C of Cs1, each spread as white noise with the same
    # power in band.
    inband = within(integrator, "inband_v2", 0, 1e-3)
    integration = OSR * inband
    sampling = OSR * within(integrator, "ktc1_v2", 0, 1e-6)
    parameters["noise1"] = math.sqrt(integration + sampling)

    # Cs2 in both phases and on both sides, referred to y1; the fc_ota's own
    # noise is left out.
    parameters["noise2"] = math.sqrt(4 * switches["ktc_cs2_v2"])

    report("int1_inband_v2", inband, f"int1_noise, estimate from .noise, chopped band, referral {integrator['referral']:.4g}")
    report("int1_v2", integration, "int1_noise in band times OSR, per sample")
    report("ktc1_v2", sampling, "int1_noise, phase-1 kT/C of Cs1, both sides, per sample")
    report("noise1_uv", parameters["noise1"] * 1e6, "rms per sample at the input, sum of the two")
    report("noise2_uv", parameters["noise2"] * 1e6, "ktc_noise, estimate from .noise, Cs2 kT/C referred to y1")


def comparator(parameters):
    text = HEADER.read_text()
    if not re.search(r"(?m)^\.param MC_MM_SWITCH=0\s*$", text) or not re.search(r"(?m)^\.option seed=\d+", text):
        raise BenchFailure("the header has no MC_MM_SWITCH or seed line to set for a mismatch run")
    offsets = []
    for seed in range(1, OFFSET_RUNS + 1):
        header = WORK / f"header_mismatch{seed}.spice"
        sample = re.sub(r"(?m)^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text)
        header.write_text(re.sub(r"(?m)^\.option seed=\d+", f".option seed={seed}", sample))
        run = ngspice(f"comparator_offset{seed}", include("benches/comparator_offset.sp"), ["offset_mv"], header)
        offsets.append(within(run, "offset_mv", -16, 16))
    mean = statistics.fmean(offsets)
    sigma = statistics.stdev(offsets)
    parameters["offset"] = (abs(mean) + 3 * sigma) / 1000
    report("offset_mv", parameters["offset"] * 1000,
           f"comparator_offset, |mean| + 3 sigma of {OFFSET_RUNS} mismatch samples, seeds 1 to {OFFSET_RUNS}, 1 mV steps")


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
def sndr(bits):
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "sndr.py"), str(bits)],
                          capture_output=True, text=True)
    found = figures(done.stdout)
    if done.returncode or not math.isfinite(found.get("sndr_db", math.nan)):
        raise BenchFailure(f"tools/sndr.py could not read {bits}: {done.stderr.strip()}")
    return found["sndr_db"]


def model_runs(parameters):
    program = build_model()
    settings = {"fs": FS, "vfs": VFS, "seed": MODEL_SEED, **parameters}

    tone = dict(settings, amp=TONE_V, freq=TONE_BIN * FS / RECORD, cycles=RECORD)
    bits, _ = run_model(program, "model_sndr", tone)
    print(f"sndr_db = {sndr(bits):.2f}  (model, {RECORD} decisions, bin {TONE_BIN}, -6 dBFS)", flush=True)

    quiet = dict(tone, noise1=0.0, noise2=0.0)
    bits, _ = run_model(program, "model_noiseless", quiet)
    print(f"sndr_noiseless_db = {sndr(bits):.2f}  (model, same record with noise1 and noise2 at zero)", flush=True)


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    parameters = {}
    try:
        first_integrator(parameters)
        second_integrator(parameters)
        noise(parameters)
        comparator(parameters)
        model_runs(parameters)
    except BenchFailure as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        return 1

    print(f"cpu_minutes = {cpu_minutes():.2f}  (every simulation of this run)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
