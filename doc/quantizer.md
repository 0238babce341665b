# Quantizer

The 3-bit quantizer of WAVSTI is a SAR converter whose capacitor array also
forms the feed-forward sum S = U + 2 V1 + V2, so no adder amplifier is needed.
It consists of three cells: the array (`wavsti_sar` in `ip/sar.spice`), the
StrongARM comparator and the delay cell of the asynchronous loop (`wavsti_cmp`
and `wavsti_sardly` in `ip/comparator.spice`). The switch cells
`wavsti_swboot` and `wavsti_boost` come from `ip/switches.spice`.

## SAR array

Each side holds a binary array of 4C, 2C, C and a spare C, with C = 50 fF
(`cap_mim_m3_1`, 4.85 um square). Every capacitor is built from repeated
unit instances so that the ratios match. The bottom plates face the switches
and carry an estimated parasitic of 5 % of their capacitance. Each top plate
carries a 10 fF wire load.

| port | direction | function |
|---|---|---|
| UP, UN | in | modulator input U, tracked on 2C |
| V1P, V1N | in | integrator 1 output, tracked on 4C |
| V2P, V2N | in | integrator 2 output, tracked on C and the spare C |
| VQP, VQN | in | SAR references, 0.943 V and 0.657 V |
| VCM | in | top-plate reset level, 0.8 V |
| P2 | in | tracking phase, bottom-plate switches |
| P2E | in | early P2, top-plate reset switches |
| CV | in | conversion phase, spare units |
| QP2, QP1, QP0 | in | bit i at VQP on the P side (CV and Bi) |
| QN2, QN1, QN0 | in | bit i at VQN on the P side (CV and not Bi) |
| TOPP, TOPN | out | top plates, to the comparator inputs |
| VDD, VSS | supply | |

### Tracking

While P2 is high, the bottom plates follow V1 (4C), U (2C) and V2 (C and the
spare C) through bootstrapped switches, and the top plates sit at VCM through
NMOS switches whose gates are boosted on P2E. P2E falls 2 ns before P2, so
the top plates open first and the sample does not depend on the signal
through charge injection. The array then holds -S/4 on its top plates.

### Conversion

While CV is high, the P-side bottom plate of bit i is at VQP when QPi is high
and at VQN when QNi is high. The N side takes the opposite reference. The
spare unit sits at VQN on the P side and at VQP on the N side. With
Vq = VQP - VQN = 2 Vr/7, the differential top-plate voltage is

    TOPP - TOPN = g (Vq (B - 4) - S) / 4

where B is the trial code and g = 8C / (8C + Cp) is the loss to the
top-plate parasitics (0.92 to 0.94 over the corners). Because g scales the
reference and the signal alike, the thresholds sit at S = (B - 4) Vq whatever
the parasitics. The search is the conventional trial sequence that starts at
B = 100 (threshold S = 0), so the final code is the number of thresholds that
S exceeds.

| step | trial code | threshold (S) |
|---|---|---|
| 1 | 100 | 0 |
| 2 | 110 or 010 | +4/7 Vr or -4/7 Vr |
| 3 | b2 b1 1 | +/-2/7 Vr or +/-6/7 Vr |

The reference switches are NMOS whose gates are lifted to VDD + VQN by
`wavsti_boost`, with its VCM port tied to VQN. This keeps the gate-to-channel
voltage of the switches on VQN at VDD, which is 2.0 V at fast_cold. Lifting
by VCM would put 2.14 V across them there. The switches are sized with their
capacitors (W = 2, 1, 0.5 and 0.5 um) so that every bit settles alike.

### Polarity

With TOPP on the comparator's INP and TOPN on INN, OUTP high means that
TOPP > TOPN, which is S below the trial threshold: the trial bit is cleared.
OUTN high means that S is above the threshold, and the trial bit is kept.

### Settling

After a bit change the array settles with a time constant of 47 ps at typ,
55 ps at slow_cold and 83 ps at slow_hot. This is about 400 ohm (the boosted
switch and the 50 ohm bench impedance of the reference) times about 120 fF
(the MSB seen through the rest of the array, plus its bottom-plate
parasitic). Including the booster's own delay, the top plates are within 5 %
of their final value 0.35 ns after a QP or QN edge at typ and 0.57 ns at
slow_hot. The asynchronous loop therefore needs about 0.6 ns from a bit
change to the next comparator clock. The delay cell gives 1.3 ns or more.

## Comparator

`wavsti_cmp` is a StrongARM latch with an NMOS input pair, which suits the
0.8 V common mode of the top plates. CLK low precharges all four internal
nodes to VDD; CLK high evaluates.

| port | direction | function |
|---|---|---|
| INP, INN | in | inputs, from TOPP and TOPN |
| CLK | in | high evaluates, low precharges |
| NB | in | NB_CMP bias, not used by this cell |
| OUTP, OUTN | out | decision, held through precharge; OUTP high when INP > INN |
| VALID | out | low in precharge, high once OUTP and OUTN carry the new decision |
| VDD, VSS | supply | |

Each latch node drives one inverter only, so both nodes see the same load
whatever the stored decision. The inverters trip near 0.57 V. The latch PMOS
are low-Vt devices, which keep the metastable level of the latch nodes at
0.80 V or more (0.80 V at slow_cold, 0.96 V at typ). A pair of nodes that
falls together therefore never looks like a decision. A NOR SR latch holds
the decision through precharge.

