* WAVSTI OTA1

.subckt wavsti_ota1 INP INN OUTP OUTN VCM PB P1 P2 RST VDD VSS

* local bias with low overdrive, because the kit's bias diode runs its
* mirrors at 0.38 V saturation voltage, too much for the tail and the swing
Xrefp refn PB VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefn refn refn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirn pbias refn VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmirp pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail current, twelve times the local diode
Xtail source pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=96 L=1 ad=27.84 as=27.84 pd=192.58 ps=192.58

* input pair
Xinp firstp INP source VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
Xinn firstn INN source VDD sky130_fd_pr__pfet_01v8_lvt W=40 L=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage loads, common mode held by the resistor pair
Xloadp firstp loadgate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xloadn firstn loadgate VSS VSS sky130_fd_pr__nfet_01v8_lvt W=20 L=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xsensep firstp loadgate VSS sky130_fd_pr__res_high_po W=0.35 L=460
Xsensen firstn loadgate VSS sky130_fd_pr__res_high_po W=0.35 L=460

* second stage, three times the load current
Xdrivep OUTP firstp VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xdriven OUTN firstn VSS VSS sky130_fd_pr__nfet_01v8_lvt W=60 L=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
Xfixedp OUTP pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=68 L=1 ad=19.72 as=19.72 pd=136.58 ps=136.58
Xfixedn OUTN pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt W=68 L=1 ad=19.72 as=19.72 pd=136.58 ps=136.58
Xtrimp OUTP cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
Xtrimn OUTN cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt W=64 L=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* Miller compensation with nulling resistor
Xzerop firstp millerp VSS sky130_fd_pr__res_high_po W=1 L=4
Xzeron firstn millern VSS sky130_fd_pr__res_high_po W=1 L=4
Xmillerp millerp OUTP sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Xmillern millern OUTN sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Cmillerpar_p OUTP VSS 50f
Cmillerpar_n OUTN VSS 50f

* make the phase complements
Xp1bp p1b P1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp1bn p1b P1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshp1 refreshmid P2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefreshp2 refreshb RST refreshmid VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrefreshn1 refreshb P2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrefreshn2 refreshb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstbp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xrstbn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sense capacitors from the outputs to the control node
Xsensecp cmfb OUTP sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xsensecn cmfb OUTN sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Csensepar_p OUTP VSS 10f
Csensepar_n OUTN VSS 10f

* switched capacitors, charged to the nominal drop in P2 and in reset
Xswitchcp swctrlp swoutp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xswitchcn swctrln swoutn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Cswitchpar_p swoutp VSS 10f
Cswitchpar_n swoutn VSS 10f
Xrefvcmp swoutp refreshb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefvcmn swoutn refreshb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefpbp swctrlp refreshb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrefpbn swctrln refreshb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* and placed across the sense capacitors in P1
Xoutpp swoutp p1b OUTP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoutpn swoutp P1 OUTP VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xoutnp swoutn p1b OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xoutnn swoutn P1 OUTN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xctrlp swctrlp p1b cmfb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xctrln swctrln p1b cmfb VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset: outputs to VCM, control node to its nominal level
Xrstoutp OUTP rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrstoutn OUTN rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xrstcmfb cmfb rstb pbias VDD sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends wavsti_ota1
