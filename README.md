# WAVSTI

WAVSTI is a second-order feed-forward delta-sigma ADC modulator in SKY130 for
automotive sensor-interface chips. It targets 72 dB SNDR over a 5 kHz band at
a 640 kHz clock (OSR 64), with 2 V peak-to-peak differential full scale, a
1.6 to 2.0 V supply and -40 to 125 C. Its eight-level feedback is a split
time integration DAC: a single unit capacitor fires in each of seven
sub-periods of every sample, and the 3-bit code sets how many of those
pulses push positive charge, so the feedback is linear without dynamic element
matching.

Every block is a hand-written SPICE subcircuit on the kit's devices, and the
conversion control is synthesisable SystemVerilog that runs inside the
transistor decks through ngspice's d_cosim with Verilator. Integrator 1 is
drawn in Magic from the kit's device generators, checked for DRC and LVS,
and its extracted netlist is simulated by its own benches and by the whole
modulator's dc runs. A Python model of the converter (`model/`) takes its
parameters from block runs at each corner and gives SNDR, SFDR under
capacitor mismatch and the dynamic range from long spectra. The open items
are listed in `signoff/pending`.

## Block diagram

```
 U --+--> [INT1: CS, CD | OTA1 | CF] --V1--> [INT2: CS2 | OTA2 | CF2] --V2
     |           ^ 7 x (+/-CD.Vr)          |                          |
     |           |                         v                          v
     +---------------------------> [SAR array: 2C U, 4C V1, 2C V2] -> StrongARM
                 |                                                    |
     [phase generator + switch drivers] <-- [wavsti_ctrl, d_cosim] <--+
                                                ^ CLK, RST_N   --> CODE[2:0]
     [beta-multiplier bias + start-up] --> OTA1, OTA2, SAR delay cell
```

| file | subcircuit | content |
|---|---|---|
| `ip/bias.spice` | `wavsti_bias` | beta multiplier with start-up, lvt PMOS mirrors |
| `ip/ota1.spice`, `ip/ota2.spice` | `wavsti_ota1`, `wavsti_ota2` | two-stage Miller OTAs, lvt PMOS input pairs |
| `ip/ota1.spice`, `ip/ota2.spice` | `wavsti_cmfb1`, `wavsti_cmfb2` | each OTA's switched-capacitor CMFB and output reset switches, a cell of its own so that a bench can break the loop at the control node |
| `ip/switches.spice` | `wavsti_swboot`, `wavsti_boost` | bootstrapped switch, gate booster |
| `ip/int1.spice` | `wavsti_int1`, `wavsti_int1_array` | integrator 1 with the split-time DAC (15 MIM units a side); the array leaf holds the capacitors and plain switches |
| `ip/int2.spice` | `wavsti_int2` | integrator 2 |
| `ip/sar.spice` | `wavsti_sar` | binary MIM array that also forms S = U + 2 V1 + V2 |
| `ip/comparator.spice` | `wavsti_cmp`, `wavsti_sardly` | StrongARM latch with VALID, SAR delay cell |
| `ip/phases.spice` | `wavsti_phases` | non-overlap generator, early phases, switch drivers |
| `ip/wavsti.spice` | `wavsti` | the modulator core |
| `rtl/wavsti_ctrl.sv` | `wavsti_ctrl` | asynchronous SAR control, seven-pulse sequencer, reset with charge pulses |
| `layout/int1.tcl` | | integrator 1 drawn from the kit's generators (`make layout`) |

The design is described in `doc/datasheet.md` and `doc/quantizer.md`, the
model's block runs in `doc/blocks.md`, the
review of its plan in `doc/design_review.rst`, and the design failures met on
the way in `doc/failures.md`.

## Getting started

