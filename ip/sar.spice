* WAVSTI SAR capacitor array

.subckt wavsti_sar UP UN V1P V1N V2P V2N VQP VQN VCM P2 P2E CV QP2 QP1 QP0 QN2 QN1 QN0
+ TOPP TOPN VDD VSS

* capacitors, 50 fF units, bottom plates on the switched nodes
XCP1 TOPP b2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85 $ 5.0 um square with the fringe, 50 fF
XCP2 TOPP b2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP3 TOPP b2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP4 TOPP b2p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP5 TOPP b1p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP6 TOPP b1p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP7 TOPP b0p sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCP8 TOPP bsp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN1 TOPN b2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN2 TOPN b2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN3 TOPN b2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN4 TOPN b2n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN5 TOPN b1n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN6 TOPN b1n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN7 TOPN b0n sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
XCN8 TOPN bsn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85

* bottom-plate parasitics, 5 % of each capacitor, and the top-plate wire
CBP2 b2p VSS 10f
CBP1 b1p VSS 5f
CBP0 b0p VSS 2.5f
CBPS bsp VSS 2.5f
CTP TOPP VSS 10f
CBN2 b2n VSS 10f
CBN1 b1n VSS 5f
CBN0 b0n VSS 2.5f
CBNS bsn VSS 2.5f
CTN TOPN VSS 10f

* track U, V1 and V2 on the bottom plates during P2
XTP2 V1P b2p P2 VDD VSS wavsti_swboot
XTP1 UP b1p P2 VDD VSS wavsti_swboot
XTP0 V2P b0p P2 VDD VSS wavsti_swboot
XTPS V2P bsp P2 VDD VSS wavsti_swboot
XTN2 V1N b2n P2 VDD VSS wavsti_swboot
XTN1 UN b1n P2 VDD VSS wavsti_swboot
XTN0 V2N b0n P2 VDD VSS wavsti_swboot
XTNS V2N bsn P2 VDD VSS wavsti_swboot

* Reset the top plates to VCM, opened first by P2E.
XBTOP P2E gtop VCM VDD VSS wavsti_boost
XRP TOPP gtop VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 400 fF settles in well under a tick
XRN TOPN gtop VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Lift the reference switch gates by VQN, not VCM, so that the switches on
* VQN see no more than VDD from gate to channel.
XBP2 QP2 gp2 VQN VDD VSS wavsti_boost
XBN2 QN2 gn2 VQN VDD VSS wavsti_boost
XBP1 QP1 gp1 VQN VDD VSS wavsti_boost
XBN1 QN1 gn1 VQN VDD VSS wavsti_boost
XBP0 QP0 gp0 VQN VDD VSS wavsti_boost
XBN0 QN0 gn0 VQN VDD VSS wavsti_boost
XBCV CV gcv VQN VDD VSS wavsti_boost

* reference switches, sized with their capacitors
XSP2P b2p gp2 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W in step with its capacitor for equal settling
XSP2N b2p gn2 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2N b2n gp2 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN2P b2n gn2 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP1P b1p gp1 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP1N b1p gn1 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1N b1n gp1 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN1P b1n gn1 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP0P b0p gp0 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSP0N b0p gn0 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN0N b0n gp0 VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSN0P b0n gn0 VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* spare units, opposite references while CV is high
XSPS bsp gcv VQN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSNS bsn gcv VQP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends wavsti_sar
