WAVSTI integrator 1 settling through the worst code sequence
.include ../ip/bias.spice
.include ../ip/switches.spice
.include ../ip/ota1.spice
.include ../ip/int1.spice

* Samples after reset: U = 0 with codes 4 and 3 (V1 returns to zero), then
* U = -FS with code 0, then U = +FS with code 7. The last one is measured: its
* input transfer is the largest possible step and every one of its seven DAC
* pulses opposes it, so each P4 window starts from the largest disturbance
* while V1 peaks at the edge of its swing.
.param scale=1 tick={97.65625n*scale} tstart=2u samples=4
.param gap=1.5n early=3.5n edge=1n

.func pattern(s) {s < 0.5 ? 99 : s < 1.5 ? 28 : s < 2.5 ? 0 : 127}
.func bit(p, j) {floor(p/pow(2, j)) - 2*floor(p/pow(2, j + 1))}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vrefp refpsrc 0 1.3
Rrefp refpsrc vrefp 20
Vrefn refnsrc 0 0.3
Rrefn refnsrc vrefn 20
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 20
Vcmi vcmisrc 0 0.5
Rcmi vcmisrc vcmi 20
Xbias pb pb2 nbcmp vdd 0 wavsti_bias

* input: zero, then -FS, then +FS, each changed in the middle of the sample before
Vu u 0 PWL(0 0 {tstart + 24*tick} 0 {tstart + 24*tick + 2n} -1 {tstart + 40*tick} -1 {tstart + 40*tick + 2n} 1)
Binp inpsrc 0 V = {0.8 + v(u)/2}
Binn innsrc 0 V = {0.8 - v(u)/2}
Rinp inpsrc inp 1k
Rinn innsrc inn 1k

* Phases: pulse sources give the edges and their breakpoints, and the sample
* counter masks them and picks each DAC pulse's sign.
Vp1 p1src 0 PULSE(0 {vdd} {tstart + gap} {edge} {edge} {2*tick - 2*gap - 2*edge} {16*tick})
Vp1e p1esrc 0 PULSE(0 {vdd} {tstart + gap} {edge} {edge} {2*tick - gap - early - 2*edge} {16*tick})
Vp2 p2src 0 PULSE(0 {vdd} {tstart + 2*tick + gap} {edge} {edge} {14*tick - 2*gap - 2*edge} {16*tick})
Vp3 p3raw 0 PULSE(0 1 {tstart + gap} {edge} {edge} {tick - 2*gap - 2*edge} {2*tick})
Vp3e p3eraw 0 PULSE(0 1 {tstart + gap} {edge} {edge} {tick - gap - early - 2*edge} {2*tick})
Vp4 p4raw 0 PULSE(0 1 {tstart + tick + gap} {edge} {edge} {tick - 2*gap - 2*edge} {2*tick})
Bn n 0 V = {max(-1, floor((time - tstart)/tick))}
Bs s 0 V = {floor(v(n)/16)}
Bm m 0 V = {v(n) - 16*v(s)}
Bactive active 0 V = {(v(n) >= 0 && v(s) < samples) ? 1 : 0}
Bplus plus 0 V = {bit(pattern(v(s)), floor((v(m) - 2)/2))}
Bp1 p1gate 0 V = {v(active)*v(p1src)}
Bp1e p1egate 0 V = {v(active)*v(p1esrc)}
Bp2 p2gate 0 V = {v(active)*v(p2src)}
Bp3e p3egate 0 V = {(v(m) >= 2 ? vdd : 0)*v(active)*v(p3eraw)}
Bp3dp p3dpgate 0 V = {(v(m) >= 2 ? vdd : 0)*v(active)*v(plus)*v(p3raw)}
Bp3dn p3dngate 0 V = {(v(m) >= 2 ? vdd : 0)*v(active)*(1 - v(plus))*v(p3raw)}
Bp4 p4gate 0 V = {(v(m) >= 3 ? vdd : 0)*v(active)*v(p4raw)}
Vrst rstsrc 0 PWL(0 {vdd} {tstart - 20n} {vdd} {tstart - 19n} 0)
Rp1 p1gate p1 50
Rp1e p1egate p1e 50
Rp2 p2gate p2 50
Rp3e p3egate p3e 50
Rp3dp p3dpgate p3dp 50
Rp3dn p3dngate p3dn 50
Rp4 p4gate p4 50
Rrst rstsrc rst 50

* integrator 1
Xint1 inp inn outp outn vrefp vrefn vcm vcmi pb p1 p1e p2 p3e p3dp p3dn p4 rst vdd 0 wavsti_int1

* next stages: CS2 of integrator 2 in P1, the SAR's 4C in P2
Xcs2p outp cs2p p1 vdd 0 wavsti_swboot
Xcs2n outn cs2n p1 vdd 0 wavsti_swboot
Xcs2p1 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2p2 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n1 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n2 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xsarp outp sarp p2 vdd 0 wavsti_swboot
Xsarn outn sarn p2 vdd 0 wavsti_swboot
Xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp3 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp4 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn3 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn4 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cloadpar_p cs2p 0 25f
Cloadpar_n cs2n 0 25f
Cwireoutp outp 0 50f
Cwireoutn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* Run at the real tick, then with every window ten times longer. The tight
* tolerance is needed because the long run's large steps otherwise lose about
* 0.3 fC of charge at the input transfer, a quarter of the error budget. The
* long run's step is held to 1 ns, because at 2 ns its V1 moved by 0.06 mV
* with a change of the switch cells that moved the short run by 2 uV.
option reltol=1e-5
tran 0.1n 8.25u 0 0.5n
let v1 = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn))/2
wrdata settle_short.txt v1 vcmout
let v1peak = vecmax(v1)
echo "v1_peak_v = $&v1peak"

* Find the fastest slope of one output (half of V1) in the measured input
* transfer, from 4 ns after its switching edge to the end of that tick: a
* lower bound on the slew rate.
let edge = abs(deriv(v1))/2
let inside = (time ge 6.8868u) and (time le 6.9780u)
let slew = vecmax(edge*inside)/1e6
echo "edge_v_per_us = $&slew"

alterparam scale=10
reset
tran 0.5n 64.5u 0 1n
let v1 = v(outp) - v(outn)
let vcmout = (v(outp) + v(outn))/2
wrdata settle_long.txt v1 vcmout

* end of each P4 window of the measured sample, for both runs
setplot new
let window = vector(7)
let short_end = 2u + (48 + 4 + 2*window)*97.65625n - 2.5n
let long_end = 2u + (48 + 4 + 2*window)*976.5625n - 2.5n
setscale window
wrdata settle_ends.txt short_end long_end
.endc
.end
