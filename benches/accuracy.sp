WAVSTI modulator with a sine, first conversions at the decks' tolerances

.include modulator.inc
.include sine.inc

.save p1 c2 c1 c0 v(xdut.o1p) v(xdut.o1n)

.control
set num_threads=1

* XSPICE cuts trtol to 1 for the whole circuit once any A device is present
set xtrtol=2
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
