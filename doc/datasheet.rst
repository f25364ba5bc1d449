Carmix datasheet
================

Carmix is a 433 MHz zero-IF receiver front end for SKY130 that rejects the third and fifth harmonics of its LO
without trimming, so that no band filter is needed between the antenna match and the mixer. It takes
differential RF from a 50 Ohm source and a 1.732 GHz CML clock, and gives differential baseband I and Q with
two selectable gains.

Six inverter-based transconductor cells, weighted 5:7:5 for each path, drive six double-balanced passive nfet
quads. The quads of a path switch at LO phases 45 degrees apart, so each path sees a three-level staircase LO
whose third and fifth harmonics cancel. A CML divide-by-four with a duty-cycle corrector makes the eight LO
phases, and two fully differential two-stage Miller TIAs turn the quad currents into voltages. A constant-gm
bias feeds every block from the shared supply.

Block diagram
-------------

::

                 +-- cell I-45 (5) --Cc-- quad lo7/lo3 --+
    rfp,rfn --Cin+-- cell I0   (7) --Cc-- quad lo0/lo4 --+-- TIA I -- outip,outin
       (50 ohm)  +-- cell I+45 (5) --Cc-- quad lo1/lo5 --+
                 +-- cell Q45  (5) --Cc-- quad lo1/lo5 --+
                 +-- cell Q90  (7) --Cc-- quad lo2/lo6 --+-- TIA Q -- outqp,outqn
                 +-- cell Q135 (5) --Cc-- quad lo3/lo7 --+
    clkp,clkn (1.732 GHz, CML) -- phase generator (divide by 4) -- lo0..lo7
    bias (constant gm) -- transconductor supply, TIA and phase generator currents, vcm

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V, may be shared with a microcontroller
   * - rfp, rfn
     - input
     - differential RF from a 50 Ohm source, DC-isolated on chip
   * - clkp, clkn
     - input
     - 1.732 GHz CML clock, DC-coupled
   * - range
     - input
     - CMOS level, 0 selects the wide range and 1 the narrow range
   * - outip, outin, outqp, outqn
     - output
     - differential I and Q baseband, common mode near 0.6 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - Supply voltage, vdd
     - 1.7
     - 1.8
     - 1.9
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - Clock frequency (LO is a quarter of it)
     -
     - 1.732
     -
     - GHz
   * - Clock common mode
     -
     - 1.3
     -
     - V
   * - Clock swing, each side
     -
     - 0.4
     -
     - V peak to peak
   * - Clock duty cycle
     - 49
     - 50
     - 51
     - %
   * - Clock differential DC offset
     - -10
     - 0
     - 10
     - mV
   * - Clock edges, 20 to 80 %
     -
     -
     - 50
     - ps
   * - RF source impedance, differential
     -
     - 50
     -
     - Ohm
   * - Load on each baseband output
     -
     - 2
     -
     - pF

The three process corners are tt (1.8 V, 27 C), slow_cold (ss, 1.7 V, -20 C, resistors and capacitors high)
and fast_hot (ff, 1.9 V, 85 C, resistors and capacitors low). The clock is driven at the limits of its port in
every characterisation run (51 % duty and +10 mV, or 49 % and -10 mV), through 50 Ohm with 50 ps edges.

Electrical characteristics
--------------------------

