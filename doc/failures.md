# Design failures

Each entry gives the symptom, its cause and the fix, for the block where it was met.

## Integrator 1

**Bootstrap pull-down overstressed at turn-off.** At slow_cold the cascode device of the bootstrapped switch's gate pull-down saw 2.11 V from drain to source for about 0.1 ns as the switch opened. The gate was being discharged through the cascode while the bootstrap capacitor still held it above VDD. The bottom plate is now grounded by a wider device and the lower pull-down device is weak (0.42/0.5 um), so the capacitor brings the gate down to about VDD before the cascode conducts. The peak is now 1.60 V at 1.6 V and 1.80 V at 2.0 V.

**Common-mode feedback on the first stage is positive feedback.** A passive switched-capacitor CMFB moves its control node with the output common mode, and both stages of the Miller amplifier invert, so driving the first-stage loads or tail from it raises the output further. The CMFB drives part of the second-stage current sources instead, and the first stage holds its own common mode with a pair of poly resistors between its outputs and the load gates.

**Kit bias diode too deep in saturation for the mirrors.** Mirrors of PB run at the density of the W = 4, L = 2 diode, about 0.38 V of saturation voltage, which leaves no room for the tail at slow_cold or for the top of the output swing. The amplifier mirrors PB once into a local NMOS diode and makes its own PMOS bias from a wider diode with about 0.16 V of saturation voltage.

**Virtual grounds drifted to ground.** In the first settling run the virtual grounds sat at 0.01 V and the output common mode at 0.65 V. Reset shorted the virtual grounds to each other but never to VCMI, and with the sampling and DAC bottom plates shorted together in P2 and P4 nothing restored their common mode. Reset now ties both virtual grounds to VCMI, and the bottom plates go to VCM, which pulls the virtual-ground common mode back to VCMI every sample.

**Input pair apparently in triode at slow_hot.** The loop-gain bench held the virtual grounds at DC through 100 Gohm to VCMI. Junction leakage at 125 C pulled them to about 0.1 V, which put the input pair at the edge of triode in the operating point and halved the crossover. The bench now holds their common mode with a servo through 1 Gohm. In the transient the same nodes sit at 0.50 V.

**Slow tail at slow_hot.** With 2 um top-plate switches on CD, each DAC step at slow_hot carried a tail of about 0.08% of a step that decayed over about 0.5 us. After the input transfer, which is seven steps in one, the first window missed by 0.49%. The tail disappears when the P4 top-plate switches are 8 um wide, and it does not depend on the bottom-plate switches. The mechanism was not isolated further. The error at slow_hot is now 0.009%.

**Settling bench stepped over its own clock edges.** Phases made by behavioural sources alone carry no breakpoints, so the long run (10 ns largest step) skipped parts of the 1 ns edges and drifted by up to 30 mV. The edges now come from pulse sources, which the behavioural sources only mask and select.

**Reference run not accurate enough.** At reltol = 1e-4 the long run lost about 0.3 fC at the input transfer of a full-scale sample, a permanent 0.3 mV step that read as 0.23% settling error at typ. Both runs now use reltol = 1e-5 with steps of at most 0.5 ns and 2 ns, and the short run moved by less than 0.02 mV when tightened further.

**CMFB switches above their budget at slow_cold.** The on-resistance sweep gave 61 kohm for a 1 um lvt PMOS switch on VCM, against 50 kohm for the 200 fF switched capacitors in 100 ns. The PMOS switches of the CMFB are now 2 um wide, and 4 um in the output switch, for a worst case of 32 kohm.

**Common-mode loop of OTA1 short of phase margin in P1.** Broken at the gates of the common-mode PMOS (cmfb1, extracted), the loop kept 61.5 deg in P2 but 49.3 deg in P1 at typ and 45.6 deg at fast_cold, with a crossover of 5.6 to 7.2 MHz. Its gain is flat to about 1 MHz and then falls at 40 dB a decade, because the first stage's own common-mode loop, the 450 kohm pair driving the load gates, has its pole in the same range. Halving the sense and switched capacitors lowered the gain but gave only 51 deg at fast_cold. A 50 fF capacitor across each resistor of the pair lets the load gates follow at high frequency, and the margin is now 77 deg or more in both phases at every corner.

**Output common mode 9 to 12 mV above VCM in the settling run.** At typ the output common mode sat 9.3 to 12.3 mV above VCM at the ends of the P4 windows. Two causes were found first. The switched-capacitor CMFB holds the sense capacitors at the drop between PBIAS and VCM, so the outputs move by exactly the control-node shift that balances the second-stage currents, which was 4 to 14 mV over the corners with only Xtrimp and Xtrimn under control. Xfixedp and Xfixedn now take the control node too, which more than doubles the control gain, and are 76 um wide, which centres the shift (-1.4 to 3.8 mV). The drawn OTA also coupled OUTP 4 fF more than OUTN to the control node, which made the common mode follow V1 by about 4 mV a volt. The PMOS gate stubs ran beside the drain stripes, which rise 6 um further to the OUTP track than to the OUTN track. The drains now take the far stripe, and the two couplings differ by 0.5 fF.

