WAVSTI integrator 2 loop gain
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* static phases through 50 ohm, P2 configuration first
vp1 p1s 0 0
vp1e p1es 0 0
vp2 p2s 0 {vdd}
vrst rsts 0 0
rp1 p1s p1 50
rp1e p1es p1e 50
rp2 p2s p2 50
rrst rsts rst 50

* V1 from integrator 1 at VCM
rv1p vcm inp 200
rv1n vcm inn 200

* integrator 2, broken at the OTA inputs
xnet inp inn outp outn yga ygb vcm vcmi p1 p1e p2 rst vdd 0 wavsti_int2_net
xota xgb xga outp outn vcm pb2 p1 p2 rst vdd 0 wavsti_ota2

* differential injection: series voltage, then shunt current
vza xga yga dc 0 ac 0
vzb xgb ygb dc 0 ac 0
iza 0 xga dc 0 ac 0
izb 0 xgb dc 0 ac 0

* operating point of the switched-capacitor nodes
* Inductors of 1 TH give each node that holds only charge the DC value that the
* clocked circuit settles to; they are open circuits at every frequency analysed.
lxga xga vcmi 1t
lxgb xgb vcmi 1t
lop outp vcm 1t
lon outn vcm 1t
lcmfb xota.cmfb pb2 1t

* charge of each gate booster's capacitor, which a DC solution does not hold
vkb1 xnet.xboost2.top kb1 {vdd}
lkb1 kb1 xnet.xboost2.bot 1t
vkb2 xota.xboost1.top kb2 {vdd}
lkb2 kb2 xota.xboost1.bot 1t
vkb3 xota.xboost2.top kb3 {vdd}
lkb3 kb3 xota.xboost2.bot 1t
vkb4 xota.xboostr.top kb4 {vdd}
lkb4 kb4 xota.xboostr.bot 1t

* load of P2: the SAR's 2C a side, removed in P1
rsarp outp sarp 1
rsarn outn sarn 1
xsarp1 sarp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarp2 sarp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn1 sarn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn2 sarn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
csarbp sarp 0 5f
csarbn sarn 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margin of the OTA2 branches (P2 configuration)
op
let worst = 10
let margin = abs(@m.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmb1 margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xmb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmb3.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmb3 margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xmt margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xm1p margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm1n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xm1n margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm3p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3p.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm3p margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm3n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm3n.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm3n margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm5p.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5p.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm5p margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm5n.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xm5n.msky130_fd_pr__nfet_01v8[vdsat])
echo "xm5n margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm6p.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm6p.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xm6p margin $&margin V"
if margin < worst
  let worst = margin
end
let margin = abs(@m.xota.xm6n.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xm6n.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "xm6n margin $&margin V"
if margin < worst
  let worst = margin
end
echo "ota_sat_margin_v = $&worst"

* P2 configuration: inject voltage, then current
alter @vza[acmag] = 0.5
alter @vzb[acmag] = 0.5
alter @vza[acphase] = 180
ac dec 20 1k 1g
alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iza[acmag] = 0.5
alter @izb[acmag] = 0.5
alter @iza[acphase] = 180
ac dec 20 1k 1g

* combine the two (Middlebrook) and write T
let tv = -(ac1.v(ygb) - ac1.v(yga))/(ac1.v(xgb) - ac1.v(xga))
let ir = ac2.i(vzb) - ac2.i(vza)
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_p2.txt t

* P1 configuration: CS2 off the virtual grounds, no SAR load
alter vp1 dc = $&vdd
alter vp1e dc = $&vdd
alter vp2 dc = 0
alter rsarp = 1e12
alter rsarn = 1e12
alter @iza[acmag] = 0
alter @izb[acmag] = 0
alter @vza[acmag] = 0.5
alter @vzb[acmag] = 0.5
ac dec 20 1k 1g
alter @vza[acmag] = 0
alter @vzb[acmag] = 0
alter @iza[acmag] = 0.5
alter @izb[acmag] = 0.5
ac dec 20 1k 1g
let tv = -(ac3.v(ygb) - ac3.v(yga))/(ac3.v(xgb) - ac3.v(xga))
let ir = ac4.i(vzb) - ac4.i(vza)
let ti = ir/(1 - ir)
let t = (tv*ti - 1)/(tv + ti + 2)
wrdata loop_p1.txt t
.endc
.end
