# Block parameters of the converter model

The converter model takes the behaviour of its blocks from transistor runs
at the corner that it is given. `python3 -m model.blocks` makes those runs
with the header and cells that signoff supplies, so integrator 1 and OTA1
come from their extracted netlists and every other block from its
schematic. It writes `blocks.json` in the run folder and prints a few
figures. The model and dc benches of `signoff/wavsti.toml` call it
themselves, each in its own run folder, so that no bench reads another's
results. To run it alone, give it the environment that signoff gives a
command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR).

Each deck runs with `ngspice -b` in its own folder below the run folder, on
one thread. A deck that exits with an error, prints an ngspice error, stops
its transient or leaves a table missing or unreadable stops the bench with a
non-zero exit.

## Runs

| deck | what it gives |
|---|---|
| `benches/model/ota1_transfer.sp` | OTA1's input against its output in integrator 1's P2 configuration |
| `benches/model/ota2_transfer.sp` | the same for OTA2 in integrator 2 |
| `benches/model/ota1_noise.sp` | noise at the virtual grounds of integrator 1 with its loop closed in P2 |
| `benches/model/ota2_noise.sp` | the same for integrator 2 |
| `benches/settle.sp` | settling residue of integrator 1, read by `meas/settling.py` |
| `benches/cmp.sp` | nominal comparator offset, read by `meas/offset.py` |

The decks under `benches/model/` include their cells from `../../ip/`, and
the two block benches from `../ip/`, so that each runs where it lies. Before
a run these includes of `ip/` are dropped, and the corner's header and the
cells take their place.

The transfer decks place the amplifier in P2 with the capacitor array, the
input switches off and the next stage's load, as `benches/pm1.sp` and
`benches/pm2.sp` do. A slow integrating servo drives the virtual grounds so
that the output follows a ramp from zero to 1.7 V differential in 0.5 s,
once down and once up, and a second servo holds the common-mode control node
where the outputs sit at VCM. Each time point is a static pair of output and
input, because the amplifier's own lag at that rate is below 0.1 uV. The
table ends where the output stops moving away from zero, which is the
amplifier's reach.

The noise decks close each loop with ideal capacitors between the two
virtual grounds (vgp faces OUTP through CF), the two outputs and AC ground.
Their values come from the netlist: the MIM capacitors of the array leaf
(`wavsti_int1_array`, or `wavsti_int2_net`) as the kit computes them at the
corner, and its extracted capacitors. Nodes joined by a switch that is on in
P2 with P4 form one node, and every other node is AC ground. The next
stage's load is added to each output. No switch is in the deck, because the
model adds the switches' kT/C noise itself, and the DC paths are inductors
and noiseless servos, so the noise is that of the amplifier and the bias
block alone. A test source in series with the amplifier's inputs gives the
input-referred density. The decks use the sparse solver, because ngspice
refuses `.noise` under KLU, and the bench checks the log for it.

Note that `.noise` is a small-signal analysis about one static operating
point in P2. It cannot see the switching, so the density is an estimate of
the amplifier's noise while P2 is closed. Noise folded by the sampling and
the kT/C noise of the switches must be added by the model.

## Parameters

| key | content | unit |
|---|---|---|
| `corner`, `temp_c`, `vdd` | the corner, its temperature and its supply | C, V |
| `ota1_transfer` | `vout` (V1, OUTP - OUTN) and `vin`, the input that OTA1 needs for it (its INP - INN, which is vgn - vgp in integrator 1), rising together | V |
| `ota2_transfer` | the same for OTA2 (its INP - INN is VGB - VGA) | V |
| `ota1_noise` | `freq` (1 Hz to 1 GHz, 20 points a decade) and `density` of v(vgp) - v(vgn) | Hz, V^2/Hz |
| `ota1_input_density` | OTA1's differential input-referred noise on the same grid | V^2/Hz |
| `ota1_network_f` | the noise deck's capacitors as ngspice took them, with the load in `c_outp_0` and `c_outn_0` | F |
| `ota2_noise`, `ota2_input_density`, `ota2_network_f` | the same for integrator 2 (vgp is VGA) | |
| `settle_residue` | worst settling residue of the seven DAC sub-periods, as a fraction of the pulse step | |
| `settle_windows` | the residue of each sub-period, with its sign | |
| `cmp_offset_v` | comparator input offset without mismatch | V |
| `cpu_s` | CPU time of all the runs | s |

Both transfers must reach at least 1.2 V on each side, the output common
mode must stay within 10 mV of VCM up to 1 V, and the noise at the virtual
grounds must follow the input noise within 1 % at 1 Hz (a loop gain above
100). Otherwise the bench fails.

The printed figures are `ota1_gain_db` and `ota2_gain_db` (the slope of the
transfer within 0.1 V of zero), `ota1_noise_uv` and `ota2_noise_uv` (the
input-referred noise over 1 Hz to 5 kHz, rms), `settle_residue_pct`,
`cmp_offset_uv` and `cpu_s`.

The comparator ramp of `benches/cmp.sp` steps by 0.25 mV, so its nominal
offset is resolved to about 0.1 mV.

## Results

Both columns come from `signoff sim` of the bench above at commit 2023926,
on one core.

| figure | typ | slow_hot |
|---|---|---|
| ota1_gain_db | 63.5 | 63.0 |
| ota2_gain_db | 59.5 | 58.4 |
| OTA1 input for V1 = 1.2 V | 0.872 mV | 1.205 mV |
| OTA2 input for V2 = 1.2 V | 1.679 mV | 5.161 mV |
| reach of V1, V2 | 1.65, 1.57 V | 1.54, 1.48 V |
| ota1_noise_uv | 17.1 | 19.3 |
| ota2_noise_uv | 34.8 | 38.4 |
| settle_residue_pct | 0.071 | 0.162 |
| cmp_offset_uv | -1.0 | -40.6 |
| cpu_s | 207 | 200 |

The settling run takes 192 s of the 207 s at typ, the comparator 11 s and
the four decks of `benches/model/` 3 s. OTA1's input-referred noise is white at
17.6 nV/sqrt(Hz) above its flicker corner near 50 kHz, and 8.1 uV/sqrt(Hz)
at 1 Hz.
