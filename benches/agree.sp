WAVSTI modulator at 0.37 of full scale DC, for the model comparison

.include modulator.inc

* input: 0.37 V differential through 1 kohm a side
VINP inp_s 0 {0.8 + 0.185}
RINP inp_s inp 1k
VINN inn_s 0 {0.8 - 0.185}
RINN inn_s inn 1k

.save p1 c2 c1 c0

.control
set num_threads=1

* XSPICE cuts trtol to 1 for the whole circuit once any A device is present
set xtrtol=2
set wr_singlescale
set wr_vecnames

* run the reset, four charge samples, two start-up samples and 64 conversions
tran 48.828125n 133.75u
linearize p1 c2 c1 c0
wrdata agree_logic.txt p1 c2 c1 c0
.endc
.end
