WAVSTI comparator testbench

.include ../ip/comparator.spice

.param period=40n t0=100n ncyc=120 span=30m centre=0
.param ramp_on=1 trim=0 alt=1.25m
.csparam period={period} t0={t0} ncyc={ncyc}

* supply and bias
VDD vdd 0 {vdd}
VCM vcm0 0 0.8
RCM vcm0 vcm 1k
INB 0 nb 5u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock, high for half a period
VCK ck0 0 PULSE(0 {vdd} {t0} 1n 1n {period/2-1n} {period})
RCK ck0 clk 50

* differential drive, a slow ramp up and down about a centre, then trim plus alternating overdrive
VRAMP ramp 0 PWL(0 {centre-span/2} {t0} {centre-span/2} {t0+ncyc*period} {centre+span/2} {t0+2*ncyc*period} {centre-span/2})
VALT flip 0 PWL(0 0 {t0-period/2} 0 {t0-period/2+1n} {alt} {t0+period/2} {alt} {t0+period/2+1n} {-alt} {t0+3*period/2} {-alt} {t0+3*period/2+1n} {alt}) r={t0-period/2+1n}
BDIF vd 0 V={ramp_on*v(ramp) + (1-ramp_on)*(trim+v(flip))}
BSP sp 0 V={v(vcm)+v(vd)/2}
BSN sn 0 V={v(vcm)-v(vd)/2}
RSP sp bp 50
RSN sn bn 50

* top plates of the SAR array, floating while it converts
CAP bp inp 400f
CAN bn inn 400f
RLP bp inp 1e12
RLN bn inn 1e12
CPP inp 0 20f
CPN inn 0 20f

* comparator with its logic loads
XDUT inp inn clk nb outp outn valid vdd 0 wavsti_cmp
CLP outp 0 10f
CLN outn 0 10f
CLV valid 0 10f

.option reltol=1e-4
.ic v(outp)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk inp inn outp outn valid vd vdd i(VDD)

* Find the threshold on a coarse ramp over +/-60 mV in 3 mV steps first, and
* centre the fine ramp on it, so that a sample with a large offset still reads.
alterparam span = 120m
alterparam ncyc = 40
reset
let coarsestop = t0 + 40*period
tran 0.1n $&coarsestop 0 1n
let vhalf = v(vdd)[0]/2
meas tran tcoarse when v(outp)=$&vhalf rise=1
let ncoarse = floor((tcoarse - t0)/period)
let vdiff = v(inp) - v(inn)
let tbefore = t0 + (ncoarse - 1)*period - 0.5n
let tafter = t0 + ncoarse*period - 0.5n
meas tran cbefore find vdiff at=$&tbefore
meas tran cafter find vdiff at=$&tafter
let vcentre = (cbefore + cafter)/2
echo coarse_threshold = $&vcentre

* run the fine ramp and write its table
alterparam span = 30m
alterparam ncyc = 120
alterparam centre = $&vcentre
reset
let stop = t0 + 2*ncyc*period
tran 0.1n $&stop 0 1n
wrdata cmp_ramp.txt v(clk) v(inp) v(inn) v(outp) v(outn) v(valid) v(vd) i(VDD)

* trim the source to the first flip, then alternate about it
let vhalf = v(vdd)[0]/2
meas tran tflip when v(outp)=$&vhalf rise=1
let nedge = floor((tflip - t0)/period)
let vdiff = v(inp) - v(inn)
let tbefore = t0 + (nedge - 1)*period - 0.5n
let tafter = t0 + nedge*period - 0.5n
meas tran vbefore find vdiff at=$&tbefore
meas tran vafter find vdiff at=$&tafter
let vtrim = (vbefore + vafter)/2
echo trim_source = $&vtrim

* Alternate at twice the period, so that the clock stays high for 39 ns and
* a decision slower than the 30 ns allowed still reads as slow, not missing.
alterparam ramp_on = 0
alterparam trim = $&vtrim
alterparam period = 80n
reset
let flipstop = t0 + 40*2*period
tran 0.1n $&flipstop 0 1n
wrdata cmp_flip.txt v(clk) v(inp) v(inn) v(outp) v(outn) v(valid) v(vd) i(VDD)
.endc
.end
