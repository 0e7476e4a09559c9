#!/bin/bash
# ---------------------------------------------------------------------------
# reset.sh               Icarus reset test of the logic
# ---------------------------------------------------------------------------

set -u

out="${SIGNOFF_DIR:-build/rtl}"
mkdir -p "$out" || exit 1

sources=$(make -s --no-print-directory -f rtl/Makefile.inc rtl-sources) || exit 1

if ! iverilog -g2012 -Wall -I rtl/tests -o "$out/reset_tb.vvp" -s reset_tb rtl/tests/reset_tb.sv $sources \
        > "$out/reset_compile.log" 2>&1; then
    cat "$out/reset_compile.log" >&2
    echo "reset test: compile failed" >&2
    exit 1
fi

if ! vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" 2>&1; then
    cat "$out/reset_tb.log" >&2
    echo "reset test: simulation failed" >&2
    exit 1
fi

# The figure must be the last line of the run.
grep -v '^unknown_outputs = \|^checked_bits = ' "$out/reset_tb.log" >&2
grep '^checked_bits = ' "$out/reset_tb.log"
if ! tail -n 1 "$out/reset_tb.log" | grep -E '^unknown_outputs = [0-9]+$'; then
    echo "reset test: no unknown_outputs figure" >&2
    exit 1
fi

# CPU time of the compile and the run, from the shell's child times
times > "$out/reset_times.txt"
awk 'NR == 2 {
    split($1, user, /[ms]/); split($2, kernel, /[ms]/);
    printf "cpu_s = %.2f\n", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$out/reset_times.txt"
