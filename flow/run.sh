#!/usr/bin/env bash
# =============================================================================
# run.sh                         decimator through the stock OpenROAD flow
# =============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/chord_decimator/base
reports=$work/reports/sky130hd/chord_decimator/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"

# -----------------------------------------------------------------------------
# Stock flow
# -----------------------------------------------------------------------------
# abc can hang under a long TMPDIR.
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES="$(nproc)" > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed, log in $work/flow.log"
    exit 1
fi

# -----------------------------------------------------------------------------
# Slack at both corners and antennas on the final layout
# -----------------------------------------------------------------------------
cat > "$work/final.tcl" <<TCL
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $root/flow/chord_decimator.sdc

foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set path [find_timing_paths -path_delay \$delay -corner \$corner -group_path_count 1]
        puts "slack \$check \$corner [get_property [lindex \$path 0] slack]"
    }
}
puts "antennas [check_antennas]"
TCL
openroad -no_init -exit "$work/final.tcl" > "$work/final.log" 2>&1 || {
    tail -n 20 "$work/final.log"
    exit 1
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
worst() {
    awk -v check="$1" '$1 == "slack" && $2 == check { print $4 }' "$work/final.log" |
        sort -g | head -n 1
}
setup=$(worst setup)
hold=$(worst hold)
antennas=$(awk '$1 == "antennas" { print $2 }' "$work/final.log")
drc=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)

[[ $(grep -c '^slack ' "$work/final.log") -eq 4 ]] || { echo "slack missing in $work/final.log"; exit 1; }
for figure in "$setup" "$hold" "$antennas"; do
    [[ $figure =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || { echo "figure missing in $work/final.log"; exit 1; }
done
[[ -f $reports/5_route_drc.rpt ]] || { echo "no routing DRC report"; exit 1; }

grep '^slack' "$work/final.log"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antennas))"
