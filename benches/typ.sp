WAVSTI modulator with a 1 kHz sine at -3 dBFS

.include modulator.inc

* input: 0.708 V peak differential at 1 kHz through 1 kohm a side
.param amplitude = {10**(-3/20)}
VINP inp_s 0 sin(0.8 {amplitude/2} 1k)
RINP inp_s inp 1k
VINN inn_s 0 sin(0.8 {-amplitude/2} 1k)
RINN inn_s inn 1k

.save p1 c2 c1 c0

* KLU and device bypass roughly halve the run time of the whole modulator
.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* run the reset, two start-up samples, 64 settling samples and two tone periods
tran 48.828125n 2125u
linearize p1 c2 c1 c0
wrdata typ_logic.txt p1 c2 c1 c0
.endc
.end
