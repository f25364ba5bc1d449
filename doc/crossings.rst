Crossing corners
================

The locked corners pair slow transistors with the low supply, cold and high passives, and fast transistors with
the high supply, heat and low passives. A block can still fail where the specification's ranges of 1.7 to 1.9 V
and -20 to 85 C combine the other way, so each block's shortest bench also runs at the crossing corners below.
They are held in ``crossings/crossings.toml``, outside ``signoff/``, so CI never runs them. ``make crossings``
runs that configuration whole, two simulations at a time (``JOBS`` sets another count), and exits non-zero on any
missed row or failed run.

The crossing corners are:

- slow_hot: ss, 1.7 V, 85 C
- fast_hot_1v7: ff, 1.7 V, 85 C
- fast_cold: ff, 1.9 V, -20 C
- sf and fs: 1.8 V, 27 C
- tt_passives_high and tt_passives_low: tt, 1.8 V, 27 C, res and cap high or low
- slow_cold_passives_low: ss, 1.7 V, -20 C, res and cap low
- fast_hot_passives_high: ff, 1.9 V, 85 C, res and cap high

Passives are typical where none are named. The last two are the locked slow_cold and fast_hot corners with their
passives swapped.

Benches and rows
----------------

The block benches, their rows and the list of schematics are in ``benches/blocks.toml``, which both
``signoff/carmix.toml`` and the crossing configuration include, so the limits are the same. The benches are:

- gm_unit, for bias, gm_network and hr_core
- core, hr_core alone with bench sources at its gates and parked LO lines
- phase_gen, the phase generator alone, 90 ns at both signs of the clock port's limits (51 % and +10 mV, 49 %
  and -10 mV), read after 64 ns
- tia, one TIA
- stability, both TIA loops in both ranges
- supply, the parked channel in both ranges
- startup, bias and TIA start-up after the 1 us ramp

The phase margin, supply rejection and bias start-up rows of the locked limits are repeated in the crossing
configuration as plain rows with the same limits. The supply rejection row takes no mismatch samples there. With
nominal devices the two halves of each path cancel, so its figure (over 230 dB) shows only that the park and the
operating point hold. The 100 us ramp, the channel, bandwidth and noise decks and the current rows set at typical
are not run at the crossings. The supply and stability decks print ``park_ok`` at the crossings, but only
``signoff/carmix.toml`` judges it, so the park is not a judged figure here.

Results
-------

Every figure comes from the schematic (every block as transistors, estimated wire loads, no extracted layout) and
was made by one run of ``make crossings``, that is ``signoff run crossings/crossings.toml -j 2``, on the working
tree that became commit d1413ac, with no mismatch samples. It ended ``SIGNOFF PASS``. Where a row covers both
ranges or both ramps, each crossing shows the worse one. The circuits and block benches of that commit are those
of the present design: its common duty loop was taken out in commit 0873e6c on a wrong reading of the channel
deck's cost and put back in commit 531386e (``doc/failures.rst``). Without the loop, ``make crossings`` on commit
1ece669 missed lo_duty_low at fast_cold (48.65 %) and lo_duty_high at slow_hot (51.39 %) and
slow_cold_passives_low (51.24 %); its full table was not kept.

.. csv-table::
   :header: Row, Limit, slow_hot, fast_hot_1v7, fast_cold, sf, fs, tt_passives_high, tt_passives_low, slow_cold_passives_low, fast_hot_passives_high, Worst, Where, Status

   gm_unit_transconductance, at least 0.8 mS, 0.985, 0.957, 1.01, 1.04, 0.979, 0.886, 1.20, 1.17, 0.865, 0.865, fast_hot_passives_high, met
   gm_input_division, at least 0.85, 0.895, 0.893, 0.900, 0.902, 0.894, 0.911, 0.882, 0.886, 0.906, 0.882, tt_passives_low, met
   gm_source_headroom, at least 0.25 V, 0.516, 0.749, 0.814, 0.572, 0.748, 0.695, 0.611, 0.342, 0.985, 0.342, slow_cold_passives_low, met
   core_unit_transconductance, at least 0.8 mS, 0.882, 0.872, 1.12, 1.04, 0.966, 1.01, 1.01, 1.11, 0.885, 0.872, fast_hot_1v7, met
   lo_phase_error, at most 1 deg, 0.066, 0.060, 0.033, 0.100, 0.045, 0.0081, 0.030, 0.219, 0.060, 0.219, slow_cold_passives_low, met
   lo_odd_even_shift, at most 0.23 deg, 0.044, 0.056, 0.0084, 0.049, 0.026, 0.0094, 0.031, 0.058, 0.050, 0.058, slow_cold_passives_low, met
   lo_duty_low, at least 49 %, 50.50, 50.03, 49.89, 50.18, 49.99, 50.08, 50.07, 50.58, 49.85, 49.85, fast_hot_passives_high, met
   lo_duty_high, at most 51 %, 50.52, 50.03, 49.91, 50.21, 50.01, 50.08, 50.09, 50.69, 49.86, 50.69, slow_cold_passives_low, met
   lo_swing, at least 1.36 V, 1.70, 1.70, 1.90, 1.80, 1.80, 1.80, 1.80, 1.70, 1.90, 1.70, slow_cold_passives_low, met
   tia_rail_recovery, at least 0.55 and at most 0.65 V, 0.610, 0.585, 0.607, 0.603, 0.609, 0.609, 0.609, 0.617, 0.584, 0.617, slow_cold_passives_low, met
   bias_startup, at least 1 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high ramp_us=1, met
   bias_startup_nominal, at least 10 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high ramp_us=1, met
   tia_startup_cm, at most 50 mV, 6.62, 28.2, 7.53, 3.40, 8.10, 10.0, 6.42, 17.1, 10.8, 28.2, fast_hot_1v7 ramp_us=1, met
   tia_preset_cm, at most 50 mV, 6.62, 28.1, 7.51, 3.41, 8.11, 10.0, 6.44, 17.1, 10.8, 28.1, fast_hot_1v7 ramp_us=1, met
   bias_preset_nominal, at least 10 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high ramp_us=1, met
   phase_margin_dm, at least 55 deg, 90.6, 89.0, 90.2, 89.8, 89.3, 90.6, 89.6, 88.4, 90.7, 88.4, slow_cold_passives_low narrow=1, met
   phase_margin_cm, at least 55 deg, 76.7, 81.1, 78.7, 77.2, 79.1, 79.7, 75.0, 73.2, 81.7, 73.2, slow_cold_passives_low narrow=0, met
   supply_rejection, at least 40 dB, 237, 235, 238, 237, 234, 239, 239, 237, 240, 234, fs narrow=1, met

Every row is met at every crossing in this run.

The smallest margins elsewhere are in the TIA common-mode loop (73.2 degrees at slow_cold_passives_low, wide
range), in the unit transconductance at fast_hot_passives_high (0.865 mS), where the high res_high_po value
lowers the constant-gm reference, and in the vddgm headroom at slow_cold_passives_low (0.342 V).

Simulation cost
---------------

The run made 81 ngspice runs, which add up to 2104 s (startup 1062 s, phase_gen 671 s, stability 234 s, supply
99 s, tia 26 s, gm_unit 6 s, core 6 s), taken from the phase generator logs' ``Total elapsed time`` and, for the
decks that print no such line, from the times of each run's deck and log. The target took about 23 minutes of
wall time. Five channel runs of an interrupted ``make mismatch`` shared the machine for its first 15 minutes, so
these figures read high.