Every transistor figure comes from the clean-clone CI run of commit d51905d (``bash .ci/run``), in which the core
(transconductor array and switch bank) is the merged extraction of the drawn core and the bias, coupling
network, phase generator and TIAs are schematics with estimated wire loads. Minimum and maximum are taken over
the three corners, and mismatch figures over fixed-seed samples at tt. Gains are the worse of the I and Q paths,
and rejections the worse path and the worse clock sign.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Minimum
     - Typical (tt)
     - Maximum
     - Unit
     - Source
   * - Conversion gain, wide range
     - tone at the LO, whole channel
     - 25.00
     - 25.38
     - 25.38
     - dB
     - extracted core, function bench
   * - Conversion gain, narrow range
     - wide-range gain times the .ac transimpedance ratio
     - 37.03
     - 37.42
     - 37.43
     - dB
     - extracted core, channel bench
   * - Baseband -3 dB bandwidth, wide range
     - tones at LO + 2.5 and LO + 5 MHz
     - 3.15
     - 3.84
     - 4.79
     - MHz
     - extracted core, bandwidth bench
   * - Third-harmonic rejection (HR3)
     - wide range, untrimmed
     - 41.95
     - 41.95
     - 42.01
     - dB
     - extracted core, channel bench
   * - HR3 over mismatch
     - 5 samples at tt, worst
     - 36.04
     -
     -
     - dB
     - extracted core, channel bench
   * - HR3 over mismatch
     - 30 samples at tt, mean and worst
     - 35.90
     - 40.21
     -
     - dB
     - extracted core, make mismatch at commit d43bdc6
   * - Fifth-harmonic rejection (HR5)
     - wide range, untrimmed
     - 50.37
     - 52.50
     - 53.41
     - dB
     - extracted core, channel bench
   * - HR5 over mismatch
     - 5 samples at tt, worst
     - 41.17
     -
     -
     - dB
     - extracted core, channel bench
   * - HR5 over mismatch
     - 30 samples at tt, mean and worst
     - 39.12
     - 44.89
     -
     - dB
     - extracted core, make mismatch at commit d43bdc6
   * - Seventh-harmonic rejection
     - wide range, blocker at 7LO + 2.5 MHz
     -
     - 17.7
     -
     - dB
     - model, make spectra
   * - Rejection of a blocker at LO + 12 MHz
     - against a wanted tone at LO + 1 MHz
     -
     - 8.7
     -
     - dB
     - model, make spectra
   * - Supply rejection, vdd to differential output
     - DC to 1 MHz, LO parked, both ranges, 5 samples a corner
     - 54.45
     - 61.85
     -
     - dB
     - extracted core, supply bench
   * - TIA differential loop phase margin
     - both ranges
     - 88.50
     - 89.89
     - 92.75
     - deg
     - extracted core, stability bench
   * - TIA common-mode loop phase margin
     - both ranges
     - 77.39
     - 77.39
     - 84.41
     - deg
     - extracted core, stability bench
   * - Supply power
     - LO running, 1.8 V, 27 C
     -
     - 16.62
     -
     - mW
     - extracted core, channel bench
   * - Supply power
     - LO running, fast_hot
     -
     -
     - 25.37
     - mW
     - extracted core, channel bench
   * - Double-sideband noise figure
     - estimate from .noise
     - 11.09
     - 11.09
     - 11.42
     - dB
     - extracted core, noise bench (estimate)
   * - LO phase error, any line against k x 45 degrees
     - both clock signs
     -
     -
     - 0.141
     - deg
     - schematic, phase_gen bench
   * - Bias current after a supply ramp of 1 us or 100 us
     -
     - 14.72
     - 20.67
     - 31.26
     - uA
     - schematic, startup bench
   * - Model against transistors, wide-range gain
     - each corner
     - 0.37
     - 0.37
     - 0.54
     - dB
     - model and extracted core, model bench

Every figure holds once start-up has settled. The bias current row is read after each supply ramp, but the time
from a supply ramp to a settled conversion gain is not characterised, and it is much longer than the start-up of
the bias currents.

The specification holds HR3 and HR5 at 30 dB or more at every corner and in the mismatch run, the narrow-range
gain at 30 dB, the wide-range bandwidth at 2.5 MHz, supply rejection at 40 dB, both phase margins at 55 degrees
and power at 20 mW. HR3 reaches the 40 dB stretch figure at tt. The double-sideband noise figure misses its 8 dB
stretch figure (see Noise).

Curves
------

.. image:: gain_curve.png

Conversion gain against baseband frequency at tt, from the model (``make spectra``, tones at LO + f) with the
transistors' LO gains and wide -3 dB point marked. The model takes its poles from the TIA bench, whose wide
corner (4.85 MHz at tt) lies above the channel's (3.84 MHz), so the model's curve reads high above about
2 MHz (see The model).

.. image:: rejection_mismatch.png

HR3 and HR5 over mismatch at tt: the 30 transistor samples of ``make mismatch`` (commit d43bdc6, worse clock
sign of each sample) and 1,000 draws of the model at the spread of the block benches' 30 samples
(``make montecarlo``). The dashed line is the specification's 30 dB.

.. image:: supply_rejection.png

