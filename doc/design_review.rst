Design review
=============

The plan of WAVSTI was reviewed twice before and during the first build.
Each finding below has its failing case, its severity, the fix that the
design carries, and the test or run that covers it. A run is a bench of
``signoff/wavsti.toml`` (``signoff sim signoff/wavsti.toml BENCH``) unless
named otherwise. Where the part is not built yet, the case is listed in
``signoff/pending`` under the key given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At slow_cold and 1.6 V an NMOS on a 0.8 V node has Vth near 0.8 V and a PMOS near 1.2 V, so a transmission gate on VCM, VQP, VQN or the input conducts through neither device.
     - serious
     - Bootstrapped NMOS for the input, V1 and SAR tracking; gate-boosted NMOS for constant mid-rail nodes; plain NMOS near ground; lvt PMOS for VREFP.
     - Rows ron_boot, ron_boost, ron_nmos and ron_pmos (``ron`` at slow_cold); ``dc`` at slow_cold.
   * - L2
     - Standard-Vth PMOS (about 1.15 V cold) leave no tail headroom at VCMI = 0.5 V, and a PMOS plus NMOS diode branch of the bias needs about 1.94 V.
     - serious
     - lvt PMOS input pairs and bias devices; 0.1 V of Vds beyond saturation in every branch at slow_cold and 1.6 V.
     - Operating-point margins at slow_cold: rows headroom_ota1 (``pm1``), headroom_ota2 (``pm2``) and headroom_bias (``startup``); ``startup`` at slow_cold.
   * - L3
     - At power-up the integrators hold arbitrary charge and DAC pulses start before the bias is up, so V1 saturates and the loop may not recover.
     - serious
     - RST_N low for 20 us in every bench; during reset both integrators are shorted, the CMFB is reset, no DAC pulse fires, the SAR is not clocked and its array tracks the input, so the first P1 after reset converts S = U with both loop states at zero. P1 and P2 do not toggle during reset (an OTA1 output came within 0.09 V of ground when they did).
     - ``startup`` (bias current within 5% by 20 us); ``dc`` from reset at slow_hot and slow_cold (stab_o1, stab_o2).
   * - L4
     - An SR latch holds its decision through precharge, so a VALID made from its outputs stays high and the SAR takes bits before the comparator has decided.
     - serious
     - VALID from the StrongARM's own precharged nodes.
     - Row valid_stuck (``cmp``); the codes of ``dc``.
   * - L5
     - At 55 deg of phase margin a DAC step overshoots by 10-15%, which adds about 0.1 V to the V1 peak.
     - minor
     - PM of at least 70 deg in the P2 configuration.
     - Row pm1_p2 (``pm1``); stab_o1 in ``dc`` at both slow corners.
   * - B1
     - A two-stage OTA1 at 55-60 deg rings, and in a 90 ns P4 with a 10 MHz crossover the error stays above 0.5%.
     - serious
     - Crossover of at least 10 MHz with at least 70 deg in P2 at the cap-high load of 1.26 pF a side.
     - ``settle`` at slow_hot and slow_cold; ``pm1``.
   * - B2
     - 32 ticks a sample over 670 samples takes 19-29 min of CPU, which does not fit a 30 min CI.
     - serious
     - A 10.24 MHz logic clock with 16 ticks a sample; the 64-sample DC run is timed first and sizes the sine record.
     - Bench times and the CI time in the README. The 16-tick sample is built, but a sample still takes about 10 s of one core, so the sine run holds one tone period and runs outside CI through ``make typ`` (listed as ``ci-time``, ``typ-record`` and ``func_typ``).
   * - B3
     - With CS off the virtual ground in P1 the feedback factor rises from about 0.45 to 0.81, and the margin drops about 5 deg.
     - minor
     - ``pm1`` and ``pm2`` break the loop in both P1 and P2, each with its own load, and report the lower margin.
     - ``pm1``, ``pm2`` at every corner.
   * - O1
     - VALID from the precharged nodes and data from the SR latch behind them rise one gate apart, so the logic can capture the previous bit.
     - serious
     - Data and VALID pass the same gate depth, or VALID is delayed at least two gates past the latch.
     - Row valid_early (``cmp``, alternating decisions at 1 mV); the codes of ``typ`` and ``dc``.
   * - O2
     - A rectangular window leaks the boundary terms of the shaped noise into every bin and reads about 59 dB whatever the circuit does.
     - serious
     - Hann window, the tone summed over bins m-1 to m+1, two or more whole periods, the mean taken out first.
     - ``tests/test_spectrum.py``: an ideal second-order stream reads above 85 dB and a known spur reads 60 dB.
   * - O3
     - The integrators had no PB port and the comparator no NB port, so the OTA tails would float.
     - minor
     - PB on both integrators and NB on the comparator and the SAR delay cell.
     - ``typ`` and ``dc``.
   * - O4
     - With two-state bits and all plates at VCM the first threshold sits at S = -Vr, so the first decision is always 1.
     - minor
     - The conventional trial sequence from B = 100 with the spare unit at VQN.
     - Row sar_sign (``sar``, every threshold of the trial sequence).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At finite OTA1 gain each P4 leaves -V1/A on CD, which the next P3 discards. With the majority sign first the summed partial steps are 16, 22, 26 and 28 for abs(2k - 7) = 1, 3, 5, 7 instead of 4, 12, 20, 28, and at 60 dB the third harmonic of a -3 dBFS sine reaches about -78 dB.
     - serious
     - Palindromic pulse orders that keep the majority first and make the summed steps proportional to 2k - 7 (k = 4 is ++---++, k = 5 ++-+-++, k = 6 +++-+++, inverted below). The model must apply each pulse separately.
     - The orders are in ``rtl/wavsti_ctrl.sv``, and the model applies each pulse separately in that order. ``tests/test_model.py`` runs a 60 dB OTA1 with majority-first block orders (SFDR between 74 and 81 dB, about 78 dB here) and with the palindromic ones (above 95 dB); rows sndr and sfdr_mismatch (``model``).
   * - R2
     - In P1 the feedback factor of integrator 1 rises to about 0.81 while its load falls less, so an OTA that just meets 55 deg in P2 has about 50 deg in P1. Integrator 2 has the same gap.
     - serious
     - Both phase-margin benches break the loop in P1 and in P2, each with its phase's load, and report the lower margin.
     - ``pm1``, ``pm2``.
   * - R3
     - The control logic shares VDD but draws no current in d_cosim, so dc.idd_ma can pass while the chip draws more than 0.8 mA.
     - serious
     - The logic current from the routed flow's power report (typical, 1.8 V, real switching activity) is added to dc.idd_ma before it is compared with 0.8 mA.
     - The ``flow`` bench simulates the routed netlist over the logic bench's 1200 conversions and prints logic_idd from OpenSTA's power at typical and 1.8 V; the goal supply_idd_ma holds idd plus logic_idd to 0.8 mA.
   * - R4
     - The settling error had no denominator, and with full scale as the reference a loop at half the budgeted bandwidth would pass.
     - serious
     - settle.err_pct is the error at the end of each P4 divided by one ideal DAC step, Vr/7 = 143 mV differential.
     - ``settle`` and ``tests/test_settling.py``.
   * - R5
     - A comparison still running when P2 starts (bias not yet up, or a near-zero input) lets the bits and D change during the seven pulses, and a loop that is not re-armed can hang.
     - serious
     - The code for the DAC and CODE is latched at the end of P1 from the trial bits, so undecided bits take fixed values (the bit under trial at one, the rest at zero); VALIDs after P1 are ignored and the search restarts in every P1.
     - Built in ``rtl/wavsti_ctrl.sv``. The ``logic`` bench (``benches/logic``) gives one conversion in ten a decision after P1 and one in ten none, and checks CODE and all seven pulses against its model: rows logic_failures, logic_compared, logic_reset.

