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
     - The orders are in ``rtl/wavsti_ctrl.sv``; the model is not built yet (pending ``model``).
   * - R2
     - In P1 the feedback factor of integrator 1 rises to about 0.81 while its load falls less, so an OTA that just meets 55 deg in P2 has about 50 deg in P1. Integrator 2 has the same gap.
     - serious
     - Both phase-margin benches break the loop in P1 and in P2, each with its phase's load, and report the lower margin.
     - ``pm1``, ``pm2``.
   * - R3
     - The control logic shares VDD but draws no current in d_cosim, so dc.idd_ma can pass while the chip draws more than 0.8 mA.
     - serious
     - The logic current from the routed flow's power report (typical, 1.8 V, real switching activity) is added to dc.idd_ma before it is compared with 0.8 mA.
     - Not built yet: the flow (pending ``flow``, ``logic-current``).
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
