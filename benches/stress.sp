WAVSTI device stress of integrator 2, the SAR and their switch cells
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice
.include ../ip/sar.spice
.include ../ip/comparator.spice

.param tick=97.65625n period=1562.5n t0=200n

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50
vrefp vrefps 0 1.3
rrefp vrefps vrefp 50
vrefn vrefns 0 0.3
rrefn vrefns vrefn 50
vqp vqps 0 0.943
rqp vqps vqp 50
vqn vqns 0 0.657
rqn vqns vqn 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* phases: P2 and RST high from the start, two reset samples, then four samples
* P2 is low in ticks 0 and 1 of every sample, in reset too. P1 starts with the
* first sample after reset.
vp2 p2s 0 pulse({vdd} 0 {t0-6n} 1n 1n {2*tick+6n} {period})
vp2e p2es 0 pulse({vdd} 0 {t0-8n} 1n 1n {2*tick+8n} {period})
vp1 p1s 0 pulse(0 {vdd} {t0+2*period+2n} 1n 1n {2*tick-8n} {period})
vp1e p1es 0 pulse(0 {vdd} {t0+2*period+2n} 1n 1n {2*tick-10n} {period})
vrst rsts 0 pwl(0 {vdd} {t0+2*period-6n} {vdd} {t0+2*period-5n} 0)
rp2 p2s p2 50
rp2e p2es p2e 50
rp1 p1s p1 50
rp1e p1es p1e 50
rrst rsts rst 50

* SAR bits from CV's rise: 100, then 010 after the first decision, 011 after
* the second and 010 after the third, so every reference switch closes. Each
* bit breaks before it makes.
vcv cvs 0 pulse(0 {vdd} {t0+2*period+3n} 1n 1n {2*tick-11n} {period})
vqp2 qp2s 0 pulse(0 {vdd} {t0+2*period+3n} 1n 1n 40n {period})
vqn2 qn2s 0 pulse(0 {vdd} {t0+2*period+46n} 1n 1n {2*tick-54n} {period})
vqp1 qp1s 0 pulse(0 {vdd} {t0+2*period+46n} 1n 1n {2*tick-54n} {period})
vqn1 qn1s 0 pulse(0 {vdd} {t0+2*period+3n} 1n 1n 40n {period})
vqp0 qp0s 0 pulse(0 {vdd} {t0+2*period+86n} 1n 1n 37n {period})
vqn0a qn0s qn0a pulse(0 {vdd} {t0+2*period+3n} 1n 1n 80n {period})
vqn0b qn0a 0 pulse(0 {vdd} {t0+2*period+126n} 1n 1n {2*tick-134n} {period})
rcv cvs cv 50
rqp2 qp2s qp2 50
rqn2 qn2s qn2 50
rqp1 qp1s qp1 50
rqn1 qn1s qn1 50
rqp0 qp0s qp0 50
rqn0 qn0s qn0 50

* V1 into integrator 2 takes V2 to +0.56 V, holds, takes it to -0.56 V and holds
* Each output of V2 then sits near 0.52 V and near 1.08 V for a whole P2.
vv1 v1 0 pwl(0 0 {t0+period+800n} 0 {t0+period+801n} 0.56 {t0+2*period+800n} 0.56 {t0+2*period+801n} 0 {t0+3*period+800n} 0 {t0+3*period+801n} -1.12 {t0+4*period+800n} -1.12 {t0+4*period+801n} 0)
ev1p v1ps vcm v1 0 0.5
ev1n v1ns vcm v1 0 -0.5
r1p v1ps inp 200
r1n v1ns inn 200

* integrator 2 with OTA2, loaded by the SAR below
xdut inp inn outp outn vcm vcmi pb2 p1 p1e p2 rst vdd 0 wavsti_int2

* input at both ends of its range, swapped over 400 ns in every P2
* The sources are 0.5 pF behind 2 kohm, as the worst node that a switch tracks.
vup ups 0 pwl(0 0.25 {t0+2*period+800n} 0.25 {t0+2*period+1200n} 1.35 {t0+3*period+800n} 1.35 {t0+3*period+1200n} 0.25 {t0+4*period+800n} 0.25 {t0+4*period+1200n} 1.35 {t0+5*period+800n} 1.35 {t0+5*period+1200n} 0.25)
rup ups up 2k
cup up 0 0.5p
vun uns 0 pwl(0 1.35 {t0+2*period+800n} 1.35 {t0+2*period+1200n} 0.25 {t0+3*period+800n} 0.25 {t0+3*period+1200n} 1.35 {t0+4*period+800n} 1.35 {t0+4*period+1200n} 0.25 {t0+5*period+800n} 0.25 {t0+5*period+1200n} 1.35)
run uns un 2k
cun un 0 0.5p

