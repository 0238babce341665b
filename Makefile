# WAVSTI build and runs

CONFIG   := signoff/wavsti.toml
CONFIGS  := $(filter-out %.limits.toml signoff/dev_%,$(wildcard signoff/*.toml))
SINE     := benches/sine.toml
COSIM    := build/cosim/wavsti_cosim.so
CLOCK    := build/cosim/wavsti_clock.txt
RTL      := rtl/wavsti_ctrl.sv
WRAPPER  := benches/cosim/wavsti_cosim.v
RUNS     := build/signoff/wavsti.sim
CORNERS  := slow_hot slow_cold fast_cold
MAGICRC  := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all cosim layout netlists test typ sine logic flow corners mismatch model accuracy lint clean

all: cosim

# Control logic as a shared library for d_cosim, and its clock and reset
cosim: $(COSIM) $(CLOCK)

# Without --x-initial-edge the model's flops keep their start value of 0
# until the first clock edge applies the reset, and P2 glitches low for
# 0.6 ns at the start of every deck.
$(COSIM): $(RTL) $(WRAPPER)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -q vlnggen -- --timescale 1ns/1ps --x-initial-edge $(abspath $(RTL)) $(abspath $(WRAPPER)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# The sine deck, the longest, stops at 1131.25 us.
$(CLOCK): benches/cosim/clock.py $(COSIM)
	python3 benches/cosim/clock.py 1135 > $@

# Control logic against its model, with late and missing decisions
logic:
	sh benches/logic/run.sh

# Control logic through the stock OpenROAD flow, timed at slow and fast
# corners, and its power at typical over the logic bench's conversions
flow:
	sh benches/flow/run.sh

lint:
	verilator --lint-only -Wall $(RTL)

# Integrator 1 drawn from the kit's generators into build/layout. Its switch
# cells are compared with ip/switches.spice less the estimated plate loads,
# which the blocks that are not drawn keep.
layout:
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/int1.tcl > build/layout.log 2>&1; \
	test -f build/layout/wavsti_int1.gds || { tail -20 build/layout.log; exit 1; }
	grep -v '^Cbotpar ' ip/switches.spice > build/layout/switches.spice

# Extracted netlists of the drawn cells, which signoff/wavsti.toml simulates
netlists: layout
	signoff extract signoff/wavsti_int1.toml wavsti_ota1 wavsti_cmfb1 wavsti_int1_array wavsti_int1

# Measurement tests, then the whole sign-off
test: cosim netlists
	python3 -m pytest -q tests
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# Whole modulator with a sine, at typical and at the other corners.
# The runs share one folder, so start them together: make sine SINECORNERS="typ slow_hot"
SINECORNERS := typ $(CORNERS)

typ: cosim
	sh benches/sine.sh typ

corners: cosim
	sh benches/sine.sh $(CORNERS)

sine: cosim
	sh benches/sine.sh $(SINECORNERS)

# DC run over fixed-seed mismatch samples at typical and slow_cold
mismatch: cosim
	signoff sim $(CONFIG) dc --corner typ,slow_cold --samples 5

# Converter model at typical, with the datasheet's plots of it
MODEL := build/model/spec/model/typ

model: netlists
	signoff sim $(CONFIG) model --corner typ --out build/model
	cp $(MODEL)/model_spectrum.png $(MODEL)/model_sndr_level.png doc/

clean:
	rm -rf build

# Decks' tolerances against a tight reference, over the first conversions of
# the sine run at typical
ACCURACY := build/signoff/wavsti-accuracy.sim

accuracy: cosim
	signoff sim benches/accuracy.toml deck --corner typ & \
	signoff sim benches/accuracy.toml reference --corner typ; status=$$?; wait $$! || status=1; \
	python3 -m meas.accuracy --deck $(ACCURACY).deck/spec/deck/typ \
	    --reference $(ACCURACY).reference/spec/reference/typ && exit $$status
