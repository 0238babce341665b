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
its first cut: every figure below comes from the schematic. The model, the
drawn integrator 1, the logic's own bench and flow, and the planted faults are
listed in `signoff/pending`.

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

You need ngspice 45 built with d_cosim, Verilator, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and the
project's sign-off tool `signoff`. On a fresh machine two commands do the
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

Each figure is from the schematic, with the run that made it. A run named
`signoff sim` is `signoff sim signoff/wavsti.toml BENCH --corner ...`.

RESULTS_TABLE

## Run times

RUN_TIMES
