WAVSTI device stress of integrator 1 as drawn
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice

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

* integrator 2's CS2, the SAR's V1 units and the wiring on V1
co1p o1p 0 0.4p
co1n o1n 0 0.4p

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
set bootstraps = ( xsamplep xsamplen )
set boosters = ( xboostp2 xboostp4 )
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
