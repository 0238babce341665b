WAVSTI SAR delay cell
.include ../ip/comparator.spice

* supply and bias
VDD vdd 0 {vdd}
INB 0 nb 5u
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VCM vcm 0 0.8

* request edges through 50 ohm
VIN in0 0 PULSE(0 {vdd} 20n 1n 1n 30n 60n)
RIN in0 in 50

* delay cell driving the comparator clock
XDLY in out nb vdd 0 wavsti_sardly
XCMP vcm vcm out nb outp outn valid vdd 0 wavsti_cmp
CW out 0 5f

.control
set num_threads=1
tran 0.01n 140n 0 0.05n
let half = v(vdd)[0]/2
meas tran trise_in when v(in)=$&half rise=2
meas tran trise_out when v(out)=$&half rise=2
meas tran tfall_in when v(in)=$&half fall=2
meas tran tfall_out when v(out)=$&half fall=2
let rise_ns = (trise_out - trise_in)*1e9
let fall_ns = (tfall_out - tfall_in)*1e9
print rise_ns fall_ns
.endc
.end