Supply rejection against frequency, worst of five mismatch samples at each corner, both ranges, with the LO
parked (``make psr``, the supply bench's .ac).

.. image:: hr_core_layout.png

The drawn core, 70.2 by 77.6 um (``make plot``).

The model
---------

model/carmix_channel.sv is a real-number SystemVerilog model of one channel, built and run in Verilator
(``make model``). It steps at 1/256 of the LO period. Each cell's current is its transconductance times the
input division times the RF voltage at the pins. Each quad multiplies its cell's current by plus one while its
plus line is high and minus one while its minus line is high, with every line's edges placed at the times that
the phase generator bench measured, to a fraction of a step. Each path's quad currents sum into a
transimpedance with the range's two poles, and vdd reaches the outputs through the supply bench's coupling.

Its parameters come from block runs at the corner of the run: the core bench (cell weights), the gm_unit bench
(unit transconductance and input division), the TIA bench (transimpedance and poles of each range), the supply
bench (coupling, both ranges) and the phase generator bench (each line's rise and duty, at both clock signs for the rejection).
The model bench (``carmix.model``) runs those decks through the bench's own netlist, writes the parameters,
runs the model and compares its wide-range gain with one whole-channel transient and two replayed LO tones.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model, wide
     - Transistors, wide
     - Difference
     - Model, narrow
     - Model HR3
     - Transistor HR3
     - Model HR5
     - Transistor HR5
   * - tt
     - 25.75
     - 25.38
     - 0.37
     - 37.79
     - 57.53
     - 41.95
     - 62.25
     - 52.50
   * - slow_cold
     - 25.54
     - 25.00
     - 0.54
     - 37.56
     - 57.71
     - 42.01
     - 62.16
     - 50.37
   * - fast_hot
     - 25.77
     - 25.38
     - 0.39
     - 37.83
     - 57.17
     - 41.95
     - 60.93
     - 53.41

All figures are in dB, from the CI run of d51905d (the model's rejections from the model_blocks bench, the
transistors' from the channel bench, extracted core).

The model's rejection is 15 to 16 dB (HR3) and 7.5 to 12 dB (HR5) above the transistors'. The missing effect is the
quads' commutation of the charge on the cell outputs and quad inputs. Their wiring capacitance does not scale
with a cell's weight, so the share of each cell's current that an LO edge diverts differs between the 5-unit and
7-unit cells, and the staircase no longer cancels exactly. The model switches an ideal current, and its cell
weights come from the core bench with the switches parked. A replay of the slow_cold channel in which all eight
lines carry the recorded lo0 waveform at exact 45 degree steps read 42.47 and 42.71 dB of HR3, against 42.15
and 42.77 dB with the recorded lines, so the LO is not the limit. The core configuration's output_load_per_unit
row holds the wiring that sets this residue.

Noise
-----

The noise figure is an estimate from ``.noise``, because ngspice has no periodic noise analysis. The noise deck
simulates the parts that the running LO joins, and the estimate joins them per path by the staircase mixer's
noise equation

``F = sum over odd n of |W_n|^2/(n^2 |W_1|^2) + (pi^2/8)(U/|W_1|)^2 (F_park - 1) + N_tia/(2 G^2 H^2 4kT 50)``

with W_n the sum of the cell weights times exp(-j n theta_k), U the 17 units of a path, F_park the noise factor
of the transconductor array alone into virtual grounds at the LO, N_tia the TIA's input noise at 1 MHz on the
source resistance of the running quads (about 1.2 kOhm at tt), G the settled conversion gain and H the pin
division of the source. In the CI run of d51905d it reads 11.09 dB at tt, 11.42 dB at slow_cold and 11.22 dB at
fast_hot, against the 8 dB stretch figure. The transconductor array dominates, with 55 to 60 % of the excess
noise (its own parked figure is 6.9 dB, raised by the factor 1.80 of the staircase's combining), and the TIA
gives 39 to 45 %. The RF stage alone reads 9.1 dB, so the stretch figure needs a design change in the array.

Records
-------

Records too long for CI run on the model or once on the transistors. Each CSV file in records/ names the
command and commit that made it.

.. list-table::
   :header-rows: 1

   * - Record
     - Target
     - Result
   * - Spectra with blockers at 3LO, 5LO, 7LO, LO + 12 MHz and LO + 30 MHz beside a wanted tone at LO + 1 MHz
     - ``make spectra``
     - rejection 57.9, 62.7, 17.7, 8.7 and 18.8 dB (model, tt)
   * - Supply ripple, 50 mV square at 1 MHz with 1 ns edges
     - ``make ripple``
     - rejection at 1 MHz 87.4 to 102.6 dB on the transistors, 79.6 to 95.1 dB on the model, nominal devices,
       tt (records/ripple_transistors.csv, ripple_model.csv)
   * - Mismatch draws
     - ``make montecarlo``
     - HR3 mean 47.39 dB, sigma 3.51 dB, worst 38.63 dB; HR5 mean 48.57 dB, sigma 3.81 dB, worst 39.53 dB
       (model, 1,000 draws)
