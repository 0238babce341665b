#!/bin/sh
# WAVSTI control logic bench
set -eu
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# Compile the logic with its testbench
echo "compiling rtl/wavsti_ctrl.sv with its testbench"
iverilog -g2012 -o "$out/tb_wavsti_ctrl" rtl/wavsti_ctrl.sv benches/logic/tb_wavsti_ctrl.sv

# Run it; the testbench prints the figures
echo "running the testbench"
vvp -n "$out/tb_wavsti_ctrl" > "$out/logic.log"
cat "$out/logic.log"
grep -q '^reset_unknown = ' "$out/logic.log"
