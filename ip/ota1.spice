* WAVSTI OTA1

.subckt wavsti_ota1 INP INN OUTP OUTN CMFB PBIAS PB RST VDD VSS

* local bias with low overdrive, because the kit's bias diode runs its
* mirrors at 0.38 V saturation voltage, too much for the tail and the swing
Xrefp refn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L of the kit bias diode; 5 uA
Xrefn refn refn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS diode for the local mirror
Xmirn pbias refn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the 5 uA
Xmirp pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide diode, 0.16 V saturation voltage

* tail current, twelve times the local diode
Xtail source pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=1 ad=27.84 as=27.84 pd=192.58 ps=192.58 $ 65 uA; 0.13 V beyond saturation at slow_cold

* input pair
Xinp firstp INP source VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ gm/Id about 10: GBW against slew, Vsg fits VCMI at slow_cold
Xinn firstn INN source VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches Xinp

* first-stage loads, common mode held by the resistor pair
Xloadp firstp loadgate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt keeps the first-stage outputs low for the pair at slow_hot
Xloadn firstn loadgate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches Xloadp
Xsensep firstp loadgate VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=460 $ about 450 kohm: first-stage gain above 30
Xsensen firstn loadgate VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=460 $ matches Xsensep

* Bypass the resistor pair, so that the loads follow the first-stage common
* mode beyond the pair's own pole. Without them the output common-mode loop
* kept 46 deg at fast_cold in P1.
Xleadp firstp loadgate sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ 50 fF, a third of the load gates
Xleadn firstn loadgate sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ matches Xleadp

* second stage, three times the load current
Xdrivep OUTP firstp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ three times the load, 100 uA for 30 V/us into 1.3 pF
Xdriven OUTN firstn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ matches Xdrivep
Xfixedp OUTP cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=74 L=1 ad=21.46 as=21.46 pd=148.58 ps=148.58 $ with Xtrimp, balances the second-stage NMOS at the nominal control level
Xfixedn OUTN cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=74 L=1 ad=21.46 as=21.46 pd=148.58 ps=148.58 $ matches Xfixedp
Xtrimp OUTP cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ under CMFB like Xfixedp, so a current mismatch moves the control node and the output common mode less
Xtrimn OUTN cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ matches Xtrimp

* Miller compensation with nulling resistor
Xzerop firstp millerp VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=2.76 $ about 1.7 kohm, zero in the left half plane
Xzeron firstn millern VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=2.76 $ matches Xzerop
Xmillerp millerp OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF: crossover 17 MHz in P2 at slow_hot
Xmillern millern OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ matches Xmillerp

* Short the first stage in reset. With both inputs on VCMI the open loop
* amplified its offset, and one mismatch sample held V1 at -0.54 V against the
* output switches through reset.
Xrstfirst firstp RST firstn VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a few kohm against 450 kohm loads
.ends wavsti_ota1

* Common-mode feedback of OTA1. CMFB drives the gates of the second-stage
* PMOS, and PBIAS, the amplifier's local bias, is the control node's nominal
* level.
.subckt wavsti_cmfb1 OUTP OUTN CMFB VCM PBIAS P1 P1E P2 RST VDD VSS

* make the phase complements
Xp1bp p1b P1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xp1bn p1b P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp1ebp p1eb P1E VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xp1ebn p1eb P1E VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshp1 refreshmid P2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum NOR
Xrefreshp2 refreshb RST refreshmid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefreshn1 refreshb P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshn2 refreshb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstbp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xrstbn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense capacitors from the outputs to the control node
Xsensecp cmfb OUTP sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 400 fF: charge from the switches moves the output common mode half as far as with 200 fF
Xsensecn cmfb OUTN sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ matches Xsensecp

* switched capacitors, charged to the nominal drop in P2 and in reset
Xswitchcp swctrlp swoutp sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ as Xsensecp, which removes about half of a reset error each sample
Xswitchcn swctrln swoutn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ matches Xswitchcp
Xrefvcmp swoutp refreshb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 32 kohm worst at slow_cold
Xrefvcmn swoutn refreshb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xrefvcmp
Xrefpbp swctrlp refreshb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xrefvcmp
Xrefpbn swctrln refreshb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xrefvcmp

* and placed across the sense capacitors in P1
Xoutpp swoutp p1b OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ upper half of the output range
Xoutpn swoutp P1 OUTP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the output range
Xoutnp swoutn p1b OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xoutpp
Xoutnn swoutn P1 OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as Xoutpn

* Release the control node first, on P1E. The output switches open earlier on
* the P1 edge because of their lower source voltage, and their charge reached
* the control node through the switched capacitors while Xctrlp still
* conducted, 4 mV of output common mode at typ and 7 mV at slow_cold.
Xctrlp swctrlp p1eb cmfb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xrefvcmp
Xctrln swctrln p1eb cmfb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as Xrefvcmp

* reset: outputs to VCM, control node to its nominal level
Xrstoutp OUTP rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the second stage's current mismatch held the outputs 50 mV above VCM at slow_cold through 2 um
Xrstoutn OUTN rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as Xrstoutp
Xrstcmfb cmfb rstb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ reset only
.ends wavsti_cmfb1
