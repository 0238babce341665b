WAVSTI integrator 1 common-mode loop gain in P2 and P1
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/int1.spice

* The common-mode loop is broken between the feedback network's CMFB port
* and the amplifier's, the gates of Xtrimp and Xtrimn, by a Tian probe: one
* run injects a series voltage, one a shunt current, and the two give the
* return ratio whatever the impedances at the break. The differential loop
* stays closed through the capacitor array.
*
* Every node that holds only charge (the virtual grounds, the control node)
* gets its DC through an inductor of 1 TH, which is open at every frequency
* analysed. The control node's source is a servo that puts the outputs at
* VCM, the operating point that the switching sets in the modulator.
.param phase=2 acv=1 aci=0 acf=0 shunt=1e-18
.param on1={phase == 1 ? vdd : 0} on2={phase == 2 ? vdd : 0}
.param boost={0.925*(vdd + 0.8)} boot={0.8 + 0.9*vdd}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vcmi vcmi 0 0.5
Vddbias vddbias 0 {vdd}
Xbias pb pb2 nbcmp vddbias 0 wavsti_bias

* phase gates
Vp1 p1 0 {on1}
Vp2 p2 0 {on2}
Vrst rst 0 0
Vboot1 boot1 0 {phase == 1 ? boot : 0}
Vboot2 boot2 0 {phase == 2 ? boot : 0}

* amplifier and its common-mode feedback, joined through the probe
Xota vgn vgp outp outn cmfbgate pbias pb rst vdd 0 wavsti_ota1
Xcmfb outp outn cmfbsense vcm pbias p1 p1e p2 rst vdd 0 wavsti_cmfb1
Vprobe cmfbgate cmfbsense dc 0 ac {acv}
Iprobe 0 cmfbsense dc 0 ac {aci}

* The first stage's common-mode pole is read as the closed-loop bandwidth of
* its own resistor loop: a common-mode current goes into the first-stage
* outputs and the load gates are read. The loads take gm times the gate
* voltage, so that voltage over its 1 kHz value is T/(1 + T) of that loop.
* The amplifier's outputs are held at AC ground by 1 F, because through the
* Miller capacitors the output loop meets the first stage with its outputs
* shorted, and because this keeps the output loop and the array out of it.
Ifirstp 0 xota.firstp dc 0 ac {acf}
Ifirstn 0 xota.firstn dc 0 ac {acf}
Choldp outp 0 {shunt}
Choldn outn 0 {shunt}

* DC of the charge-held nodes
Eservo hold 0 value={max(0, min(vdd, 1.0 + 1000*((v(outp) + v(outn))/2 - 0.8)))}
Lhold hold cmfbgate 1t
Lvgp vgp vcmi 1t
Lvgn vgn vcmi 1t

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
Xarray vgp vgn outp outn csbotp csbotn vrefp vrefn vcm vcmi p1e p2 p3e p3dp p3dn p4 gatep2 gatep4 rst vdd 0 wavsti_int1_array

* the bootstrapped input switches' main devices, on VCM in P1
Xcsinp csbotp boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsinn csbotn boot1 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* next stages: CS2 of integrator 2 in P1, the SAR's 4C in P2
Xcs2swp outp boot1 cs2p 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2swn outn boot1 cs2n 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2p1 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2p2 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n1 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n2 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Cloadpar_p cs2p 0 25f
Cloadpar_n cs2n 0 25f
Xsarswp outp boot2 sarp 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarswn outn boot2 sarn 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp3 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp4 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn3 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn4 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cwireloadp outp 0 50f
Cwireloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop in each configuration: voltage injection, then current injection
foreach configuration 2 1
  alterparam phase = $configuration
  alterparam acv = 1
  alterparam aci = 0
  reset
  op
  let level = v(cmfbgate)
  let common = (v(outp) + v(outn))/2
  let offset = (v(cmfbgate) - v(pbias))*1000
  echo "p{$configuration}: control node $&level V, output common mode $&common V"
  echo "p{$configuration}: control node $&offset mV from its nominal level"
  ac dec 40 1k 1g
  let tv = -v(cmfbsense)/v(cmfbgate)
  set voltage_plot = $curplot
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 1k 1g
  let into_load = -i(vprobe)
  let into_driver = 1 + i(vprobe)
  let ti = into_driver/into_load
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  set table = loop_p{$configuration}.txt
  wrdata $table t

  * first stage's own common-mode loop, outputs held
  alterparam aci = 0
  alterparam acf = 1
  alterparam shunt = 1
  reset
  ac dec 40 1k 1g
  let gate = v(xota.loadgate)
  set table = pole_p{$configuration}.txt
  wrdata $table gate
  alterparam acf = 0
  alterparam shunt = 1e-18
end
.endc
.end
