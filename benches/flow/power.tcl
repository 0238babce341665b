# WAVSTI control logic: routed power over the logic bench's conversions
read_liberty $::env(POWER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wavsti_ctrl
read_spef $::env(RESULTS)/6_final.spef

# OpenSTA gives the pins of a clock the activity of its period, not the VCD's,
# and the 5 ns of VALID is its fastest return, not its rate. Only a virtual
# clock is defined, so every pin takes its activity from the VCD.
create_clock -name activity -period 97.656

# Read the activity and report
read_vcd -scope tb_wavsti_ctrl/dut $::env(VCD)
report_activity_annotation
report_power -digits 6
exit
