#!/usr/bin/env bash
# Harden and time iref_sar

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:=/opt/pdk}"
: "${FLOW_HOME:=/opt/orfs/flow}"
export PDK_ROOT FLOW_HOME

# Work under the bench's folder, or build/flow from make
work=${SIGNOFF_DIR:-$root/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
orfs=$work/orfs
results=$orfs/results/sky130hd/iref_sar/base
reports=$orfs/reports/sky130hd/iref_sar/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules_dir=$PDK_ROOT/sky130A/libs.tech/openlane

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Run the stock flow from a clean folder
rm -rf "$orfs"
mkdir -p "$orfs"
echo "running ORFS on sky130hd into $orfs (log in orfs.log)"
start=$SECONDS
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
        NUM_CORES="${NUM_CORES:-2}" finish > "$work/orfs.log" 2>&1; then
    tail -40 "$work/orfs.log" >&2
    fail "ORFS failed, see $work/orfs.log"
fi
echo "ORFS finished in $((SECONDS - start)) s"
for file in 6_final.odb 6_final.gds 6_final.v; do
    [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done

# Time each corner in its own session
declare -A libs=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A rules=([slow]=rules.openrcx.sky130A.max.calibre [fast]=rules.openrcx.sky130A.min.calibre)
for corner in slow fast; do
    echo "timing the $corner corner (${libs[$corner]}, ${rules[$corner]})"
    mkdir -p "$work/sta/$corner"
    if ! FINAL_ODB=$results/6_final.odb CORNER_LIB=$lib_dir/${libs[$corner]} \
            CORNER_RULES=$rules_dir/${rules[$corner]} CORNER_DIR=$work/sta/$corner \
            IREF_SDC_FILE=$root/flow/constraint.sdc \
            openroad -no_init -no_splash -exit "$root/flow/timing.tcl" \
            > "$work/sta/$corner/timing.log" 2>&1; then
        tail -20 "$work/sta/$corner/timing.log" >&2
        fail "timing at $corner failed, see $work/sta/$corner/timing.log"
    fi
    if grep -E '^\[(ERROR|CRITICAL)' "$work/sta/$corner/timing.log" >&2; then
        fail "errors in $work/sta/$corner/timing.log"
    fi
done

# Read one figure of a corner
figure() {
    local file=$work/sta/$1/figures.txt value
    [ -s "$file" ] || fail "no figures from the $1 corner"
    value=$(awk -v key="$2" '$1 == key { print $2 }' "$file")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "no $2 from the $1 corner"
    awk -v v="$value" 'BEGIN { if (v > 1e9 || v < -1e9) exit 1 }' || fail "$2 at $1 is unbounded ($value)"
    echo "$value"
}

# Take the worst slack over both corners
setup=""
hold=""
electrical=0
antennas=0
for corner in slow fast; do
    for kind in setup_paths hold_paths; do
        (( $(figure $corner $kind) > 0 )) || fail "no ${kind%_paths} paths timed at $corner"
    done
    corner_setup=$(figure $corner setup_slack)
    corner_hold=$(figure $corner hold_slack)
    printf '%s corner: setup slack %.3f ns, hold slack %.3f ns\n' "$corner" "$corner_setup" "$corner_hold"
    setup=$(awk -v a="${setup:-$corner_setup}" -v b="$corner_setup" 'BEGIN { print (b < a) ? b : a }')
    hold=$(awk -v a="${hold:-$corner_hold}" -v b="$corner_hold" 'BEGIN { print (b < a) ? b : a }')
    for kind in max_slew max_capacitance max_fanout; do
        count=$(figure $corner $kind)
        echo "$kind violations at $corner (OpenSTA report_check_types): $count"
        electrical=$((electrical + count))
    done
    count=$(figure $corner antenna_nets)
    antennas=$(( count > antennas ? count : antennas ))
done
echo "antenna violations (OpenROAD check_antennas on 6_final.odb): $antennas"

# Count the detailed router's violations
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "no $drc_report"
drc=$(grep -c 'violation type' "$drc_report" || true)
echo "routing violations (TritonRoute, 5_route_drc.rpt): $drc"

printf 'setup_slack_ns = %.3f\n' "$setup"
printf 'hold_slack_ns = %.3f\n' "$hold"
echo "violations = $((drc + antennas + electrical))"
