WAVSTI device stress of the switch cells, boosters and CMFB switches
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice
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

* DAC pulses after reset, P3 in ticks 2 to 14 and P4 in ticks 3 to 15
* Each sample takes the sign that opposes its input, so V1 stays in range.
vp3 p3raw 0 pulse(0 1 {t0+2n} 1n 1n {tick-10n} {2*tick})
vp3e p3eraw 0 pulse(0 1 {t0+2n} 1n 1n {tick-12n} {2*tick})
vp4 p4raw 0 pulse(0 1 {t0+tick+2n} 1n 1n {tick-10n} {2*tick})
bdac dac 0 v = {(time > t0 + 2*period && floor((time - t0)/tick) - 16*floor((time - t0)/period) >= 2) ? 1 : 0}
bodd odd 0 v = {floor((time - t0)/period) - 2*floor((time - t0)/(2*period))}
bp3e p3es 0 v = {vdd*v(dac)*v(p3eraw)}
bp3dp p3dps 0 v = {vdd*v(dac)*v(odd)*v(p3raw)}
bp3dn p3dns 0 v = {vdd*v(dac)*(1 - v(odd))*v(p3raw)}
bp4 p4s 0 v = {vdd*v(dac)*v(p4raw)}
rp3e p3es p3e 50
rp3dp p3dps p3dp 50
rp3dn p3dns p3dn 50
rp4 p4s p4 50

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

* integrator 1 with its array and amplifier as drawn
xota1 vgn vgp o1p o1n cmfb pbias pb1 rst vdd 0 wavsti_ota1
xcmfb1 o1p o1n cmfb vcm pbias p1 p1e p2 rst vdd 0 wavsti_cmfb1
xarray vgp vgn o1p o1n csbotp csbotn vrefp vrefn vcm vcmi p1e p2 p3e p3dp p3dn p4 gatep2 gatep4 rst vdd 0 wavsti_int1_array
xsamplep up csbotp p1 vdd 0 wavsti_swboot
xsamplen un csbotn p1 vdd 0 wavsti_swboot
xboostp2 p2 gatep2 vcm vdd 0 wavsti_boost
xboostp4 p4 gatep4 vcm vdd 0 wavsti_boost

* integrator 2's CS2 and the wiring on V1
co1p o1p 0 0.3p
co1n o1n 0 0.3p

* the SAR array on U, V1 and V2, with the comparator as its load
* The comparator is held in precharge, since the bits are forced.
xsar up un o1p o1n outp outn vqp vqn vcm p2 p2e cv qp2 qp1 qp0 qn2 qn1 qn0 topp topn vdd 0 wavsti_sar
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
set boost = ( xckbn xgroundn xgroundl xground xselck xselg xinput xoffhi xofflo xmidup )
set pmos = ( xckbp xgroundp xcharge xselhi )
set devices = ( )
foreach device xcmfb.xs1cp xcmfb.xs1dp xcmfb.xs2ap xcmfb.xs2bp xcmfb.xs2cp xcmfb.xs2dp xcmfb.xsra xcmfb.xsrb xcmfb.xsrc
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__pfet_01v8_lvt )
end
foreach device xnet.xbotp xnet.xbotn xcmfb.xs1a xcmfb.xs1b xcmfb.xs1cn xcmfb.xs1dn xcmfb.xs2an xcmfb.xs2bn xcmfb.xs2cn xcmfb.xs2dn
  set devices = ( $devices xdut.{$device}.msky130_fd_pr__nfet_01v8 )
end
set bootstraps = ( xsamplep xsamplen xdut.xnet.xsamp xdut.xnet.xsamn )
foreach cell xtp2 xtp1 xtp0 xtps xtn2 xtn1 xtn0 xtns
  set bootstraps = ( $bootstraps xsar.{$cell} )
end
set boosters = ( xboostp2 xboostp4 xdut.xnet.xboost2 xdut.xcmfb.xboost1 )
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

