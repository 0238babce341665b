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
