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

* integrator 2, broken at the OTA outputs by a Tian probe driven in antiphase
* One run injects a series voltage and one a shunt current, and the two give
* the differential return ratio whatever the impedances at the break. The CMFB
* senses the OTA outputs ahead of the break, so it stays closed.
xota vgb vga outpa outna cmfb pb2 rst vdd 0 wavsti_ota2
xcmfb outpa outna cmfb vcm pb2 p1 p2 rst vdd 0 wavsti_cmfb2
xnet inp inn outpb outnb vga vgb vcm vcmi p1 p1e p2 rst vdd 0 wavsti_int2_net
vprobep outpb outpa dc 0 ac 0
vproben outnb outna dc 0 ac 0
iprobep 0 outpa dc 0 ac 0
iproben 0 outna dc 0 ac 0

* hold the DC that the switching sets
* Inductors of 1 TH give each node that holds only charge its settled DC
* value, and are open at every frequency analysed.
lvga vga vcmi 1t
lvgb vgb vcmi 1t
loutp outpa vcm 1t
loutn outna vcm 1t
lcmfb cmfb pb2 1t

* hold the charge of each gate booster's capacitor
vkb1 xnet.xboost2.top kb1 {vdd}
lkb1 kb1 xnet.xboost2.bot 1t
vkb2 xcmfb.xboost1.top kb2 {vdd}
lkb2 kb2 xcmfb.xboost1.bot 1t

* load the outputs with the SAR's 2C a side, tracking in P2 only
* The tracking switch is the kit device with its gate at the bootstrap level.
vtrack track 0 {0.8 + 0.9*vdd}
xtrackp outpb track sarp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrackn outnb track sarn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
csarbp sarp 0 5f
csarbn sarn 0 5f
cwsarp outpb 0 20f
cwsarn outnb 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* saturation margin of the OTA2 branches (P2 configuration)
op
let worst = 10
foreach device xmb1 xmt xm1p xm1n xm6p xm6n
  let margin = abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  echo "$device margin $&margin V"
  if margin < worst
    let worst = margin
  end
end
foreach device xm3p xm3n xm5p xm5n
  let margin = abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xota.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
  echo "$device margin $&margin V"
  if margin < worst
    let worst = margin
  end
end
let margin = abs(@m.xota.xmb3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmb3.msky130_fd_pr__nfet_01v8[vdsat])
echo "xmb3 margin $&margin V"
if margin < worst
  let worst = margin
end
echo "ota_sat_margin_v = $&worst"

* loop in each configuration: voltage injection, then current injection
foreach configuration 2 1
  alter @vprobep[acmag] = 0.5
  alter @vproben[acmag] = 0.5
  alter @vproben[acphase] = 180
  alter @iprobep[acmag] = 0
  alter @iproben[acmag] = 0
  ac dec 20 1k 1g
  let tv = -(v(outpa) - v(outna))/(v(outpb) - v(outnb))
  set voltage_plot = $curplot
  if $configuration = 2
    let gain = db((v(outpa) - v(outna))/(v(vgb) - v(vga)))
    let gain_low = gain[0]
    echo "ota_gain_db = $&gain_low"
  end
  alter @vprobep[acmag] = 0
  alter @vproben[acmag] = 0
  alter @iprobep[acmag] = 0.5
  alter @iproben[acmag] = 0.5
  alter @iproben[acphase] = 180
  ac dec 20 1k 1g
  let into_load = i(vproben) - i(vprobep)
  let into_driver = 1 + i(vprobep) - i(vproben)
  let ti = into_driver/into_load
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  wrdata loop_p{$configuration}.txt t

  * switch to P1: CS2 off the virtual grounds, SAR not tracking
  alter vp1 dc = $&vdd
  alter vp1e dc = $&vdd
  alter vp2 dc = 0
  alter vtrack dc = 0
end
.endc
.end
