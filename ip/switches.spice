* WAVSTI switch cells

* Bootstrapped NMOS switch: on while CK is high, gate held about VDD above IN.
* The main device's gate sits above VDD while on, but its channel is inverted,
* so the oxide sees the bootstrap voltage only. The gate pull-down is cascoded
* and its middle node is lifted to VDD while on, so no drain-source pair sees
* more than VDD. A cascode node a threshold below VDD would leave the cascode
* 2.0 V from drain to source with IN at 1.35 V and a 1.6 V supply. The cascode
* sits in its own p-well in a deep n-well at VDD, with its body on the middle
* node. On the substrate its body was VDD below its source while on, beyond
* the models' 1.95 V at a 2.0 V supply.
.subckt wavsti_swboot IN OUT CK VDD VSS

* make the clock complement
Xckbp ckb CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: rises after the plate ground
Xckbn ckb CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make a slow-falling copy for the bottom-plate ground
* The bottom plate stays grounded until the capacitor has shared its charge
* with the gate. Released any earlier, it is pulled 0.2 to 0.5 V below ground.
* The long pull-down has its gate on VDD. Gated by CK, its channel charge
* kicked ckground 77 mV below ground at every falling edge.
Xgroundp ckground CK VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rises ahead of ckb, so the plate is grounded first at turn-off
Xgroundn ckground CK groundlo VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so CK's fall kicks ckground little
Xgroundl groundlo VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the slow fall. At L = 1 the plate was released before the gate had its charge

* bootstrap capacitor, bottom plate on the driven node
Xcboot top bot sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 206 fF, about eight times the gate node
Cbotpar bot VSS 10f

* charge it to VDD while off
Xcharge top gate VDD top sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor within a tick
Xground bot ckground VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the gate falls with the capacitor first

* place it between IN and the gate while on
Xlift gate sel top top sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: full VDD across it. Wide, so the gate follows the capacitor down at turn-off
Xselhi sel CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xselck sel CK bot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xselg sel gate bot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xinput IN gate bot VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow: it briefly joins IN to the grounded plate at turn-off

* pull the gate down while off, cascoded
Xoffhi gate VDD mid mid sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ cascode in its own p-well, gate at VDD. 0.8 um: at 1 um, free of body effect, it pulled the bottom plate 3 mV further below ground at turn-off
Xofflo mid ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ acts after the plate ground, since ckb rises later
Xmidup mid ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ lifts the cascode node to VDD while on
Xmidcap VSS mid VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate capacitor: the clock edges kicked the bare node 0.1 V above VDD

* main switch
Xmain IN gate OUT VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 180 ohm worst at slow_cold
.ends wavsti_swboot

* Gate booster: G is at VSS while CK is low and about VDD + VCM while CK is
* high. It is the bootstrap above with VCM in place of the signal, so the
* switches it drives see about VDD from gate to channel on any node near VCM.
.subckt wavsti_boost CK G VCM VDD VSS

* make the clock complement
Xckbp ckb CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum: rises after the plate ground
Xckbn ckb CK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* make a slow-falling copy for the bottom-plate ground
* The bottom plate stays grounded until the capacitor has shared its charge
* with the gate. Released any earlier, it is pulled 0.2 to 0.5 V below ground.
* The long pull-down has its gate on VDD. Gated by CK, its channel charge
* kicked ckground 77 mV below ground at every falling edge.
Xgroundp ckground CK VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rises ahead of ckb with the hold's gate on ckground. At 1.25 um the cascode saw 95 mV over the supply at turn-off, at 1.75 um Xselg 50 mV
Xgroundn ckground CK groundlo VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so CK's fall kicks ckground little
Xgroundl groundlo VDD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the slow fall. At L = 1 the plate was released before the gate had its charge

* boost capacitor
* Its charge is shared with about 60 fF on G at a full gate load. With low
* capacitance at ss, 125 C and 1.6 V, 525 fF left 614 ohm in the boosted switch.
Xcboost top bot sky130_fd_pr__cap_mim_m3_1 W=18 L=18 $ 660 fF, 529 ohm there
Cbotpar bot VSS 25f

* charge it to VDD while CK is low
Xcharge top G VDD top sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ refills the capacitor within a tick
Xground bot ckground VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ holds the plate while the gate pull-down drains the capacitor at turn-off. At 2 um the plate fell 49 mV below ground

* Hold the plate harder while the capacitor shares its charge with G. ckground
* is already halfway down then, and with the drawn gate load the plate fell
* 116 mV below ground at slow_cold. The stack conducts only while CK and
* ckground are both high, so it is off at turn-off, where a faster plate ground
* would leave G above the plate by more than the supply.
Xholdck bot CK hold VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ with Xholdgr, as a 1 um device: plate 64 mV below ground; 3 um loads ckground too much for the turn-off order
Xholdgr hold ckground VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches Xholdck

* lift its bottom plate to VCM while CK is high
Xlift G sel top top sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt: full VDD across it
Xselhi sel CK VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xselck sel CK bot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xselg sel G bot VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum
Xinput VCM G bot VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the bottom plate

* pull G down while CK is low, cascoded
* The cascode node must be held while CK is high. Left floating it drifted
* above VDD in simulation, and the lower device then saw up to 2.7 V.
Xoffhi G VDD mid VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode, gate at VDD
Xofflo mid ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ acts after the plate ground, since ckb rises later
Xmidup VDD CK mid VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lifts the cascode node to a threshold below VDD while on
.ends wavsti_boost
