Design review
=============

The plan was reviewed before design work by reading and arithmetic, with worked cases at the worst corner. A
second reading of the plan added two cases (12 and 13). Each row gives the failing case, its severity, the fix
and the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - An AC-coupled clock leaves the twisted ring with no legal static state, so parked decks see all eight LO
       lines at one level and every mismatch sample parks differently. The stored clock level also skews odd
       against even phases early in a transient.
     - high
     - DC-coupled CML clock input. A static clock parks the ring, ``.nodeset`` picks the state and ``.ic`` fixes
       the start of every transient.
     - The supply, stability and noise decks print ``park_ok``, which is 1 only when four adjacent LO lines are
       above 0.9 vdd and the other four below 0.1 vdd. The rows park_supply, park_stability and park_noise judge
       it at every corner and sample of their decks, and park_channel and park_channel_mismatch judge the
       channel deck's parked ``.ac``.
   * - 2
     - A parked ``.ac`` from the RF port measures the coupling high-pass, because Cc blocks baseband.
     - high
     - Bandwidth from transients with the LO running, tones at LO + 2.5 MHz and LO + 5 MHz, normalised to the
       settled LO gain.
     - bandwidth deck, row bandwidth_wide.
   * - 3
     - Standard-threshold inverters have no overdrive at slow_cold, and the gain chain omitted the input and
       output divisions, so the wide gain fell below 18 dB.
     - high
     - lvt units on a current-fed virtual supply, Cin near ten times the gate load, Rf and Cf resized.
     - gm_unit deck at three corners, rows function_tt, function and conversion_gain_narrow.
   * - 4
     - With unit devices the channel transient cost 210 to 600 s, so CI exceeded its time.
     - high
     - One device of summed width for each cell side and switch, 200 ns transients, ``minutes`` set from the
       measured cost.
     - The channel deck prints ngspice's rusage. The measured cost is in the README.
   * - 5
     - A reader that refuses any run whose I/Q rotation has the LO's sense refuses every 3LO run.
     - medium
     - The sense is checked on the LO pair only. Each amplitude is the root-sum-square of its 0 and 90 degree
       runs.
     - Reader tests: a 3LO residue of either sense reads, swapped I and Q at the LO fails.
   * - 6
     - A pfet_01v8 input or CMFB pair leaves the tail in triode at 1.7 V with vcm at 0.6 V.
     - medium
     - pfet_01v8_lvt input and CMFB pairs.
     - tia deck at three corners, supply deck.
   * - 7
     - At 0.4 mA the TIA output pole and the right-half-plane zero leave about 51 degrees of margin.
     - medium
     - Nulling resistor in series with the Miller capacitor and about 0.5 mA in each output stage.
     - stability deck, both loops and ranges, three corners.
   * - 8
     - The worst of five mismatch samples reads near 40 dB of supply rejection at best, and an RC filter would
       need 15 nF.
     - medium
     - The transconductors run from a current source, so ripple reaches them only through its output
       conductance.
     - supply deck, three corners, five samples, both ranges.
   * - 9
     - A free-running ring during a 100 us start-up ramp takes hours to simulate.
     - medium
     - The clock is parked during the ramp.
     - startup deck, both ramps, three corners.
   * - 10
     - A unit-size range switch in series with Cf puts a feedback pole at 46 to 100 MHz.
     - low
     - Range switches stay under 50 Ohm at the slowest crossing.
     - stability deck in both ranges.
   * - 11
     - The power budget left out the LO drivers' switching current.
     - medium
     - The phase generator is budgeted at 3.5 mA including switching.
     - power row of the channel deck.
   * - 12
     - A supply ramp can leave a TIA with its outputs at vdd. Rf then pulls both inputs to vdd, the pfet input
       pair is off and a CMFB acting only on the first stage cannot recover. A start-up row on the bias current
       alone still passes.
     - high
     - The reference half of each CMFB pair drives both first-stage nodes of the TIA, which pulls them up with
       the input pair cut off.
     - startup deck: rows tia_startup_cm and tia_preset_cm on both output common modes after each ramp and from
       outputs preset at vdd, and row bias_startup_nominal on the reference current.
   * - 13
     - The latches are clocked alternately by the two clock phases, so clock duty error and a DC offset between
       clkp and clkn shift odd phases against even ones. A 55 % duty clock alone gives 28 dB of HR3.
     - high
     - The clock port has limits of 50 +/- 1 % duty, 10 mV of differential offset and 50 ps edges, which take 7 ps
       of the 23 ps that 30 dB allows.
     - The channel deck runs at both signs of the port limits and the bandwidth deck at the sign that reads the
       lower bandwidth. Finding 16 and the duty-cycle corrector below replace the budget of this row.

Review of the changed plan
--------------------------

