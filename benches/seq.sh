#!/bin/sh
# Sequencer's self-checking bench and reset test, in Icarus
set -e
out=${SIGNOFF_DIR:-build/rtl}
mkdir -p "$out"

iverilog -g2012 -I tests/rtl -o "$out/seq_tb" tests/rtl/seq_tb.sv rtl/colmox_seq.sv
iverilog -g2012 -I tests/rtl -o "$out/seq_reset_tb" tests/rtl/seq_reset_tb.sv rtl/colmox_seq.sv
for bench in seq_tb seq_reset_tb; do
  vvp -n "$out/$bench" > "$out/$bench.log" || { tail -5 "$out/$bench.log" >&2; exit 1; }
done

# The logs stay in $out; only the failed checks and the figures are printed
grep '^FAIL' "$out/seq_tb.log" || true
grep '^unknown output' "$out/seq_reset_tb.log" || true

# Every figure is read before any is printed, so a missing one leaves none behind
figure() {
  grep -E "^$1 = [0-9]+\$" "$2" || { echo "$1 missing from $2" >&2; exit 1; }
}
failures=$(figure failures "$out/seq_tb.log")
checks=$(figure checks "$out/seq_tb.log")
unknowns=$(figure reset_unknowns "$out/seq_reset_tb.log")
printf '%s\n' "$failures" "$checks" "$unknowns"