**Output common mode still 4 to 15 mV high after the balance.** With the control gain raised and the couplings evened, the settling run still read 4.5 mV at typ and 15 mV at slow_cold. Ten-sample runs showed two parts. In reset the second stage's current mismatch flowed through the 2 um output reset switches, which held the outputs 50 mV above VCM at slow_cold, and the sense capacitors kept that error, which the switched capacitors removed at only about 45 % a sample. The output reset switches are now 16 um wide, and the outputs sit 13 mV above VCM in reset. The rest was charge from the output-side switches at the end of P1. With their source at 0.8 V against the control side's 1.2 V, they open first on the same edge, and their charge reached the control node through the switched capacitors while the control-side switches still conducted. The control-side switches now take P1E, which falls 3.5 ns before P1, and the steady common mode fell from 5.3 to 1.0 mV at typ and from 10.7 to 3.7 mV at slow_cold. Narrowing the refresh switch on PBIAS changed it by less than 1 mV.

**Common mode 6.0 mV above VCM at slow_cold after the ordering fix.** Only slow_cold still missed, by its control-node shift (2.8 mV) and a slow recovery from reset, while slow_hot sat 4.5 mV below VCM, so no width of the fixed PMOS served both. Doubling the switched capacitors alone made the recovery faster but moved typ to -4.8 mV. Doubling the sense capacitors as well halves the output shift that any charge on the control node causes, and in ten-sample runs the measured sample then read -3.9 to 4.6 mV over the four corners.

**Common-mode crossover beyond half of OTA1's first-stage common-mode pole (open).** On the extracted integrator the cmfb1 bench reads a pole_ratio of 0.56 to 0.62 over the four corners, against 0.5. The pole, the closed-loop bandwidth of the first stage's resistor loop, is 14.8 MHz at slow_hot, and the P1 crossover is 9.2 MHz there. Through the Miller capacitors the output loop's crossover is set by the same load-gate bypass as the pole. A 200 fF bypass raised the pole by half and the crossover by two thirds (schematic, typ), so only a smaller sense division can part them. A control-node capacitor to VDD does that (1.2 pF gave 0.41 to 0.42), but the charge it needs when the control node leaves its reset level appears on the outputs. At slow_cold cm_settle then read 5.3 to 6.0 mV. With 590 fF switched capacitors for a faster recovery and 1.04 pF on the control node, the budget read 0.41 to 0.46 and slow_cold read 4.4 mV, but the slower P2 loop left 5.4 mV in the first P4 window at slow_hot. A 390 fF bypass then broke settle1 at fast_cold (0.60 %). The design is unchanged. Reducing the second stage's current mismatch at the corners, which sets the control node's shift from its reset level, is the next step.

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

**A comparator with a large offset voided its run.** Under the planted
small input pair the offset of some mismatch samples lay near the ends of the
fixed +/-15 mV ramp, and a sample beyond them never flipped, so the run gave
no figure instead of failing cmp_offset. The alternating run also used the
same 40 ns clock, so a decision slower than the 20 ns of clock-high read as a
missing VALID, and the reading then stopped on a figure without a value. The
bench now finds the threshold on a +/-60 mV coarse ramp first and centres the
fine ramp on it, alternates with an 80 ns clock, and a missing VALID stops the
reading with a plain count. The planted pair now reads a sigma of 5.53 mV
over 30 samples at typ (offsets from -10.1 to +11.6 mV) and fails
cmp_offset.

## Bias

- The start-up pull-up drew 0.5 uA at typical and 1.0 uA at fast_cold for as long as the chip was powered. Its gate was tied to VSS, so the long PMOS was always fully on. Its gate now sits on the core's NMOS gate node, which turns it nearly off once the reference runs (37 nA at typical, 0.12 uA at fast_cold).

## OTA2

- The output common mode settled 70 mV below VCM at typical. The switched-capacitor CMFB has no gain of its own, so the output moves by the current mismatch between the second-stage NMOS driver and the PMOS load divided by the load's transconductance. The driver was narrowed to match the load at typical, and the whole load is now under CMFB control, which halves the remaining error at the corners.
- At ff, 125 C and 1.6 V (a crossing outside the signoff corners) the input pair had no saturation margin left: its low source-gate voltage put its source only 0.25 V above the first-stage outputs. The first-stage loads and the second-stage drivers are now nfet_01v8_lvt, which lowers the first-stage outputs by about 0.1 V, and the pair keeps at least 0.11 V of margin at every corner and crossing run.
- The reset switches never closed properly. RST is high from power-up, and a gate booster only charges its capacitor while its input is low, so the boosted gate of the reset switches stayed near VDD and the outputs sat 100 mV below VCM in reset at slow_cold. The reset booster is now clocked by RST and P2 together, so the switches close, boosted, in every P2 of the reset.
- With mismatch (two fixed-seed samples at typical) V2 left reset as far as 97 mV from zero. The OTA offset, with both inputs tied to VCMI, drove tens of uA of differential current through the output reset switches, and CF2 kept their voltage drop. RST now also shorts the first-stage outputs, which removes the differential drive, and the residue fell to 29 mV, most of it the offset itself.
- The cmfb2 bench first found the control node at -5 V and the outputs 60 mV below VCM. Its servo was allowed to swing to -5 V, and with the control node below ground the NMOS refresh switch from PB conducted and pulled PB to 0.08 V, so the servo kept falling. The servo is now held between ground and VDD.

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
that, and both outputs ran into the rails before the loop caught up. The SAR
array tracks the input through reset while both integrators are shorted, so
the logic now converts in the very first P1 after reset: S = U, and both loop
states start from zero.

