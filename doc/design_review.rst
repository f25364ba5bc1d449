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
       it at every corner and sample of their decks. The parked ``.ac`` of the channel deck still reports a bad
       park only with an error line.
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
     - The channel and bandwidth decks drive the clock at the worst duty and offset of the port limits.
