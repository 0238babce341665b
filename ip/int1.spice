* WAVSTI integrator 1

.subckt wavsti_int1 INP INN OUTP OUTN VREFP VREFN VCM VCMI PB P1 P1E P2 P3E P3DP P3DN P4 RST VDD VSS

* amplifier, with vgp the virtual ground that faces OUTP through CF
Xota vgn vgp OUTP OUTN cmfb pbias PB RST VDD VSS wavsti_ota1
Xcmfb OUTP OUTN cmfb VCM pbias P1 P1E P2 RST VDD VSS wavsti_cmfb1

* capacitors and their switches
Xarray vgp vgn OUTP OUTN csbotp csbotn VREFP VREFN VCM VCMI P1E P2 P3E P3DP P3DN P4 gatep2 gatep4 RST VDD VSS wavsti_int1_array

* sample the input in P1
Xsamplep INP csbotp P1 VDD VSS wavsti_swboot
Xsamplen INN csbotn P1 VDD VSS wavsti_swboot

* boosted gates for the switches to VCM in P2 and P4
Xboostp2 P2 gatep2 VCM VDD VSS wavsti_boost
Xboostp4 P4 gatep4 VCM VDD VSS wavsti_boost
.ends wavsti_int1

* Capacitor array and switches. The boosters and bootstraps that drive
* GATEP2, GATEP4 and CSBOTP/N stay outside, so a bench can hold these gates
* at their phase levels.
.subckt wavsti_int1_array VGP VGN OUTP OUTN CSBOTP CSBOTN VREFP VREFN VCM VCMI P1E P2 P3E P3DP P3DN P4 GATEP2 GATEP4 RST VDD VSS

* feedback capacitors, 7 units a side
Xcfp1 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp2 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp3 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp4 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp5 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp6 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp7 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn1 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn2 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn3 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn4 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn5 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn6 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn7 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3

* sampling capacitors, 7 units a side
Xcsp1 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp2 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp3 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp4 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp5 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp6 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp7 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn1 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn2 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn3 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn4 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn5 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn6 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn7 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3

* top plates to VCMI in P1, released first by P1E
Xcstopcmp cstopp P1E VCMI VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top plate to VCMI, 1 ns with CS
Xcstopcmn cstopn P1E VCMI VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xcstopcmp

* transfer in P2: bottom plates to VCM, top plates to the virtual grounds.
* The bottom plates go to VCM rather than being shorted together, because
* that is what pulls the virtual grounds' common mode back to VCMI every sample.
Xcsvcmp CSBOTP GATEP2 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 460 ohm worst at slow_cold
Xcsvcmn CSBOTN GATEP2 VCM VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xcsvcmp
Xcstopvgp cstopp P2 VGP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 330 ohm worst at slow_cold
Xcstopvgn cstopn P2 VGN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xcstopvgp

* DAC capacitors, one unit a side. The P side feeds VGN, so a P3DP pulse
* lowers V1.
Xcdp1 cdtopp cdbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcdn1 cdtopn cdbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3

* make the PMOS gates for VREFP
Xp3dpbp p3dpb P3DP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xp3dpbn p3dpb P3DP VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp3dnbp p3dnb P3DN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xp3dnbn p3dnb P3DN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* charge CD from the references in P3, top plates released first by P3E
Xcdtopcmp cdtopp P3E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CD only
Xcdtopcmn cdtopn P3E VCMI VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CD only
Xrefpp cdbotp p3dpb VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 kohm worst, 0.3 ns with CD
Xrefnp cdbotp P3DN VREFN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CD only
Xrefpn cdbotn p3dnb VREFP VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as Xrefpp
Xrefnn cdbotn P3DP VREFN VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ CD only

* dump into CF in P4: bottom plates to VCM, top plates to the virtual grounds
Xcdvcmp cdbotp GATEP4 VCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CD only
Xcdvcmn cdbotn GATEP4 VCM VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ CD only
Xcdtopvgn cdtopp P4 VGN VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ narrower ones leave a slow tail at slow_hot
Xcdtopvgp cdtopn P4 VGP VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as Xcdtopvgn

* reset: outputs shorted (the amplifier also ties them to VCM), virtual grounds to VCMI
Xrstbp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
Xrstbn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xrstout OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ reset only
Xrstvgp VGP RST VCMI VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset only
Xrstvgn VGN RST VCMI VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset only
.ends wavsti_int1_array