**Integrator 1 came within 0.09 V of ground while still in reset.** With the
first sample after reset kept as a tracking-only sample, P1 and P2 toggled
while RST held the CMFB control node at its reset level. The output common
mode then had no loop and followed every switching kick, down to 0.09 V at
typical. Conversions now start at the first P1 after reset (entry above), so
the phases never toggle while RST is asserted.

**Every code was inverted.** The array leaves (Vq/4)(B - 4) - S/4 on
TOPP - TOPN, so with TOPP on the comparator's INP a high OUTP means S is below
the threshold, while the logic keeps a bit on a high CMP_P. TOPN now drives
INP.

**Both integrator outputs dipped by up to 0.57 V for 2 ns at every end of
P2.** Seen in the DC run at fast_cold. As a bootstrapped switch opened, its
bottom plate was grounded while the gate was still high, so the device that
lifts the bottom plate to IN joined IN to ground through the plate's
pull-down. With eight SAR tracking switches on V1 and V2 the dips added up.
The plate-lifting device is now minimum width and the gate pull-down is no
longer long, so the gate falls first. A 0.5 pF source behind 2 kohm now dips
77 mV at fast_cold and 40 mV at slow_cold (was 260 and 150 mV), with the
cascode of the gate pull-down at 1.94 V worst.

## Integrator 1 in the modulator

**V1 came within 0.19 V of ground at the fast, hot, low-supply crossing.**
The output common mode of OTA1 sat 20 to 45 mV below VCM. A switched-capacitor
CMFB only holds the output at VCM when the control node balances the output
stage at its reset level, and the fixed and CMFB PMOS halves (W = 68 and 64)
gave 82 uA against 90 uA in the second-stage NMOS. The fixed half is now
W = 80, and the common mode sits within 22 mV of VCM at every corner run.
stab_o1 rose from 0.205 to 0.218 V at slow_hot, but the crossing at ff,
125 C and 1.6 V still reads 0.198 V, because V1 peaks at 1.13 V differential
right after the input transfer (listed under crossings in `signoff/pending`).

**V1 held at -0.54 V through reset in a mismatch sample.** In the fourth
mismatch sample at slow_cold, V1 sat at -0.54 V from power-up to the end of
reset, the first code was 2 against 0.8 of full scale, and the loop took five
codes of 7 to recover. On the way V1 reached 1.52 V differential and stab_o1
read 0.028 V. In reset both virtual grounds sit on VCMI, so OTA1 ran open loop
and its offset drove the outputs against their reset switches (about 8 kohm
to VCM at slow_cold). The first stage's outputs are now shorted in reset, which
takes its gain away. Over five mismatch samples at slow_cold V1 stays within
32 mV through reset.

## Sine run

**SNDR of 62.5 dB against 72 dB.** The first sine run at typ (one tone period,
`make typ` at commit e4ccc22) read 62.5 dB, with what looked like second and
third harmonics near -58 dBc. Both came from the reader, not the circuit (see
Measurements below). Read with the Hann-weighted fit, the sine run at commit
e861359 gives 86.8 dB.

**Device bypass in the modulator decks.** With `bypass=1` V1's increment from
one sample to the next was off by about 450 uV rms against a tight reference,
mostly as a gain error of the DAC and input charges. That is large against
the 126 uV rms of in-band error that 72 dB allows. The decks now run with
bypass off, and `make accuracy` gives 8.8 uV rms over 16 conversions.

## Run time

**CI did not finish within its two hours.** The sine run of 1344 samples
took about 11 s of one core a sample, over four hours. XSPICE cuts the
transient tolerance trtol from 7 to 1 for the whole circuit as soon as any A
device is present, and the logic and its bridges are A devices. The decks now
set xtrtol to 2 and raise the charge floor chgtol from 10 to 30 fC, which
together halve the run time. Looser settings were tried first: trtol 7, or a
100 fC floor, made the SAR return a code other than the one its sampled sum
S = U + 2 V1 + V2 called for in 7 and 11 of 65 conversions of the DC run at
typ (0 with the default tolerances), and with both V1 reached the rails. With
the settings kept, 1 to 3 of 65 differ at the four corners of the CI run,
each within 0.04 of a code step of a threshold. Even so a sample takes about 10 s, so the sine run holds one tone
period and runs outside CI (`make typ`).

**The logic ran up to 31 ns ahead of ngspice.** Once the clock came from a
d_source table, d_cosim's "XSPICE time is behind vtime" messages in the dc
run at typ rose from 16 to 170, and the largest lead from 35 ps to 31 ns.
Without an analog clock edge to hold it back, ngspice takes long steps up to
the next clock edge, and when it rejects one of them the logic has already
been advanced to the edge. Every lead above 100 ps ends exactly on a rising
clock edge. The dc bench now also counts d_cosim's reports of inputs that
arrived in the logic's past (none in the run), and P2E still falls 0.38 to
0.45 ns after every clock edge, so the deck was kept.

**Reset values handed over at 0.49 ns.** Every deck with the clock table
prints d_cosim's "output scheduled with impossible delay (-3.89e-10) at
4.89e-10". The logic's reset values at t = 0 (B2, CODE1 and CODE0 high)
wait for the end of ngspice's first step, which is 0.49 ns, a hundredth of
the print step, and nothing in the deck ends it earlier than d_cosim's
100 ps output delay. d_cosim then sends them with a 1 ps delay. A table row
at 150 ps did not shorten the step. The three outputs rise 0.39 ns late,
20 us before the reset ends, so this was left as it is.

## Control logic

