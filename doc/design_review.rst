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
