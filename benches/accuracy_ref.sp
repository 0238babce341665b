WAVSTI modulator with a sine, first conversions at reference tolerances

.include modulator.inc
.include sine.inc

* reference tolerances, no device bypass
.option reltol=1e-5 abstol=1e-12 vntol=1e-8 chgtol=1e-17

.save p1 c2 c1 c0 v(xdut.o1p) v(xdut.o1n)

.control
set num_threads=1
set xtrtol=1
set wr_singlescale
set wr_vecnames

* run the reset, four charge samples and 16 conversions
tran 48.828125n 53u
let v1 = v(xdut.o1p) - v(xdut.o1n)
wrdata accuracy_wave.txt v1 p1
linearize p1 c2 c1 c0
wrdata accuracy_logic.txt p1 c2 c1 c0
.endc
.end
