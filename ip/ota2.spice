* WAVSTI OTA2

.subckt wavsti_ota2 INP INN OUTP OUTN CMFB PB RST VDD VSS

* bias the tail from a wide local diode
* A straight PB mirror keeps only 0.12 V beyond saturation under the input pair
* at slow_cold, 1.6 V and VCMI = 0.5 V. The wide diode gives the tail 0.25 V.
xmb1 nb PB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half a PB unit, 5 uA
xmb2 nb nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NB unit
xmb3 pt nb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of xmb2
xmb4 pt pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 0.2 V saturation voltage

* input stage, 10 uA
xmt tail pt VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 2 x xmb4
xm1p xp INP tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ near weak inversion for VCMI = 0.5 V
xm1n xn INN tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xm1p

* hold the first-stage common mode through the resistor pair
xm3p xp lg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt holds xp near 0.6 V, room for xm1p when fast and hot
xm3n xn lg VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as xm3p
xr3p xp lg VSS sky130_fd_pr__res_high_po w=0.35 l=230 $ 230 kohm sets the first-stage gain
xr3n xn lg VSS sky130_fd_pr__res_high_po w=0.35 l=230 $ as xr3p

* output stage, 41 uA a side
xm5p OUTP xp VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ mirrors xm3p, carries what xm6p gives at typical
xm5n OUTN xn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ as xm5p
xm6p OUTP cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 PB units, all under CMFB
xm6n OUTN cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as xm6p

* compensate: Miller capacitor and nulling resistor
xrzp xp zp VSS sky130_fd_pr__res_high_po w=0.69 l=5 $ 2.9 kohm, zero above the crossover
xrzn xn zn VSS sky130_fd_pr__res_high_po w=0.69 l=5 $ as xrzp
xccp zp OUTP sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ 0.6 pF, 9 MHz crossover in P2
xccn zn OUTN sky130_fd_pr__cap_mim_m3_1 w=17 l=17 $ as xccp
cbccp OUTP VSS 30f
cbccn OUTN VSS 30f

* short the first stage in reset
* Without the short the offset drives tens of uA of differential current
* through the output reset switches, and V2 leaves reset 0.1 V off zero.
xsrd xp RST xn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 10 kohm against 115 kohm at xp
.ends wavsti_ota2

* Common-mode feedback of OTA2. CMFB drives the gates of xm6p and xm6n.
.subckt wavsti_cmfb2 OUTP OUTN CMFB VCM PB P1 P2 RST VDD VSS

* sense the output common mode
xcmp cmfb OUTP sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ 100 fF, small against the 0.5 pF load
xcmn cmfb OUTN sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9 $ as xcmp
cbcmp OUTP VSS 5f
cbcmn OUTN VSS 5f

* refresh: VCM - PB in P1, across the sense capacitors in P2
xcsp csip csop sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, half the sense capacitor
xcsn csin cson sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ as xcsp
cbcsp csop VSS 2.5f
cbcsn cson VSS 2.5f

* refresh the VCM side through boosted switches, 6 kohm at worst
* VCM is the one node here that a gate boosted to VDD + VCM leaves within VDD.
xboost1 P1 g1 VCM VDD VSS wavsti_boost
xs1a csop g1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: moves 50 fF in 0.3 ns
xs1b cson g1 VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xs1a

* switch every other node through transmission gates
* The outputs swing from 0.5 to 1.1 V, and PB and the CMFB node sit near 0.6 V
* at slow_cold. A boosted gate would put up to 1.8 V across these switches at
* 1.6 V and 2.1 V at 2.0 V, so they take the phases and their complements.
xp1bp p1b P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives two gates
xp1bn p1b P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2bp p2b P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, drives four gates
xp2bn p2b P2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PB onto the refresh capacitors in P1
xs1cp csip p1b PB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1cn csip P1 PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs1dp csin p1b PB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1dn csin P1 PB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* refresh capacitors across the sense capacitors in P2
xs2cp csip p2b cmfb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2cn csip P2 cmfb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2dp csin p2b cmfb VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2dn csin P2 cmfb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2ap csop p2b OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the upper half of the swing
xs2an csop P2 OUTP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ carries the lower half
xs2bp cson p2b OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xs2ap
xs2bn cson P2 OUTN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as xs2an

* reset: outputs to VCM, CMFB node to PB
* RST is high from power-up and P2 pulses low while it stays high, so these
* switches take RST alone, through lvt PMOS that need no booster.
xrstbp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives 17 um of switch gates
xrstbn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
xsra OUTP rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sinks the few uA of load mismatch
xsrb OUTN rstb VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xsra
xsrc cmfb rstb PB VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives gate charge only
.ends wavsti_cmfb2
