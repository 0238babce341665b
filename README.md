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
transistor decks through ngspice's d_cosim with Verilator. The design is at
its first cut: every circuit figure below comes from the schematic. The
model, the drawn integrator 1 and the planted faults are listed in
`signoff/pending`.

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
| `ip/ota1.spice`, `ip/ota2.spice` | `wavsti_ota1`, `wavsti_ota2` | two-stage Miller OTAs, lvt PMOS input pairs, switched-capacitor CMFB |
| `ip/switches.spice` | `wavsti_swboot`, `wavsti_boost` | bootstrapped switch, gate booster |
| `ip/int1.spice` | `wavsti_int1` | integrator 1 with the split-time DAC (15 MIM units a side) |
| `ip/int2.spice` | `wavsti_int2` | integrator 2 |
| `ip/sar.spice` | `wavsti_sar` | binary MIM array that also forms S = U + 2 V1 + V2 |
| `ip/comparator.spice` | `wavsti_cmp`, `wavsti_sardly` | StrongARM latch with VALID, SAR delay cell |
| `ip/phases.spice` | `wavsti_phases` | non-overlap generator, early phases, switch drivers |
| `ip/wavsti.spice` | `wavsti` | the modulator core |
| `rtl/wavsti_ctrl.sv` | `wavsti_ctrl` | asynchronous SAR control, seven-pulse sequencer, reset |

The design is described in `doc/datasheet.md` and `doc/quantizer.md`, the
review of its plan in `doc/design_review.rst`, and the design failures met on
the way in `doc/failures.md`.

## Getting started

You need ngspice 45 built with d_cosim, Verilator, Icarus Verilog, the
OpenROAD flow under `$FLOW_HOME`, the SKY130 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, matplotlib and pytest, and the project's sign-off tool
`signoff`. On a fresh machine two commands do the
work:

    make typ      # the sine run at typical (about two hours), its SNDR and doc/typ_spectrum.png
    make test     # the measurement tests, then signoff run signoff/wavsti.toml

`make test` is the test command, and `.ci/run` installs the packages and
calls it. Its last line is the sign-off's verdict: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`. `make corners` runs the whole modulator at the slow and fast
corners, and `make mismatch` repeats the DC run over fixed-seed mismatch
samples.

## Results

Every circuit figure below is from the schematic. Except for the sine run,
all come from one run of `.ci/run` on a clean clone at commit 5e009c3, that is
`signoff run signoff/wavsti.toml` (CI in the tables). The sine run is
`make typ`, which runs `signoff sim benches/sine.toml typ --corner typ`.
The sine run misses its row: it reads 62.5 dB against 72 dB, with second and
third harmonics near -58 dBc, and the cause is not traced yet. Its spectrum
is `doc/typ_spectrum.png`.

| row | limit | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|
| func_typ, SNDR of the sine run | >= 72 dB | 62.5, unmet | | | | make typ at commit e4ccc22 |
| func_dc, mean error at 0.8 FS | <= 1 % | 0.045 | 0.045 | 0.045 | 0.045 | CI |
| stab_o1, V1 distance to a rail | >= 0.2 V | | 0.220 | 0.236 | | CI |
| stab_o2, V2 distance to a rail | >= 0.2 V | | 0.575 | 0.518 | | CI |
| idd, supply current | <= 0.8 mA | 0.433 | | | | CI |
| pm1, integrator 1 (lower of P1 and P2) | >= 55 deg | 83.3 | 85.0 | 89.8 | 81.5 | CI |
| pm2, integrator 2 (lower of P1 and P2) | >= 55 deg | 88.5 | 88.4 | 89.8 | 88.4 | CI |
| settle1, worst of the seven DAC steps | <= 0.5 % | | 0.0050 | 0.0107 | | CI |
| cmp_offset, sigma of 30 samples | <= 5 mV | 1.91 | | | | CI |
| startup_iref | >= 2 uA | 10.5 | 10.2 | 7.9 | 11.4 | CI |
| startup_time | <= 20 us | 4.36 | 4.37 | 4.49 | 4.45 | CI |

The project's own rows, from the design review:

