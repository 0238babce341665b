#!/bin/sh
# WAVSTI control logic through the stock OpenROAD flow
set -eu
root=$(pwd)
out="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$out"
results="$out/work/results/sky130hd/wavsti_ctrl/base"
libs="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# Synthesise, place and route at the platform's typical corner
echo "running the stock flow on rtl/wavsti_ctrl.sv"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/benches/flow/config.mk" WORK_HOME="$out/work" WAVSTI_ROOT="$root" > "$out/flow.log" 2>&1 || { tail -30 "$out/flow.log"; exit 1; }

# Violations left by the detailed router
route_log="$out/work/logs/sky130hd/wavsti_ctrl/base/5_2_route.log"
violations=$(grep 'Number of violations' "$route_log" | tail -1 | sed 's/.*= *\([0-9]*\)\..*/\1/')
test -n "$violations" || { echo "no violation count in $route_log" >&2; exit 1; }
echo "route_violations = $violations"

# Time the routed netlist at the slow and fast corners of the supply range
worst_setup=""
worst_hold=""
for corner in ss_100C_1v60 ss_n40C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    CORNER_LIB="$libs/sky130_fd_sc_hd__$corner.lib" RESULTS="$results" sta -no_init -exit "$root/benches/flow/sta.tcl" > "$out/sta_$corner.log" 2>&1 || { cat "$out/sta_$corner.log"; exit 1; }
    setup=$(sed -n 's/^setup_slack_ns = //p' "$out/sta_$corner.log")
    hold=$(sed -n 's/^hold_slack_ns = //p' "$out/sta_$corner.log")
    test -n "$setup" && test -n "$hold" || { cat "$out/sta_$corner.log"; exit 1; }
    echo "$corner: setup slack $setup ns, hold slack $hold ns"
    worst_setup=$(printf '%s\n%s\n' "$worst_setup" "$setup" | sed '/^$/d' | sort -g | head -1)
    worst_hold=$(printf '%s\n%s\n' "$worst_hold" "$hold" | sed '/^$/d' | sort -g | head -1)
done
echo "setup_slack_ns = $worst_setup"
echo "hold_slack_ns = $worst_hold"

# Simulate the routed netlist over the logic bench's conversions, with every
# decision inside P1. The flops switch 1 ns after their clock edge, so the
# zero-delay clock tree can't race them.
echo "simulating the routed netlist over the logic bench's conversions"
cells="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o "$out/tb_routed" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/benches/logic/tb_wavsti_ctrl.sv" > "$out/routed_compile.log" 2>&1 || { cat "$out/routed_compile.log"; exit 1; }
vvp -n "$out/tb_routed" +normal +vcd="$out/routed.vcd" > "$out/routed_sim.log" 2>&1 || { cat "$out/routed_sim.log"; exit 1; }
grep -q '^failures = 0$' "$out/routed_sim.log" && grep -q '^dumped ' "$out/routed_sim.log" || { cat "$out/routed_sim.log"; exit 1; }
sed -n 's/^\([0-9]* conversions.*\)/routed netlist: \1/p' "$out/routed_sim.log"

# Power at typical, 1.8 V, with the activity of those conversions
echo "reading the power of the routed netlist at tt, 25 C, 1.8 V"
POWER_LIB="$libs/sky130_fd_sc_hd__tt_025C_1v80.lib" RESULTS="$results" VCD="$out/routed.vcd" sta -no_init -exit "$root/benches/flow/power.tcl" > "$out/power_tt_025C_1v80.log" 2>&1 || { cat "$out/power_tt_025C_1v80.log"; exit 1; }
python3 -m meas.logic_power --vdd 1.8 "$out/power_tt_025C_1v80.log"
