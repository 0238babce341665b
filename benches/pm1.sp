WAVSTI integrator 1 loop gain in P2 and P1
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/int1.spice

* The loop is broken at both amplifier outputs by a Tian probe, driven in
* antiphase: one run injects a series voltage, one a shunt current, and the
* two give the differential return ratio without any assumption on the
* impedances at the break. The common-mode feedback senses the outputs inside
* the amplifier, ahead of the break, so it stays closed; the circuit is
* symmetric, so the antiphase probe excites no common mode.
*
* The switches are the integrator's own kit devices held in the state of the
* phase. Boosted gates sit at the booster's level, 0.925 (VDD + VCM), and the
* bootstrapped load switches at VCM + 0.9 VDD, because neither bootstrap holds
* in a DC operating point. Ideal servos through 1 Gohm hold the virtual
* grounds at VCMI and the common-mode control node where the outputs sit at
* VCM, the operating point that the switching sets in the modulator; both
* paths vanish above a few kHz as long as the block is symmetric, since the
* antiphase probe then leaves the common-mode servo unexcited.
.param phase=2 acv=1 aci=0 servo=1
.param on1={phase == 1 ? vdd : 0} on2={phase == 2 ? vdd : 0}
.param boost={0.925*(vdd + 0.8)} boot={0.8 + 0.9*vdd}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vcmi vcmi 0 0.5
* The bias block has its own supply source, so that i(vdd) is the amplifier's.
Vddbias vddbias 0 {vdd}
Xbias pb pb2 nbcmp vddbias 0 wavsti_bias

* phase gates
Vp1 p1 0 {on1}
Vp2 p2 0 {on2}
Vrst rst 0 0
Vboot1 boot1 0 {phase == 1 ? boot : 0}
Vboot2 boot2 0 {phase == 2 ? boot : 0}

* amplifier, its common-mode control held at DC by the servo
Xota vgn vgp outpa outna cmfb pbias pb rst vdd 0 wavsti_ota1
Xcmfb outpa outna cmfb vcm pbias p1 p1e p2 rst vdd 0 wavsti_cmfb1
Eservo hold 0 value={max(-5, min(5, 1.0 + 1000*((v(outpa) + v(outna))/2 - 0.8)))}
Rhold hold cmfb 1e9

* Tian probe at each output
Vprobep outpb outpa dc 0 ac {acv}
Vproben outnb outna dc 0 ac {-acv}
Iprobep 0 outpa dc 0 ac {aci}
Iproben 0 outna dc 0 ac {-aci}

* virtual grounds, held at VCMI at DC, the outputs' difference nulled by a
* second servo that the DC gain sweep turns off
Evg holdvg 0 value={max(-5, min(5, 0.5 - 1000*((v(vgp) + v(vgn))/2 - 0.5)))}
Edm holdvgp sweptvg value={max(-1, min(1, servo*(v(outpb) - v(outnb))))}
Vdiff sweptvg holdvg dc 0
Rdcp vgp holdvgp 1e9
Rdcn vgn holdvg 1e9

* Capacitor array in the phase: CS on the virtual grounds in P2 and on VCMI
* in P1, CD in P4 during P2 and open in P1, CF's bottom plates on the outputs
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.3
Vp1e p1e 0 {on1}
Vp3e p3e 0 0
Vp3dp p3dp 0 0
Vp3dn p3dn 0 0
Vp4 p4 0 {on2}
Vgatep2 gatep2 0 {phase == 2 ? boost : 0}
Vgatep4 gatep4 0 {phase == 2 ? boost : 0}
Xarray vgp vgn outpb outnb csbotp csbotn vrefp vrefn vcm vcmi p1e p2 p3e p3dp p3dn p4 gatep2 gatep4 rst vdd 0 wavsti_int1_array

* the bootstrapped input switches' main devices, on VCM in P1
Xcsinp csbotp boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsinn csbotn boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* next stages: CS2 of integrator 2 (in both phases, to be safe), the SAR's 4C in P2
Xcs2swp outpb vdd cs2p 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2swn outnb vdd cs2n 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2p1 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2p2 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n1 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n2 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Cloadpar_p cs2p 0 25f
Cloadpar_n cs2n 0 25f
Xsarswp outpb boot2 sarp 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarswn outnb boot2 sarn 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp3 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp4 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn3 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn4 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cwireloadp outpb 0 50f
Cwireloadn outnb 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Write the operating point in P2 of every MOSFET for the margins, which
* meas.loopgain reads by gate length rather than by instance name, because
* extraction renumbers the devices.
op
show m : id vds vdsat l > op_devices.txt
let current = -i(vdd)*1e6
echo "current_ua = $&current"

* sweep the differential input at DC: least gain with the outputs within +/-0.55 V a side
alterparam servo = 0
reset
dc vdiff -10m 10m 20u
let swing = v(outpa) - v(outna)
* gain against v(vgp) - v(vgn), which the servo resistors hold a little below Vdiff
let gain = abs(deriv(swing)/deriv(v(vgp) - v(vgn)))
let inside = abs(swing) le 1.1
let gain_inside = gain*inside + 1e12*(1 - inside)
let top = vecmax(swing)
let bottom = -vecmin(swing)
let reach = top
if bottom < reach
  let reach = bottom
end
let centre = 20*log10(vecmax(gain))
echo "reach_v = $&reach"
echo "dc_gain_db = $&centre"
if reach > 1.1
  let least = 20*log10(vecmin(gain_inside))
  echo "gain_swing_db = $&least"
else
  echo "the outputs never reach +/-0.55 V a side, so the gain over the swing is not printed"
end

* loop in each configuration: voltage injection, then current injection
foreach configuration 2 1
  alterparam phase = $configuration
  alterparam servo = 1
  alterparam acv = 1
  alterparam aci = 0
  reset
  ac dec 40 1k 1g
  let tv = -(v(outpa) - v(outna))/(v(outpb) - v(outnb))
  set voltage_plot = $curplot
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 1k 1g
  let into_load = (-i(vprobep) + i(vproben))/2
  let into_driver = ((1 + i(vprobep)) - (-1 + i(vproben)))/2
  let ti = into_driver/into_load
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  set table = loop_p{$configuration}.txt
  wrdata $table t
end
.endc
.end
