WAVSTI OTA2 transfer in P2
.include ../../ip/switches.spice
.include ../../ip/bias.spice
.include ../../ip/ota2.spice
.include ../../ip/int2.spice

* The ramps and servos are those of ota1_transfer.sp.
.param side=1 reach=1.7 ramp=0.5

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vcmi vcmi 0 0.5
Xbias pb1 pb2 nb vdd 0 wavsti_bias

* phases in P2
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 {vdd}
Vrst rst 0 0

* integrator 2 in P2 with V1 at zero
Xota vgb vga outp outn cmfb pb2 rst vdd 0 wavsti_ota2
Xcmfb outp outn cmfb vcm pb2 p1 p2 rst vdd 0 wavsti_cmfb2
Xnet vcm vcm outp outn vga vgb vcm vcmi p1 p1e p2 rst vdd 0 wavsti_int2_net

* Hold the P2 booster's capacitor at VDD, as charged, because it has no DC
* path while its clock is high. Over a ramp of 0.5 s the junctions alone would
* drain it to 0.97 V, and a 1 TH inductor in place of this source stops the
* transient at 35 us.
Vkeep xnet.xboost2.top xnet.xboost2.bot {vdd}

* common-mode control node, servo about the PB level
Gcmfb 0 cmfbhold value={1e-4*((v(outp) + v(outn))/2 - 0.8)}
Ccmfb cmfbhold 0 1u
Rcmfb cmfbhold 0 10meg
Ecmfb cmfb 0 value={v(pb2) + 0.5*tanh(2*v(cmfbhold))}

* virtual grounds about VCMI, driven from the output servo
Vtarget target 0 PWL(0 0 {ramp} {side*reach})
Gdrive 0 drive value={1e-6*(v(target) - v(outp) + v(outn))}
Cdrive drive 0 1u
Rdrive drive 0 1g
Evgb vgb 0 value={0.5 + v(drive)/2}
Evga vga 0 value={0.5 - v(drive)/2}

* load: the SAR's 2C a side, tracking
Vtrack track 0 {0.8 + 0.9*vdd}
Xtrackp outp track sarp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xtrackn outn track sarn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
Csarbp sarp 0 5f
Csarbn sarn 0 5f
Cwsarp outp 0 20f
Cwsarn outn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* ramp V2 down, then up, each from zero
foreach direction -1 1
  alterparam side = $direction
  reset
  tran 2.5m 0.5 0 2.5m
  let vout = v(outp) - v(outn)
  let vin = v(vgb) - v(vga)
  let outcm = (v(outp) + v(outn))/2
  if $direction < 0
    wrdata ota2_down.txt vout vin outcm
  else
    wrdata ota2_up.txt vout vin outcm
  end
end
.endc
.end
