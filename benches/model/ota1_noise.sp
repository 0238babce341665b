WAVSTI OTA1 noise in P2
.include ../../ip/bias.spice
.include ../../ip/ota1.spice
.option sparse

* The loop of integrator 1 in P2 with P4, built of ideal capacitors between
* the virtual grounds, the outputs and AC ground, so that only the amplifier
* and its bias make noise. Switches that are on are shorts, since their kT/C
* noise is counted apart, and the DC paths are inductors and servos, which
* make none. The model replaces these values with those of the netlist.
.func mim(w, l) {sw_cap_mim_ca*(w + sw_cap_mim_dw*1e6)*(l + sw_cap_mim_dw*1e6)}
.param c_vgp_0={8*mim(8.3, 8.3)} c_vgn_0={8*mim(8.3, 8.3)}
.param c_vgp_outp={7*mim(8.3, 8.3)} c_vgn_outn={7*mim(8.3, 8.3)}
.param c_vgp_vgn=0 c_outp_outn=0 c_vgp_outn=0 c_vgn_outp=0 c_outp_0=0 c_outn_0=0

* next stages: CS2 of integrator 2 with its plate load, the SAR's 4C, wiring
.param c_load={2*mim(8.3, 8.3) + 25f + 4*mim(4.85, 4.85) + 50f}

* supplies and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Vcmi vcmi 0 0.5
Vddbias vddbias 0 {vdd}
Xbias pb pb2 nbcmp vddbias 0 wavsti_bias

* phases in P2
Vp1 p1 0 0
Vp2 p2 0 {vdd}
Vrst rst 0 0

* Drive the amplifier's inputs from the virtual grounds through a test source
* in antiphase, so that the noise referred to it is the amplifier's own
* differential input noise.
Vtest test 0 dc 0 ac 1
Einp inp vgn test 0 0.5
Einn inn vgp test 0 -0.5
Xota inp inn outp outn cmfb pbias pb rst vdd 0 wavsti_ota1
Xcmfb outp outn cmfb vcm pbias p1 p1 p2 rst vdd 0 wavsti_cmfb1

* common-mode control node, servo as in ota1_transfer.sp
Gcmfb 0 cmfbhold value={1e-4*((v(outp) + v(outn))/2 - 0.8)}
Ccmfb cmfbhold 0 1u
Rcmfb cmfbhold 0 10meg noisy=0
Ecmfb cmfb 0 value={1.0 + 0.5*tanh(2*v(cmfbhold))}

* virtual grounds at VCMI for the operating point
Lvgp vgp vcmi 1t
Lvgn vgn vcmi 1t

* capacitor network
c_vgp_0 vgp 0 {c_vgp_0}
c_vgn_0 vgn 0 {c_vgn_0}
c_vgp_outp vgp outp {c_vgp_outp}
c_vgn_outn vgn outn {c_vgn_outn}
c_vgp_vgn vgp vgn {c_vgp_vgn}
c_outp_outn outp outn {c_outp_outn}
c_vgp_outn vgp outn {c_vgp_outn}
c_vgn_outp vgn outp {c_vgn_outp}
c_outp_0 outp 0 {c_outp_0 + c_load}
c_outn_0 outn 0 {c_outn_0 + c_load}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point and the capacitors as ngspice took them
op
let v1 = v(outp) - v(outn)
let outcm = (v(outp) + v(outn))/2
echo "op_v1 = $&v1"
echo "op_outcm = $&outcm"
foreach capacitor c_vgp_0 c_vgn_0 c_vgp_outp c_vgn_outn c_vgp_vgn c_outp_outn c_vgp_outn c_vgn_outp c_outp_0 c_outn_0
  let value = @{$capacitor}[capacitance]
  echo "$capacitor = $&value"
end

* noise at the virtual grounds, and referred to the amplifier's input
noise v(vgp, vgn) vtest dec 20 1 1g
setplot noise1
wrdata ota1_noise.txt onoise_spectrum inoise_spectrum
.endc
.end
