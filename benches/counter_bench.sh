#!/bin/sh
set -eu
out=${SIGNOFF_DIR:-build/counter/bench}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/counter_bench.vvp" benches/counter_bench.sv rtl/jt_window_counter.sv
vvp -n "$out/counter_bench.vvp" +cases=tests/cases/counter_cases.txt | tee "$out/counter_bench.log"

# a bench that stopped early prints no figures
grep -q '^failures = ' "$out/counter_bench.log"
grep -q '^reset_unknowns = ' "$out/counter_bench.log"
