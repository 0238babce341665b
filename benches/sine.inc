* WAVSTI sine input

* input: 0.708 V peak differential at 1 kHz through 1 kohm a side
.param amplitude = {10**(-3/20)}
VINP inp_s 0 sin(0.8 {amplitude/2} 1k)
RINP inp_s inp 1k
VINN inn_s 0 sin(0.8 {-amplitude/2} 1k)
RINN inn_s inn 1k
