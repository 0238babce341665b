* WAVSTI modulator core

.subckt wavsti INP INN VREFP VREFN VQP VQN VCM VCMI
+ P1REQ P2REQ P3REQ P4REQ DREQ SARREQ B2 B1 B0 RSTREQ CMPP CMPN VALID VDD VSS

* bias
XBIAS PB1 PB2 NBC VDD VSS wavsti_bias

* phases and switch drivers
XPH P1REQ P2REQ P3REQ P4REQ DREQ SARREQ B2 B1 B0 RSTREQ
+ P1 P1E P2 P2E P3E P3DP P3DN P4 CV QP2 QP1 QP0 QN2 QN1 QN0 SARGO RST VDD VSS wavsti_phases

* loop filter
XI1 INP INN O1P O1N VREFP VREFN VCM VCMI PB1 P1 P1E P2 P3E P3DP P3DN P4 RST VDD VSS wavsti_int1
XI2 O1P O1N O2P O2N VCM VCMI PB2 P1 P1E P2 RST VDD VSS wavsti_int2

* quantizer: the array forms S = U + 2 V1 + V2 on its own plates
XSAR INP INN O1P O1N O2P O2N VQP VQN VCM P2 P2E CV QP2 QP1 QP0 QN2 QN1 QN0 TOPP TOPN VDD VSS wavsti_sar
XDLY SARGO CMPCLK NBC VDD VSS wavsti_sardly
* TOPN goes to the comparator's INP, so CMPP high means S lies above the
* trial threshold and the bit is kept
XCMP TOPN TOPP CMPCLK NBC CMPP CMPN VALID VDD VSS wavsti_cmp

* wiring between the blocks
CWO1P O1P VSS 30f
CWO1N O1N VSS 30f
CWO2P O2P VSS 20f
CWO2N O2N VSS 20f
CWINP INP VSS 30f
CWINN INN VSS 30f
.ends wavsti
