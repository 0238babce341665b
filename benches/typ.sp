WAVSTI modulator with a 1 kHz sine at -3 dBFS

.include modulator.inc
.include sine.inc

.save p1 c2 c1 c0 p2r rstr v(xdut.xsar.xbtop.top) v(xdut.xsar.xbtop.bot)

.control
set num_threads=1

* XSPICE cuts trtol to 1 for the whole circuit once any A device is present
set xtrtol=2
set wr_singlescale
set wr_vecnames

* run the reset, four charge samples, two start-up samples, 64 settling
* samples and one tone period
tran 48.828125n 1131.25u

* show the power-on state: reset levels, and a booster not yet charged
let boost = v(xdut.xsar.xbtop.top) - v(xdut.xsar.xbtop.bot)
print p2r[0] rstr[0] boost[0]

linearize p1 c2 c1 c0
wrdata typ_logic.txt p1 c2 c1 c0
.endc
.end
