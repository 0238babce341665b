WAVSTI switch turn-off against the phase generator's non-overlap
.include ../ip/phases.spice
.include ../ip/switches.spice

.param tick=97.65625n period=1562.5n t0=100n

* supplies and references
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50

* requests as the logic registers them: P1 in ticks 0 and 1, P2 in the rest
vp1req p1req 0 pulse(0 {vdd} {t0} 0.2n 0.2n {2*tick-0.2n} {period})
vp2req p2req 0 pulse({vdd} 0 {t0} 0.2n 0.2n {2*tick-0.2n} {period})
xphases p1req p2req 0 0 0 0 0 0 0 0
+ p1 p1e p2 p2e p3e p3dp p3dn p4 cv qp2 qp1 qp0 qn2 qn1 qn0 sargo rst vdd 0 wavsti_phases

* every phase at its drivers' rated load
cp1 p1 0 1p
cp2 p2 0 1p

* bootstrapped switches at the bottom of the input range: integrator 1's
* sampling switch on P1 and a SAR tracking switch on P2
vin ins 0 0.25
rin ins in 2k
cin in 0 0.5p
xbootp1 in outp1 p1 vdd 0 wavsti_swboot
coutp1 outp1 vcm 1p
xbootp2 in outp2 p2 vdd 0 wavsti_swboot
coutp2 outp2 vcm 1p

* boosters: integrator 1's bottom-plate switches on P2, OTA2's switches on P1
xboostp2 p2 gp2 vcm vdd 0 wavsti_boost
xplatep plate1p gp2 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplaten plate1n gp2 vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cplatep plate1p 0 1p
cplaten plate1n 0 1p
xboostp1 p1 gp1 vcm vdd 0 wavsti_boost
xsensep sensep gp1 vcm 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cgp1 gp1 0 30f
csensep sensep 0 0.2p

.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each switch's gate, its two channel ends and the kit's threshold
save vdd p1 p2 in outp1 outp2 vcm plate1p sensep
save xbootp1.gate xbootp2.gate gp2 gp1
save @m.xbootp1.xmain.msky130_fd_pr__nfet_01v8[vth] @m.xbootp2.xmain.msky130_fd_pr__nfet_01v8[vth]
save @m.xplatep.msky130_fd_pr__nfet_01v8[vth] @m.xsensep.msky130_fd_pr__nfet_01v8[vth]

* two samples, so every booster has been charged once before the edges read
tran 0.1n 1.96u

let boot_p1_gate = v(xbootp1.gate)
let boot_p1_ends = v(in) + (v(outp1) - v(in))*(v(outp1) lt v(in))
let boot_p1_vth = @m.xbootp1.xmain.msky130_fd_pr__nfet_01v8[vth]
let boot_p2_gate = v(xbootp2.gate)
let boot_p2_ends = v(in) + (v(outp2) - v(in))*(v(outp2) lt v(in))
let boot_p2_vth = @m.xbootp2.xmain.msky130_fd_pr__nfet_01v8[vth]
let boost_p2_gate = v(gp2)
let boost_p2_ends = v(vcm) + (v(plate1p) - v(vcm))*(v(plate1p) lt v(vcm))
let boost_p2_vth = @m.xplatep.msky130_fd_pr__nfet_01v8[vth]
let boost_p1_gate = v(gp1)
let boost_p1_ends = v(vcm) + (v(sensep) - v(vcm))*(v(sensep) lt v(vcm))
let boost_p1_vth = @m.xsensep.msky130_fd_pr__nfet_01v8[vth]
let supply = v(vdd)
let phase1 = v(p1)
let phase2 = v(p2)
wrdata turnoff.txt supply phase1 phase2 boot_p1_gate boot_p1_ends boot_p1_vth boot_p2_gate boot_p2_ends boot_p2_vth boost_p2_gate boost_p2_ends boost_p2_vth boost_p1_gate boost_p1_ends boost_p1_vth
.endc
.end
