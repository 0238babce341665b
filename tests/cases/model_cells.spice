* WAVSTI model test netlist
* Units of the real groups at a reduced count where the count does not
* matter; the bench uses the signoff netlist instead.

.subckt wavsti_swboot IN OUT CK VDD VSS
.ends wavsti_swboot

.subckt wavsti_int1_array VGP VGN OUTP OUTN CSBOTP CSBOTN
Xcfp1 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfp2 VGP OUTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn1 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcfn2 VGN OUTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp1 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsp2 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn1 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcsn2 cstopn CSBOTN sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcdp1 cdtopp cdbotp sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcdn1 cdtopn cdbotn sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Cwire VGP VSS 10f
.ends wavsti_int1_array

.subckt wavsti_int1 INP INN OUTP OUTN
Xarray vgp vgn OUTP OUTN csbotp csbotn wavsti_int1_array
Xinp firstp vgn source VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1
Xinn firstn vgp source VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1
Cvgn vgn VSS 10f
.ends wavsti_int1

.subckt wavsti_int2 INP INN OUTP OUTN
xcs2p1 tp bp sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcs2n1 tn bn sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2p1 vga OUTP sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2p2 vga OUTP sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2n1 vgb OUTN sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
xcf2n2 vgb OUTN sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3
Cva vga 0 5f
Cvb vgb 0 5f
.ends wavsti_int2

.subckt wavsti_sar UP UN V1P V1N V2P V2N TOPP TOPN
XCP1 TOPP b2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP2 TOPP b1p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP3 TOPP b0p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP4 TOPP bsp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN1 TOPN b2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN2 TOPN b1n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN3 TOPN b0n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN4 TOPN bsn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XTP2 V1P b2p P2 VDD VSS wavsti_swboot
XTP1 UP b1p P2 VDD VSS wavsti_swboot
XTP0 V2P b0p P2 VDD VSS wavsti_swboot
XTPS V2P bsp P2 VDD VSS wavsti_swboot
XTN2 V1N b2n P2 VDD VSS wavsti_swboot
XTN1 UN b1n P2 VDD VSS wavsti_swboot
XTN0 V2N b0n P2 VDD VSS wavsti_swboot
XTNS V2N bsn P2 VDD VSS wavsti_swboot
.ends wavsti_sar
