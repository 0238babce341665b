WAVSTI modulator with a 1 kHz sine at -3 dBFS

.include modulator.inc

* input: 0.708 V peak differential at 1 kHz through 1 kohm a side
.param amplitude = {10**(-3/20)}
VINP inp_s 0 sin(0.8 {amplitude/2} 1k)
RINP inp_s inp 1k
VINN inn_s 0 sin(0.8 {-amplitude/2} 1k)
RINN inn_s inn 1k

.save p1 c2 c1 c0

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

* run the reset, two start-up samples, 64 settling samples and one tone period
tran 48.828125n 1125u
linearize p1 c2 c1 c0
wrdata typ_logic.txt p1 c2 c1 c0
.endc
.end
