* WAVSTI phase generator

* Gates
.subckt wavsti_inv A Y VDD VSS wn=0.42 wp=0.84
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends wavsti_inv

.subckt wavsti_nor2 A B Y VDD VSS
* series PMOS doubled to match the inverter's pull-up
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XMPB Y B X VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends wavsti_nor2

.subckt wavsti_nor3 A B C Y VDD VSS
* three PMOS in series, each three times the inverter's
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA X1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPB X2 B X1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
XMPC Y C X2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends wavsti_nor3

* Slow non-inverting delay of about 2 ns at typical
.subckt wavsti_delay A Y VDD VSS
* long channels set the delay; the MIM load keeps it from resting on wiring
XMN1 M A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP1 M A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XC1 M VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XI2 M Y VDD VSS wavsti_inv
.ends wavsti_delay

* Late edge: rises with A, falls one delay after it
.subckt wavsti_late A Y VDD VSS
XD A AD VDD VSS wavsti_delay
XN A AD YB VDD VSS wavsti_nor2
XI YB Y VDD VSS wavsti_inv
.ends wavsti_late

* Switch driver
.subckt wavsti_drv A Y VDD VSS
* fan-out of four into up to 1 pF of switch gates and bootstrap clocks
XI1 A M VDD VSS wavsti_inv wn=0.84 wp=1.68
XI2 M Y VDD VSS wavsti_inv wn=3.36 wp=6.72
.ends wavsti_drv

* Phase generator
.subckt wavsti_phases P1REQ P2REQ P3REQ P4REQ DREQ SARREQ B2 B1 B0 RSTREQ
+ P1 P1E P2 P2E P3E P3DP P3DN P4 CV QP2 QP1 QP0 QN2 QN1 QN0 SARGO RST VDD VSS

* invert the requests
XIP1 P1REQ P1B VDD VSS wavsti_inv
XIP2 P2REQ P2B VDD VSS wavsti_inv
XIP3 P3REQ P3B VDD VSS wavsti_inv
XIP4 P4REQ P4B VDD VSS wavsti_inv
XID DREQ DB VDD VSS wavsti_inv
XIDD DB DD VDD VSS wavsti_inv

* sample and transfer: each early phase waits one delay past the other's late edge
XN1E P1B P2LD P1EI VDD VSS wavsti_nor2
XL1 P1EI P1L VDD VSS wavsti_late
XD1 P1L P1LD VDD VSS wavsti_delay
XN2E P2B P1LD P2EI VDD VSS wavsti_nor2
XL2 P2EI P2L VDD VSS wavsti_late
XD2 P2L P2LD VDD VSS wavsti_delay

* DAC sample and dump
XN3E P3B P4D P3EI VDD VSS wavsti_nor2
XL3 P3EI P3L VDD VSS wavsti_late
XD3 P3L P3LD VDD VSS wavsti_delay
XN4 P4B P3LD P4I VDD VSS wavsti_nor2
XD4 P4I P4D VDD VSS wavsti_delay
XI3L P3L P3LB VDD VSS wavsti_inv

* DAC polarity
XNDP P3LB DB P3DPI VDD VSS wavsti_nor2
XNDN P3LB DD P3DNI VDD VSS wavsti_nor2

* SAR bits: break before make between the two references of each bit
XICV P1EI CVB VDD VSS wavsti_inv
XIB2 B2 B2B VDD VSS wavsti_inv
XIB1 B1 B1B VDD VSS wavsti_inv
XIB0 B0 B0B VDD VSS wavsti_inv
XIB2D B2B B2D VDD VSS wavsti_inv
XIB1D B1B B1D VDD VSS wavsti_inv
XIB0D B0B B0D VDD VSS wavsti_inv
XNP2 CVB B2B QN2I QP2I VDD VSS wavsti_nor3
XNN2 CVB B2D QP2I QN2I VDD VSS wavsti_nor3
XNP1 CVB B1B QN1I QP1I VDD VSS wavsti_nor3
XNN1 CVB B1D QP1I QN1I VDD VSS wavsti_nor3
XNP0 CVB B0B QN0I QP0I VDD VSS wavsti_nor3
XNN0 CVB B0D QP0I QN0I VDD VSS wavsti_nor3

* hold the first comparison until the bit switches have closed
XISR SARREQ SARB VDD VSS wavsti_inv
XDCV P1EI CVD VDD VSS wavsti_delay
XICVD CVD CVDB VDD VSS wavsti_inv
XNSG SARB CVDB SARGOI VDD VSS wavsti_nor2

* drivers
XO1 P1L P1 VDD VSS wavsti_drv
XO1E P1EI P1E VDD VSS wavsti_drv
XO2 P2L P2 VDD VSS wavsti_drv
XO2E P2EI P2E VDD VSS wavsti_drv
XO3E P3EI P3E VDD VSS wavsti_drv
XO3P P3DPI P3DP VDD VSS wavsti_drv
XO3N P3DNI P3DN VDD VSS wavsti_drv
XO4 P4I P4 VDD VSS wavsti_drv
XOCV CVB CVI VDD VSS wavsti_inv
XOCVD CVI CV VDD VSS wavsti_drv
XOQP2 QP2I QP2 VDD VSS wavsti_drv
XOQP1 QP1I QP1 VDD VSS wavsti_drv
XOQP0 QP0I QP0 VDD VSS wavsti_drv
XOQN2 QN2I QN2 VDD VSS wavsti_drv
XOQN1 QN1I QN1 VDD VSS wavsti_drv
XOQN0 QN0I QN0 VDD VSS wavsti_drv
XORB RSTREQ RSTB VDD VSS wavsti_inv
XORS RSTB RSTI VDD VSS wavsti_inv
XOR RSTI RST VDD VSS wavsti_drv
XOSG1 SARGOI SARGOB VDD VSS wavsti_inv
XOSG2 SARGOB SARGO VDD VSS wavsti_inv

* wiring to the blocks
CW1 P1 VSS 20f
CW1E P1E VSS 20f
CW2 P2 VSS 30f
CW2E P2E VSS 20f
CW3E P3E VSS 15f
CW3P P3DP VSS 15f
CW3N P3DN VSS 15f
CW4 P4 VSS 15f
CWCV CV VSS 20f
.ends wavsti_phases
