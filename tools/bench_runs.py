# =============================================================================
# bench_runs.py                ngspice and model runs of the command benches
# =============================================================================
import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path.cwd()
WORK = Path(os.environ["SIGNOFF_DIR"])
HEADER = Path(os.environ["SIGNOFF_HEADER"])
NETLIST = Path(os.environ["SIGNOFF_NETLIST"])
CORNER = os.environ["SIGNOFF_CORNER"]
ENVIRONMENT = dict(os.environ, ROOT=str(ROOT))

# -----------------------------------------------------------------------------
# Model settings
# -----------------------------------------------------------------------------
FS         = 6.4e6
VFS        = 0.8
MODEL_SEED = 1

# A failed measure is a failure too, because ngspice computes on with the old
# value. Warnings such as a failed gmin step are not.
SPICE_TROUBLE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted"
                           r"|no such vector|unable to open|undefined parameter"
                           r"|^\s*meas\w*\s.*failed!|^\s*\w+\s*=\s*failed\s*$", re.I)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchFailure(Exception):
    pass


def report(name, value, source):
    print(f"{name} = {value:.6g}  ({source})", flush=True)


# -----------------------------------------------------------------------------
# ngspice runs
# -----------------------------------------------------------------------------
def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                found[match[1].lower()] = math.nan
    return found


def ngspice(name, body, wanted, header=HEADER):
    deck = WORK / f"{name}.sp"
    log = WORK / f"{name}.log"
    deck.write_text(f"* {name} at {CORNER}\n.include \"{header}\"\n.include \"{NETLIST}\"\n{body}\n.end\n")
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT,
                              cwd=WORK, env=ENVIRONMENT)
    text = log.read_text(errors="replace")
    trouble = [line.strip() for line in text.splitlines() if SPICE_TROUBLE.search(line)]
    if done.returncode or trouble:
        raise BenchFailure(f"{name}: ngspice {trouble[0] if trouble else f'exit code {done.returncode}'}; see {log}")
    found = figures(text)
    missing = [key for key in wanted if not math.isfinite(found.get(key, math.nan))]
    if missing:
        raise BenchFailure(f"{name}: no value for {', '.join(missing)}; see {log}")
    return {key: found[key] for key in wanted}


# The existing decks print an out-of-range value where their measure fails
# (gain_db -1e9, flicker_v2 1e9, settle_pct 1e9, offset_mv 99), so every
# figure taken from them is held to a range before it is used.
def within(run, name, low, high):
    value = run[name]
    if not low < value < high:
        raise BenchFailure(f"{name} = {value:g} is outside {low:g} to {high:g}, so its measure failed")
    return value


def include(bench, extra=""):
    return f".include \"{ROOT / bench}\"\n{extra}"


# -----------------------------------------------------------------------------
# Loop coefficients from short integrator runs
# -----------------------------------------------------------------------------
def coefficients(parameters, bench, deck, ranges):
    run = ngspice(bench, include(deck), list(ranges))
    for name, (low, high, source) in ranges.items():
        parameters[name] = within(run, name, low, high)
        report(name, parameters[name], source)


def resonator_coefficients(parameters):
    coefficients(parameters, "resonator", "benches/resonator.sp",
                 {"a1": (0, 1, "resonator"),
                  "g":  (-0.1, 0.1, "resonator, positive for Cg cross-coupled")})


def int2_coefficients(parameters):
    coefficients(parameters, "int2_coeff", "benches/model/int2_coeff.sp",
                 {"a2": (0, 1, "int2_coeff"),
                  "b2": (-1, 1, "int2_coeff, positive when v = +1 lowers y2")})


# -----------------------------------------------------------------------------
# Model runs
# -----------------------------------------------------------------------------
def build_model():
    log = WORK / "model_build.log"
    with open(log, "w") as out:
        done = subprocess.run(["make", "-s", "-C", str(ROOT / "model"), "icarus", f"BUILD={WORK / 'model'}"],
                              stdout=out, stderr=subprocess.STDOUT)
    if done.returncode:
        raise BenchFailure(f"the model did not build; see {log}")
    return WORK / "model" / "icarus" / "model_top.vvp"


def run_model(program, name, settings):
    bits = WORK / f"{name}.bits"
    bits.unlink(missing_ok=True)
    arguments = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                 for key, value in settings.items()]
    log = WORK / f"{name}.log"
    with open(log, "w") as out:
        done = subprocess.run(["vvp", "-n", str(program), *arguments, f"+bits={bits}"],
                              stdout=out, stderr=subprocess.STDOUT)
    decisions = bits.read_text().split() if bits.exists() else []
    if done.returncode or len(decisions) != settings["cycles"] or set(decisions) - {"0", "1"}:
        raise BenchFailure(f"model run {name} gave {len(decisions)} decisions; see {log}")
    return bits, decisions


def bitstream_mean(decisions):
    if not decisions or set(decisions) - {"0", "1"}:
        raise BenchFailure(f"a bitstream of {len(decisions)} decisions that are not all 0 or 1 has no mean")
    return (2 * decisions.count("1") - len(decisions)) / len(decisions)


# Errors in percent of full scale are against 1.6 Vpp, so a difference of
# means d is 50 d percent.
def agreement_pct(mean_model, mean_transistors):
    return 50 * abs(mean_model - mean_transistors)


def cpu_minutes():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (used.ru_utime + used.ru_stime) / 60