**Negative setup slack of -0.50 ns at ss, -40 C, 1.6 V.** The first
constraints timed SARCLK as an output of the VALID clock (5 ns period), so
the half-cycle path from VALID falling to SARCLK was held to the next VALID
rise. That order is set by the handshake itself, because the comparator only
returns VALID after SARCLK has risen again and passed the SAR delay cell.
SARCLK is now left untimed, the trial bits B keep their constraint, and the
worst setup slack is 0.11 ns.

**Operating point outside reset.** The logic model's flops start at 0 and
d_cosim hands that state to the operating point, so every deck saw P2 and RST
low at t = 0 and charged every P2-clocked booster in the operating point. In
silicon both are high from the first nanosecond and those boosters never
charge while RST_N is low. P2 and RST now leave the wrapper inverted and the
deck inverts them back, so the operating point sees P2 and RST high, and the
reset holds four charge samples after RST_N rises.

**P2 glitched low at the start of every deck.** At the model's first
evaluation, 0.1 ns into the run, its flops were still at 0 and P2 fell for
0.6 ns until the first clock edge applied the reset. P2E followed it and
briefly released the SAR's top plates. The model is now built with
`--x-initial-edge`, which applies the asynchronous reset at its first
evaluation.

**A comment read as a tool directive.** Verilator takes a comment that begins
with its own name as a directive and stopped on "Unknown verilator comment".
The comment in the wrapper was reworded.

## Measurements

**One-period SNDR of 62.7 dB from an ideal loop.** The reader of the sine
run read the ideal eight-level loop of `tests/test_spectrum.py` at 62.7 to
62.8 dB in 7 of 24 start phases and start states, and at 89 to 100 dB in the
others. The tone and the mean were fitted by plain least squares, which sets
bins 0 and 1 of the residual's rectangular spectrum to zero. The Hann window
cancels the shaped noise's leakage from the record's ends only by combining
neighbouring rectangular bins, so with those two bins forced to zero the
leakage stayed in Hann bins 1 and 2, about 65 dB below the tone. The tone and
the mean are now fitted with the Hann window as weights, and the noise is
read from Hann bins 2 to 5. The same 24 cases read 88 to 99 dB. The 62.5 dB
of the first sine run came through the old reader, so it holds only once its
code table has been read again.

With Hann weights alone, a second harmonic at -70 dBc pulled the fitted tone
and hid 2.4 to 5.2 dB of itself, so the second and third harmonics are fitted
alongside. Left in the residual, they still misread: with one period they
fall in neighbouring bins whose Hann copies overlap, so the reading depended
on their phases, and each at -70 dBc they read 69.7 to 72.8 dB against
67.0 dB. Their power is now taken from the fit itself, and the noise from
the Hann spectrum of what remains after the tone, the mean and both
harmonics. The same case reads 66.6 to 67.9 dB at the 24 phases and start
states of the ideal-loop test (four of them are in the test), a lone harmonic reads its own power, and a white floor reads 0.4 dB
low.

The reader also prints the means of the residual over eight blocks of the
record. A start-up tail shows as a trend in the first blocks, and tells you
that more settling samples are needed. The ideal loop stays within 6e-3 of
full scale in every block.

**Logic power of 0.139 mW with the activity of conversions.** With all 374
pins of the routed logic annotated from a VCD of 1200 conversions, OpenSTA
still gave 0.139 mW, most of it in the VALID clock tree and the five flops it
clocks (8 uW each, against 0.4 uW for a flop on CLK). OpenSTA takes the
activity of a clock's pins from the clock's period and not from the VCD, and
VALID is constrained at 5 ns, its fastest return, while in conversions it
pulses three times a sample (521 ns apart on average). The power script now
defines only a virtual clock, so every pin takes its activity from the VCD,
and the logic reads 17.8 uW.

## Layout

**Resistors read as generic poly in the top cell.** LVS of the drawn
integrator found four `res_generic_po` where OTA1 alone matched. The top
cell's GDS had no RPM implant (86/20): Magic leaves it out of a cell that a
second `gds write` in the same session writes again. `make layout` now writes
one GDS that holds every cell, and each cell is checked from it.

**Snaked zero resistor 8 to 36 % long.** Drawn in two segments, the 2.76 um
zero resistor extracted at 2.45 to 3.75 um, and the length did not follow the
drawn segments in any simple way. It is drawn straight, and its lower end
leaves sideways on metal1, clear of the upper end's via.

**31 fF from OTA1's input to its first stage.** The first extraction put
31 fF between INN and firstn, which the first stage's gain of about 30 turns
into almost 1 pF on the virtual ground. The pair's drain stubs ran beside its
gate stubs, and the two tracks were neighbours. The drains now take the
stripe away from the gate, and each input track lies between VDD and VSS or
PB; the coupling is 3 fF.

**pm1 unread on the extracted block in P1.** The return ratio in P1 read
1.07e4 at 1 kHz, 46 degrees ahead, above the amplifier's DC gain. The drawn
block was not symmetric (the virtual grounds had different neighbours in the
channels), so the antiphase probe moved their common mode, and the
common-mode servo (gain 1000 through 1 Gohm) was still in the loop at 1 kHz.
Servos through 100 Gohm lost the operating point to junction leakage at
125 C, and through 1 TH inductors the operating point did not converge. The
channels now give both halves the same neighbours (see above), and pm1 reads
on the extracted block at 1 Gohm.

