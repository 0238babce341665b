* WAVSTI bias reference

.subckt wavsti_bias PB_OTA1 PB_OTA2 NB_CMP VDD VSS

* beta multiplier core, 4.7 uA a branch at typical
xmp1 n1 p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: 1.6 V at -40 C
xmp2 p2 p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmp1
xmn1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, same as the NB_CMP diode
xmn2 p2 n1 rs VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 4
xr1 rs VSS VSS sky130_fd_pr__res_high_po w=0.69 l=44 $ 16 kohm sets the current

* start-up
* The pull-up's gate is on n1, so it turns itself nearly off once the core runs.
xms1 x n1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, long
xms2 x n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xms1
xms3 p2 x n1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kick, off with x low

* comparator bias, one unit
xmp3 NB_CMP p2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmp1
xmn3 NB_CMP NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB_CMP convention

* OTA biases, two units each
xmn4 PB_OTA1 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x xmn1
xmp4 PB_OTA1 PB_OTA1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PB convention
xmn5 PB_OTA2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 x xmn1
xmp5 PB_OTA2 PB_OTA2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ PB convention

* wire loads
cw1 PB_OTA1 VSS 20f
cw2 PB_OTA2 VSS 20f
cw3 NB_CMP VSS 20f

.ends wavsti_bias
