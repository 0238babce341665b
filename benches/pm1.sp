WAVSTI integrator 1 loop gain in P2 and P1
.include ../ip/bias.spice
.include ../ip/ota1.spice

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
* paths vanish above a few kHz.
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
Vboost2 boost2 0 {phase == 2 ? boost : 0}
Vboot1 boot1 0 {phase == 1 ? boot : 0}
Vboot2 boot2 0 {phase == 2 ? boot : 0}

* amplifier, its common-mode control held at DC by the servo
Xota vgn vgp outpa outna vcm pb p1 p2 rst vdd 0 wavsti_ota1
Eservo hold 0 value={max(-5, min(5, 1.0 + 1000*((v(outpa) + v(outna))/2 - 0.8)))}
Rhold hold xota.cmfb 1e9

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
Cwirevgp vgp 0 20f
Cwirevgn vgn 0 20f

* feedback capacitors, 7 units a side, bottom plates on the outputs
Xcfp1 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp2 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp3 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp4 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp5 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp6 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp7 vgp outpb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn1 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn2 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn3 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn4 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn5 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn6 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn7 vgn outnb sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Cfpar_p outpb 0 50f
Cfpar_n outnb 0 50f
Cwireoutp outpb 0 30f
Cwireoutn outnb 0 30f

* sampling capacitors: on the virtual grounds in P2, on VCMI in P1
Xcsp1 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp2 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp3 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp4 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp5 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp6 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp7 cstopp csbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn1 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn2 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn3 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn4 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn5 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn6 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn7 cstopn csbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Ccspar_p csbotp 0 50f
Ccspar_n csbotn 0 50f
Xcstopvgp cstopp p2 vgp 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcstopvgn cstopn p2 vgn 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcstopcmp cstopp p1 vcmi 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcstopcmn cstopn p1 vcmi 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsvcmp csbotp boost2 vcm 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsvcmn csbotn boost2 vcm 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcsinp csbotp boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsinn csbotn boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* DAC capacitors in P4 during P2, open in P1; the P side feeds vgn
Xcdp1 cdtopp cdbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcdn1 cdtopn cdbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Ccdpar_p cdbotp 0 7f
Ccdpar_n cdbotn 0 7f
Xcdtopvgn cdtopp p2 vgn 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcdtopvgp cdtopn p2 vgp 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xcdtopcmp cdtopp 0 vcmi 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdtopcmn cdtopn 0 vcmi 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xcdvcmp cdbotp boost2 vcm 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xcdvcmn cdbotn boost2 vcm 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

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

* print the amplifier's operating point in P2
op
echo "operating point: device, id (uA), |vds| (V), vdsat (V), margin (V)"
set worst = 10
foreach device xtail xinp xinn xfixedp xfixedn xtrimp xtrimn xrefp xmirp
  let id = abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
  let vds = abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds])
  let vdsat = abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let extra = vds - vdsat
  echo "op $device $&id $&vds $&vdsat $&extra"
  if extra < $worst
    set worst = $&extra
  end
end
foreach device xrefn xmirn
  let id = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[id])*1e6
  let vds = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  let extra = vds - vdsat
  echo "op $device $&id $&vds $&vdsat $&extra"
  if extra < $worst
    set worst = $&extra
  end
end
foreach device xloadp xloadn xdrivep xdriven
  let id = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[id])*1e6
  let vds = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds])
  let vdsat = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  let extra = vds - vdsat
  echo "op $device $&id $&vds $&vdsat $&extra"
  if extra < $worst
    set worst = $&extra
  end
end
let current = -i(vdd)*1e6
echo "current_ua = $&current"
echo "op_margin_v = $worst"

* sweep the differential input at DC: least gain with the outputs within +/-0.55 V a side
alterparam servo = 0
reset
dc vdiff -10m 10m 20u
let swing = v(outpa) - v(outna)
let gain = abs(deriv(swing))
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