**Mean code 1.3 % of full scale high with integrator 1 extracted.** The
first dc run with the drawn integrator read func_dc 1.29 % at typ, where the
schematic read 0.045 %. The channel of the capacitor array put the tracks of
one side's CD bottom plate and the other side's CD top plate side by side:
10.0 fF from cdbotp to cdtopn against 0.35 fF for the mirror pair, and
10.8 fF from csbotn to cdtopp. Each DAC pulse then put 7 % of a unit into
the wrong virtual ground, and the DAC read 3 % weak against the input. The
channel now takes the top plates first, then the bottom plates, with a quiet
net (VSS, VCMI, VDD, VCM, VREFP or VREFN) or an empty track between any two
of them. The cross couplings are 0.1 to 2.6 fF, apart from 5.1 fF from
csbotp to cdtopn where the lower row's CD unit meets a CS unit, and the dc
run at typ reads 0.045 % again (integrator 1 extracted, the rest schematic).

## Switch cells and OTA2 under device stress and the power-up sequence

All figures in this section are from the schematic, with `signoff sim` on the
stress, int2_step and ron benches.

**Boosted gates above the supply on nodes away from VCM.** OTA2's sense
switches on the outputs and its switches on PB and the CMFB node had gates
boosted to VDD + VCM, which lies VDD + 0.28 V above an output at 0.52 V. PB
and the CMFB node sit near 0.6 V at slow_cold, and their boosted switches saw
1.8 V from gate to channel at a 1.6 V supply. A boosted gate is only safe on VCM itself. Every
OTA2 switch off VCM is now a transmission gate on the phase and its
complement, and the worst of them sees 1.68 V at ss, -40 C and 2.0 V.

**Booster cascode node drifting above VDD.** The cascode node of the gate
booster's pull-down floated while the booster was on. In the first stress run
it drifted to 2.7 V at fast_cold, which put 2.7 V across the lower pull-down
device. The node is now held a threshold below VDD by an NMOS follower on CK.
The bootstrapped switch keeps its PMOS that lifts the node to VDD, because a
node a threshold below VDD leaves its cascode 2.0 V from drain to source with
IN at 1.35 V and a 1.6 V supply. The clock edges kicked that node 0.1 V above VDD,
and it now carries a 1 um by 1 um gate capacitor.

**Booster pull-down cascode overstressed at turn-off.** The bottom-plate
ground and the lower gate pull-down shared one clock complement and were both
1 um wide, so the gate was pulled down before the capacitor had brought it to
about VDD. The bottom plate is now grounded by a 2 um device from a clock copy
of its own, and the complement that drives the lower pull-down rises later
(0.42 um pull-up). The cascode now sees at most 1.63 V at slow_cold and
1.68 V at ss, -40 C and 2.0 V. A 0.42 um lower pull-down was tried first: it
kept the stress as low, but the switches took 1.0 ns (boosted) and 1.3 ns
(bootstrapped, IN = 0.25 V) to turn off at slow_cold, against 0.6 and 0.8 ns
now, out of a non-overlap of about 2 ns.

**Bottom plate pulled below ground at turn-on.** As a switch cell turned on,
the capacitor shared its charge with the gate before the bottom plate was
driven, and the floating plate was pulled 0.5 V below ground with a 40 fF gate
load (0.2 V in the bootstrapped switch). The device that selects the lift
then saw 2.5 V. The plate ground now takes a copy of the clock complement that
falls slowly (0.42 by 1 um pull-down), so the plate stays grounded while the
charge is shared. The other complement falls fast and releases the cascode
node at once.

**Spurious peaks from trapezoidal integration.** The first stress runs showed
gate nodes ringing by 0.1 to 0.25 V from one time point to the next after each
hard edge. The stress bench now integrates with Gear at reltol 1e-4, and the
peaks are gone.

**OTA2's reset opened with every P2 pulse.** In the new power-up sequence P2
falls in ticks 0 and 1 of each reset sample while RST stays high. OTA2's reset
switches took a booster clocked by RST and P2, so they opened in every pulse.
At slow_cold the output common mode fell to 0.51 V and the CMFB node rose by
up to 70 mV in each pulse. The reset switches are now lvt PMOS on RST's complement
(8 um on the outputs, 1 um on the CMFB node), which need no booster. Through
the pulses the output common mode now stays between 0.763 and 0.773 V and the
CMFB node between 0.605 and 0.609 V, and V2 stays at zero.

**Boosted switch at 613 ohm at ss, 125 C and 1.6 V.** The booster's 400 fF
capacitor shared its charge with about 60 fF on the gate at a full gate load
and kept only 1.40 V across it. It is now 525 fF, and the switch reads
558 ohm (407 ohm at slow_cold).

**Bootstrap cascode body beyond the model range.** stress_vbs read 2.02 to
2.03 V at a 2.0 V supply at every corner, against the models' 1.95 V. The
gate pull-down cascode (Xoffhi) had its body on VSS, while its source, the
cascode node, is lifted to VDD as long as the switch is on. The cascode now
sits in its own p-well inside a deep n-well, with the p-well on the cascode
node and the deep n-well on VDD, so its Vbs stays near zero. `layout/int1.tcl`
draws every NMOS whose body is not VSS in this way. The p-well lies 0.4 um
inside an n-well ring that covers the deep n-well's edge from 0.4 um outside
to 1.03 um inside, and one n-tap ties the ring to VDD. Both junctions of the
well see at most VDD. `wavsti_swboot` grows from 1 478 to 1 647 um2, and
`signoff run signoff/wavsti_int1.toml` passes DRC, LVS and extraction at
commit 4c5c22c. stress_vbs now reads at most 1.67 V, on the booster's
cascode at slow_hot and 2.0 V.

