WAVSTI bias start-up
.include ../ip/bias.spice

* supply, ramped from 0 V in the transient
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 5u {vdd})

xbias pb1 pb2 nb vdd 0 wavsti_bias

* loads: OTA1 and OTA2 tail mirrors, comparator tail
xload1 0 pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=2 nf=1 ad=31.3 as=31.3 pd=216.6 ps=216.6
xload2 0 pb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=1 ad=13.9 as=13.9 pd=96.6 ps=96.6
xload3 vdd nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* replica of a PB_OTA1 consumer reads the reference current
xreplica sense pb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense sense 0 0

.control
set num_threads=1

* print the operating point at full supply
* Only the branches that are not diodes can leave saturation.
op
show m : id vds vdsat
let worst = 10
foreach device xmp1 xmp3
  let margin = abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  if margin < worst
    let worst = margin
  end
end
foreach device xmn2 xmn4 xmn5
  let margin = abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  if margin < worst
    let worst = margin
  end
end
echo "sat_margin_v = $&worst"
let kick = abs(@m.xbias.xms3.msky130_fd_pr__nfet_01v8[id])*1e9
echo "start-up kick current (nA): $&kick"

* check that the poly resistor is noisy
noise v(pb1) vdd dec 10 1k 1meg 1
let rnoise = onoise_total_r.xbias.xr1.rbody*1e6
echo "rnoise_uv = $&rnoise"

* ramp the supply from 0 V and record the replica current
tran 20n 40u
let iref = i(vsense)
set wr_singlescale
set wr_vecnames
wrdata startup.txt iref
.endc
.end
