* WAVSTI modulator harness

.include ../ip/switches.spice
.include ../ip/bias.spice
.include ../ip/ota1.spice
.include ../ip/ota2.spice
.include ../ip/int1.spice
.include ../ip/int2.spice
.include ../ip/sar.spice
.include ../ip/comparator.spice
.include ../ip/phases.spice
.include ../ip/wavsti.spice

* supply
VDD vdd 0 {vdd}

* references through their source impedances
VREFP refp_s 0 1.3
RREFP refp_s vrefp 50
VREFN refn_s 0 0.3
RREFN refn_s vrefn 50
VQP qp_s 0 {0.8 + 1/7}
RQP qp_s vqp 50
VQN qn_s 0 {0.8 - 1/7}
RQN qn_s vqn 50
VCM cm_s 0 0.8
RCM cm_s vcm 50
VCMI cmi_s 0 0.5
RCMI cmi_s vcmi 50

* Clock and reset drive only the logic, so they come from a digital table
* (make cosim writes it) and no analog node has to follow their edges. The
* table ends at 1135 us, so a longer deck needs a longer table.
adrive [dclk drstn] clock
.model clock d_source(input_file="$ROOT/build/cosim/wavsti_clock.txt")

* control logic through d_cosim, with explicit bridge edges
aadc [cmpp cmpn valid] [dcmpp dcmpn dvalid] bridge_in
adut [dclk drstn dcmpp dcmpn dvalid] [dp1 dp2b dp3 dp4 dd dsar db2 db1 db0 drstb dc2 dc1 dc0] control
ainvp2 dp2b dp2 invert
ainvrst drstb drst invert
adac [dp1 dp2 dp3 dp4 dd dsar db2 db1 db0 drst] [p1 p2r p3r p4r dr sarr b2 b1 b0 rstr] bridge_out
acode [dc2 dc1 dc0] [c2 c1 c0] bridge_out
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model control d_cosim simulation="$ROOT/build/cosim/wavsti_cosim.so" delay=100p
.model invert d_inverter(rise_delay=1p fall_delay=1p)

* modulator
XDUT inp inn vrefp vrefn vqp vqn vcm vcmi p1 p2r p3r p4r dr sarr b2 b1 b0 rstr cmpp cmpn valid vdd 0 wavsti

* Device bypass leaves about 450 uV rms of error in V1's increment every
* sample, so it stays off. A charge floor of 30 fC lets tiny gate and
* junction charges take longer steps; at 100 fC the SAR's decisions stopped
* following the sampled sum. A voltage floor of 100 uV saves Newton
* iterations on nodes that hardly move.
.option klu bypass=0 chgtol=3e-14 vntol=1e-4