Repairs after the first landing
-------------------------------

The first landing was read again with its runs. Five faults were found in
the circuit, the decks and the measurements.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The one-period reader fitted the tone and the mean by plain least squares, which empties bins 0 and 1 of the residual's rectangular spectrum and leaves the shaped noise's boundary leakage in Hann bins 1 and 2. The ideal loop read 62.7 dB at a start phase of 0.39 rad, and the first sine run read 62.5 dB.
     - serious
     - The tone, the mean and the second and third harmonics are fitted with the Hann window as weights. The harmonics' power comes from the fit, and the noise from Hann bins 2 to the band edge of what the fit leaves. The residual's block means are printed with the figure.
     - ``tests/test_spectrum.py``: the ideal loop at 24 tone phases and start states reads 88 to 99 dB. A known second and third harmonic at -70 dBc each on that loop reads within 1 dB of 67.0 dB at four phases, and a white floor within 1 dB of its share.
   * - D2
     - The flops hold P2 and RST high from the first nanosecond, so no booster or bootstrap clocked by P2 charges during reset. The decks hid this, because the logic model started at 0 and every P2 booster charged in the operating point. At ss, -40 C, 1.6 V OTA2's reset gate then sits at 1.38 V and the SAR does not track.
     - serious
     - The asynchronous reset is the power-on hold only. After RST_N rises, RST stays asserted for four samples while P2 opens in ticks 0 and 1 of each, with P1, P3 and P4 low. OTA2 keeps its reset path through those pulses. The decks take P2 and RST at their reset levels into the operating point (the logic model's P2 and RST leave inverted and the deck inverts them back, and the model is built with ``--x-initial-edge``), and print v(p2r), v(rstr) and the SAR top-plate booster at t = 0.
     - Row first_codes (``dc`` at every corner): the first four codes against the sums that the array sampled. Rows stab_o1 and stab_o2 read from t = 0. The ``logic`` bench counts four charge pulses of two ticks each, and the planted fault ``tests/faults/logic_no_charge.patch`` (no charge pulses) fails logic_failures.
   * - D3
     - Device bypass in the modulator decks left about 450 uV rms of error in V1's increment every sample, against 126 uV rms of in-band error for 72 dB.
     - serious
     - ``benches/modulator.inc`` sets ``bypass=0`` with ``chgtol=3e-14`` and the decks keep ``xtrtol`` at 2.
     - ``make accuracy``: the first 16 conversions of the sine run against a run at reltol 1e-5, chgtol 1e-17, trtol 1 (figures in the README).
   * - D4
     - At 2.0 V OTA2's CMFB switches saw 2.14 V from gate to channel through P2 (fast_cold), and the gate booster's pull-down cascode 2.11 V from drain to source for 20 to 40 ps at turn-off (ss, -40 C, 2.0 V).
     - serious
     - Every OTA2 switch that is not on VCM is a transmission gate, and OTA2 has no booster left. The gate booster's cascode node is held by an NMOS follower, its plate is grounded by a slow-falling copy of the clock, and its capacitor is 525 fF. The cascode now sees 1.63 V at slow_cold and 1.68 V at ss, -40 C, 2.0 V, and OTA2's switches at most 1.68 V.
     - Rows stress_supply and stress_vbs (``stress`` at every corner, at 1.6 and 2.0 V). The bootstrap's gate cascode now sits in its own p-well in a deep n-well with its body on its source, and stress_vbs reads at most 1.67 V. stress_supply is still missed, by a clock kick of up to 77 mV below ground, and stands in ``signoff/pending`` after three recorded attempts.
   * - D5
     - pm1 and settle fed PB from an ideal 10 uA source, while the bias block gives 7.9 uA at slow_cold and about 12 % more than nominal at fast_cold.
     - minor
     - Both benches take PB from ``wavsti_bias``.
     - ``pm1``, ``settle`` at their corners.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - func_typ reads typ.sndr_db from ``signoff/wavsti.toml``, which has no typ bench, so it can't leave the pending list while the sine run stays outside CI.
     - serious
     - The row stays pending, with the figure and the commit of the last ``make typ``, until the typ bench runs within CI's two hours (about 7 s a sample with bypass off).
     - Pending row ``wavsti:spec:func_typ``.
   * - P2
     - The logic could not pulse P2 while RST_N was low, and the decks did not start in reset.
     - serious
     - As D2.
     - As D2.
   * - P3
     - A stress budget that included gate to bulk failed every boosted switch, and a check at fast_cold alone missed the 2.11 V cascode spike at slow, cold and 2.0 V.
     - serious
     - Gate to channel for boosted and bootstrapped devices, the run's supply plus 50 mV for |Vgs|, |Vgd| and |Vds|, 1.95 V for |Vbs|, at every corner with no time allowance.
     - ``stress`` at every corner and at ss, -40 C, 2.0 V.
   * - P4
     - Leaf cells alone never show DRC, LVS or extraction of integrator 1 as a whole, so a swapped virtual ground could pass.
     - serious
     - ``wavsti_int1`` is drawn as a top cell that places the OTA1 leaf, the array leaf and the switch cells and routes the loop nets.
     - DRC, LVS and int1_settle in ``signoff/wavsti_int1.toml``. The planted fault crosses the virtual grounds at OTA1's inputs.
   * - P5
     - pm1 read margins by instance name, which extraction renumbers, and a booster inside the array leaf can't be held at its phase level in an operating point.
     - serious
     - pm1 reads the margins of every device under the amplifier, and the boosters and bootstraps are leaves of their own outside the array.
     - ``pm1`` at every corner.
   * - P6
     - During the reset pulses V2's common mode must keep a path while OTA2's reset switches open with P2.
     - minor
     - As D2.
     - ``int2_step`` and ``dc``.
   * - P7
     - The typ bench's text for one period named the Hann bins rather than the fit.
     - minor
     - As D1.
     - ``tests/test_spectrum.py``.
   * - P8
     - The CI-time budget used run times measured with bypass on.
     - minor
     - The README records the CI time with bypass off.
     - README, Run times.
   * - P9
     - A 2 x 15 array can't centre a 7-unit group exactly.
     - minor
     - The datasheet states the residual gradient error.
     - ``doc/datasheet.md``, Layout.

Review of the third landing
---------------------------

The landing with integrator 1 drawn, the model and the logic's flow was read
again with its benches rerun at single corners, and the plan's own amendments
for the common-mode loops, the CI budget and the decimation filter were read
against the specification. E2, E4 and E11 are repaired in this landing; the
others stand in ``signoff/pending`` under the key given until they are built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - settle at fast_cold read 0.471 % against a reference run with a 1 ns largest step. With 0.25 ns the same windows read 0.235 % and the seven DAC steps agree within 2 uV; the rest is about 0.1 mV lost at each input transfer and carried from sample to sample. The model took the worst window as a lag with the code's sign and read 77.4 dB SNDR and 78.6 dB SFDR at fast_cold.
     - serious
     - A reference shown converged by halving its largest step, the step error and the carried transfer error printed apart, and each taken by the model with its measured sign.
     - Open, pending row ``settle-reference``.
   * - E2
     - No bench opened either common-mode loop, because pm1 held the CMFB node with a servo. Broken at the common-mode PMOS gates with the differential loop closed, the extracted integrator 1 read 61.5 / 51.1 deg (P2 / P1) at typ and 58.6 / 47.8 deg at fast_cold, and at fast_cold the output common mode rang from 0.76 to 0.87 V at about 7 MHz after every phase edge.
     - serious
     - Each CMFB is a cell of its own (``wavsti_cmfb1``, drawn, and ``wavsti_cmfb2``). 50 fF across each of OTA1's first-stage common-mode resistors bypasses the first stage's common-mode pole, the sense and switched capacitors are 400 fF, and the control side is switched on P1E ahead of the outputs. The crossover is still 0.56 to 0.62 of the first stage's common-mode pole against the plan's 0.5 (pending row ``wavsti:spec:cmfb1_budget``).
     - ``cmfb1`` and ``cmfb2`` at every corner (a Tian probe at the control node, P1 and P2, integrator 1 extracted), with the own rows cmfb1_budget and cmfb2_budget; the own row cm_settle from ``settle`` holds the output common mode within 5 mV of VCM at the end of every P4 window.
   * - E3
     - The extraction couples the mirror gate 5.74 fF to millerp and 0.004 fF to millern, PB 3.66 / 0.06 fF to firstn / firstp, VREFN 4.20 / 0.34 fF, RST 3.21 / 0.38 fF, and OUTP and OUTN 31.0 and 22.1 fF to the CMFB node. Evening the mirror-gate coupling alone moved settle at fast_cold from 0.471 to 0.259 %.
     - moderate
     - Those nets routed alike to both halves or shielded.
     - Open, pending row ``int1-symmetry``.
   * - E4
     - stress_supply read 76.5 mV at slow_cold and 1.6 V. The channel charge of the long 0.42/1 um pull-down of the slow clock copy was pushed onto ckground, which only that device held, and Xgroundp saw 1.676 V from drain to source at P2's falling edge. The select node and integrator 2's boosted bottom-plate switch (Vgd 2.067 V at slow_hot and 2.0 V) were next.
     - serious
     - The slow clock copy's pull-down is a short device on CK above a 2 um long device gated by VDD. The booster's plate ground is 3 um wide and is joined during turn-on by two devices in series on CK and on the slow copy, because the copy drops within 0.4 ns as CK rises. Integrator 2's bottom plates are pre-closed by a plain NMOS on P2 before their booster lifts.
     - ``stress`` (switch cells, integrator 2, the SAR) and ``stress_int1`` (integrator 1 as drawn with its DAC and CMFB switches) at every corner and at 1.6 and 2.0 V; the own row turnoff holds each switch cell's turn-off to half of its non-overlap gap, from the phase generator in the same run.
   * - E5
     - sfdr_mismatch read OTA1's flicker floor at 39 Hz (88.9 dB at typ) and not the least seed's third harmonic (94.1 dB with the noise off).
     - moderate
     - SFDR under mismatch read from runs without noise.
     - Open, pending row ``model-terms``.
   * - E6
     - The model's amplifier never clips, so the model can't show overload.
     - minor
     - Saturation at the ends of the simulated transfer.
     - Open, pending row ``model-terms``.
   * - E7
     - OTA1's input capacitance (221 fF of the 399 fF at the virtual ground) is typed in.
     - minor
     - Taken from a run at the corner.
     - Open, pending row ``model-terms``.
   * - E8
     - The 77.0 and 75.1 fF of output-to-virtual-ground wiring lie across CF, so the drawn integrator's gain is about 0.97; the model keeps it at 1.
     - minor
     - The wiring counts with CF in the model.
     - Open, pending row ``model-terms``.
   * - E9
     - Withdrawn: make typ does print its progress every 32 conversions.
     - none
     - None needed.
     - None.
   * - E10
     - The model holds two SPICE readers, two band integrals and a window of its own.
     - minor
     - One of each, and scipy's window.
     - Open, pending row ``model-terms``.
   * - E11
     - d_cosim reports "XSPICE time is behind vtime" (five times in the first 60 us of a sine run, 42 ps apart), because Verilator can't roll back a rejected step.
     - minor
     - The dc bench counts the messages and prints the largest lead, and counts d_cosim's "simulated event is in the past" warnings as late inputs. The datasheet says what the counts mean.
     - ``dc`` at every corner (vtime_msgs, vtime_lead_ps, late_inputs); ``tests/test_dcrun.py``.
   * - E12
     - The sine run had about 10 % margin on its time limit and lost every code when it hit it, because the codes were written only at the end.
     - moderate
     - A wide time limit and each code printed as it is decided.
     - Open, pending row ``sine-corners``.
   * - F1
     - Every decimator flop on the 10.24 MHz clock would draw about 0.26 uA, so a decimating FIR to 0.45 of 10 kS/s (about 2000 flops) would break the supply row.
     - serious
     - The chain ends at the half-band, each stage's clock is gated on its own enable, and the digital top is held to 30 uA.
     - Open, pending row ``decimator``.
   * - F2
     - The CI budget of 200 CPU minutes was already spent (312 at the last landing).
     - serious
     - One whole-modulator run a corner, and the README states the CPU total.
     - The dc bench runs the model on its own run and the agree bench is gone; README, Run times.
   * - F3
     - A final decimating FIR would have had 12 clock cycles a tap.
     - moderate
     - No final FIR; the half-band and the corrector have 512 cycles an output at OSR 64.
     - Open, pending row ``decimator``.
   * - F4
     - Words at 10 kS/s carried a 4.5 kHz band and let a 5.2 kHz input fold in attenuated by only 23.5 dB.
     - moderate
     - Words at four times the band edge, the whole 5 kHz band flat within 0.01 dB.
     - Open, pending row ``decimator``.
   * - F5
     - On the drawn OTA1 the CMFB capacitors, switches and PMOS gates sat on one internal net of one leaf, so no bench could break the loop.
     - moderate
     - The CMFB network is a leaf of its own, ``wavsti_cmfb1``, joined to the OTA1 leaf in the top cell.
     - ``cmfb1`` at every corner on the extracted leaves; DRC and LVS of ``wavsti_cmfb1`` in ``signoff/wavsti_int1.toml``.
   * - F6
     - The decimator's 0.2 dB noise row only bites on a noiseless stream: an 18-bit word adds 0.25 dB at OSR 64 and 4.7 dB at OSR 128 on an ideal one.
     - minor
     - The row runs on a noiseless model stream, with W about 22 bits.
     - Open, pending row ``decimator``.
