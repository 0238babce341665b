WAVSTI modulator at 0.8 of full scale DC

.include modulator.inc

* input: 0.8 V differential through 1 kohm a side
VINP inp_s 0 {0.8 + 0.4}
RINP inp_s inp 1k
VINN inn_s 0 {0.8 - 0.4}
RINN inn_s inn 1k

.save p1 c2 c1 c0 p2r rstr vdd i(VDD) v(xdut.o1p) v(xdut.o1n) v(xdut.o2p) v(xdut.o2n) v(xdut.p2e)
.save v(xdut.xsar.b2p) v(xdut.xsar.b2n) v(xdut.xsar.b1p) v(xdut.xsar.b1n)
.save v(xdut.xsar.b0p) v(xdut.xsar.b0n) v(xdut.xsar.bsp) v(xdut.xsar.bsn)
.save v(xdut.xsar.xbtop.top) v(xdut.xsar.xbtop.bot)

.control
set num_threads=1

* XSPICE cuts trtol to 1 for the whole circuit once any A device is present
set xtrtol=2
set wr_singlescale
set wr_vecnames

* run the reset, four charge samples, two start-up samples and 64 conversions
tran 48.828125n 133.75u

* show the power-on state: reset levels, and a booster not yet charged
let boost = v(xdut.xsar.xbtop.top) - v(xdut.xsar.xbtop.bot)
print p2r[0] rstr[0] boost[0]

* outputs, supply and the array's bottom plates
let o1p = v(xdut.o1p)
let o1n = v(xdut.o1n)
let o2p = v(xdut.o2p)
let o2n = v(xdut.o2n)
let idd = -i(VDD)
let p2e = v(xdut.p2e)
let v1 = v(xdut.xsar.b2p) - v(xdut.xsar.b2n)
let u = v(xdut.xsar.b1p) - v(xdut.xsar.b1n)
let v2 = v(xdut.xsar.b0p) - v(xdut.xsar.b0n)
let v2s = v(xdut.xsar.bsp) - v(xdut.xsar.bsn)
wrdata dc_wave.txt o1p o1n o2p o2n vdd idd p2e u v1 v2 v2s
linearize p1 c2 c1 c0
wrdata dc_logic.txt p1 c2 c1 c0
.endc
.end
