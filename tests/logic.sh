#!/usr/bin/env bash
# Logic testbench and reset test of iref_sar

set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
run_dir="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$run_dir"
cd "$run_dir"

# Compile both testbenches
echo "logic: compiling in $run_dir"
iverilog -g2012 -o tb_iref_logic.vvp \
    "$root/rtl/iref_sar.sv" "$root/model/iref_model.sv" \
    "$root/tests/iref_analog_models.sv" "$root/tests/tb_iref_logic.sv"
iverilog -g2012 -o tb_iref_reset.vvp "$root/rtl/iref_sar.sv" "$root/tests/tb_iref_reset.sv"

# Run them, showing each check as it runs
# Only the figures below go out as "name = number", so the lines of each
# run are printed without their own figures.
run() {
    local name="$1"
    echo "logic: running $name"
    if ! vvp -n "$name.vvp" < /dev/null 2>&1 | tee "$name.log" | { grep -v ' = ' || true; }; then
        echo "logic: $name did not run to its end" >&2
        exit 1
    fi
}

# Read one figure from a log
figure() {
    local value
    value="$(sed -n "s/^$2 = \([0-9][0-9]*\)\$/\1/p" "$1.log" | tail -1)"
    if [ -z "$value" ]; then
        echo "logic: $1 printed no $2" >&2
        exit 1
    fi
    echo "$value"
}

run tb_iref_logic
run tb_iref_reset

passes="$(figure tb_iref_logic passes)"
failures="$(figure tb_iref_logic failures)"
unknown_outputs="$(figure tb_iref_reset unknown_outputs)"

echo "passes = $passes"
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
