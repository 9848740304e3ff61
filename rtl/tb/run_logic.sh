#!/bin/sh
# ---------------------------------------------------------------------------
# run_logic.sh  Run the capture testbench and reset test in Icarus
# ---------------------------------------------------------------------------

set -u

tb_dir=$(cd "$(dirname "$0")" && pwd)
rtl_dir=$(dirname "$tb_dir")
output_dir=${1:-${SIGNOFF_DIR:-build/logic}}
mkdir -p "$output_dir" || exit 1

# A test passes only when it compiles, runs to its end and prints its
# figure exactly once, so a missing figure never reads as zero.
run_test() {
    top=$1
    figure=$2
    log="$output_dir/$top.log"

    if ! iverilog -g2012 -Wall -s "$top" -o "$output_dir/$top.vvp" \
            "$rtl_dir/havel_capture.sv" "$tb_dir/$top.sv"; then
        echo "$top: compile failed" >&2
        return 1
    fi

    if ! vvp -n "$output_dir/$top.vvp" > "$log" 2>&1; then
        cat "$log"
        echo "$top: simulation failed" >&2
        return 1
    fi
    cat "$log"

    lines=$(grep -c -E "^$figure = [0-9]+\$" "$log")
    if [ "$lines" -ne 1 ]; then
        echo "$top: $lines lines of $figure in the log" >&2
        return 1
    fi
}

status=0
run_test havel_capture_tb       failures        || status=1
run_test havel_capture_reset_tb unknown_outputs || status=1
exit $status
