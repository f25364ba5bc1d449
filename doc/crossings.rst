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
- phase_gen, the phase generator alone, with the clock at 50 % duty and no offset
- tia, one TIA
- stability, both TIA loops in both ranges
- supply, the parked channel in both ranges
- startup, bias and TIA start-up after the 1 us ramp

The phase margin, supply rejection and bias start-up rows of the locked limits are repeated in the crossing
configuration as plain rows with the same limits. The supply rejection row takes no mismatch samples there. With
nominal devices the two halves of each path cancel, so its figure (over 230 dB) shows only that the park and the
operating point hold. The 100 us ramp, the channel, bandwidth and noise decks and the current rows set at typical
are not run at the crossings.

Results
-------

Every figure comes from the schematic (every block as transistors, estimated wire loads, no extracted layout) and
was made by one run of ``make crossings``, that is ``signoff run crossings/crossings.toml -j 2``, on commit
cd8a410, with no mismatch samples. Where a row covers both ranges, each crossing shows the worse one.

.. csv-table::
   :header: Row, Limit, slow_hot, fast_hot_1v7, fast_cold, sf, fs, tt_passives_high, tt_passives_low, slow_cold_passives_low, fast_hot_passives_high, Worst, Where, Status

   gm_unit_transconductance, at least 0.8 mS, 0.985, 0.957, 1.015, 1.037, 0.979, 0.886, 1.195, 1.172, 0.865, 0.865, fast_hot_passives_high, met
   gm_input_division, at least 0.85, 0.895, 0.893, 0.900, 0.902, 0.894, 0.911, 0.882, 0.886, 0.906, 0.882, tt_passives_low, met
   gm_source_headroom, at least 0.25 V, 0.516, 0.749, 0.814, 0.572, 0.748, 0.695, 0.611, 0.342, 0.985, 0.342, slow_cold_passives_low, met
   lo_phase_error, at most 1 deg, 0.0011, 0.0010, 0.0011, 0.0012, 0.0010, 0.0010, 0.0015, 0.0007, 0.0014, 0.0015, tt_passives_low, met
   lo_duty_low, at least 49 %, 51.74, 50.74, 49.10, 49.08, 50.91, 50.23, 49.89, 49.64, 50.27, 49.08, sf, met
   lo_duty_high, at most 51 %, 51.74, 50.74, 49.10, 49.08, 50.91, 50.23, 49.89, 49.64, 50.27, 51.74, slow_hot, missed
   lo_swing, at least 1.36 V, 1.70, 1.70, 1.90, 1.80, 1.80, 1.80, 1.80, 1.70, 1.90, 1.70, fast_hot_1v7, met
   tia_rail_recovery, 0.55 to 0.65 V, 0.610, 0.585, 0.607, 0.603, 0.609, 0.609, 0.609, 0.617, 0.584, 0.617, slow_cold_passives_low, met
   bias_startup, at least 1 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high, met
   bias_startup_nominal, at least 10 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high, met
   tia_startup_cm, at most 50 mV, 6.6, 28.1, 7.5, 3.4, 8.1, 10.0, 6.4, 17.1, 10.8, 28.1, fast_hot_1v7, met
   tia_preset_cm, at most 50 mV, 6.6, 28.1, 7.5, 3.4, 8.1, 10.1, 6.4, 17.1, 10.7, 28.1, fast_hot_1v7, met
   bias_preset_nominal, at least 10 uA, 24.4, 23.4, 17.6, 20.5, 20.9, 16.8, 27.0, 23.3, 19.2, 16.8, tt_passives_high, met
   phase_margin_dm, at least 55 deg, 90.6, 89.0, 90.2, 89.8, 89.3, 90.6, 89.6, 88.4, 90.7, 88.4, slow_cold_passives_low (narrow range), met
   phase_margin_cm, at least 55 deg, 76.7, 81.1, 78.7, 77.2, 79.1, 79.7, 75.0, 73.2, 81.7, 73.2, slow_cold_passives_low (wide range), met
   supply_rejection, at least 40 dB, 236, 234, 233, 235, 238, 235, 238, 233, 231, 231, fast_hot_passives_high (narrow range), met

One row is missed. At slow_hot every LO line is high for 51.74 % of the period, against the 51 % limit of
lo_duty_high, and the lowest duty (49.08 % at sf, 49.10 % at fast_cold) lies within 0.1 % of its own limit. The
cause is given in ``doc/failures.rst`` under the phase generator. The phase generator is not mended yet, and its
rows are run again at every crossing after its next change.

Every other block holds every row at every crossing, so no circuit was changed. The smallest margins are in the
TIA common-mode loop (73.2 degrees at slow_cold_passives_low, wide range), in the unit transconductance at
fast_hot_passives_high (0.865 mS), where the high res_high_po value lowers the constant-gm reference to 19.2 uA,
and in the vddgm headroom at slow_cold_passives_low (0.342 V).

Simulation cost
---------------

The run made 72 ngspice runs, which add up to 542 s (startup 359 s, stability 76 s, phase_gen 52 s, supply 34 s,
tia 17 s, gm_unit 4 s), taken from the times of each run's deck and log. The target took 4 min 34 s of wall time.
Other simulations shared the machine during the run, so these figures read high.
