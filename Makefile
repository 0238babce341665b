# WAVSTI build and runs

CONFIG   := signoff/wavsti.toml
SINE     := benches/sine.toml
COSIM    := build/cosim/wavsti_cosim.so
RTL      := rtl/wavsti_ctrl.sv
WRAPPER  := benches/cosim/wavsti_cosim.v
RUNS     := build/signoff/wavsti.sim
SINERUNS := build/signoff/wavsti-sine.sim
CORNERS  := slow_hot slow_cold fast_cold

.PHONY: all cosim test typ logic flow corners mismatch lint clean

all: cosim

# Control logic as a shared library for d_cosim
cosim: $(COSIM)

$(COSIM): $(RTL) $(WRAPPER)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice -b -q vlnggen -- --timescale 1ns/1ps $(abspath $(RTL)) $(abspath $(WRAPPER)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/cosim/vlnggen.log; exit 1; }

# Control logic against its model, with late and missing decisions
logic:
	sh benches/logic/run.sh

# Control logic through the stock OpenROAD flow, timed at slow and fast corners
flow:
	sh benches/flow/run.sh

lint:
	verilator --lint-only -Wall $(RTL)

# Measurement tests, then the whole sign-off
test: cosim
	python3 -m pytest -q tests
	signoff run $(CONFIG)

# Whole modulator at typical, with its spectrum
# Plot the spectrum even when the row is missed, then return the run's status
typ: cosim
	signoff sim $(SINE) typ --corner typ; status=$$?; \
	python3 -m meas.spectrum --dir $(SINERUNS).typ/spec/typ/typ --plot doc/typ_spectrum.png && exit $$status

# Whole modulator at the slow and fast corners
corners: cosim
	for corner in $(CORNERS); do signoff sim $(SINE) typ --corner $$corner || exit 1; done
	for corner in typ $(CORNERS); do signoff sim $(CONFIG) dc --corner $$corner || exit 1; done

# DC run over fixed-seed mismatch samples
mismatch: cosim
	signoff sim $(CONFIG) dc --corner typ --samples 5

clean:
	rm -rf build
