WAVSTI integrator 2 step response
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

.param tick=97.65625n period=1562.5n hold=1u start={hold+4*period}

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* phases through 50 ohm, 1 ns edges, in the power-up sequence
* RST and P2 are high from the operating point. After the hold, RST stays high
* for four samples in which P2 falls in ticks 0 and 1 only. RST falls at the
* sample boundary where the first P1 starts.
vp1 p1s 0 pulse(0 {vdd} {start+2n} 1n 1n {2*tick-8n} {period})
vp1e p1es 0 pulse(0 {vdd} {start+2n} 1n 1n {2*tick-10n} {period})
vp2 p2s 0 pulse({vdd} 0 {hold-6n} 1n 1n {2*tick+6n} {period})
vrst rsts 0 pwl(0 {vdd} {start-6n} {vdd} {start-5n} 0)
rp1 p1s p1 50
rp1e p1es p1e 50
rp2 p2s p2 50
rrst rsts rst 50

* V1 from integrator 1: +100 mV for four samples, then -200 mV, stepped inside P2
vv1 v1 0 pwl(0 0 {start+800n} 0 {start+801n} 0.1 {start+4*period+800n} 0.1 {start+4*period+801n} -0.2)
ev1p v1ps vcm v1 0 0.5
ev1n v1ns vcm v1 0 -0.5
r1p v1ps inp 200
r1n v1ns inn 200

xdut inp inn outp outn vcm vcmi pb2 p1 p1e p2 rst vdd 0 wavsti_int2

* load: the SAR's 2C a side
xsarp outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarp2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.control
set num_threads=1
save v(p2) v(rst) v(outp) v(outn) v(xdut.cmfb) v(xdut.xnet.g2)
tran 1n 19.76u
let v2 = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
let hold = 1e-6
let period = 1562.5e-9
let start = hold + 4*period

* phases and one booster output at the operating point
let p2first = v(p2)[0]
let rstfirst = v(rst)[0]
let g2first = v(xdut.xnet.g2)[0]
echo "at t = 0: P2 $&p2first V, RST $&rstfirst V, P2 boost of the CS2 plates $&g2first V"

* V2, the output common mode and the CMFB node through the reset pulses
let tfrom = hold
let tto = start
meas tran v2rstmax max v2 from=$&tfrom to=$&tto
meas tran v2rstmin min v2 from=$&tfrom to=$&tto
meas tran cmrstmax max vocm from=$&tfrom to=$&tto
meas tran cmrstmin min vocm from=$&tfrom to=$&tto
meas tran cmfbrstmax max v(xdut.cmfb) from=$&tfrom to=$&tto
meas tran cmfbrstmin min v(xdut.cmfb) from=$&tfrom to=$&tto
echo "in reset: V2 $&v2rstmin to $&v2rstmax V, output common mode $&cmrstmin to $&cmrstmax V, CMFB node $&cmfbrstmin to $&cmfbrstmax V"

* read V2 and the output common mode at the end of each P2
let k = 0
while k < 8
  let t = start + (k + 1)*period - 5e-9
  meas tran v2end find v2 at=$&t
  meas tran cmend find vocm at=$&t
  echo "sample $&k: V2 $&v2end V, output common mode $&cmend V"
  let k = k + 1
end

* gain over four +100 mV steps and three -200 mV steps
let ta = start + period - 5e-9
let tb = start + 5*period - 5e-9
let tc = start + 8*period - 5e-9
meas tran v2a find v2 at=$&ta
meas tran v2b find v2 at=$&tb
meas tran v2c find v2 at=$&tc
let up = (v2b - v2a)/0.4
let down = (v2c - v2b)/(-0.6)
echo "gain_up = $&up"
echo "gain_down = $&down"

set wr_singlescale
set wr_vecnames
wrdata int2_step.txt v2 vocm
.endc
.end
