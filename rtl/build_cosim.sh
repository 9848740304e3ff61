#!/bin/sh
# ---------------------------------------------------------------------------
# build_cosim.sh  Compile havel_capture for ngspice d_cosim
# ---------------------------------------------------------------------------

set -eu

if [ $# -ne 1 ]; then
    echo "usage: $0 OUTPUT_DIR" >&2
    exit 2
fi

rtl_dir=$(cd "$(dirname "$0")" && pwd)
output_dir=$1

mkdir -p "$output_dir"
iverilog -g2012 -Wall -s havel_capture \
    -o "$output_dir/havel_capture.vvp" \
    "$rtl_dir/havel_capture.sv"