**Isolated cascode pulled the bottom plate further below ground.** The first
isolated cascode kept its 1 um width. Without body effect it discharged the
gate sooner at turn-off, and the bottom plate dipped 3 mV further below
ground. At 2.0 V stress_supply rose from 49.7 to 52.2 mV at fast_cold and
from 49.5 to 53.2 mV at typ. At 0.8 um the gate falls about as fast as with
the old device (20 ps later at fast_cold), and the 2.0 V figures drop to
42.3 mV at fast_cold, 43.3 mV at typ and 49.2 mV at slow_cold.

**int1_settle moved with the isolated cascode.** With the new switch cells
drawn, int1_settle at slow_cold rose from 0.164 to 0.206 % (commit 4c5c22c).
V1 of the run at the real clock stayed within 2 uV at every window end, and
only the reference run with ten-times-longer windows moved, by 0.06 mV. That
run is not converged at its 2 ns largest step. At 1 ns the reference runs of
the old and the new cells agree within 7 uV, and int1_settle reads 0.027 and
0.031 %. The reference run's largest step is now 1 ns.

**Boosted switch at 611 ohm at ss, 125 C, 1.6 V with low capacitance.** The
crossing of slow transistors with fast passives leaves the 525 fF booster
capacitor about 10 % smaller, and ron_boost reads 611 ohm against 600 ohm
(560 ohm at the slow_hot corner with high capacitance). A 660 fF capacitor
(18 by 18 um) brought it to 562 ohm, but the higher boost raised
stress_supply at slow_hot and 2.0 V from 64.7 to 76.3 mV on integrator 2's
bottom-plate switch, so it was not kept and the crossing is listed.

**Kicks on the slow clock copy.** The slow-falling clock copy is
held by a weak device, and the falling clock kicks it up to 77 mV below
ground through the inverter's own capacitance. stress_supply read 52 mV at
typ, 65 mV at slow_hot and 76 mV at slow_cold against 50 mV (the worse of 1.6
and 2.0 V at each corner), and 42 mV at fast_cold. At slow_hot and 2.0 V the
worst device was instead a boosted bottom-plate switch of integrator 2 at the
start of P2, while its plate still holds V1. The four notes below close both.

Three changes were tried on the kick, with the 0.42 um lower pull-down: a gate
capacitor on the slow copy (the booster's cascode then saw 1.77 V at
slow_cold, because its lower pull-down turned on first), a shorter pull-down
in the slow copy (0.42 by 0.5 um: the plate dipped again and the select device
saw 1.81 V), and a narrower pull-up in it (0.75 um: the booster's cascode saw
1.70 V). Gate capacitors of 5 by 1 um on the slow copy and 2.5 by 1 um on the
other complement brought slow_cold, and slow_hot and fast_cold at 2.0 V,
within 47 mV, but they delayed turning off by a further 0.6 to 0.7 ns at
slow_cold and were not kept.

**The kick came from the long pull-down itself.** At slow_cold and 1.6 V the
pull-up of the slow copy saw 1.676 V from drain to source as P2 fell. The
0.42 by 1 um pull-down had its gate on CK, and its channel charge was pushed
onto the slow copy, which nothing else holds at that moment. The pull-down is
now a 0.42 by 0.15 um device on CK above the long device, whose gate is on
VDD. The falling clock now only reaches the slow copy through the short
device, and the slow_cold figure fell to 47.0 mV.

**Plate released before the charge sharing after the split.** With the long
device's gate at VDD from the start of the edge, the slow copy fell sooner,
and the bootstrap's plate ground let go before the capacitor had shared its
charge with the gate. The plate and the select node were pulled 51 mV below
ground as P1 rose at slow_cold and 1.6 V, and the select pull-up saw 1.651 V.
The long device is now 2 um long, and the select node no longer leads.

**Booster plate below ground at turn-off.** At slow_cold and 2.0 V the
booster's plate ground saw 2.049 V from gate to drain as P1 fell. The gate
pull-down drains the capacitor through the lift device until the select node
has risen, and the 2 um plate ground let the plate fall 49 mV below ground.
The booster's plate ground is now 3 um wide, and the dip is 41 mV. Its
turn-off is unchanged (0.527 ns against 0.530 ns on the turnoff bench at
slow_cold).

**Integrator 2's bottom-plate switch boosted ahead of its plate.** At
slow_hot and 2.0 V the CS2 plate held 0.11 V from the last P1 when P2 rose.
The slow copy falls within 0.5 ns there, so g2 reached 2.74 V only 0.3 ns
after P2, while the plate had come up to 0.68 V and then sagged to 0.66 V as
the top plate was pulled onto the virtual ground. The switch saw 2.067 V
from gate to drain. A plain 1 um NMOS on P2 now sits beside each boosted
switch, and the figure there is 29 mV. Integrator 2's step gain at typ did not
move (1.0026).

