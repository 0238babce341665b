# Design failures

Each entry gives the symptom, its cause and the fix, for the block where it was met.

## Quantizer (SAR array, comparator, delay cell)

**Offset of 5.5 mV and hysteresis on a nominal comparator.** The SR latch
and the first VALID gate were NAND gates driven straight from the StrongARM
nodes. Their input capacitance depends on the stored decision, so the two
nodes were loaded unequally. Fixed by putting an identical inverter on each
node and driving the SR latch and VALID from those.

**Decisions scattered over 2 mV at slow_cold.** The offset ramp flipped back
and forth over ten steps near the threshold in a noiseless transient. With
ngspice's default reltol of 1e-3, the floating top plates at 0.8 V carry
errors near 1 mV. The cmp testbench sets reltol = 1e-4, and the ramp then
flips once.

**Offset sigma of 4.8 mV over four samples.** The first pair was W = 4 um,
L = 0.5 um with minimum-size latch devices. A gate-shift sensitivity run gave
1.0 for the pair, 0.074 for the latch NMOS and 0.037 for the latch PMOS, so
the pair went to 8 um by 1 um and the latch devices to L = 0.5 um. Four
samples then read 2.1 mV.

**VALID pulsed twice close to the threshold.** Within about 0.1 mV of the
offset, both StrongARM nodes fell together to their metastable level (0.60 V
at slow_cold, 0.70 V at typ). This was below the trip point of both buffers,
so the SR latch briefly held 00 and VALID rose before the latch resolved.
The latch PMOS were changed to low-Vt devices, which lifts the metastable
level to 0.80 V at slow_cold and 0.96 V at typ. The buffers were skewed to
trip near 0.57 V. VALID also needs the latch output to agree with the node
that fell.

**Comparator current read 5 uA too high.** The cmp testbench first fed its
NB_CMP diode from the supply source that it measures. The diode is now fed
from ground, so the supply current is the comparator's own.

## Phase generator and harness