VALID is high only when the SR latch output agrees with the latch node that
fell: (IP and OUTP) or (IN and OUTN). During precharge IP and IN are both low,
so VALID falls in every precharge. On a new decision VALID rises two gates
(the AOI and its inverter) after the last of OUTP and OUTN has switched. The
logic can therefore capture OUTP and OUTN on the rising edge of VALID.

The comparator draws no static current. One decision takes 180 fC from the
supply at typ, which is 0.35 uA at three decisions a sample.

## Delay cell

`wavsti_sardly` (ports IN, OUT, NB, VDD, VSS) passes IN to OUT. A rising edge
is delayed by a current-starved inverter, whose pull-down is one NB_CMP unit
(W = 2 um, L = 2 um, 5 uA at typ) that discharges about 9 fF. A falling edge
passes through a plain pull-up and is fast. The output inverter drives the
comparator clock.

## Results

Every figure below comes from the schematic, with the testbenches in
`benches/` run through `signoff sim signoff/wavsti.toml BENCH --corner CORNER`
(no mismatch unless stated). The crossing columns are run with
`--corner fast_cold --at vdd=1.6 --at temp=125` (fast, hot, low supply) and
`--corner slow_cold --at vdd=2.0`.

| figure | bench | typ | slow_hot | slow_cold | fast_cold | ff, 1.6 V, 125 C | ss, 2.0 V, -40 C |
|---|---|---|---|---|---|---|---|
| decision time at 1 mV, CLK to VALID (ns) | cmp | 2.98 | 3.93 | 4.48 | 2.51 | 2.79 | 3.55 |
| data to VALID margin (ns) | cmp | 0.20 | 0.33 | 0.39 | 0.13 | 0.20 | 0.21 |
| VALID stuck, early or missing (count) | cmp | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong decisions at 1 mV (count) | cmp | 0 | 0 | 0 | 0 | 0 | 0 |
| hysteresis (mV) | cmp | -0.03 | 0.03 | -0.01 | -0.01 | 0.13 | -0.03 |
| supply current at 3 decisions a sample (uA) | cmp | 0.35 | 0.35 | 0.29 | 0.37 | 0.38 | 0.36 |
| threshold error against Vq (mV of S) | sar | 0.006 | 0.004 | 0.004 | 0.010 | 0.012 | 0.008 |
| top-plate gain g | sar | 0.931 | 0.940 | 0.939 | 0.919 | 0.920 | 0.939 |
| top-plate sign or decision wrong (count) | sar | 0 | 0 | 0 | 0 | 0 | 0 |
| settling time constant (ns) | sar | 0.047 | 0.083 | 0.055 | 0.051 | 0.067 | 0.038 |
| 5 % settling after a bit edge (ns) | sar | 0.35 | 0.57 | 0.51 | 0.23 | 0.44 | 0.31 |
| delay cell, rising edge (ns) | sardly | 1.58 | 1.36 | 1.94 | 1.91 | 1.26 | 1.92 |
| delay cell, falling edge (ns) | sardly | 0.32 | 0.39 | 0.53 | 0.24 | 0.26 | 0.35 |

The comparator's input offset over 30 mismatch samples at typ
(`signoff sim signoff/wavsti.toml cmp --corner typ --samples 30`) has a sigma
of 1.91 mV, against the specification's limit of 5 mV, and lies between
-3.43 mV and +3.68 mV. Four samples at slow_cold and at fast_cold give sigmas
of 2.18 mV and 2.17 mV. Under capacitor mismatch, four samples of the sar
bench at typ put the thresholds within 1.3 mV of (B - 4) Vq.

The delay cell's bench feeds NB from an ideal 5 uA diode, so its delay at the
corners does not yet include the spread of the bias block.

## Testbenches

| bench | what it does | figures |
|---|---|---|
| `benches/cmp.sp` | drives the comparator through 400 fF a side (the array) with a coarse ramp of +/-60 mV in 3 mV steps to find the threshold, then a ramp of +/-15 mV up and down centred on it, 40 ns clock; then trims the input to the sample's own offset and alternates +/-1.25 mV at the source with an 80 ns clock, so a decision up to 39 ns still reads | offset_mv, hysteresis_mv, overdrive_mv, decide_ns, data_ns, valid_margin_ns, valid_stuck, valid_early, valid_missing, wrong_decisions, charge_fc, idd_ua |
| `benches/sar.sp` | fifteen single-sample runs of the array with the comparator as its load: S 30 mV either side of each of the seven thresholds, built from U, V1, V2 or all three, and one run whose code changes from 100 to 010 inside the conversion | threshold_err_mv, top_gain, wrong_sign, cmp_disagree, tau_ns, settle_ns |
| `benches/sardly.sp` | the delay cell driving the comparator clock | rise_ns, fall_ns |

The figures of cmp are computed by `meas/offset.py` and those of sar by
`meas/sar.py`. The offset is the middle of the up and down thresholds of the
ramp, read at the comparator inputs. The cmp bench sets reltol = 1e-4,
because the default tolerance leaves errors near 1 mV on the floating top
plates. A table of alternating decisions in which VALID does not rise while
the clock is high stops the reading with the count of such decisions, because
the worst decision time is then unknown.