**Integrator 1's plates never left VCM in the stress bench.** The bench
loaded the booster with integrator 1's plate switches, but their plates sat
on 1 pF to ground and never held the input, so the hazard met in integrator 2
could not show there. The bench now samples the two ends of the input range
onto CS through the bootstrapped switches, with CS's top plates switched to
VCMI in P1 and to a virtual ground in P2 (CF and OTA1's input capacitance), as
in integrator 1. The plate switches then read at most 2.029 V from gate to
drain (slow_cold, 2.0 V). A plate on 1 pF to ground alone, with no top-plate
path, would read 103 mV above the supply there, so the plate switches of
integrator 1 rely on the top plate following the bottom plate as P2 rises.

**The 660 fF booster, tried again.** With integrator 2's plates helped by
the plain NMOS, the larger booster capacitor (18 by 18 um) no longer raises
stress_supply past its limit. Integrator 1's plate switch is now the closest
at 40.8 mV (slow_cold, 2.0 V), and ron_boost reads 564 ohm at ss, 125 C,
1.6 V with low capacitance, against 614 ohm with 525 fF and the 3 um plate
ground. The booster keeps 660 fF. At the crossing ff, -40 C, 2.0 V with high
capacitance, integrator 1's plate switch reads 46.0 mV, the closest of any
corner or crossing. A plain NMOS beside it, as in integrator 2, would give it
the same margin.

With these changes stress_supply reads 29.7 / 41.4 mV at typ, 32.0 / 37.0
mV at slow_hot, 36.9 / 41.7 mV at slow_cold and 31.4 / 41.8 mV at fast_cold
(1.6 / 2.0 V, schematic). At every corner the worst device is a
bootstrap's plate ground at 2.0 V.

**Stress bench blind to the DAC, the SAR and OTA1's CMFB.** The bench
covered integrator 2, integrator 1's CS plate switches and the switch cells,
but not integrator 1's DAC switches and P4 booster, the SAR's boosters and
switches, or OTA1's CMFB switches. The bench now runs integrator 1 as drawn
(OTA1 and the array, extracted) with its samplers and both boosters, seven
DAC pulses a sample against an input swapped between the ends of its range,
and the SAR array on U, V1 and V2 with the comparator as its load, through a
fixed decision sequence that closes every reference switch. The drawn cells'
switches are read from their nets, because extraction renumbers devices.

**SAR top-plate switches behind an input step.** In the first run of the new
bench, U swapped ends with a 1 ns edge while the SAR tracked it, and V1 into
the SAR stepped by 0.56 V a side in 1 ns. The SAR's top plates were kicked
away from VCM, and the top-plate reset switches saw 2.058 V from gate to
drain at typ and 2.0 V. Neither edge can occur, so U now swaps over 400 ns
and the SAR tracks OTA1's own outputs, which slew at their real rate.

**DAC plates above the supply without their wiring.** With the DAC copied
into the bench as a bare schematic, each pair of DAC plates floats between
P3E and P4 on about 10 fF to ground. The lvt PMOS on VREFP kicked its plate
up by 0.15 V as it opened, and P4 lifted the pair by a further 0.27 V through
the 8 um top-plate switch before that switch conducted. The plate on VREFP
reached 1.72 V at typ and 1.6 V, and the NMOS on VREFN, gate low, saw 122 mV
above the supply. In the drawn array each DAC plate carries 36 to 53 fF of
wiring, mostly to VSS, the references and the other plates, and with the
extracted array the plate peaks at 1.49 V. The bench therefore instances the
drawn array. On the schematic (`--schematic`) it still reads 116 mV there
at typ and 1.6 V, so the DAC keeps its margin only through its wiring.

**PMOS body read at the wrong terminal.** stress_vbs read 2.015 V at
slow_hot and 2.0 V on the VREFP switches of the DAC. The DAC plates float
through reset, since no P3 or P4 fires there, and they sit 10 to 15 mV below
ground before the first P3. The reading from nets took the body against the
lower terminal for every device, which for a PMOS is its drain. The model
instances read the body against the physical source, which for a PMOS is
the higher terminal, and the reading from nets now takes the terminal nearer
the body in the same way. The VREFP switches then read 0.7 V.

**Integrator 1's boosters pulled below ground by their drawn load.** With
the array extracted, GATEP2 and GATEP4 each carry about 20 fF of wiring
beside the switch gates. At slow_cold and 1.6 V, as P2 rises, the P2
booster's capacitor shares its charge with that load faster than the 3 um
plate ground can hold the plate, which falls 116 mV below ground while the
slow clock copy still stands near 1.05 V. The select pull-up then sees
1.682 V, 82 mV over the supply, and the P4 booster's sees 1.657 V. The bench
had loaded the booster with the two plate switches alone, and read 36.9 mV
there. Three changes to the booster were tried, each at 1.6 V: a 5 um plate
ground held the plate, but the cascode then saw 1.709 V at turn-off
(slow_cold). A 3 um long device in the slow copy left 69 mV on the P2 booster
and brought the P4 booster within the limit (slow_cold). A 2 um lift device
raised the gate later than the plate was released, and the select device saw
1.693 V at slow_cold and 1.717 V at slow_hot. None was kept.

With integrator 1 drawn and the DAC, the SAR and the CMFB switches in the
bench, stress_supply reads 37.9 / 41.8 mV at typ, 44.5 / 37.6 mV at
slow_hot, 82.0 / 42.6 mV at slow_cold and 33.9 / 42.5 mV at fast_cold (1.6 /
2.0 V, integrator 1's array and OTA1 extracted, the rest schematic), and
stress_vbs at most 1.67 V. Apart from the P2 booster at slow_cold, the worst
device is a bootstrap's plate ground, integrator 2's plate switch or the P2
booster's select device at slow_hot, 1.6 V (44.5 mV). Integrator 1's CS
plate switch reads at most 1.934 V (slow_cold, 2.0 V), and the SAR's
reference switches at most 2.035 V.

**The slow clock copy falls by charge sharing.** In a bench of the P2
booster alone with the extracted array as its load (slow_cold, 1.6 V), the
slow copy fell from 1.6 V to 1.0 V within 0.4 ns of P2's rise, whatever the
length of its long pull-down. When CK rises, the copy shares its charge with
the channel of that device, which sits on the node between the two
pull-downs. A longer device held more charge there and released the plate
sooner, and the select pull-up saw 66 mV over the supply at 3 um, 82 mV at
6 um and 109 mV at 8 um. With the long device moved to the copy's side, the
copy floated while the plate rose and was lifted to 2.05 V, 0.5 V over the
supply across the plate ground (4 um), and its slower rise at turn-off left
the cascode 0.2 V over the supply.

**Slower lift made the dip deeper.** A longer select device (Xselck) let the
lift conduct later, after the slow copy had fallen further, and the plate
fell to -0.26 V with 1 um and -0.21 V with 2 um. At 4 um the clock's edge,
coupled through the long gate, lifted the select node to 1.94 V.

**Plate hold for the turn-on only.** A second plate ground in series, gated
by CK and by the slow copy, conducts only while both are high. It adds to the
plate ground during the charge sharing and is off at turn-off, where a
stronger plate ground grounds the plate before the lift has brought G down,
and G then stands more than the supply above the plate (Xselg and Xinput
read 0.14 V over with a 5 um plate ground). The stack's gates load the slow
copy, which then rises later at turn-off. Its pull-up sets the order of the
two ends at turn-off, and the window is narrow: in the same booster bench at
slow_cold and 1.6 V, 1.25 um left the cascode 95 mV over the supply and
1.75 um left Xselg 50 mV over at slow_hot, 1.6 V. A 2 um stack with a
1.5 um pull-up holds the plate to -64 mV and reads at most 37.5 mV over the
supply at every corner and at both supplies there. A 3 um or 4 um stack
loads the slow copy too much for the pull-up to keep the turn-off order at
slow_cold and slow_hot together. In `stress_int1`, with integrator 1's array,
OTA1 and its CMFB cell extracted, stress_int1_supply then reads 29.4 / 41.3 mV
at typ, 27.8 / 36.9 mV at slow_hot, 43.6 / 41.6 mV at slow_cold and
31.1 / 41.8 mV at fast_cold (1.6 / 2.0 V). The worst is the P2 booster's
cascode at turn-off at slow_cold and 1.6 V, and one of the two samplers
elsewhere.

**Stress bench over its time.** Joined to OTA1's own CMFB cell, the bench
with integrator 1 drawn, integrator 2 and the SAR took 1 min 39 s to 2 min
1 s of one core for each supply, 3 to 4 min a corner. It is split in two:
`stress` holds integrator 2, the SAR and their switch cells, and
`stress_int1` holds integrator 1 as drawn with its samplers and boosters.
They take about 30 s and 15 s a run.

**SAR sampled a V1 that integrator 1 never holds in P2.** The first split
`stress` read 70.8 mV over the supply at slow_cold and 1.6 V, on the SAR's
top-plate reset switches (1.671 V from gate to drain) and 52 mV on its VQN
switches. The SAR took V1 from the sources that drive integrator 2, which
hold each step through the next P2, so it sampled -1.12 V. In `stress_int1`
integrator 1's V1 stays within 0.09 V of zero in P2 and reaches -1.12 V and
+1.04 V only in P1, while the DAC drives it. The SAR now has its own V1,
near zero in P2 and 1.1 V of either sign in ticks 3 to 13.

## Model block runs

**DC sweeps of OTA1 stepped at every point.** A DC sweep of V1 in OTA1's P2
configuration, extracted, took 134 s for 161 points, and every point was
solved only after gmin or source stepping. A sweep of VREFP, which reaches
nothing but off switches, stepped at every point as well, whatever the servo
gain, the tolerances, the solver or the loads. The cause was not isolated.
The transfer decks now ramp V1 and V2 over 0.5 s in a transient with an
integrating servo. Both ramps take about 1 s, and the inputs agree with the
DC sweep within 0.2 %.

**OTA2 noise deck at a false operating point.** With an unbounded servo on
the common-mode control node, the operating point of the OTA2 noise deck put
that node at -4.7 V. The CMFB switches' junctions were forward biased and
pulled OTA2's PB to 0.08 V, while the output common mode still read
0.795 V. The virtual grounds carried 0.981 of the input noise, a loop gain of
about 50. The servo now moves the node by at most 0.5 V from its nominal
level, and the bench fails when the virtual-ground noise differs from the
input noise by more than 1 % at 1 Hz.

**P2 booster drained over the ramp.** The booster of integrator 2's
bottom-plate switches has no DC path while P2 is high. Set by `.ic`, its
capacitor was drained from 1.8 V to 0.97 V by the junctions' gmin within the
0.5 s ramp, and held through a 1 TH inductor as in the pm2 bench, the
transient stopped at 35 us with too small a time step. A voltage source
across the capacitor now holds it at VDD.

**Common mode lost with a fast servo.** With the common-mode servo of the
transfer decks at 1000 /s, the output common mode drifted by tens of mV and
the input needed for 1.46 V rose tenfold. At 100 /s it stays within 0.4 mV of
VCM up to 1.2 V at typ, and the bench fails beyond 10 mV up to 1 V.
