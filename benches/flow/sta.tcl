# WAVSTI control logic: routed timing at one corner with a 5% derate
read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wavsti_ctrl
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(RESULTS)/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
exit
