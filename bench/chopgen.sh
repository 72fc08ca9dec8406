#!/usr/bin/env bash
# ---------------------------------------------------------------------------
# chopgen.sh  self-checking logic bench and reset test in Icarus
# ---------------------------------------------------------------------------
set -euo pipefail
out="${SIGNOFF_DIR:-build/chopgen_tb}"
mkdir -p "$out"

iverilog -g2012 -o "$out/chopgen_tb.vvp" rtl/chopgen.sv rtl/tb/chopgen_tb.sv
vvp -n "$out/chopgen_tb.vvp" > "$out/chopgen_tb.log"

# both figures must be there, or the run failed
grep -E '^(failures|reset_unknowns) = [0-9]+$' "$out/chopgen_tb.log" > "$out/figures" || true
[ "$(wc -l < "$out/figures")" -eq 2 ] || { cat "$out/chopgen_tb.log"; exit 1; }
cat "$out/figures"