The first channel changed the harmonic-rejection budget, the cost budget and the layout plan, so the changed
plan was read again in the same way. Findings 14 to 18 come from that reading, and the rows after them record
repairs to the benches and the sign-off made at the same time.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - An integrating duty-cycle corrector sees a parked clock as 100 % duty and drives the clock buffer toward
       balance, so every latch half tracks and half holds and the park fails in every parked deck.
     - high
     - The correction is a differential pair of 50 uA on the buffer outputs against the buffer's 200 uA, so a
       parked clock keeps 0.34 V of steering with the corrector at its limit. Parked decks print the control
       node (``park_control_v``), which rests at a rail in every parked run.
     - ``park_ok`` rows in the channel, supply, stability and noise decks at every corner and sample.
   * - 15
     - A corrector that senses the CML clock turns its own offset and the 2.6 % mismatch of the buffer loads
       into odd-against-even shift common to every quad.
     - high
     - The corrector senses the LO lines at rail level. Products of adjacent lines build an image of the clock
       and its complement, and an integrating amplifier with 20 um2 inputs nulls the difference of their
       averages. Its own mismatch is held to 1 ps sigma.
     - Row lo_odd_even_shift_sigma, 30 samples on the phase generator bench.
   * - 16
     - The rejection split was measured at one sign of port error, and the other sign (49 %, -10 mV) cost 9 dB
       of HR3 at tt. CI never saw that sign.
     - high
     - The channel deck runs every tone at both signs and reports the worse. The phase generator bench runs
       both signs. The bandwidth and noise figures differ by 0.03 % and 0 between signs at tt, so their decks
       run one sign, the worse for bandwidth.
     - Rows hr3, hr5, hr3_mismatch and hr5_mismatch read ``hr3_db`` and ``hr5_db`` over both signs.
   * - 17
     - The phase generator bench ran 36 ns with an ideal clock, so it would read a corrector that has not
       settled, and its 1 degree row allowed four times the 1.5 ps target.
     - medium
     - The bench runs 90 ns at both signs and reads eight LO periods after 64 ns. The corrector settles within
       about 50 ns from its preset level.
     - Rows lo_odd_even_shift (0.23 degrees at each corner) and lo_odd_even_shift_sigma.
   * - 18
     - A drawn core with one device a finger would raise the channel's device count 2.5 times, and with the
       channel at both signs the sum of CI runs could pass 150 minutes.
     - medium
     - Sign-off on the project's own merged extraction where Magic keeps fingers apart, and the measured sum
       of CI runs in the README.
     - The README's cost table, measured with nothing else running.
   * - R1
     - The README's cost table was measured while other simulations shared the machine and read several times
       high.
     - medium
     - Costs are taken from each run log's ``Total elapsed time`` on an idle machine; every deck now prints
       it, and ``make cost`` adds them up.
     - README, simulation cost: 99.2 minutes over 131 runs in the clean-clone CI run of commit dd7cb72.
   * - R2
     - A bad park was caught only by the wording of an error line.
     - medium
     - ``park_ok`` (1 or 0) is printed and judged.
     - Rows park_channel, park_channel_mismatch, park_supply, park_stability and park_noise.
   * - R3
     - The weight share of the rejection budget had no bench of its own.
     - medium
     - The core bench drives hr_core alone and reports each cell's transconductance, the centre-to-side ratio
       against sqrt(2) and the worst I-against-Q cell mismatch.
     - Rows core_centre_ratio and core_iq_mismatch (30 samples) and core_unit_transconductance.
   * - R4
     - The TIA carries loop-break sources inside its subcircuit.
     - low
     - They stay, as a stability probe of the kind analog schematics carry. With lg_v, lg_i and lg_cm at 0 they
       are a plain wire and open circuits, and only the stability deck sets them.
     - Stability deck. Every other deck runs with the probe at zero.
   * - R5
     - At the crossing corners the lines' common duty cycle spreads from 48.65 % (fast_cold) to 51.39 %
       (slow_hot), 2.7 % against the 2 % window of lo_duty_low and lo_duty_high, because the converter's and
       the first driver stage's edge asymmetries move differently with temperature and process.
     - high
     - Fixed. A common duty loop averages the eight lines through matched resistors and trims the pull-down
       of every driver's first inverter until the average is vdd/2 (commit d1413ac). It was taken out once on
       a wrong reading of the channel deck's cost and restored in commit 531386e (doc/failures.rst).
     - ``make crossings`` on the circuits of d1413ac: 49.85 to 50.69 % at every crossing (doc/crossings.rst);
       rows lo_duty_low and lo_duty_high at the locked corners in CI.
   * - R6
     - With the phase generator grown by its corrector and duty loop and the channel deck at both clock signs,
       the CI runs of commit 531386e added up to about 194 minutes against 150 (channel 126).
     - high
     - The channel and bandwidth decks run the whole channel once a clock sign with no tone and replay its
       recorded LO lines into a second circuit, the channel less its phase generator, for every other
       transient. Power, the parked transimpedance and the park check stay on the whole channel. The phase
       generator moved to the end of the top level, so both circuits draw the same mismatch for every shared
       device. Cheaper readings that were tried and refused are in doc/failures.rst.
     - tests/test_replay.py (the replayed circuit is the top level less its phase generator); the reader
       refuses a file from the wrong circuit; ``replay_offset_mv`` compares the two circuits' no-tone outputs
       in every channel run; the README's cost section.

