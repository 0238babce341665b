* wavsti_int1_array, extracted
.subckt wavsti_int1_array VGP VGN OUTP OUTN CSBOTP CSBOTN VCM VSS
X1 VGP OUTP sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X2 VGP OUTP sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X3 VGN OUTN sky130_fd_pr__cap_mim_m3_1 l=8.3
+ w=8.3
X4 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X5 cstopp CSBOTP sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 cdtopn cdbotn sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X7 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=8.3 w=8.3
X8 cstopp P2 VGP VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
Cw0 VGP VSS 10f
Cw1 cstopp CSBOTP 2f
Cw2 VGP OUTN 1.5e-15
Cw3 OUTP VDD 3fF
Cw4 VGP cdtopn 4f
.ends wavsti_int1_array
