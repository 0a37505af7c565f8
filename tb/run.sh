#!/usr/bin/env bash
# =============================================================================
# run.sh                        decimator bench in Icarus and Verilator
# =============================================================================
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/decimator}
sources=("$root/model/chord_model.sv" "$root/rtl/chord_decimator.sv" "$root/tb/decimator_tb.sv")
mkdir -p "$work"

# The tone lies on bin 25 of a 256-word record at 50 kS/s.
tone="+source=model +amp=0.4 +freq=4882.8125 +seed=1 +words=64"
declare -A cases=(
    [tone]="$tone"
    [dc]="+source=model +vin=0.4 +seed=1 +words=64"
    [high]="+source=high +words=16"
    [low]="+source=low +words=16"
)
order=(tone dc high low)

# -----------------------------------------------------------------------------
# Builds
# -----------------------------------------------------------------------------
iverilog -g2012 -s decimator_tb -o "$work/decimator_tb.vvp" "${sources[@]}" \
    > "$work/icarus_build.log" 2>&1 ||
    { cat "$work/icarus_build.log"; echo "Icarus build failed"; exit 1; }

# Verilator has no x, so the model's dout reads 0 before its first decision.
verilator --binary --timing --no-sched-zero-delay -j 1 \
    --x-assign 0 --x-initial 0 -Wno-fatal --top-module decimator_tb \
    -Mdir "$work/verilator" -o decimator_tb "${sources[@]}" \
    > "$work/verilator_build.log" 2>&1 ||
    { tail -n 30 "$work/verilator_build.log"; echo "Verilator build failed"; exit 1; }

# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
# figure LOG NAME prints the value of "NAME = N" in LOG, or fails.
figure() {
    local value
    value=$(awk -v name="$2" '$1 == name && $2 == "=" { print $3 }' "$1" | tail -n 1)
    [[ $value =~ ^[0-9]+$ ]] || return 1
    echo "$value"
}

run() {
    local simulator=$1 name=$2 log=$work/$1_$2.log
    shift 2
    if [[ $simulator == icarus ]]; then
        vvp -n "$work/decimator_tb.vvp" "$@" > "$log" 2>&1
    else
        "$work/verilator/decimator_tb" "$@" > "$log" 2>&1
    fi || { tail -n 20 "$log"; echo "$simulator $name exited with an error"; exit 1; }
    failures=$(figure "$log" failures) && unknowns=$(figure "$log" unknowns) &&
        words=$(figure "$log" words) ||
        { tail -n 20 "$log"; echo "$simulator $name printed no result"; exit 1; }
    printf '%-10s %-6s words %3d  failures %3d  unknowns %d\n' \
        "$simulator" "$name" "$words" "$failures" "$unknowns"
}

icarus_failures=0
verilator_failures=0
reset_unknowns=0

for name in "${order[@]}"; do
    run icarus "$name" ${cases[$name]}
    icarus_failures=$((icarus_failures + failures))
    reset_unknowns=$((reset_unknowns + unknowns))

    run verilator "$name" ${cases[$name]}
    verilator_failures=$((verilator_failures + failures))
done

# Reset again in the middle of the tone
run icarus reset ${tone/+words=64/+words=48} +restart=20
icarus_failures=$((icarus_failures + failures))
reset_unknowns=$((reset_unknowns + unknowns))

echo "icarus_failures = $icarus_failures"
echo "verilator_failures = $verilator_failures"
echo "reset_unknowns = $reset_unknowns"
