WAVSTI OTA1 transfer in P2
.include ../../ip/bias.spice
.include ../../ip/ota1.spice
.include ../../ip/int1.spice

* A slow servo moves V1 from zero to each side in turn, and every time point
* gives the input that one output needs. A DC sweep needs gmin stepping at
* every point of this circuit, whatever the servo, and takes minutes.
.param side=1 reach=1.7 ramp=0.5
.param boost={0.925*(vdd + 0.8)} boot={0.8 + 0.9*vdd}

* supplies, references and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vcmi vcmi 0 0.5
Vrefp vrefp 0 1.3
Vrefn vrefn 0 0.3
Vddbias vddbias 0 {vdd}
Xbias pb pb2 nbcmp vddbias 0 wavsti_bias

* P2 with P4, boosted gates at the booster's level
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 {vdd}
Vp3e p3e 0 0
Vp3dp p3dp 0 0
Vp3dn p3dn 0 0
Vp4 p4 0 {vdd}
Vrst rst 0 0
Vgatep2 gatep2 0 {boost}
Vgatep4 gatep4 0 {boost}
Vboot2 boot2 0 {boot}

* Hold the common-mode control node with an integrating servo, 100 /s, so the
* outputs sit at VCM. At 1000 /s the common mode drifts by tens of mV. The
* resistors give each servo a DC gain of 1000 for the operating point, and
* the control node stays within 0.5 V of its nominal level, because an
* operating point of OTA2 was found with it at -4.7 V.
Xota vgn vgp outp outn cmfb pbias pb rst vdd 0 wavsti_ota1
Xcmfb outp outn cmfb vcm pbias p1 p1e p2 rst vdd 0 wavsti_cmfb1
Gcmfb 0 cmfbhold value={1e-4*((v(outp) + v(outn))/2 - 0.8)}
Ccmfb cmfbhold 0 1u
Rcmfb cmfbhold 0 10meg
Ecmfb cmfb 0 value={1.0 + 0.5*tanh(2*v(cmfbhold))}

* Drive the virtual grounds from a second servo, 1 /s times the amplifier's
* gain, about VCMI. The ramp is slow enough that the amplifier's own lag is
* below 0.1 uV.
Vtarget target 0 PWL(0 0 {ramp} {side*reach})
Gdrive 0 drive value={1e-6*(v(target) - v(outp) + v(outn))}
Cdrive drive 0 1u
Rdrive drive 0 1g
Evgn vgn 0 value={0.5 + v(drive)/2}
Evgp vgp 0 value={0.5 - v(drive)/2}

* capacitor array in P2, the input switches off
Xarray vgp vgn outp outn csbotp csbotn vrefp vrefn vcm vcmi p1e p2 p3e p3dp p3dn p4 gatep2 gatep4 rst vdd 0 wavsti_int1_array
Xcsinp csbotp 0 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcsinn csbotn 0 vcm 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* next stages: CS2 of integrator 2, the SAR's 4C tracking
Xcs2swp outp vdd cs2p 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2swn outn vdd cs2n 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xcs2p1 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2p2 vcmi cs2p sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n1 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xcs2n2 vcmi cs2n sky130_fd_pr__cap_mim_m3_1 W=8.3 L=8.3
Xsarswp outp boot2 sarp 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarswn outn boot2 sarn 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xsarp1 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp2 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp3 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarp4 vcm sarp sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn1 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn2 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn3 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Xsarn4 vcm sarn sky130_fd_pr__cap_mim_m3_1 W=4.85 L=4.85
Cloadpar_p cs2p 0 25f
Cloadpar_n cs2n 0 25f
Cwireloadp outp 0 50f
Cwireloadn outn 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear

* ramp V1 down, then up, each from zero
foreach direction -1 1
  alterparam side = $direction
  reset
  tran 2.5m 0.5 0 2.5m
  let vout = v(outp) - v(outn)
  let vin = v(vgn) - v(vgp)
  let outcm = (v(outp) + v(outn))/2
  if $direction < 0
    wrdata ota1_down.txt vout vin outcm
  else
    wrdata ota1_up.txt vout vin outcm
  end
end
.endc
.end