Review of the plan for the drawn core
-------------------------------------

The second design added the duty-cycle corrector, the common duty loop and the LO replay, and the plan's layout
and model sections were refined for the drawn core. That plan was read again in the same way, and the replay
was measured against whole-channel runs before the core was drawn. Rows L1 to L3 record hazards met while the
core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - A merged extraction written as one finger's width with m=n draws the mismatch of a single finger,
       because the kit's mismatch term divides by the device's own width and multiplier. The core rows would
       read three times their sigma from a netlist artefact that LVS passes.
     - high
     - The project extracts the core itself (layout/extract.tcl) and merges parallel fingers into one device
       of the summed width, the finger count and the summed junctions, with no multiplier
       (tools/merge_fingers.py, tested in tests/test_merge.py).
     - Rows core_centre_ratio and core_iq_mismatch, 30 samples on the merged extraction in the channel's
       configuration; their sigma beside the schematic's in the README.
   * - 20
     - The dummy gates on the even LO lines had source and drain on vss, so they inverted near 0.7 V while the
       real switches invert near 1.45 V, and the even lines' edges took another shape. The phase generator
       bench loaded every line alike and did not see it. LO line resistance is invisible to a
       capacitance-only extraction.
     - high
     - The dummy gates sit on the baseband nets, six on each TIA input. The phase generator bench loads the
       lines with hr_core itself. The core's own configuration extracts resistance and capacitance, and the
       core bench reads each line's series resistance and capacitance.
     - Rows lo_line_resistance_spread and lo_line_capacitance_spread in signoff/core.toml; the layout fault.
   * - 21
     - A replay agreement row on a replay of its own record reads only the numerical floor, and a gain
       comparison cannot bound rejection.
     - medium
     - The function bench replays its own 3LO run and compares the settled outputs with the whole channel's,
       over the LO response.
     - Row replay_error, at most -55 dB at every corner.
   * - 22
     - One whole-channel run at 0 degrees cannot give each path's gain, and hypot(I, Q) hides a half-gain Q
       path and swapped outputs.
     - medium
     - The function bench takes the LO tone at 0 and 90 degrees and the root-sum-square of each path, with
       the reader's rotation check.
     - Rows function_tt and function; reader tests.
   * - 23
     - The CPU budget has little room left for the function bench, the core's configuration and a drawn
       core in every channel run.
     - medium
     - The channel decks use the merged extraction. The phase generator bench runs one clock sign a run, so
       its 30 samples run only the sign that their row reads. The core bench reads each group of loads in one
       ``.ac`` on the resistance-extracted core.
     - The README's cost section, measured with nothing else running.
   * - L1
     - The first drawing's LO bus (0.5 um lines on a 1.2 um pitch, shielded metal1 taps of 11.7 um) put about
       107 fF of wiring on every line against 88 fF of gates, and each fF costs 6.45 uA of the phase
       generator's current at 433 MHz. It drew 4.04 mA at tt against its 3.5 mA row, with 86 ps edges.
     - high
     - Two switch rows face a bus of 0.14 um lines at a 0.88 um pitch, and each tap serves a pair of gates in
       both rows, so a line carries about 21 fF of wiring.
     - Row phase_gen_current, whose bench loads the lines with the extracted core; rows
       lo_line_capacitance_spread and lo_line_resistance_spread.
   * - L2
     - Wiring on the cell outputs and quad inputs costs third-harmonic rejection even when it scales with the
       weights: HR3 at tt fell from 47.3 dB on the schematic to 37.7 dB on the first drawing and 36.9 dB on the
       second.
     - high
     - The third drawing gives every quad input one track reached by short strips, moves the baseband tracks
       over the switch rows and takes the cell outputs out on risers beside the array.
     - Rows hr3, hr5, hr3_mismatch and hr5_mismatch on the extracted core; rows output_load_per_unit,
       input_load_per_unit and load_iq_match, which stay open.
   * - L3
     - On the resistance extraction the core deck's single-net ``.ac`` runs took about 300 s, and with a
       switch on at zero drain-source voltage the device model read up to 6 fF more on one quad input.
     - medium
     - The LO lines are driven alike in each parked state and the pair loads in the differential mode with
       every switch off, one ``.ac`` each.
     - Rows input_pair_balance and output_pair_balance; the core configuration's cost in the README.
