* WAVSTI integrator 2

* Switched-capacitor network around OTA2. It is a cell of its own so that the
* loop-gain bench can break the loop at VGA and VGB, the OTA inputs.
.subckt wavsti_int2_net INP INN OUTP OUTN VGA VGB VCM VCMI P1 P1E P2 RST VDD VSS

* sample V1 on the bottom plates
xsamp INP bp P1 VDD VSS wavsti_swboot
xsamn INN bn P1 VDD VSS wavsti_swboot

* CS2, two units a side
xcs2p1 tp bp sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 $ 143 fF unit
xcs2p2 tp bp sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcs2n1 tn bn sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcs2n2 tn bn sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
cbcsp bp VSS 14f
cbcsn bn VSS 14f

* hold the top plates at VCMI, opened early
xtopp tp P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3.4 kohm at worst, 1 ns with CS2
xtopn tn P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtopp

* transfer: bottom plates to VCM, top plates to the virtual grounds
* Shorting the bottom plates to each other instead would leave the common mode
* of the virtual grounds floating, and it drifts towards VSS.
* A plain NMOS beside each boosted one helps the plate up from V1. With the
* boosted switch alone, g2 reached VDD + VCM while a plate was still 0.66 V
* (2.07 V from gate to drain at slow_hot and 2.0 V).
xboost2 P2 g2 VCM VDD VSS wavsti_boost
xbotp bp g2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boosted, 1.6 kohm at worst
xbotn bn g2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xbotp
xprep bp P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plain, on P2: pulls the plate towards VCM before g2 is lifted
xpren bn P2 VCM VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xprep
xvgp tp P2 VGA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtopp
xvgn tn P2 VGB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtopp

* CF2, two units a side, bottom plates on the outputs
xcf2p1 VGA OUTP sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 $ 143 fF unit, CF2 = CS2
xcf2p2 VGA OUTP sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2n1 VGB OUTN sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2n2 VGB OUTN sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
cbcfp OUTP VSS 14f
cbcfn OUTN VSS 14f

* reset: virtual grounds to VCMI
* OTA2 holds both outputs at VCM while RST is high, which shorts them as well.
xrsta VGA RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtopp
xrstb VGB RST VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xtopp

* wire loads
cwip INP VSS 20f
cwin INN VSS 20f
cwop OUTP VSS 20f
cwon OUTN VSS 20f

.ends wavsti_int2_net

* The CS2 plate on INP reaches the OTA's INN, so V2 adds V1 with no inversion.
.subckt wavsti_int2 INP INN OUTP OUTN VCM VCMI PB P1 P1E P2 RST VDD VSS
xnet INP INN OUTP OUTN vga vgb VCM VCMI P1 P1E P2 RST VDD VSS wavsti_int2_net
xota vgb vga OUTP OUTN cmfb PB RST VDD VSS wavsti_ota2
xcmfb OUTP OUTN cmfb VCM PB P1 P2 RST VDD VSS wavsti_cmfb2
.ends wavsti_int2
