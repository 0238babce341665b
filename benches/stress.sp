WAVSTI device stress of the switch cells, boosters and CMFB switches
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

.param tick=97.65625n period=1562.5n t0=200n

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* phases: P2 and RST high from the start, two reset samples, then four samples
* P2 is low in ticks 0 and 1 of every sample, in reset too. P1 starts with the
* first sample after reset.
vp2 p2s 0 pulse({vdd} 0 {t0-6n} 1n 1n {2*tick+6n} {period})
vp1 p1s 0 pulse(0 {vdd} {t0+2*period+2n} 1n 1n {2*tick-8n} {period})
vp1e p1es 0 pulse(0 {vdd} {t0+2*period+2n} 1n 1n {2*tick-10n} {period})
vrst rsts 0 pwl(0 {vdd} {t0+2*period-6n} {vdd} {t0+2*period-5n} 0)
rp2 p2s p2 50
rp1 p1s p1 50
rp1e p1es p1e 50
rrst rsts rst 50

* V1 takes V2 to +0.56 V, holds, takes it to -0.56 V and holds
* Each output of V2 then sits near 0.52 V and near 1.08 V for a whole P2.
vv1 v1 0 pwl(0 0 {t0+period+800n} 0 {t0+period+801n} 0.56 {t0+2*period+800n} 0.56 {t0+2*period+801n} 0 {t0+3*period+800n} 0 {t0+3*period+801n} -1.12 {t0+4*period+800n} -1.12 {t0+4*period+801n} 0)
ev1p v1ps vcm v1 0 0.5
ev1n v1ns vcm v1 0 -0.5
r1p v1ps inp 200
r1n v1ns inn 200

* integrator 2 with OTA2, loaded by the SAR's 2C a side
xdut inp inn outp outn vcm vcmi pb2 p1 p1e p2 rst vdd 0 wavsti_int2
xsarp1 outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarp2 outp vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn1 outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn2 outn vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* bootstrapped input switches at both ends of the input range, onto CS
* The sources are 0.5 pF behind 2 kohm, as the worst node that a switch tracks.
vbhi bhis 0 1.35
rbhi bhis bhi 2k
cbhi bhi 0 0.5p
xboothi bhi csbotn p1 vdd 0 wavsti_swboot
vblo blos 0 0.25
rblo blos blo 2k
cblo blo 0 0.5p
xbootlo blo csbotp p1 vdd 0 wavsti_swboot

* integrator 1's CS, top plates on VCMI in P1 and on the virtual grounds in P2
* Each virtual ground is CF to the output and OTA1's input capacitance, held
* at VCMI over many samples.
ccsp csbotp cstopp 1p
ccsn csbotn cstopn 1p
xtopcmp cstopp p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopcmn cstopn p1e vcmi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtopvgp cstopp p2 vgp 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtopvgn cstopn p2 vgn 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
cfp vgp vcm 1p
cfn vgn vcm 1p
cotap vgp 0 0.4p
cotan vgn 0 0.4p
rvgp vgp vcmi 100k
rvgn vgn vcmi 100k

* booster at its largest load, integrator 1's CS bottom-plate switches
* As P2 rises, the plates still hold the ends of the input range.
xboost p2 gboost vcm vdd 0 wavsti_boost
xcsvcmp csbotp gboost vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcsvcmn csbotn gboost vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Trapezoidal integration rings for a few steps after each hard edge, which
* reads as spurious peaks of 0.1 to 0.2 V. Gear integration does not.
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every device, as its model instance
set swboot = ( xckbn xgroundn xgroundl xground xselck xselg xinput xoffhi xofflo xmidcap xmain )
set boost = ( xckbn xgroundn xgroundl xground xselck xselg xinput xoffhi xofflo xmidup )
set pmos = ( xckbp xgroundp xcharge xselhi )
set devices = ( xcsvcmp.msky130_fd_pr__nfet_01v8 xcsvcmn.msky130_fd_pr__nfet_01v8 )
foreach device xcmfb.xs1cp xcmfb.xs1dp xcmfb.xs2ap xcmfb.xs2bp xcmfb.xs2cp xcmfb.xs2dp xcmfb.xsra xcmfb.xsrb xcmfb.xsrc
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt )
end
foreach device xnet.xbotp xnet.xbotn xcmfb.xs1a xcmfb.xs1b xcmfb.xs1cn xcmfb.xs1dn xcmfb.xs2an xcmfb.xs2bn xcmfb.xs2cn xcmfb.xs2dn
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__nfet_01v8 )
end
foreach cell xboothi xbootlo xdut.xnet.xsamp xdut.xnet.xsamn xboost xdut.xnet.xboost2 xdut.xcmfb.xboost1
  set devices = ( $devices {$cell}.xlift.msky130_fd_pr__pfet_01v8_lvt )
  foreach device $pmos
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__pfet_01v8 )
  end
end
foreach cell xboothi xbootlo xdut.xnet.xsamp xdut.xnet.xsamn
  set devices = ( $devices {$cell}.xmidup.msky130_fd_pr__pfet_01v8 )
end
foreach cell xboothi xbootlo xdut.xnet.xsamp xdut.xnet.xsamn
  foreach device $swboot
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__nfet_01v8 )
  end
end
foreach cell xboost xdut.xnet.xboost2 xdut.xcmfb.xboost1
  foreach device $boost
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__nfet_01v8 )
  end
end

* integrator 2's plain plate switches beside the boosted ones
set devices = ( $devices xdut.xnet.xprep.msky130_fd_pr__nfet_01v8 xdut.xnet.xpren.msky130_fd_pr__nfet_01v8 )

* keep their terminal voltages
save v(vdd)
foreach device $devices
  save @m.{$device}[vgs] @m.{$device}[vds] @m.{$device}[vbs]
end

tran 1n 9.6u

* envelopes over all devices; Vbs is taken at the physical source
let vgs_env = 0*time
let vgd_env = 0*time
let vds_env = 0*time
let vbs_env = 0*time
foreach device $devices
  let vgs = @m.{$device}[vgs]
  let vds = @m.{$device}[vds]
  let vbs = @m.{$device}[vbs]
  let gs = abs(vgs)
  let gd = abs(vgs - vds)
  let ds = abs(vds)
  let bs = abs(vbs - vds*(vds lt 0))
  let vgs_env = vgs_env + (gs - vgs_env)*(gs gt vgs_env)
  let vgd_env = vgd_env + (gd - vgd_env)*(gd gt vgd_env)
  let vds_env = vds_env + (ds - vds_env)*(ds gt vds_env)
  let vbs_env = vbs_env + (bs - vbs_env)*(bs gt vbs_env)
  let gsmax = vecmax(gs)
  let gdmax = vecmax(gd)
  let dsmax = vecmax(ds)
  let bsmax = vecmax(bs)
  echo "$device gs $&gsmax gd $&gdmax ds $&dsmax bs $&bsmax"
end
let supply = v(vdd)
wrdata stress.txt supply vgs_env vgd_env vds_env vbs_env
.endc
.end
