WAVSTI integrator 2 step response
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

.param tick=97.65625n period=1562.5n

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* phases through 50 ohm, 1 ns edges
vp1 p1s 0 pulse(0 {vdd} 2n 1n 1n {2*tick-8n} {period})
vp1e p1es 0 pulse(0 {vdd} 2n 1n 1n {2*tick-10n} {period})
vp2 p2s 0 pulse(0 {vdd} {2*tick+1n} 1n 1n {14*tick-8n} {period})
vrst rsts 0 pwl(0 {vdd} {3*period-50n} {vdd} {3*period-49n} 0)
rp1 p1s p1 50
rp1e p1es p1e 50
rp2 p2s p2 50
rrst rsts rst 50

* V1 from integrator 1: +100 mV for four samples, then -200 mV, stepped inside P2
vv1 v1 0 pwl(0 0 {3*period+800n} 0 {3*period+801n} 0.1 {7*period+800n} 0.1 {7*period+801n} -0.2)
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
save v(outp) v(outn) v(xdut.xota.cmfb)
tran 1n 17.2u
let v2 = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2

* read V2 and the output common mode at the end of each P2
let k = 3
while k < 11
  let t = (k + 1)*1562.5e-9 - 5e-9
  meas tran v2end find v2 at=$&t
  meas tran cmend find vocm at=$&t
  echo "sample $&k: V2 $&v2end V, output common mode $&cmend V"
  let k = k + 1
end

* gain over four +100 mV steps and three -200 mV steps
meas tran v2a find v2 at=6.2450e-06
meas tran v2b find v2 at=1.2495e-05
meas tran v2c find v2 at=1.7182e-05
let up = (v2b - v2a)/0.4
let down = (v2c - v2b)/(-0.6)
echo "gain_up = $&up"
echo "gain_down = $&down"

set wr_singlescale
set wr_vecnames
wrdata int2_step.txt v2 vocm
.endc
.end
