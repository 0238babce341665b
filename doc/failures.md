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

## Bias

- The start-up pull-up drew 0.5 uA at typical and 1.0 uA at fast_cold for as long as the chip was powered. Its gate was tied to VSS, so the long PMOS was always fully on. Its gate now sits on the core's NMOS gate node, which turns it nearly off once the reference runs (37 nA at typical, 0.12 uA at fast_cold).

## OTA2

- The output common mode settled 70 mV below VCM at typical. The switched-capacitor CMFB has no gain of its own, so the output moves by the current mismatch between the second-stage NMOS driver and the PMOS load divided by the load's transconductance. The driver was narrowed to match the load at typical, and the whole load is now under CMFB control, which halves the remaining error at the corners.
- At ff, 125 C and 1.6 V (a crossing outside the signoff corners) the input pair had no saturation margin left: its low source-gate voltage put its source only 0.25 V above the first-stage outputs. The first-stage loads and the second-stage drivers are now nfet_01v8_lvt, which lowers the first-stage outputs by about 0.1 V, and the pair keeps at least 0.11 V of margin at every corner and crossing run.
- The reset switches never closed properly. RST is high from power-up, and a gate booster only charges its capacitor while its input is low, so the boosted gate of the reset switches stayed near VDD and the outputs sat 100 mV below VCM in reset at slow_cold. The reset booster is now clocked by RST and P2 together, so the switches close, boosted, in every P2 of the reset.
- With mismatch (two fixed-seed samples at typical) V2 left reset as far as 97 mV from zero. The OTA offset, with both inputs tied to VCMI, drove tens of uA of differential current through the output reset switches, and CF2 kept their voltage drop. RST now also shorts the first-stage outputs, which removes the differential drive, and the residue fell to 29 mV, most of it the offset itself.

## Integrator 2

- V2 grew by only 0.94 of each V1 step, and the virtual grounds sat at 0.07 V instead of VCMI. In P2 the CS2 bottom plates were shorted to each other rather than to VCM, so nothing set the common mode of the virtual grounds, and the charge kicked in when the sampling switches open pulled it down every period. The bottom plates now go to VCM in P2, and RST ties the virtual grounds to VCMI.

## Phase generator and harness

**The first bit of every conversion was decided on an empty array.** The
logic raises its SAR request at the start of P1, and the delay cell clocked
the comparator 1.7 ns later, while the bit switches were still open (CV
rises about 5 ns into P1, behind the P2 non-overlap and the boosters). The
comparator resolved from near zero in 38 ns and often took the wrong sign.
The phase generator now passes the request on (SARGO) only once a delayed
copy of CV is high, so the first comparison waits for the array.

**The loop started with V2 at its rail.** The first sample after reset
integrated the input with no DAC pulse, so V1 reached 0.8 V, V2 integrated
that, and both outputs ran into the rails before the loop caught up. The
logic now keeps RST asserted through the first sample, which only tracks the
input on the SAR array, so the first conversion starts with both integrators
at zero.

**Every code was inverted.** The array leaves (Vq/4)(B - 4) - S/4 on
TOPP - TOPN, so with TOPP on the comparator's INP a high OUTP means S is below
the threshold, while the logic keeps a bit on a high CMP_P. TOPN now drives
INP.
