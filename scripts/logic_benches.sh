#!/usr/bin/env bash
# Command benches of the calibration logic in Icarus, as signoff runs them from
# the project's root with $SIGNOFF_DIR set to the run's folder.
#
#   scripts/logic_benches.sh logic         vetfold_cal around the integrator's model, prints failures
#   scripts/logic_benches.sh logic_reset   vetfold_cal alone from power-up, prints unknown_outputs
#
# Further arguments go to vvp (logic takes +cases=N for a shorter run).
# Exits non-zero if the compile or vvp fails or the figure line is missing.
set -euo pipefail

bench=${1:-}
shift || true

case "$bench" in
    logic)
        top=logic_tb
        figure=failures
        sources=(tests/logic_tb.sv rtl/vetfold_cal.sv model/vetfold_int.sv)
        ;;
    logic_reset)
        top=reset_tb
        figure=unknown_outputs
        sources=(tests/reset_tb.sv rtl/vetfold_cal.sv)
        ;;
    *)
        echo "usage: $0 logic|logic_reset [vvp arguments]" >&2
        exit 2
        ;;
esac

dir=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
mkdir -p "$dir"

iverilog -g2012 -grelative-include -Wall -Wno-timescale -s "$top" -o "$dir/$top.vvp" "${sources[@]}"
cd "$dir"
vvp -n "$top.vvp" "$@" | tee "$top.log"

# exactly one figure line
lines=$(grep -c -E "^$figure = [0-9]+$" "$top.log" || true)
if [ "$lines" != 1 ]; then
    echo "$top printed $lines lines of $figure, not one" >&2
    exit 1
fi
