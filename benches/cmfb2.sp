WAVSTI integrator 2 common-mode loop gain in P2 and P1
.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota2.spice
.include ../ip/int2.spice

* The common-mode loop is broken between the feedback network's CMFB port
* and the amplifier's, the gates of xm6p and xm6n, by a Tian probe: one run
* injects a series voltage, one a shunt current, and the two give the return
* ratio whatever the impedances at the break. The differential loop stays
* closed through the capacitor network.
*
* Every node that holds only charge gets its DC through an inductor of 1 TH,
* which is open at every frequency analysed. The control node's source is a
* servo that puts the outputs at VCM, as the switching does in the modulator.
.param phase=2 acv=1 aci=0 acf=0 shunt=1e-18
.param on1={phase == 1 ? vdd : 0} on2={phase == 2 ? vdd : 0}

* supply and references through real impedances
vdd vdd 0 {vdd}
vcm vcms 0 0.8
rcm vcms vcm 50
vcmi vcmis 0 0.5
rcmi vcmis vcmi 50

xbias pb1 pb2 nb vdd 0 wavsti_bias

* static phases through 50 ohm
vp1 p1s 0 {on1}
vp1e p1es 0 {on1}
vp2 p2s 0 {on2}
vrst rsts 0 0
rp1 p1s p1 50
rp1e p1es p1e 50
rp2 p2s p2 50
rrst rsts rst 50

* V1 from integrator 1 at VCM
rv1p vcm inp 200
rv1n vcm inn 200

* amplifier and its common-mode feedback, joined through the probe
xota vgb vga outp outn cmfbgate pb2 rst vdd 0 wavsti_ota2
xcmfb outp outn cmfbsense vcm pb2 p1 p2 rst vdd 0 wavsti_cmfb2
xnet inp inn outp outn vga vgb vcm vcmi p1 p1e p2 rst vdd 0 wavsti_int2_net
vprobe cmfbgate cmfbsense dc 0 ac {acv}
iprobe 0 cmfbsense dc 0 ac {aci}

* The first stage's common-mode pole is read as the closed-loop bandwidth of
* its own resistor loop: a common-mode current goes into the first-stage
* outputs and the load gates are read. The loads take gm times the gate
* voltage, so that voltage over its 1 kHz value is T/(1 + T) of that loop.
* The amplifier's outputs are held at AC ground by 1 F, because through the
* Miller capacitors the output loop meets the first stage with its outputs
* shorted, and because this keeps the output loop and the network out of it.
ifirstp 0 xota.xp dc 0 ac {acf}
ifirstn 0 xota.xn dc 0 ac {acf}
choldp outp 0 {shunt}
choldn outn 0 {shunt}

* DC of the charge-held nodes
eservo hold 0 value={max(0, min(vdd, 1.1 + 1000*((v(outp) + v(outn))/2 - 0.8)))}
lhold hold cmfbgate 1t
lvga vga vcmi 1t
lvgb vgb vcmi 1t

* hold the charge of each gate booster's capacitor
vkb1 xnet.xboost2.top kb1 {vdd}
lkb1 kb1 xnet.xboost2.bot 1t
vkb2 xcmfb.xboost1.top kb2 {vdd}
lkb2 kb2 xcmfb.xboost1.bot 1t

* load the outputs with the SAR's 2C a side, tracking in P2 only
* The tracking switch is the kit device with its gate at the bootstrap level.
vtrack track 0 {phase == 2 ? 0.8 + 0.9*vdd : 0}
xtrackp outp track sarp 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xtrackn outn track sarn 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
csarbp sarp 0 5f
csarbn sarn 0 5f
cwsarp outp 0 20f
cwsarn outn 0 20f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* loop in each configuration: voltage injection, then current injection
foreach configuration 2 1
  alterparam phase = $configuration
  alterparam acv = 1
  alterparam aci = 0
  reset
  op
  let level = v(cmfbgate)
  let common = (v(outp) + v(outn))/2
  let offset = (v(cmfbgate) - v(pb2))*1000
  echo "p{$configuration}: control node $&level V, output common mode $&common V"
  echo "p{$configuration}: control node $&offset mV from its nominal level"
  ac dec 40 1k 1g
  let tv = -v(cmfbsense)/v(cmfbgate)
  set voltage_plot = $curplot
  alterparam acv = 0
  alterparam aci = 1
  reset
  ac dec 40 1k 1g
  let into_load = -i(vprobe)
  let into_driver = 1 + i(vprobe)
  let ti = into_driver/into_load
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  set table = loop_p{$configuration}.txt
  wrdata $table t

  * first stage's own common-mode loop, outputs held
  alterparam aci = 0
  alterparam acf = 1
  alterparam shunt = 1
  reset
  ac dec 40 1k 1g
  let gate = v(xota.lg)
  set table = pole_p{$configuration}.txt
  wrdata $table gate
  alterparam acf = 0
  alterparam shunt = 1e-18
end
.endc
.end
