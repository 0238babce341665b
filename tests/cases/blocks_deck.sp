WAVSTI deck for prepare
.include ../../ip/bias.spice
.include "../../ip/ota1.spice"
.INCLUDE ../../ip/int1.spice
.include ../../benches/modulator.inc
.include /opt/models/corner.spice
.param side=1

Vdd vdd 0 {vdd}
* .include ../../ip/switches.spice stays a comment
.control
op
.endc
.end