* V1 as integrator 1 makes it: near VCM while the SAR samples in P2, then out
* to 1.1 V of either sign in ticks 3 to 13 of P1, where the DAC drives it
bodd odd 0 v = {floor((time - t0)/period) - 2*floor((time - t0)/(2*period))}
bsarv1 sarv1s 0 v = {(time > t0 + 2*period && floor((time - t0)/tick) - 16*floor((time - t0)/period) >= 3 && floor((time - t0)/tick) - 16*floor((time - t0)/period) < 14) ? 2.2*v(odd) - 1.1 : 0}
rsarv1 sarv1s sarv1 10k
csarv1 sarv1 0 1p
esarv1p sarv1p vcm sarv1 0 0.5
esarv1n sarv1n vcm sarv1 0 -0.5

* the SAR array on U, V1 and V2, with the comparator as its load
* The comparator is held in precharge, since the bits are forced.
xsar up un sarv1p sarv1n outp outn vqp vqn vcm p2 p2e cv qp2 qp1 qp0 qn2 qn1 qn0 topp topn vdd 0 wavsti_sar
xcmp topn topp 0 nb cmpp cmpn valid vdd 0 wavsti_cmp
ccmpp cmpp 0 10f
ccmpn cmpn 0 10f
cvalid valid 0 10f

* Trapezoidal integration rings for a few steps after each hard edge, which
* reads as spurious peaks of 0.1 to 0.2 V. Gear integration does not.
.option method=gear reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every device, as its model instance
set swboot = ( xckbn xgroundn xgroundl xground xselck xselg xinput xoffhi xofflo xmidcap xmain )
set boost = ( xckbn xgroundn xgroundl xground xholdck xholdgr xselck xselg xinput xoffhi xofflo xmidup )
set pmos = ( xckbp xgroundp xcharge xselhi )
set devices = ( )
foreach device xcmfb.xs1cp xcmfb.xs1dp xcmfb.xs2ap xcmfb.xs2bp xcmfb.xs2cp xcmfb.xs2dp xcmfb.xsra xcmfb.xsrb xcmfb.xsrc
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt )
end
foreach device xnet.xbotp xnet.xbotn xcmfb.xs1a xcmfb.xs1b xcmfb.xs1cn xcmfb.xs1dn xcmfb.xs2an xcmfb.xs2bn xcmfb.xs2cn xcmfb.xs2dn
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__nfet_01v8 )
end
set bootstraps = ( xdut.xnet.xsamp xdut.xnet.xsamn )
foreach cell xtp2 xtp1 xtp0 xtps xtn2 xtn1 xtn0 xtns
  set bootstraps = ( $bootstraps xsar.{$cell} )
end
set boosters = ( xdut.xnet.xboost2 xdut.xcmfb.xboost1 )
foreach cell xbtop xbp2 xbn2 xbp1 xbn1 xbp0 xbn0 xbcv
  set boosters = ( $boosters xsar.{$cell} )
end
foreach cell $bootstraps $boosters
  set devices = ( $devices {$cell}.xlift.msky130_fd_pr__pfet_01v8_lvt )
  foreach device $pmos
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__pfet_01v8 )
  end
end
foreach cell $bootstraps
  set devices = ( $devices {$cell}.xmidup.msky130_fd_pr__pfet_01v8 )
  foreach device $swboot
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__nfet_01v8 )
  end
end
foreach cell $boosters
  foreach device $boost
    set devices = ( $devices {$cell}.{$device}.msky130_fd_pr__nfet_01v8 )
  end
end

* integrator 2's plain plate switches beside the boosted ones
set devices = ( $devices xdut.xnet.xprep.msky130_fd_pr__nfet_01v8 xdut.xnet.xpren.msky130_fd_pr__nfet_01v8 )

* the SAR's top-plate and reference switches
foreach device xrp xrn xsp2p xsp2n xsn2n xsn2p xsp1p xsp1n xsn1n xsn1p xsp0p xsp0n xsn0n xsn0p xsps xsns
  set devices = ( $devices xsar.{$device}.msky130_fd_pr__nfet_01v8 )
end

* keep their terminal voltages
save v(vdd)
foreach device $devices
  save @m.{$device}[vgs] @m.{$device}[vds] @m.{$device}[vbs]
end

* Steps of up to 10 ns away from the edges read within 1 mV of 1 ns steps
* and take half the time.
tran 1n 9.6u 0 10n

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