You need ngspice 45 built with d_cosim, Verilator, Icarus Verilog, Magic,
netgen and KLayout, the OpenROAD flow under `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and the
project's sign-off tool `signoff`. On a fresh machine two commands do the
work:

    make typ      # the sine run at typical (about three hours), its SNDR and doc/typ_spectrum.png
    make test     # the measurement tests, then signoff run on every configuration in signoff/

`make test` is the test command, and `.ci/run` installs the packages and
calls it. It draws integrator 1 (`make layout`) and extracts it before it runs
`signoff run signoff/wavsti.toml` and `signoff run signoff/wavsti_int1.toml`.
The last line of each run is the sign-off's verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.

Other targets run outside CI and print their progress:

| target | what it runs |
|---|---|
| `make model` | the converter model at typ with its block runs, and the datasheet's plots `doc/model_spectrum.png` and `doc/model_sndr_level.png` (about 4 minutes) |
| `make corners` | the sine run at slow_hot, slow_cold and fast_cold, one core each |
| `make sine SINECORNERS="typ slow_cold"` | the sine run at several corners at once (they share one run folder) |
| `make mismatch` | the dc run over five fixed-seed mismatch samples at typ and slow_cold |
| `make accuracy` | the first 16 conversions of the sine run with the decks' tolerances against a tight reference |
| `make logic`, `make flow` | the logic bench, and the stock OpenROAD flow on the logic |

## Power-up

The flops of the control logic take their reset values from the first
nanosecond, so RST and P2 are high while RST_N is low and no booster or
bootstrap clocked by P2 can charge. After RST_N rises the logic holds RST for
four more samples while its counter runs. In each of them P2 opens in ticks 0
and 1, with P1, P3 and P4 low, and every P2-clocked booster and bootstrap
charges. Both CMFBs stay at their reset levels and both integrators stay
shorted through these pulses. Conversions start at the next sample. Every
whole-modulator deck starts with P2 and RST high in the operating point and
prints v(p2r), v(rstr) and the SAR top-plate booster's voltage at t = 0 (at
slow_cold 1.6 V, 1.6 V and 0.58 V, where a charged booster holds about 1.6 V).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone with an
empty HOME at commit 20034de (CI in the tables), except where another run is
named. pm1, pm1_p2, headroom_ota1, settle1, cmfb1, cmfb1_budget, cm_settle,
the dc rows (func_dc, stab_o1, stab_o2, idd, first_codes, agree) and the model
rows simulate integrator 1, its OTA1 leaf, its CMFB leaf and its array leaf
from the netlists that `signoff extract` writes from the drawn layout
(extracted); the other blocks in them, and every other figure, are from the
schematic. signoff's own table says "on the schematic" for these rows as
well, because the rest of each deck is schematic; its note "run with the
configured netlist: wavsti_cmfb1, wavsti_int1, wavsti_int1_array,
wavsti_ota1" names the extracted cells.

| row | limit | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|
| func_typ, SNDR of the sine run | >= 72 dB | 95.3 | 92.9 | 95.0 | | make sine at commit 4b1b124 (typ, slow_hot) and e861359 (slow_cold), schematic |
| func_dc, mean error at 0.8 FS | <= 1 % | 0.045 | 0.179 | 0.045 | 0.179 | CI, extracted |
| stab_o1, V1 distance to a rail from t = 0 | >= 0.2 V | | 0.268 | 0.258 | | CI, extracted |
| stab_o2, V2 distance to a rail from t = 0 | >= 0.2 V | | 0.572 | 0.524 | | CI, extracted |
| idd, supply current | <= 0.8 mA | 0.433 | | | | CI, extracted |
| pm1, integrator 1 (lower of P1 and P2) | >= 55 deg | 78.4 | 80.1 | 84.2 | 77.0 | CI, extracted |
| pm2, integrator 2 (lower of P1 and P2) | >= 55 deg | 88.4 | 88.3 | 89.8 | 88.2 | CI |
| cmfb1, integrator 1's CMFB loop (lower of P1 and P2) | >= 55 deg | 95.8 | 98.1 | 99.6 | 93.2 | CI, extracted |
| cmfb2, integrator 2's CMFB loop (lower of P1 and P2) | >= 55 deg | 98.9 | 99.6 | 98.8 | 98.6 | CI |
| settle1, worst of the seven DAC steps | <= 0.5 % | | 0.082 | 0.019 | | CI, extracted |
| cmp_offset, sigma of 30 samples | <= 5 mV | 1.93 | | | | CI |
| startup_iref | >= 2 uA | 10.5 | 10.2 | 7.9 | 11.4 | CI |
| startup_time | <= 20 us | 4.36 | 4.37 | 4.49 | 4.45 | CI |

The cmfb benches break each OTA's common-mode loop at its control node with
a double-injection probe, with the differential loop closed and the
capacitors of the phase connected, in the P1 and the P2 configuration. The
crossovers of integrator 1's loop are 11.1 / 7.2 MHz (P1 / P2) at typ,
9.2 / 6.0 at slow_hot, 9.5 / 6.9 at slow_cold and 13.7 / 8.8 at fast_cold
(CI, extracted).

The model rows come from the command bench `model`, which runs the block
decks at the corner (OTA1, its CMFB and integrator 1 extracted), reads every
capacitor from the netlist that signoff supplies, and simulates 2^16 samples
of the loop as built for each of its runs. Its noise is an estimate: the
amplifiers' densities come from `.noise` with their loops closed in P2.
agree is printed by the dc bench (`python3 -m model.dcbench`): after the
64-cycle transistor run at 0.8 FS it makes the same block runs and runs the
model at the same input and corner with its noise off, because the
transient is noiseless, and compares the mean codes. The mean of 64 codes
moves in steps of 2/(7 x 64) of Vr, 0.223 % of full scale, so 0.223 % is one
code step in 64 conversions. The datasheet describes the model.

| row | limit | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|
| sndr, 1.006 kHz at -3 dBFS over 5 kHz | >= 72 dB | 81.9 | 80.9 | 83.6 | 82.4 | model, CI |
| sfdr_mismatch, least of 20 seeds | >= 78 dB | 88.9 | 87.9 | 91.1 | 89.9 | model, CI |
| dr, dynamic range (stretch) | >= 80 dB | 85.3 | 84.5 | 87.0 | 85.9 | model, CI |
| agree, model against transistors on the dc run at 0.8 FS, 64 cycles | <= 1 % | 0.000 | 0.223 | 0.000 | 0.223 | CI, extracted |

At typ the model reads 81.9 dB with its noise, and the noiseless transistor
sine run (`make typ` at commit 4b1b124, schematic, before the drawn
integrator entered the modulator's decks) read 95.3 dB. No sine run has
been made on the current circuit (see `signoff/pending`). The model's
fast_cold figures rest on a settling residue that the next landing shows
converged (settle-reference in `signoff/pending`).

The project's own rows, from the design review:

| row | limit | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|
| first_codes, first four codes against the sampled sums | 0 | 0 | 0 | 0 | 0 | CI, extracted |
| cm_settle, integrator 1's output common mode against VCM at each P4 window's end | <= 5 mV | 2.83 | 4.44 | 4.34 | 1.75 | CI, extracted |
| cmfb1_budget, CMFB crossover over the first stage's common-mode pole, integrator 1 | <= 0.5 | 0.592 | 0.623 | 0.624 | 0.564 | CI, extracted, unmet (listed) |
| cmfb2_budget, the same for integrator 2 | <= 0.5 | 0.127 | 0.142 | 0.151 | 0.112 | CI |
| stress_supply, largest terminal voltage above the supply (1.6 / 2.0 V) | <= 50 mV | 30.0 / 41.9 | 28.2 / 37.4 | 37.3 / 42.5 | 31.5 / 42.5 | CI, stress bench, 1 ns phase edges |
| stress_vbs, largest abs(Vbs) (1.6 / 2.0 V) | <= 1.95 V | 1.37 / 1.63 | 1.38 / 1.67 | 1.38 / 1.62 | 1.37 / 1.59 | CI |
| stress_int1_supply, as stress_supply for integrator 1 as drawn (1.6 / 2.0 V) | <= 50 mV | 29.4 / 41.3 | 27.8 / 36.9 | 43.6 / 41.6 | 31.1 / 41.8 | CI, stress bench, 1 ns phase edges |
| stress_int1_vbs (1.6 / 2.0 V) | <= 1.95 V | 1.36 / 1.63 | 1.36 / 1.66 | 1.36 / 1.45 | 1.36 / 1.58 | CI |
| turnoff, a switch cell's turn-off over its non-overlap gap | <= 0.5 | 0.203 | 0.191 | 0.134 | 0.234 | CI |
| ron_boot, bootstrapped switch | <= 1000 ohm | | | 181 | | CI |
| ron_boost, boosted NMOS on a mid-rail node | <= 600 ohm | | | 378 | | CI |
| ron_nmos, plain NMOS near ground | <= 600 ohm | | | 325 | | CI |
| ron_pmos, lvt PMOS on VREFP | <= 3000 ohm | | | 2021 | | CI |
| headroom_ota1, Vds beyond saturation | >= 0.1 V | | | 0.156 | | CI, extracted |
| headroom_ota2 | >= 0.1 V | | | 0.246 | | CI |
| headroom_bias | >= 0.1 V | | | 0.478 | | CI |
| pm1_p2, integrator 1 in P2 | >= 70 deg | 82.9 | 83.7 | 84.2 | 82.5 | CI, extracted |
| valid_stuck, precharges without VALID falling | 0 | 0 | 0 | 0 | 0 | CI |
| valid_early, VALID ahead of the decision | 0 | 0 | 0 | 0 | 0 | CI |
| cmp_decide, clock to VALID at 1 mV | <= 30 ns | 2.98 | 3.92 | 4.48 | 2.51 | CI |
| sar_sign, trial thresholds of the wrong sign | 0 | 0 | 0 | 0 | 0 | CI |
| int2_gain, step gain of integrator 2 | 0.99 to 1.01 | 1.003 | 1.006 | 0.999 | 1.002 | CI |
| sardly_rise, SAR delay cell | 1 to 10 ns | 1.58 | 1.36 | 1.94 | 1.91 | CI |

The stress rows are judged at 1.6 and 2.0 V at each corner with no time
allowance: the largest value at any time point counts. The stress bench
takes the switch cells, integrator 2 and the SAR array; stress_int1 takes
integrator 1's array, OTA1 and its CMFB as drawn, with the samplers and
boosters. Their figures hold in those benches only: the phases come from
ideal sources with 1 ns edges through 50 ohm, and the bootstrapped switches
and boosters are the schematic cells of `ip/switches.spice`. In the
modulator core, with the phase generator's own edges, the slow clock copy of
the bootstrapped switches and boosters is kicked beyond both rails at each
phase edge, so stress_supply fails there at 2.0 V. No bench of the project
measures it in the core.

The dc bench also prints what d_cosim reports about the logic's inputs
(figures, no limit; the datasheet's section "Logic in the transistor runs"
says what they mean):

| figure | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|
| vtime_msgs, "XSPICE time is behind vtime" messages | 213 | 148 | 118 | 487 | CI, extracted |
| vtime_lead_ps, largest lead of vtime | 22 186 | 27 725 | 29 325 | 37 834 | CI, extracted |
| late_inputs, inputs that d_cosim reported in the past | 0 | 0 | 0 | 0 | CI, extracted |

The control logic runs in Icarus Verilog against a model in its testbench
(`make logic`). One conversion in ten gets a decision after P1 and one in ten
gets none, and CODE and every DAC pulse must match the model's. The bench
also counts the four charge pulses of P2 after the release of RST_N and
checks that P2 and RST are high during the power-on hold.

| row | limit | figure | run |
|---|---|---|---|
| logic_failures, mismatches against the model | 0 | 0 | CI |
| logic_compared, conversions compared | >= 1000 | 1200 | CI |
| logic_reset, unknown output bits in reset | 0 | 0 | CI |
| flow_setup, worst setup slack, 5 % derate | >= 0 ns | 0.102 | CI |
| flow_hold, worst hold slack, 5 % derate | >= 0 ns | 0.203 | CI |
| flow_violations, left by the detailed router | 0 | 0 | CI |
| logic_idd, routed logic's supply current at typical, 1.8 V, 1200 conversions | recorded | 0.00987 mA (17.8 uW) | CI |
| supply_idd_ma (goal), idd + logic_idd | <= 0.8 mA | 0.443 | CI |

`make flow` runs the kit's stock OpenROAD flow (sky130hd) on the logic and
times the routed netlist with its parasitics at ss 100 C and -40 C at 1.6 V
and ff -40 C and 100 C at 1.95 V (`benches/flow/constraint.sdc` says what is
timed). It then simulates the routed netlist in Icarus Verilog with the
kit's cell models over the logic bench's 1200 conversions, with every
decision inside P1, and reads its power at tt, 25 C, 1.8 V in OpenSTA from
that VCD and the SPEF. All 374 pins take their activity from the VCD. The
logic draws 17.8 uW (9.9 uA), which the goal supply_idd_ma adds to idd and
holds to 0.8 mA.

Integrator 1 drawn (`signoff/wavsti_int1.toml`, SIGNOFF PASS in CI):
int1_settle on the drawn block, extracted, reads 0.087 % at slow_hot and
0.023 % at slow_cold against 0.5 %, and its cm_settle 2.89, 4.50, 4.40 and
1.84 mV at typ, slow_hot, slow_cold and fast_cold against 5 mV. DRC (Magic
and the kit's KLayout deck), netgen LVS and C-only extraction pass for all
six drawn cells (wavsti_int1, wavsti_ota1, wavsti_cmfb1, wavsti_int1_array,
wavsti_swboot and wavsti_boost). Its layout is `doc/int1_layout.png` and the
datasheet's Layout section.

Planted faults, each a patch that signoff applies to a copy (CI):

| patch | slip | caught by |
|---|---|---|
| `tests/faults/logic_no_charge.patch` | P2 no longer opens during the reset samples | logic_failures (1) |
| `tests/faults/cmp_small_pair.patch` | comparator input pair drawn at 4/0.35 um | cmp_offset (sigma 5.53 mV over 30 samples at typ) |
| `tests/faults/int1_crossed_inputs.patch` | virtual grounds crossed at OTA1's inputs in the layout | LVS of wavsti_int1 |
| `tests/faults/int2_half_cf2.patch` | integrator 2 drawn with one CF2 unit a side instead of two | sndr (41.0 to 57.0 dB over the four corners) |

Runs outside CI:

| run | commit | figures |
|---|---|---|
| dc bench at typ, integrator 1 extracted, clock from a digital source, vntol 1e-4 | 512b4c9 | func_dc 0.045 %, stab_o1 0.272 V, stab_o2 0.509 V, idd 0.434 mA, first_codes 0, agree 0.000 %, vtime 170 messages with a 30 969 ps lead, late_inputs 0, 1034 s of CPU |
| dc bench at slow_cold, the same | 512b4c9 | func_dc 0.045 %, stab_o1 0.252 V, stab_o2 0.523 V, idd 0.295 mA, agree 0.000 %, vtime 177 messages with a 33 561 ps lead, 1254 s of CPU |
| make accuracy, 16 conversions at typ, integrator 1 extracted | 512b4c9 | V1 increment error 9.61 uV rms, 15.1 uV at most, codes identical (the table below) |
| model at every corner, integrator 1 extracted | bcc7ab4 | 240 s of one core a corner, 200 s of it the block runs (190 s the settle deck) |
| routed logic with OpenSTA's SDF cell delays at typical (Icarus, no interconnect delays) | 4699a84 | 17.80 uW against 17.77 uW without delays |
| sine run at typ, schematic | e861359 | 86.8 dB over 5 kHz (before the switch cells of 3ca6824 and 8e75251) |
| sine run at slow_cold, schematic (make corners) | e861359 | 95.0 dB |
| sine run at typ, schematic | 4b1b124 | 95.3 dB over 5 kHz, residual block means within 2.4e-3 of full scale, `doc/typ_spectrum.png` |
| sine run at slow_hot, schematic | 4b1b124 | 92.9 dB, residual block means within 2.0e-3 of full scale |
| sine run at fast_cold, schematic | 4b1b124 | stopped at 160 of about 710 conversions after 57 minutes, no figure (see `signoff/pending`) |
| make mismatch at typ, five samples, integrator 1 extracted | b239864 | func_dc 0.045 to 0.49 %, stab_o1 0.265 to 0.303 V, stab_o2 0.46 to 0.53 V, first_codes 0 |
| make mismatch at slow_cold, five samples, integrator 1 extracted | b239864 | func_dc 0.045 to 0.27 %, stab_o1 0.225 to 0.264 V, stab_o2 0.48 to 0.52 V, first_codes 0 |
| dc at ff, 125 C, 1.6 V, high RC (crossing), schematic | e47006e | stab_o1 0.210 V, first_codes 0, func_dc 0.045 % |
| every block bench at the four crossings, pm1 and settle extracted | 14b8070 | every row met except ron_boost, 611 ohm at ss, 125 C, 1.6 V, low RC against 600 ohm; settle1 0.371 % at worst (ff, 125 C, 1.6 V), pm1 79.4 deg at worst |
| ron deck at ss, 125 C, 1.6 V, low RC, by hand with the kit's low-RC files, schematic | 1ec27fd | ron_boost 528.6 ohm with the 660 fF booster |
| stress and turnoff at the four crossings, schematic | 7c825b3 | stress_supply at most 46.0 mV in the stress bench with 1 ns phase edges, turnoff at most 0.244 |

The sine runs predate the drawn integrator in the modulator's decks, the
isolated bootstrap cascode, the reset short of OTA1's first stage, the
split CMFB cells and the stress fixes. Their code streams were read with the
reader of commit e926190, which fits the second and third harmonics (the
run's own copy of the older reader gave 96.3 dB at typ and 92.1 dB at
slow_hot). The open items are in `signoff/pending`.

## Run times

The whole modulator has about 700 transistors and, with device bypass off,
takes 13 to 20 s of one core for each sample, so its benches dominate. The
CI run at commit 20034de on 8 cores took 48 min 48 s of wall time and 216
minutes of CPU (214.1 user, 1.9 system), with nothing else on the machine,
and ended SIGNOFF OPEN for `signoff/wavsti.toml` (open: func_typ and
cmfb1_budget, both listed) and SIGNOFF PASS for `signoff/wavsti_int1.toml`.
The CI run at commit 5cb2d1f, which still made four agree runs beside the
four dc runs, took 53 minutes and 312 minutes of CPU. Most of it is the four dc runs in parallel,
each a 64-sample transistor run with integrator 1 extracted followed by the
block runs and the model at its corner: 1387, 1240, 1536 and 1707 s of CPU
at typ, slow_hot, slow_cold and fast_cold. The planted faults took 539 s
and `signoff/wavsti_int1.toml` about 4 minutes. On two cores the four dc
runs alone would take about 50 minutes by estimate (not run), and the whole
CI about 1 h 50 min, inside CI's 2 hours but with little left.

In every whole-modulator deck the logic's clock and reset come from a
digital source (`d_source`, table `build/cosim/wavsti_clock.txt`, written by
`make cosim`) straight into d_cosim, in place of an analog pulse and its
bridge, and the decks run with vntol 1e-4. `make accuracy` compares the
first 16 conversions of the sine deck at typ with a reference at reltol
1e-5, abstol 1e-12, vntol 1e-8, chgtol 1e-17 and trtol 1 (commit 1f51ccc,
6725 s of CPU):

| deck | commit | Newton iterations | time points | points a sample | CPU | V1 increment error, rms / most | codes |
|---|---|---|---|---|---|---|---|
| analog clock, vntol 1e-6 | e03ad3e | 161 003 | 33 751 | 1 496 | 246 s | 8.44 / 16.8 uV | all right |
| digital clock, vntol 1e-6 | 1f51ccc | 128 032 | 19 797 | 1 155 | 226 s | 9.40 / 15.2 uV | all right |
| digital clock, vntol 1e-4 | 512b4c9 | 122 251 | 19 737 | 1 153 | 170 s | 9.61 / 15.1 uV | all right |

The modulator decks also run with `bypass=0`, `chgtol=3e-14` and `xtrtol` 2
(`benches/modulator.inc`). d_cosim prints "XSPICE time is behind vtime"
when ngspice rejects a step that the logic has already advanced through; in
CI's dc runs the largest lead is 22 to 38 ns, and no input reached d_cosim
in the past (late_inputs 0 at every corner). At typ (commit 512b4c9) every
lead longer than 100 ps ended on a rising clock edge (the datasheet's
section "Logic in the transistor runs").

The sine run is kept out of CI. Its record is one tone period: the reset,
four charge samples, two start-up samples, 64 settling samples and 640
samples read, 1131 us of simulated time. At typ it took 3 h 21 min of wall
time on one core with other runs on the machine (commit 4b1b124). It prints
its progress every 32 conversions.
