WAVSTI modulator at 0.8 of full scale DC

.include modulator.inc

* input: 0.8 V differential through 1 kohm a side
VINP inp_s 0 {0.8 + 0.4}
RINP inp_s inp 1k
VINN inn_s 0 {0.8 - 0.4}
RINN inn_s inn 1k

.save p1 c2 c1 c0 vdd i(VDD) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n)

* KLU and device bypass roughly halve the run time of the whole modulator.
* A charge floor of 30 fC lets tiny gate and junction charges take longer
* steps. At 100 fC, or with trtol at 7, the SAR's decisions stopped
* following the sampled sum.
.option klu bypass=1 chgtol=3e-14

.control
set num_threads=1

* XSPICE cuts trtol to 1 for the whole circuit once any A device is present
set xtrtol=2
set wr_singlescale
set wr_vecnames

* run the reset, two start-up samples and 64 conversions
tran 48.828125n 127.5u
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let idd = -i(VDD)
wrdata dc_wave.txt o1p o1n o2p o2n vdd idd
linearize p1 c2 c1 c0
wrdata dc_logic.txt p1 c2 c1 c0
.endc
.end