* integrator 1's switches and OTA1's CMFB switches, by their terminal nets
* Both cells are drawn and simulated extracted, where devices are renumbered
* but nets keep their names. Each entry is the device, its drain, gate,
* source and body, after its cell.
set drawn = ( array xcstopcmp cstopp p1e vcmi vss array xcstopcmn cstopn p1e vcmi vss )
set drawn = ( $drawn array xcsvcmp csbotp gatep2 vcm vss array xcsvcmn csbotn gatep2 vcm vss )
set drawn = ( $drawn array xcstopvgp cstopp p2 vgp vss array xcstopvgn cstopn p2 vgn vss )
set drawn = ( $drawn array xcdtopcmp cdtopp p3e vcmi vss array xcdtopcmn cdtopn p3e vcmi vss )
set drawn = ( $drawn array xrefpp cdbotp p3dpb vrefp vdd array xrefnp cdbotp p3dn vrefn vss )
set drawn = ( $drawn array xrefpn cdbotn p3dnb vrefp vdd array xrefnn cdbotn p3dp vrefn vss )
set drawn = ( $drawn array xcdvcmp cdbotp gatep4 vcm vss array xcdvcmn cdbotn gatep4 vcm vss )
set drawn = ( $drawn array xcdtopvgn cdtopp p4 vgn vss array xcdtopvgp cdtopn p4 vgp vss )
set drawn = ( $drawn array xrstout o1p rstb o1n vdd array xrstvgp vgp rst vcmi vss array xrstvgn vgn rst vcmi vss )
set drawn = ( $drawn cmfb1 xrefvcmp swoutp refreshb vcm vdd cmfb1 xrefvcmn swoutn refreshb vcm vdd )
set drawn = ( $drawn cmfb1 xrefpbp swctrlp refreshb pbias vdd cmfb1 xrefpbn swctrln refreshb pbias vdd )
set drawn = ( $drawn cmfb1 xoutpp swoutp p1b o1p vdd cmfb1 xoutnp swoutn p1b o1n vdd )
set drawn = ( $drawn cmfb1 xoutpn swoutp p1 o1p vss cmfb1 xoutnn swoutn p1 o1n vss )
set drawn = ( $drawn cmfb1 xctrlp swctrlp p1eb cmfb vdd cmfb1 xctrln swctrln p1eb cmfb vdd )
set drawn = ( $drawn cmfb1 xrstoutp o1p rstb vcm vdd cmfb1 xrstoutn o1n rstb vcm vdd cmfb1 xrstcmfb cmfb rstb pbias vdd )
set arraynets = ( cstopp cstopn cdtopp cdtopn cdbotp cdbotn p3dpb p3dnb rstb )
set cmfb1nets = ( swoutp swoutn swctrlp swctrln refreshb p1b p1eb rstb )
set outer = ( vdd vcm vcmi vrefp vrefn o1p o1n vgp vgn csbotp csbotn gatep2 gatep4 cmfb pbias p1 p1e p2 p3e p3dp p3dn p4 rst )

* keep their terminal voltages
save v(vdd)
foreach device $devices
  save @m.{$device}[vgs] @m.{$device}[vds] @m.{$device}[vbs]
end
foreach net $arraynets
  save v(xarray.{$net})
end
foreach net $cmfb1nets
  save v(xcmfb1.{$net})
end
foreach net $outer
  save v({$net})
end

* Steps of up to 10 ns away from the edges read within 1 mV of 1 ns steps
* and take half the time.
tran 1n 9.6u 0 10n

* name every net of the two lists with its cell
foreach cell array cmfb1
  foreach net $outer
    let {$cell}_{$net} = v({$net})
  end
  let {$cell}_vss = 0*time
end
foreach net $arraynets
  let array_{$net} = v(xarray.{$net})
end
foreach net $cmfb1nets
  let cmfb1_{$net} = v(xcmfb1.{$net})
end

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

* the drawn cells' switches from their nets, with Vbs at the physical source,
* the terminal nearer the body
let entry = 1
while entry lt $#drawn
  set cell = $drawn[$&entry]
  let field = entry + 1
  set device = x{$cell}.$drawn[$&field]
  let field = entry + 2
  let vd = {$cell}_$drawn[$&field]
  let field = entry + 3
  let vg = {$cell}_$drawn[$&field]
  let field = entry + 4
  let vs = {$cell}_$drawn[$&field]
  let field = entry + 5
  let vb = {$cell}_$drawn[$&field]
  let gs = abs(vg - vs)
  let gd = abs(vg - vd)
  let ds = abs(vd - vs)
  let bd = abs(vb - vd)
let bs = abs(vb - vs)
let bs = bs + (bd - bs)*(bd lt bs)
  let vgs_env = vgs_env + (gs - vgs_env)*(gs gt vgs_env)
  let vgd_env = vgd_env + (gd - vgd_env)*(gd gt vgd_env)
  let vds_env = vds_env + (ds - vds_env)*(ds gt vds_env)
  let vbs_env = vbs_env + (bs - vbs_env)*(bs gt vbs_env)
  let gsmax = vecmax(gs)
  let gdmax = vecmax(gd)
  let dsmax = vecmax(ds)
  let bsmax = vecmax(bs)
  echo "$device gs $&gsmax gd $&gdmax ds $&dsmax bs $&bsmax"
  let entry = entry + 6
end
let supply = v(vdd)
wrdata stress.txt supply vgs_env vgd_env vds_env vbs_env
.endc
.end
