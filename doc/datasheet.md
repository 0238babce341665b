# WAVSTI datasheet

WAVSTI is a second-order feed-forward switched-capacitor delta-sigma modulator
in SKY130 for automotive sensor interfaces. It converts a 2 V peak-to-peak
differential input over a 5 kHz band at a 640 kHz sample rate (OSR 64) into a
3-bit code stream. Its eight-level feedback is a split time integration DAC:
one unit capacitor fires in each of seven sub-periods of every sample, and the
code sets how many of those pulses push positive charge ("A 1.1 V 81.8 dB
Delta-Sigma ADC", Choi and Ahn, sections 2 and 3). Every level is made by the
same capacitor, so the feedback is linear without dynamic element matching.

Every figure below names the run that made it and says whether integrator 1
was simulated from its schematic or from its drawn and extracted layout. The
other blocks are simulated from their schematics.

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
phase generator turns its requests into non-overlapping phases (2 to 4 ns
gaps) with early versions for bottom-plate sampling.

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

The supply is 1.8 V nominal and works from 1.6 V. At -40 C and 1.6 V a
standard PMOS has a threshold near 1.15 V, so the OTA input pairs and the bias
PMOS are `pfet_01v8_lvt`, and the integrators' virtual grounds sit at 0.5 V
where a PMOS pair fits.

A transmission gate has no conducting device on a 0.8 V node at the slow,
cold corner. Switches on moving mid-rail signals (the input, V1 into
integrator 2, the SAR tracking) are therefore bootstrapped NMOS, switches on
constant mid-rail nodes (VCM, VQP, VQN) are NMOS with boosted gates, switches
near ground are plain NMOS, and VREFP is switched by an lvt PMOS.

All capacitors are `cap_mim_m3_1`, built from repeated unit instances so that
ratios match and each unit takes its own mismatch draw. Resistors are
`res_high_po`, never `res_xhigh_po`, whose temperature coefficient is lost in
ngspice.

OTA1 is sized so that each DAC sub-period settles: a P4 window is about 90 ns,
and 0.5% of a DAC step needs about 5.3 time constants, so the loop crossover in
the transfer configuration must be at least 10 MHz with a margin of 70 degrees
or more, which keeps a two-stage amplifier from ringing.

## Layout

Integrator 1 is drawn; the other blocks are simulated from their schematics.
`make layout` runs `layout/int1.tcl` in Magic, which places the kit's device
generators and joins them with straight wires, and writes every cell into
`build/layout/wavsti_int1.gds`. `make netlists` extracts them (capacitance
only), and `signoff/wavsti.toml` simulates the extracted OTA1, array and
integrator in pm1, settle and the dc runs. The modulator's own level is not a
listed cell: the dc deck includes it, so that each block below it comes in
as listed, integrator 1 as extracted. `doc/int1_layout.png` shows the top
cell, drawn from that GDS by `$PYTHON_EXE layout/picture.py`.

| cell | content | area (um2) |
|---|---|---|
| `wavsti_int1` | the leaves below, joined on metal4 spines at the right | 109 030 |
| `wavsti_ota1` | OTA1 | 25 710 |
| `wavsti_int1_array` | CS, CF and CD with their dummy ring, and the switches around them | 20 748 |
| `wavsti_swboot` | bootstrapped input switch, placed twice | 1 647 |
| `wavsti_boost` | gate booster for P2 and P4, placed twice | 1 415 |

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
tail is split into two groups of four on either side of it, and the fixed and
common-mode halves of the second-stage sources, the first-stage loads and the
second-stage drivers are each interleaved ABBA, so that every matched pair
shares its centroid along the row. The pair's drains take the stripe away
from its gate's wire. In each channel the virtual grounds lie next to each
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

All five cells pass the kit's KLayout DRC deck and Magic's full rules with no
error, and netgen LVS matches each of them; the planted crossing of the
virtual grounds at OTA1's inputs (`tests/faults/int1_crossed_inputs.patch`)
fails LVS of the top cell. Areas are the bounding boxes that LVS reports.
The figures below come from the CI run at commit 4573758, on the extracted
netlists.

| figure | bench, configuration | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| int1_settle, worst of the seven DAC steps | settle, `signoff/wavsti_int1.toml` | | 0.186 % | 0.125 % | |
| pm1, lower of P1 and P2 | pm1, `signoff/wavsti.toml` | 82.1 deg | 83.4 deg | 86.3 deg | 81.4 deg |
| pm1_p2, P2 | pm1, `signoff/wavsti.toml` | 85.0 deg | 85.8 deg | 86.3 deg | 84.6 deg |
| crossover in P2 | pm1, `signoff/wavsti.toml` | 21.0 MHz | 15.3 MHz | 16.2 MHz | 30.3 MHz |
| headroom_ota1 | pm1, `signoff/wavsti.toml` | 0.400 V | 0.262 V | 0.156 V | 0.498 V |
| func_dc, mean error at 0.8 FS | dc, `signoff/wavsti.toml` | 0.045 % | 0.045 % | 0.045 % | 0.045 % |
| stab_o1, V1 distance to a rail | dc, `signoff/wavsti.toml` | | 0.268 V | 0.251 V | |

## Performance

See the results table in the README, which names the run that made each
figure. The model rows (SNDR at the worst corner, SFDR under mismatch,
dynamic range) and the drawn integrator 1 are listed in `signoff/pending`.
