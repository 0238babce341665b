# WAVSTI datasheet

WAVSTI is a second-order feed-forward switched-capacitor delta-sigma modulator
in SKY130 for automotive sensor interfaces. It converts a 2 V peak-to-peak
differential input over a 5 kHz band at a 640 kHz sample rate (OSR 64) into a
3-bit code stream. Its eight-level feedback is a split time integration DAC:
one unit capacitor fires in each of seven sub-periods of every sample, and the
code sets how many of those pulses push positive charge ("A 1.1 V 81.8 dB
Delta-Sigma ADC", Choi and Ahn, sections 2 and 3). Every level is made by the
same capacitor, so the feedback is linear without dynamic element matching.

## Key figures

| parameter | condition | value | source |
|---|---|---|---|
| SNDR, 1 kHz at -3 dBFS, 5 kHz band | worst corner (slow_hot) | 80.9 dB | model, integrator 1 extracted, CI at commit 20034de |
| SNDR, 1 kHz at -3 dBFS, 5 kHz band | typ | 81.9 dB model, 95.3 dB noiseless transient | model (CI at 20034de); schematic sine run at commit 4b1b124 |
| SFDR, 20 capacitor-mismatch seeds, no DEM | worst seed, worst corner (slow_hot) | 87.9 dB | model, CI at 20034de |
| dynamic range, 5 kHz band | worst corner (slow_hot) | 84.5 dB | model, CI at 20034de |
| mean output at DC, 64 cycles | 0.8 FS, every corner | within 0.179 % of FS | transistors, integrator 1 extracted, CI at 20034de |
| model against transistors, mean over 64 cycles | the dc run's 0.8 FS, every corner | at most 0.223 % of FS (one code step in 64) | model and transistors, extracted, CI at 20034de |
| supply current | typ, 1.8 V, 27 C | 0.433 mA analog + 0.010 mA logic | transistors, extracted (CI at 20034de); routed logic |
| supply, temperature | | 1.6 to 2.0 V, -40 to 125 C | |

The SNDR of the model includes kT/C and amplifier noise, the latter an
estimate from `.noise`. The transistor sine run is a noiseless transient, so
its figure shows the circuit's quantization, settling and distortion alone.

Every figure below names the run that made it and says whether integrator 1
was simulated from its schematic or from its drawn and extracted layout. The
other blocks are simulated from their schematics.

## Using the modulator

Supply VDD between 1.6 and 2.0 V. Feed VREFP and VREFN at VCM +/- 0.5 V, VQP
and VQN at VCM +/- 1/7 V, VCM at 0.8 V and VCMI at 0.5 V from low-impedance
sources (the benches use 50 ohm), and the input as VCM +/- U/2 through up to
1 kohm a side. Full scale is U = +/-1 V differential, and code k stands for
(2k - 7)/7 of it. Clock the control logic at 10.24 MHz, 16 clock ticks to
a sample, and hold RST_N low for at least 20 us after the supply is up,
which is when the bias has started (startup_time, 4.5 us at worst). After
RST_N rises, four samples charge the boosters and bootstraps with both
integrators still shorted, and the fifth sample is the first conversion.
CODE changes at the start of P2 and holds for the rest of the sample.

## Loop

Both integrators delay, with unity coefficients, and the SAR quantizer sums
S = U + 2 V1 + V2 on its own capacitor array, so the noise transfer function
is (1 - z^-1)^2 and the signal transfer function is 1. The integrators carry
only shaped quantization noise: V1 stays within about 0.29 V differential and
V2 within about 0.14 V between samples, while inside P2 V1 peaks near
|U| + |V1| before the DAC pulses take the charge back.

| quantity | value |
|---|---|
| reference Vr = VREFP - VREFN | 1.0 V |
| DAC level of code k | (2k - 7)/7 Vr |
| quantizer thresholds on S | 0, +/-2/7, +/-4/7, +/-6/7 Vr |
| CS = CF (integrator 1) | 7 x 143 fF a side |
| CD (split-time DAC) | 1 x 143 fF a side, fired 7 times a sample |
| CS2 = CF2 (integrator 2) | 2 x 143 fF a side |
| SAR array | 4C, 2C, C, C a side, C = 50 fF |

## Timing

The control logic runs from a 10.24 MHz clock, 16 ticks to a sample. The
phase generator turns its requests into non-overlapping phases with early
versions for bottom-plate sampling. With 1 pF on each phase the gaps are
1.6 ns at fast_cold, 2.6 ns at typ, 4.1 ns at slow_hot and 5.8 ns at
slow_cold, and every switch cell is off within a quarter of its gap (the
turnoff bench).

| ticks | phase | integrator 1 | integrator 2 | quantizer |
|---|---|---|---|---|
| 0-1 | P1 | CS samples U | CS2 samples V1 | converts, three decisions |
| 2-15 | P2 | CS into CF | CS2 into CF2 | tracks U, V1, V2 |
| 2, 4, ..., 14 | P3 | CD samples VREFP or VREFN | | |
| 3, 5, ..., 15 | P4 | CD into CF, then fully reset | | |

The pulses of a code are ordered palindromically with the majority sign
first: k = 7 is +++++++, 6 is +++-+++, 5 is ++-+-++, 4 is ++---++, and
3 to 0 are their inverses. The majority sign opposes the input step at once,
so V1 stays near |U| + |V1| inside P2, and the sum of the partial DAC steps
stays proportional to 2k - 7. The charge that finite OTA gain leaves on CD at
the end of each P4 is therefore a gain error and not distortion.

The asynchronous SAR search starts at the beginning of P1 from the trial code
100. The comparator is clocked only once a delayed copy of the conversion
phase is high, so the first decision sees a settled array. The code that
drives the DAC and the output is latched at the end of P1. A bit that is
still undecided then keeps its trial value, and VALIDs after P1 are ignored.

Reset: while RST_N is low both integrators are shorted and the SAR array
tracks the input. The first P1 after reset converts S = U, so both loop states
start from zero.

## Ports

| port | direction | function |
|---|---|---|
| INP, INN | in | input, VCM +/- U/2 |
| VREFP, VREFN | in | DAC reference, VCM +/- 0.5 V |
| VQP, VQN | in | SAR references, VCM +/- Vr/7 |
| VCM | in | input and output common mode, 0.8 V |
| VCMI | in | integrator virtual-ground common mode, 0.5 V |
| P1REQ, P2REQ, P3REQ, P4REQ, DREQ | in | phase requests from the control logic |
| SARREQ, B2, B1, B0 | in | SAR clock request and trial bits |
| RSTREQ | in | reset from the control logic |
| CMPP, CMPN, VALID | out | comparator decision and its strobe |
| VDD, VSS | supply | 1.6 to 2.0 V |

The control logic (`rtl/wavsti_ctrl.sv`) has the ports CLK, RST_N, CMP_P,
CMP_N and VALID in, and P1, P2, P3, P4, D, SARCLK, B[2:0], RST and CODE[2:0]
out.

## SKY130 choices

| choice | reason |
|---|---|
| 1.8 V nominal supply, 1.6 V least | The swing is set at -40 C and 1.6 V, where thresholds are highest: V1 must swing +/-0.55 V a side inside P2 at 0.8 FS and keep 0.2 V from each rail (stab_o1 reads 0.251 V at slow_cold). The devices are the 1.8 V ones, so 2.0 V is the top of the range. |
| `cap_mim_m3_1` capacitors | Linear, with no bias dependence, and matched to sw_mm_cmim = 4.7e-3 over the square root of the area, so a 143 fF unit of 8.3 um has a sigma of 0.056 %, and the DAC, whose every level is one capacitor, needs no better. Every group is repeated units, so ratios match and each unit takes its own mismatch draw. |
| `pfet_01v8_lvt` input pairs | A standard PMOS has a threshold near 1.15 V at -40 C, which leaves no tail headroom with the virtual grounds at VCMI = 0.5 V. The lvt pair fits with 0.156 V to spare at slow_cold (headroom_ota1), and a PMOS pair has less flicker noise than an NMOS one. |
| bootstrapped NMOS switches | A transmission gate has no conducting device on a 0.8 V node at slow_cold and 1.6 V. The input, V1 into integrator 2 and the SAR tracking move, so their switches hold a constant gate drive (ron_boot 181 ohm at slow_cold). |
| gate-boosted NMOS switches | Constant mid-rail nodes (VCM, VQP, VQN, the P2 and P4 bottom-plate shorts) need less, so their NMOS gates are lifted to about VDD + 0.8 V by a booster (ron_boost 378 ohm). Switches near ground are plain NMOS, and VREFP is switched by an lvt PMOS. Integrator 2's plate switches have a plain NMOS beside them, which brings a plate that still holds V1 most of the way to VCM before the booster lifts the gate. |
| integrator 1 bandwidth | Each P4 window of a sub-period is about 90 ns once the non-overlap gaps are taken, and 0.5 % of a DAC step needs about 5.3 time constants, so the loop crossover in P2 must be at least 10 MHz with 70 degrees of margin, which keeps a two-stage amplifier from ringing. The drawn OTA1 crosses at 15.3 MHz at slow_hot with 83.4 degrees (pm1), and the worst step settles to 0.162 % (settle1). |
| common-mode loops | Each CMFB loop is broken at its control node with the differential loop closed (cmfb1, cmfb2), and must keep 55 degrees. Its crossover must also stay below half of the first stage's common-mode pole, read as the closed-loop bandwidth of that stage's resistor loop with the amplifier's outputs held at AC ground. Integrator 2 keeps 0.11 to 0.15 of its pole. Integrator 1 reads 0.56 to 0.62, because its crossover follows the load-gate bypass through the Miller capacitors, and a slower loop costs common-mode settling at slow_hot and slow_cold. |
| `res_high_po` resistors | Never `res_xhigh_po`, whose temperature coefficient is lost in ngspice. |

## Layout

Integrator 1 is drawn; the other blocks are simulated from their schematics.
`make layout` runs `layout/int1.tcl` in Magic, which places the kit's device
generators and joins them with straight wires, and writes every cell into
`build/layout/wavsti_int1.gds`. `make netlists` extracts them (capacitance
only), and `signoff/wavsti.toml` simulates the extracted OTA1, its
common-mode feedback, the array and the integrator in pm1, cmfb1, settle and
the dc runs. The modulator's own level is not a
listed cell: the dc deck includes it, so that each block below it comes in
as listed, integrator 1 as extracted. `doc/int1_layout.png` shows the top
cell, drawn from that GDS by `$PYTHON_EXE layout/picture.py`.

| cell | content | area (um2) |
|---|---|---|
| `wavsti_int1` | the leaves below, joined on metal4 spines at the right | 116 580 |
| `wavsti_ota1` | OTA1 | 18 809 |
| `wavsti_cmfb1` | OTA1's switched-capacitor common-mode feedback and output reset switches | 4 195 |
| `wavsti_int1_array` | CS, CF and CD with their dummy ring, and the switches around them | 21 560 |
| `wavsti_swboot` | bootstrapped input switch, placed twice | 1 809 |
| `wavsti_boost` | gate booster for P2 and P4, placed twice | 1 885 |

Each leaf is one row of devices under a channel of metal3 tracks, one net a
track, with its MIM units beside the channel. Device pins rise to their track
on metal2 and MIM plates reach it on metal4, so wires of two nets cross only
on different layers. Wide transistors are split into single fingers of 8 to
12 um, which LVS merges again. The switch cells follow `ip/switches.spice`
device by device, and are compared with it less its estimated plate loads.
The bootstrap's gate cascode, whose body is on the cascode node, is drawn in
its own p-well inside a deep n-well, and the n-well ring over the deep
n-well's edge is tied to VDD.

In OTA1 the input pair is interleaved ABBA twice about the mirror diode, the
tail is split into two groups of four on either side of it, and the two
groups of second-stage sources, the first-stage loads and the second-stage
drivers are each interleaved ABBA, so that every matched pair shares its
centroid along the row. The drains of the pair and of the second-stage
sources take the stripe away from the gate's wire, so OUTP and OUTN couple
alike to the common-mode control node. The common-mode feedback is a leaf of
its own, `wavsti_cmfb1`, joined to OTA1 at the outputs, the control node and
the local bias in the top cell, where the cmfb1 bench breaks its loop. In each channel the virtual grounds lie next to each
other and to the output that their CF faces, one empty track apart, and the
spines of these four nets stand together, apart from the rest, so that both
halves couple alike. In the array's channel the top plates of CS and CD
come first and their bottom plates after them, and a quiet net (VSS, VCMI,
VDD, VCM, VREFP or VREFN) or an empty track lies between any two plates, so
that a plate that swings with the input or the DAC couples a few fF at most
into a top plate.

### Capacitor array

The unit is one `cap_mim_m3_1` of 8.3 x 8.3 um, 144 fF in Magic's value. CS,
CF and CD of both sides take 30 units in two rows of 15, the lower row being
the upper one turned half a turn with P and N exchanged:

| row | columns 1 to 15 |
|---|---|
| upper | FP SP FN SN SP FP SN DP FN FP SP FN SN SP FP |
| lower | FN SN SP FP SN FN FP DN SP FN SN SP FP SN FN |

(F is CF, S is CS, D is CD; P and N are the sides.) A ring of 38 dummy units
(17 above, 17 below and two at each end of both rows) has both plates on VSS,
so that every active unit sees the same neighbours. The switches' channel
runs between the two rows, whose centres are 46 um apart.

Along the rows every group is centred exactly. Across them, a 7-unit group
can't be: it has four units in one row and three in the other, so its
centroid lies 1/14 of the row spacing, 3.3 um, off the array's centre. CS and
CF of one side share the same rows, so the integrator's gain CS/CF carries no
error from a linear gradient. What remains is a gradient across the rows of,
for example, 1 % per mm, which makes the P side's CS and CF 0.007 % larger
than the N side's, both by the same factor. Each CD unit sits in the middle
column of one row, 26 um from the centroid of the CF it feeds, so the same
gradient makes one side's DAC step 0.026 % larger and the other's as much
smaller; the differential step is unchanged to first order.

### Verification

All six cells pass the kit's KLayout DRC deck and Magic's full rules with no
error, and netgen LVS matches each of them; the planted crossing of the
virtual grounds at OTA1's inputs (`tests/faults/int1_crossed_inputs.patch`)
fails LVS of the top cell. Areas are the bounding boxes that LVS reports.
The figures below come from the CI run at commit 20034de, on the extracted
netlists.

| figure | bench, configuration | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| int1_settle, worst of the seven DAC steps | settle, `signoff/wavsti_int1.toml` | | 0.087 % | 0.023 % | |
| cm_settle, output common mode against VCM | settle, `signoff/wavsti_int1.toml` | 2.89 mV | 4.50 mV | 4.40 mV | 1.84 mV |
| pm1, lower of P1 and P2 | pm1, `signoff/wavsti.toml` | 78.4 deg | 80.1 deg | 84.2 deg | 77.0 deg |
| pm1_p2, P2 | pm1, `signoff/wavsti.toml` | 82.9 deg | 83.7 deg | 84.2 deg | 82.5 deg |
| crossover in P2 | pm1, `signoff/wavsti.toml` | 20.9 MHz | 15.2 MHz | 16.1 MHz | 30.1 MHz |
| cmfb1, common-mode loop, lower of P1 and P2 | cmfb1, `signoff/wavsti.toml` | 95.8 deg | 98.1 deg | 99.6 deg | 93.2 deg |
| cmfb1_budget, crossover over common-mode pole | cmfb1, `signoff/wavsti.toml` | 0.592 | 0.623 | 0.624 | 0.564 |
| headroom_ota1 | pm1, `signoff/wavsti.toml` | 0.400 V | 0.262 V | 0.156 V | 0.498 V |
| func_dc, mean error at 0.8 FS | dc, `signoff/wavsti.toml` | 0.045 % | 0.179 % | 0.045 % | 0.179 % |
| stab_o1, V1 distance to a rail | dc, `signoff/wavsti.toml` | | 0.268 V | 0.258 V | |

cmfb1_budget misses its 0.5 at every corner and is listed in
`signoff/pending`.

## Results by corner

The corners are typ (tt, 1.8 V, 27 C), slow_hot (ss, 1.6 V, 125 C, high R
and C), slow_cold (ss, 1.6 V, -40 C, high R and C) and fast_cold (ff, 2.0 V,
-40 C, low R and C). Model figures come from `signoff sim
signoff/wavsti.toml model` in the CI run at commit 20034de, whose block runs
simulate OTA1, its CMFB and integrator 1 from their extracted netlists and
every other block from its schematic. The transistor figures come from the
same CI run.

| figure | limit | typ | slow_hot | slow_cold | fast_cold | source |
|---|---|---|---|---|---|---|
| SNDR, 1.006 kHz at -3 dBFS, 5 kHz band | >= 72 dB | 81.9 | 80.9 | 83.6 | 82.4 | model, estimate of noise |
| SFDR, least of 20 mismatch seeds | >= 78 dB | 88.9 | 87.9 | 91.1 | 89.9 | model |
| SFDR without mismatch | | 90.7 | 89.7 | 92.9 | 91.8 | model |
| dynamic range | >= 80 dB (stretch) | 85.3 | 84.5 | 87.0 | 85.9 | model |
| OTA1 DC gain about zero output | | 63.6 dB | 63.0 dB | 62.9 dB | 64.1 dB | block run, extracted |
| OTA2 DC gain about zero output | | 59.5 dB | 58.4 dB | 59.0 dB | 60.1 dB | block run, schematic |
| settling residue of the worst DAC step | | 0.035 % | 0.082 % | 0.019 % | 0.088 % | settle deck, extracted |
| SNDR of the sine run | | 95.3 | 92.9 | 95.0 | | transistors, schematic, noiseless, commits 4b1b124 and e861359 |
| mean error at 0.8 FS over 64 cycles | <= 1 % | 0.045 % | 0.179 % | 0.045 % | 0.179 % | transistors, extracted |
| model against transistors on the dc run, 0.8 FS, 64 cycles | <= 1 % | 0.000 % | 0.223 % | 0.000 % | 0.223 % | model and transistors, extracted |

The last pulse of a sample ends with P2, so CS leaves the virtual ground
with that pulse's residue, and the charge it takes depends on whether the
last pulse was positive or negative, which follows the code's sign. That
step in the DAC's levels is odd-order distortion, and the model hands the
worst window's residue to every pulse. At fast_cold the worst DAC step read
0.47 % in the CI run at commit 5cb2d1f, where SFDR under mismatch read
78.6 dB; at commit 20034de, after the common-mode loops were compensated and
the stress fixes went in, it reads 0.088 % and SFDR 89.9 dB. Which of the
changes moved it has not been isolated, and the settle deck's reference is
not yet shown converged (settle-reference in `signoff/pending`), so the
fast_cold figures stand on that deck. The settling row itself (settle1,
0.5 %) is judged at the slow corner and 1.6 V only.

The sine runs predate the drawn integrator in the modulator's decks; the
README lists each run with its commit.

## Logic in the transistor runs

The whole-modulator decks simulate the control logic with Verilator through
ngspice's d_cosim. Its clock and reset come from a d_source table,
`build/cosim/wavsti_clock.txt`, which `make cosim` writes: CLK rises 0.6 ns
into each 97.66 ns period and RST_N is released at 20.0006 us. They drive
only the logic, so the analog solver has no clock edges of its own to follow.
The table ends at 1135 us, just past the sine deck, and a longer deck needs a
longer table.

Verilator can't take a step back. d_cosim advances the logic to the end of
each time step that ngspice has solved, and when ngspice then rejects that
step and retries a shorter one, the logic is ahead of it. d_cosim reports
this as "XSPICE time is behind vtime" with both times, and the difference is
the lead. An input that reaches d_cosim at or before the logic's own time can
no longer be applied in its place, and d_cosim reports it as "simulated event
is in the past". The dc bench reads both from its ngspice log:

| figure | meaning | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| vtime_msgs | behind-vtime messages in the run | 213 | 148 | 118 | 487 |
| vtime_lead_ps | largest lead of the logic over ngspice | 22 186 ps | 27 725 ps | 29 325 ps | 37 834 ps |
| late_inputs | inputs that d_cosim reported in the past | 0 | 0 | 0 | 0 |

(CI at commit 20034de, integrator 1 extracted.)

A log without the logic's progress lines fails the bench, so an unread log
never reads as zero.

In the dc run at typ (commit 512b4c9, integrator 1 extracted), 152 of the
170 leads are longer than 100 ps, and each of them ends exactly on a rising
clock edge, where ngspice had taken a long step up to the edge and then
rejected it. The other 18 are at most 39 ps. No input arrived late, so the logic took every
comparator decision and every clock edge in its own order, and every falling
edge of P2E lies 0.38 to 0.45 ns after its clock edge.

## Curves

![model output spectrum at typ](model_spectrum.png)

The model's output spectrum at typ, -3 dBFS, 2^16 samples through a Hann
window (`make model`). The floor below 100 Hz is OTA1's flicker noise; the
rise above the band is the shaped quantization noise.

![model SNDR against input level at typ](model_sndr_level.png)

SNDR against input level at typ, from the same run. The dynamic range is the
low levels' SNDR extrapolated to 0 dB.

![transistor output spectrum at typ](typ_spectrum.png)

The transistor sine run at typ (`make typ`), one tone period of 640
samples, read by a fit of the tone and its second and third harmonics.

![integrator 1 layout](int1_layout.png)

Integrator 1 as drawn, from `build/layout/wavsti_int1.gds`.

## Converter model

`make model` runs the model at typical, and signoff runs it at every corner
as the command bench `model`. It simulates the modulator sample by sample as
it is built, rather than as a linear loop filter, so each error enters where
it arises:

- The quantizer is the SAR array itself. Each bit's bottom plates hold U, V1
  or V2 as the netlist's tracking switches connect them, and the three
  decisions of the trial sequence compare the top-plate charge with the
  reference steps of the same units. The comparator's offset from the cmp
  deck adds to the top-plate voltage.
- Integrator 1 conserves the charge on its virtual-ground node through every
  event of a sample: CS joins in P2, and each of the seven CD pulses joins,
  settles and leaves in the order of the control logic. The OTA's DC
  transfer in the P2 configuration gives the virtual-ground voltage at each
  output level, so the gain over the swing enters directly. A pulse that has
  not settled leaves the node short of its final voltage, and the charge that
  CD (and, on the last pulse, CS) takes away with it is lost. The residue is
  the settle deck's worst DAC step.
- Integrator 2 is modelled in the same way with its own OTA.
- Every capacitor is read from the netlist that signoff supplies, unit by
  unit, so a drawn and extracted integrator 1 enters as drawn. The unit
  value comes from an AC run of the kit's MIM model at the corner, and each
  unit of a mismatch seed deviates by the kit's matching figure (SKY130
  ngspice device models, global mismatch parameters, sw_mm_cmim = 4.7e-3,
  scaled by the square root of the unit's area: 0.056 % for the 8.3 um
  unit, 0.094 % for the SAR's 4.85 um unit).
- kT/C noise is drawn at every sampling and transfer: 4 kT/C for CS, for
  each CD pulse and for CS2, and 2 kT/C on the SAR's top plates, at the
  corner's temperature.
- OTA noise is an estimate. ngspice has no periodic noise analysis, so the
  density of each amplifier's virtual ground comes from `.noise` with the
  loop closed in P2, and the model draws a sequence with that density
  (folded below half the event rate) at the instants where a capacitor
  leaves the node. Flicker noise enters through the density's low end.

Not in the model: the switches' signal-dependent charge injection and
on-resistance, the comparator's noise, slewing beyond the settle deck's
step, and the references' own noise. The transistor runs carry the first
two, without noise.

The model's own tests (`tests/test_model.py`) check that the ideal loop's
in-band noise lies within 1 dB of the quantization step's share through
(1 - z^-1)^2, that a CS 1 % above 7 CD raises the output 1 %, that zero
mismatch gives the nominal codes, that a 60 dB OTA1 with majority-first
block orders gives the SFDR of about 78 dB that the palindromic orders
remove, and that a missing or garbled block result stops the bench.
`doc/blocks.md` describes the block runs.
