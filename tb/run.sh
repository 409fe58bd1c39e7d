#!/bin/sh
set -eu

bench=$1
figure=$2
out=${SIGNOFF_DIR:-build/tb}
mkdir -p "$out"

# The testbench goes first, so its timescale covers the RTL too.
iverilog -g2012 -o "$out/$bench.vvp" -s "$bench" "tb/$bench.sv" tb/seq_model.sv rtl/seq.sv
vvp -n "$out/$bench.vvp" > "$out/$bench.log"
cat "$out/$bench.log"

if ! grep -Eq "^$figure = [0-9]+\$" "$out/$bench.log"; then
  echo "$bench: no line '$figure = N' in the simulation log" >&2
  exit 1
fi
