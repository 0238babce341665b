WAVSTI switch on-resistance over the signal range
.include ../ip/switches.spice

* Budgets at every point: boot 1 kohm (CS of 1 pF behind the 1 kohm source
* settles over 60 time constants in P1), boost and plain NMOS 600 ohm each
* (the series pair with CS stays ten times faster than the P2 loop), lvt PMOS
* 3 kohm (CD of 143 fF in one P3 tick), CMFB switches 50 kohm (200 fF in
* 100 ns).

.param vboot=0.8 vboost=0.8 vnmos=0.4 vpmos=1.3 vtg=0.8 vref=0.9 dv=10m

* supplies and references
Vdd vdd 0 {vdd}
Vcm vcmsrc 0 0.8
Rcm vcmsrc vcm 50

* clock: low for 200 ns to charge the bootstraps, then held high 1.4 us
Vck cksrc 0 PULSE(0 {vdd} 200n 1n 1n 1.5u 3u)
Rck cksrc ck 50
Vckn cknsrc 0 PULSE({vdd} 0 200n 1n 1n 1.5u 3u)
Rckn cknsrc ckn 50

* bootstrapped switch
Vbin bin 0 {vboot}
Vbout bout 0 {vboot-dv}
Xboot bin bout ck vdd 0 wavsti_swboot
Cbload bout 0 1p

* boosted NMOS with its booster at full gate load
Xbooster ck g vcm vdd 0 wavsti_boost
Cgload g 0 30f
Vgin gin 0 {vboost}
Vgout gout 0 {vboost-dv}
Xgsw gin g gout 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* plain NMOS, gate at VDD
Vnin nin 0 {vnmos}
Vnout nout 0 {vnmos-dv}
Xnsw nin ck nout 0 sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt PMOS, gate at VSS
Vpin pin 0 {vpmos}
Vpout pout 0 {vpmos-dv}
Xpsw pout ckn pin vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CMFB output switch: lvt PMOS and plain NMOS in parallel
Vtin tin 0 {vtg}
Vtout tout 0 {vtg-dv}
Xtgp tout ckn tin vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtgn tin ck tout 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CMFB reference and control switch: lvt PMOS alone
Vrin rin 0 {vref}
Vrout rout 0 {vref-dv}
Xref rout ckn rin vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set worst0 = 0
set worst1 = 0
set worst2 = 0
set worst3 = 0
set worst4 = 0
let points = 23
let k = 0
while k < points
  let vb = 0.25 + 1.1*k/(points - 1)
  let vg = 0.6 + 0.4*k/(points - 1)
  let vn = 0.25 + 0.3*k/(points - 1)
  let vp = 1.2 + 0.2*k/(points - 1)
  let vt = 0.25 + 1.1*k/(points - 1)
  let vr = 0.8 + 0.4*k/(points - 1)
  alterparam vboot = $&vb
  alterparam vboost = $&vg
  alterparam vnmos = $&vn
  alterparam vpmos = $&vp
  alterparam vtg = $&vt
  alterparam vref = $&vr
  reset
  tran 1n 1600n 1590n
  let last = length(time) - 1
  let r0 = 0.01/abs(i(vbout)[last])
  let r1 = 0.01/abs(i(vgout)[last])
  let r2 = 0.01/abs(i(vnout)[last])
  let r3 = 0.01/abs(i(vpout)[last])
  let r4 = 0.01/abs(i(vtout)[last])
  let r5 = 0.01/abs(i(vrout)[last])
  echo "point $&k boot $&vb $&r0 boost $&vg $&r1 nmos $&vn $&r2 pmos $&vp $&r3 cmfb $&vt $&r4 $&vr $&r5"
  if r0 > $worst0
    set worst0 = $&r0
  end
  if r1 > $worst1
    set worst1 = $&r1
  end
  if r2 > $worst2
    set worst2 = $&r2
  end
  if r3 > $worst3
    set worst3 = $&r3
  end
  if r4 > $worst4
    set worst4 = $&r4
  end
  if r5 > $worst4
    set worst4 = $&r5
  end
  destroy all
  let k = k + 1
end
echo "boot_ohm = $worst0"
echo "boost_ohm = $worst1"
echo "nmos_ohm = $worst2"
echo "pmos_ohm = $worst3"
echo "cmfb_ohm = $worst4"
.endc
.end