| row | limit | typ | slow_hot | slow_cold | fast_cold | run |
|---|---|---|---|---|---|---|
| ron_boot, bootstrapped switch | <= 1000 ohm | | | 179 | | CI |
| ron_boost, boosted NMOS on a mid-rail node | <= 600 ohm | | | 463 | | CI |
| ron_nmos, plain NMOS near ground | <= 600 ohm | | | 325 | | CI |
| ron_pmos, lvt PMOS on VREFP | <= 3000 ohm | | | 2021 | | CI |
| headroom_ota1, Vds beyond saturation | >= 0.1 V | | | 0.130 | | CI |
| headroom_ota2 | >= 0.1 V | | | 0.246 | | CI |
| headroom_bias | >= 0.1 V | | | 0.478 | | CI |
| pm1_p2, integrator 1 in P2 | >= 70 deg | 85.1 | 86.4 | 89.8 | 83.9 | CI |
| valid_stuck, precharges without VALID falling | 0 | 0 | 0 | 0 | 0 | CI |
| valid_early, VALID ahead of the decision | 0 | 0 | 0 | 0 | 0 | CI |
| cmp_decide, clock to VALID at 1 mV | <= 30 ns | 2.98 | 3.93 | 4.48 | 2.51 | CI |
| sar_sign, trial thresholds of the wrong sign | 0 | 0 | 0 | 0 | 0 | CI |
| int2_gain, step gain of integrator 2 | 0.99 to 1.01 | 0.998 | 0.998 | 0.997 | 0.998 | CI |
| sardly_rise, SAR delay cell | 1 to 10 ns | 1.58 | 1.36 | 1.94 | 1.91 | CI |

The control logic runs in Icarus Verilog against a model in its testbench
(`make logic`). One conversion in ten gets a decision after P1 and one in ten
gets none; CODE and every DAC pulse must match the model's.

| row | limit | figure | run |
|---|---|---|---|
| logic_failures, mismatches against the model | 0 | 0 | CI |
| logic_compared, conversions compared | >= 1000 | 1200 | CI |
| logic_reset, unknown output bits in reset | 0 | 0 | CI |
| flow_setup, worst setup slack, 5 % derate | >= 0 ns | 0.107 (ss, -40 C, 1.6 V) | CI |
| flow_hold, worst hold slack, 5 % derate | >= 0 ns | 0.217 (ff, -40 C, 1.95 V) | CI |
| flow_violations, left by the detailed router | 0 | 0 | CI |

`make flow` runs the kit's stock OpenROAD flow (sky130hd) on the logic and
times the routed netlist with its parasitics at ss 100 C and -40 C at 1.6 V
and ff -40 C and 100 C at 1.95 V (`benches/flow/constraint.sdc` says what is
timed).

The model rows, the drawn integrator 1, the logic's current and the planted
faults are not built yet, and `signoff/pending` lists them with every
other open item.

## Run times

The whole modulator has about 700 transistors and takes about 10 s of one
core for each sample, so its benches dominate. In the CI run on 8 cores the
64-sample DC run took 564 to 788 s at each corner, the flow 450 s, pm1 59 to
151 s, the SAR bench about 65 s, settle 65 s, each of the 34 comparator runs
about 12 s and the other benches, the logic bench among them, less than 30 s.
`.ci/run` took 914 s in all.

The sine run is kept out of CI. Its record is one tone period: the reset,
two start-up samples, 64 settling samples and 640 samples read, 1125 us of
simulated time. It took 100 minutes on one core (`make typ` at commit
e4ccc22, with other runs on the machine). Two periods, as planned, would take
about four hours.

The modulator decks set `xtrtol` to 2 and `chgtol` to 30 fC, which halves
their time. XSPICE cuts trtol to 1 for the whole circuit once the logic is
present. Looser settings changed the SAR's decisions, so they are not used
(see `doc/failures.md`). ngspice prints the occasional "XSPICE time is behind
vtime" from d_cosim (36 times in the DC run at typ, 118 at fast_cold, each
a few picoseconds); the runs complete and their codes are read at the P1
edges.
