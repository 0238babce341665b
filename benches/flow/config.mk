# WAVSTI control logic in the stock OpenROAD flow
export DESIGN_NAME     = wavsti_ctrl
export DESIGN_NICKNAME = wavsti_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(WAVSTI_ROOT)/rtl/wavsti_ctrl.sv
export SDC_FILE        = $(WAVSTI_ROOT)/benches/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 30
export PLACE_DENSITY   = 0.6
