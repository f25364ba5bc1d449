Design failures
===============

Each entry gives what failed, its cause and the fix. Every figure comes from the schematic. Figures without a
named run come from scratch runs of the block's own deck at the named corner, made while the block was designed.

Bias
----

Start-up stuck at slow_cold
   The first start-up device tied pbias to nbias, which needs an nfet and a pfet threshold in series (about
   1.87 V) below a 1.7 V supply, so the constant-gm core stayed at 0.3 uA. The start-up device now pulls pbias
   to vss.

No model at L = 30 um
   An nfet_01v8 capacitor of that length is outside the bins of the kit's combined library, and ngspice
   stopped on it. The vcm decoupling device is now 10 um long.

Core supply rejection
   With a 2 um core, pbias fell to 0.30 V at slow_cold and left the nfet mirror near triode. The reference
   moved 1.9 % per 100 mV of vdd and vddgm followed at -26 dB. A 4 um core with wider pfets gives 0.9 % per
   100 mV and -30 dB.

Transconductors
---------------

Gate load larger than planned
   The gate load is 1.65 pF rather than 1.1 pF (gm_unit, tt). Cin was raised from 11 pF to 14.5 pF to keep the
   input division near 0.9.

Baseband amplifier
------------------

Outputs stuck at the rail
   Without a direct CMFB path into the first-stage nodes, the amplifier stayed with both outputs at 1.7 V at
   slow_cold, in ``.op`` and after a preset transient. The reference half of each CMFB pair now drives both
   first-stage nodes, which pulls them up with the input pair cut off.

Bias pin too low
   A standard pfet diode on ``ib`` put the pin near 0.35 V at slow_cold, too little for the bias block's sink.
   The diode is now an lvt device.

Input pair and CMFB tail near triode
   The input pair had 13 mV of vds margin at fast_hot with standard nfet second-stage devices, and the CMFB
   tail 20 mV at slow_cold. lvt second-stage devices lower the first-stage nodes by about 0.2 V, and a wider
   CMFB mirror and pairs give the tail 0.14 V.

Noisy first-stage loads
   Standard nfet loads gave 76 % of the input noise at 1 MHz, mostly flicker. lvt loads bring the input noise
   current from 9.7 to 5.8 pA/sqrt(Hz).

Long loads and the common-mode margin
   Loads of 2 um and 4 um slowed the CMFB bias node and cut the common-mode margin to 54 and 33 degrees. The
   loads are 1 um long.

Stuck-low state
   With a small bias diode, the CMFB sense current times the mirror ratio fell below the input-pair current,
   and ``.op`` at fast_hot settled with the outputs at 0.04 V. The ratio is now kept at least two times above
   the input-pair current.

Narrow-range margin
   A 3.6 pF Miller capacitor put the narrow-range crossing near 8 MHz, close to the feedback zero, for 65
   degrees at fast_hot. A 1.8 pF capacitor with a 0.83 kOhm nulling resistor gives at least 74 degrees.

Phase generator
---------------

Rejection lost in an early phase generator
   The first phase generator that ran in the whole channel gave 23.6 dB of HR3 and 29.7 dB of HR5 at tt in a
   scratch run of the channel deck, against 45.5 dB and 50.3 dB in a scratch copy of the deck that drove the quads
   from ideal LO pulses, and 2 dB less gain. The converter's slow mirror edge left the LO duty at 44 to 47 %,
   moving 3 % across corners. Weak cross-coupled inverters between the
   first stages of complementary drivers and a high-threshold first inverter hold the duty at 50.0 to 50.1 %,
   and the channel deck then reads 44.3 dB of HR3 at tt in the CI run of commit b5d5924.

Coupler too strong
   A coupler as strong as the first inverter slowed that stage past 200 ps and raised the random skew to 15 to
   18 ps. It is about half as strong, with 0.3 um channels.

Small devices and mismatch
   A 0.5 um first-stage nfet showed 29 mV of threshold sigma. Devices that set an edge keep at least 1 um of
   width or a longer channel. Larger converter input and mirror devices slowed their nodes and made the skew
   worse, so the converter is sized for slew. Its tail is the exception, because its area sits off the signal
   path, and it is now long.

Parked operating point
   With only the latch outputs set by ``.nodeset``, Newton failed and gmin stepping, which ignores
   ``.nodeset``, landed on the balanced ring with all eight LO lines at one level, in the supply, stability and
   noise decks. The clock buffer outputs and the driver first stages are now set too, parked decks add a
   20 kOhm pull on two holding-latch nodes, and the park check accepts any of the four states with four
   adjacent lines high, because one mismatch sample settled in another legal state.

Coupler fight dominated the random skew
   Cross-coupled inverters between the first-stage outputs of complementary drivers held the duty cycle at 50.0
   to 50.1 %, but the first stage then fought the coupler for 100 to 200 ps, and that ratioed fight set the quad
   timing. The random skew left after the mean and the odd-against-even shift was 2.88 ps RMS over 30 samples
   at tt (phase generator bench, commit 6b09167). Single-device threshold shifts of 10 mV, weighted by the kit's
   mismatch sigma, put the largest shares in the converter mirror, the driver's first stage, the converter tail
   and the latch clock pair. The coupler is now a weak pfet pair only, the converter tail is long, the mirror is
   1:1.1 and the first-stage nfet is longer. The skew is 2.09 ps RMS over 30 samples at tt after the current
   was cut (below).

Larger latch load stranded the park
   A 3.0 kOhm latch load lowered the skew slightly but made the holding latches bistable against the 20 kOhm
   park pull. The tt noise deck then parked with lo1 to lo4 high and read 19.1 dB of noise figure instead of
   11.8 dB. The load stays at 2.5 kOhm.

Long tail mirror drew more current
   A converter tail at 1 um with the W/L of the 0.5 um reference drew 153 uA instead of 107 uA. Long-channel
   mirrors are sized by simulation.

Odd lines late by the clock port's error
   With the clock at the port's limits (51 % and +10 mV, or 49 % and -10 mV) the odd quads moved 7.6 ps against
   the even ones at tt, and the other sign had never been simulated. A duty-cycle corrector now senses the LO
   lines and nulls the shift. Its own faults are below.

Corrector images stuck low
   The first corrector built its clock images with cross-coupled pfet pull-ups. The product stacks fought them
   and the images averaged 0.45 V, which starved the amplifier's tail, and the loop left 2 to 10 ps. Each image
   is now pulled up by the other set of products, so it switches like an inverter and never fights.

Amplifier offset from the output level
   The control node sits near the clock's common mode (1.3 V) and the amplifier's mirror near 0.65 V. Channel-
   length modulation of the input pair read this as 0.9 ps of shift at tt. Cascodes with their gates on the
   clock's common mode hold both input drains alike, and the residue is 0.2 ps.

Amplifier starved at slow_cold
   With 2 um pull-ups the images averaged 0.5 V at slow_cold, the amplifier's tail sat at 15 mV and the 49 %
   sign was still 7.1 ps off at the end of the run. Wider pull-ups, a wide lvt input pair in weak inversion and
   an lvt mirror keep the tail at 0.16 V and the mirror above the cascodes' sources.

Corrector's own mismatch
   The residual shift over 30 samples at tt was 1.4 ps sigma with 0.7 um stack nfets. Runs with nominal copies of
   the corrector's devices showed that the product stacks, not the amplifier, set it, because each image edge
   waits on the drive of one stack. Stack nfets of 1.4 um gave 0.77 ps. The current cut below took them back to
   1 um and the sigma is 0.87 ps against the 1 ps budget.

Correction against the latch duty
   The correction offsets the buffer outputs, so the clock's high and low phases differ in amplitude. At
   slow_cold the latches then gave odd and even lines different duty cycles, and their rising edges sat 9.6 ps
   apart (1.49 degrees of lo_phase_error) while their centres agreed. A wider correction pair keeps the control
   node within 0.1 V of the common mode, and the slower 200 uA buffer with 2.25 kOhm loads lowers the error to
   0.52 degrees.

Phase generator over its current
   The phase generator bench first printed an unweighted mean of unevenly spaced time points, which read
   3.20 mA where the time average was 3.37 mA. With the corrector the time average was 3.62 mA against the
   3.5 mA row. The reader now integrates over time, the clock buffer runs at 200 uA, the correction pair at
   50 uA, the corrector stacks are smaller and the converters run at 90 uA with a 1:1.1 mirror to keep the duty
   cycle centred. The block draws 3.39 mA at tt.

Duty cycle at slow and hot
   At the slow_hot crossing (ss, 1.7 V, 85 C, typical passives) every LO line is high for 51.74 % of the period
   against the 51 % limit of lo_duty_high (``make crossings`` on commit cd8a410). The latch outputs hold 50.0 %.
   The line duty is the balance of three edge asymmetries that all move with temperature: the converter's slow
   falling edge, the weak long nfet that raises the first driver inverter's threshold, and the last two driver
   stages. From ss at -20 C to ss at 85 C, both at 1.7 V with typical passives, the converter's fall lags its rise
   by 59 ps and then 115 ps, the first inverter's fall lags its rise by 12 ps and then 122 ps, and the last stages
   add 46 ps and then 33 ps to the high time. The driver inverts, so the converter's lag shortens the high time
   and the first inverter's lengthens it. The net shift moves from -1 ps to +40 ps of the 2.31 ns LO period.
   On commit 1ece669, with the corrector and the 90 uA converters, the crossings read 48.65 % at fast_cold,
   51.39 % at slow_hot and 51.24 % at slow_cold_passives_low, a spread of 2.7 % against the 2 % window, so no
   fixed sizing can centre it. The common duty loop below mends them.

Common duty loop blamed for the channel deck's cost
   Commit d1413ac added a common duty loop: eight matched 400 kOhm resistors average the lines, and an
   integrating amplifier sets a trimmed pull-down branch in each driver's first inverter until the average is
   vdd/2. On the phase generator bench it held every crossing within 49.85 to 50.69 % (``make crossings`` on
   d1413ac, SIGNOFF PASS) and 3.476 mA at tt against the 3.5 mA row. Three actuators were tried first: trim
   current sources on the converter outputs ran out of range at fast_cold, a starving device in series with
   the whole first-stage pull-down held the lines at 55 to 59 % even fully on, and sensing with the
   corrector's image averages left 49.3 % at tt_passives_low. In a clean-clone CI run of d1413ac each channel
   point took 2150 to 2220 s of ``Total elapsed time``, and the loop was taken out (commit 0873e6c) on the
   belief that it had slowed the deck about ten times against the 198 to 230 s of a channel point of commit
   0af7d34. That comparison was wrong. The channel deck had doubled to fourteen transients when it took both
   clock signs, the phase generator had gained its duty-cycle corrector, and the CI run was not measured
   alone. The present phase generator restores the loop.
   Measured since, on the channel deck's first transient (no tone, 51 % and +10 mV, 200 ns, tt, schematic),
   run side by side with and without the loop and with one to three other simulations on the machine: 69.6 s
   with the loop and 67.2 s without it. A whole channel point at tt without the loop took 790.8 s
   (``signoff sim signoff/carmix.toml channel --corner tt`` on the circuits of commit 1ece669, three to six other
   runs beside it).
   While the loop was built, its amplifier's inputs were first wired with the wrong sense: the duty moved away
   from 50 % (52.2 % at slow_hot) and at fast_cold lo0 rose only 8 times after 64 ns. Swapping the pair's gates
   fixed it. A standard-threshold pfet mirror then sat 0.3 to
   0.6 V below the amplifier's output and left 5 to 9 mV (0.3 to 0.5 % of duty) at its input; an lvt mirror with
   2 um channels held the mirror near the output's level (phase generator bench, schematic).

Random quad skew above 2 ps
   With the common duty loop the random quad skew (the spread of the four quad errors left after their mean
   and the odd-against-even shift, worse clock sign) reads 2.19 ps mean and 2.43 ps RMS over 30 samples at
   tt, worst 4.64 ps (phase generator bench, CI run of commit 531386e), against the 2 ps target; without the
   loop it was 2.09 ps RMS. Two sizings were tried in scratch copies of commit 995c96e, 30 samples at tt
   each. The loop's trim device at four times its area (w=6 l=1) left 2.15 ps mean and 2.39 ps RMS, so it is
   not a main share. The first stage's two long nfets at four times their area (w=2 l=1.2 and w=3.2 l=1.2),
   with the trim device as before, loaded the converter and read 3.18 ps mean and 3.58 ps RMS at 3.62 mA
   against the 3.5 mA row. Neither is kept. With the coupler, converter and latch-load attempts above, the
   target stays open in ``signoff/pending``; the rejection rows it feeds are met with margin.

Core layout
-----------

Generator devices drawn at the origin
   The kit's ``mos_draw`` always draws at the origin and ignores the box. Each generator device is drawn in a
   cell of its own and placed with ``getcell``.

Metal1 area on dummy gate pads
   Twelve m1.6 errors in KLayout and Magic came from the unconnected 0.31 x 0.23 um gate pads of the dummy
   fingers, below 0.083 um2. Those pads are drawn 0.31 x 0.36 um.

Floating gates after the bank grew
   LVS read 59 nfets against 40, and DRC flagged metal2 enclosure of via1: the bus kept a fixed right end
   after the bank was widened, so the last chains' tap vias fell past the lines. The bank's extent is now
   computed before the bus is drawn.

Floating tap shields
   An unnamed net coupled 55 fF to every LO line, because the via1 on the bar joining the tap shields was
   0.24 um, under the 0.26 um minimum, and made no connection. The bar is 0.4 um with a full via.

Complementary lines coupled through the taps
   With unshielded metal1 taps at a 0.56 um pitch the lines' wiring spread 8.4 %, because the quad chain
   puts the taps of a line and its complement side by side (29 to 39 fF between them). A grounded shield
   between every two taps at a 0.68 um pitch brought the spread to 0.5 %.

Unequal tap spread and baseband pairs
   With the even lines' dummy gates at the chain ends, the even lines read 15 to 17 Ohm of distributed
   resistance against 18 to 19 Ohm. Units ordered 0 1 2 3 3 2 1 0 by line pair brought the eight lines
   within 1.2 %. That order first ended every chain on bbin or bbqn, which put bbip at 139 fF against
   bbin at 156 fF, and the chain ends were then chosen so each baseband net has 27 diffusion regions.

LO bus over the phase generator's current
   The first drawing (commit d65f2ad) kept every LO line within 0.3 % of the others, but each carried about
   107 fF of wiring against 88 fF of switch gates: 0.5 um lines on a 1.2 um pitch about 125 um long, and 160
   metal1 taps of 11.7 um with a grounded shield between every two. Every fF on every line costs 6.45 uA at
   433 MHz, so the phase generator drew 4.04 mA at tt against its 3.5 mA row, and its edges slowed from 51 to
   86 ps (phase_gen deck). The bank is now two rows facing a bus of 0.14 um lines at a 0.88 um pitch, each tap
   serves a pair of gates in both rows, and no shield runs between taps. Each line carries 20.5 to 20.8 fF,
   and the phase generator draws 3.489 mA with 58 ps edges.

Rejection lost to the signal wiring
   On the first drawing HR3 fell from 47.3 dB (schematic) to 37.7 dB at tt, with HR5 at 51.6 dB. Channel runs
   at tt on the merged extraction with capacitors taken out located the cause: without those on the lo nets
   HR3 read 37.5 dB, without those on the cell outputs 41.3 dB, without those on the quad inputs 41.5 dB,
   without both 48.6 dB, and without only the couplings between different cells' outputs, inputs and
   baseband nets 39.5 dB. The cell outputs carried 44 to 55 fF of wiring and the quad inputs 70 to 80 fF, about
   the same on 5-unit and 7-unit cells. Padding the loads to scale 5:7 within 0.07 % read HR3 39.8 dB and HR5
   45.7 dB, and ideal capacitors of 50 and 70 fF to vss in place of all that wiring read 42.4 and 46.8 dB,
   so a load that scales with the weight still costs rejection and padding was dropped. The second drawing
   left the output wiring as it was and raised the quad inputs to 80 to 105 fF, and reads HR3 36.9 dB at tt.
   The third drawing gives every quad input one track of its own, reached by strips from its regions, with
   the baseband tracks moved over the switch rows and the cell outputs taken out on risers beside the array.
   Ranked by reach, the tracks put the like I and Q inputs 24 % apart (sq135 at 36 fF against sip45 at
   44 fF). With the p tracks nearest the row, the n tracks beyond and like quads side by side, the quad
   inputs carry 32 to 42 fF in all and like quads match within 0.1 %. The cell outputs carry 82 to 114 fF
   with their devices. HR3 reads 41.5 dB at tt on the ranked tracks (``signoff sim`` of commit 1b3c677) and
   41.9 dB on the final ones (CI run of d43bdc6), and input_load_per_unit is met. The rows
   output_load_per_unit and load_iq_match stay open.

Core deck too slow on the resistance extraction
   Read one net at a time, the core deck's 41 single-frequency ``.ac`` runs took about 300 s on the first
   drawing's resistance extraction (38,407 resistors, about 7 s for each ``.ac``), so its 30 samples would
   have cost 150 minutes. The LO lines are now driven alike in each parked state and the pair loads in the
   differential mode, one ``.ac`` each, and the deck takes about 60 s. The 30-sample core rows stay on the
   merged capacitance extraction in the channel's configuration.

Quad input read high through an on switch
   With a switch on at zero drain-source voltage, the device model read up to 6 fF more on a quad input whose
   switch has unequal source and drain areas (as Magic assigns a shared region), so the schematic's pairs read
   7.8 fF apart. The pair loads are read with every switch off.

Benches
-------

Channel deck over the simulation budget
   The clean-clone CI run of commit 531386e, eight runs side by side and nothing else on the machine, added up
   to about 194 minutes of ``Total elapsed time`` against 150: channel 126 minutes (eight points of 943 to
   976 s), bandwidth 28, phase_gen 20, startup 10, noise 9 (``tools/cost.py``; the block decks, which printed no
   elapsed time then, were timed from their deck and log files). Each of the channel deck's fourteen 200 ns
   transients simulated the phase generator, 192 of the channel's 309 transistors, at about 3.4 Newton
   iterations on each of 23,908 timepoints. Three cheaper readings were tried on the channel deck at tt and
   refused. Reading the harmonic runs over an earlier window (83 to 120 ns, the LO run read over the same
   window) moved the third-harmonic response 36 % against the LO response, because the corrector and the
   ring are still settling in the first 64 ns and the baseband remembers it. A 25 ps or 50 ps timestep cap
   moved it by 4 to 8 dB (see below). Looser ``reltol``, ``abstol`` and ``vntol`` saved 4 % of the
   iterations; ``method=gear`` was slower; ``bypass=1`` turned the third-harmonic response's sign.
   The tone never reaches the phase generator, whose supply is the ideal vdd source, so its LO lines are the
   same in every run of one clock sign. The channel and bandwidth decks now run the whole channel once for each
   clock sign with no tone, record its eight LO lines from t=0, and run their no-tone and tone transients on
   a second circuit in which a file source drives those lines into the core (benches/channel_replay.inc,
   checked against circuits/carmix.spice by tests/test_replay.py). A replayed 200 ns transient costs about
   14.5 s against about 55 s. At tt on the schematic, with the loop, the replayed deck read the same gain
   (25.474 dB), and rejections 0.4 to 0.9 dB from the whole-channel deck: HR3 49.57 against 48.99 dB and
   HR5 47.33 against 47.72 dB at 51 % and +10 mV, HR3 50.98 against 51.84 dB and HR5 46.11 against 45.64 dB
   at 49 % and -10 mV (``signoff sim`` on the working tree against the CI run of 531386e). That is the size of
   the step-size error found below (0.5 dB between 5 ps and 10 ps caps). The channel point took 342 s alone.

Saved vectors lost on reset
   A ``save`` command in a control block is forgotten after ``reset``, so later runs saved every node. The
   decks use ``.save`` lines.

Replayed circuit by .if or by switching back
   A first replay chose the circuit with ``.if`` on a parameter in the rig. With a ``.if`` in the deck ngspice
   evaluates every kit model, used or not, and stopped on the unused models' undefined parameters (rrdl,
   cp1f and others). A second circuit loaded with ``circbyline`` works, but ngspice lists the circuit reset
   last as circuit 1, and after a switch back to the whole channel ``alterparam`` found "no internal deck" and
   the reset reloaded the other circuit: the negative sign's whole-channel file was never written, its runs
   replayed the positive sign's record, and the sign-off run gave no value for the channel's rows. The decks
   now finish all whole-channel runs first and load the replayed circuit once, never switching back.

Replayed run stalled at the end of its record
   In the first CI run with the replay (commit 56255f0) the bandwidth deck's 720 ns offset-tone run at
   slow_cold stopped with "Timestep too small" at 719.993 ns: the whole channel's record also ended at
   720 ns, and the file source stalls the step when it reaches its last point. The records now run 5 ns past
   the replayed runs' end (205 ns and 725 ns), and the channel reader reads the whole channel's power and
   no-tone outputs over the replayed runs' window.

Timestep capped by the print step
   ``tran 2p`` capped the timestep and cost 3.5 times the points of ``tran 10p``. The decks use 10 ps, and that
   cap also sets their accuracy. On the channel deck at tt (51 % and +10 mV, schematic, 0 degree tones, read
   over the last 48.5 ns), a 25 ps cap cut the time of a transient by a third but moved the third-harmonic
   response from 0.619 mV to 1.026 mV and the fifth from 0.610 mV to 0.257 mV; a 50 ps cap moved them to
   1.44 mV and 2.31 mV. A 5 ps cap left them at 0.587 mV and 0.643 mV, within 0.5 dB of 10 ps, for 1.7 times
   the time. The LO response was 0.185 V in every case. The decks keep the 10 ps cap.

Noise deck with no data
   ``.save`` lines restrict ``.noise`` as well, so the first noise runs saved nothing. The noise deck saves all
   vectors before its parked analyses.

Vector named like a function
   A vector named ``sgn`` shadowed the built-in function and gave wrong loop gains in silence. The decks use
   other names.

Bench vectors lost between analyses
   The core deck first kept its line loads in vectors made with ``let`` before the loop of single-frequency
   ``.ac`` runs. Every analysis makes a new current plot, and the next ``let`` found no such vector ("RHS
   k + 1 invalid"), so no figure came out. Each figure is now kept in a control variable (``set`` from
   ``$&vector``) and the spreads are taken after the loop from vectors made with ``compose``.

Noise deck at the other clock sign
   The README said the noise deck runs at the clock sign of the bandwidth deck (49 % and -10 mV), but the deck
   never set it and ran at the default, 51 % and +10 mV. The deck now sets clock_sign=-1. Its whole-channel
   tone runs are replayed from one recorded no-tone run, which took the deck from about 180 s to 102 s at tt.

Noise figure read through 7 of 17 units at fast_hot
   The previous noise deck took the RF stage's noise factor from a parked ``.noise`` of the whole channel, at 433
   MHz from the source to the I quads' baseband nets. At tt and slow_cold the ring parks with lo7, lo0, lo1 and
   lo2 high, so every I quad passes its cell with one sign and the I nets carry all 17 units. At fast_hot it
   parks with lo1 to lo4 high, at either clock sign and with or without a transient before, so the I quads pass
   -5 - 7 + 5 = -7 units, while the noise of all 17 units and the TIA's reaches the nets. The input-referred
   noise then read 9.10 nV/sqrt(Hz) (19.23 dB) against 3.50 nV/sqrt(Hz) (11.70 dB) at tt, and (17/7)^2 accounts
   for 7.7 dB of it; the Q nets, which carry 17 units in that state, read 3.87 nV/sqrt(Hz) (11.81 dB). The
   circuits and the noise deck of commit dd7cb72 park the same way at fast_hot on this machine and read 8.99
   nV/sqrt(Hz) (19.2 dB), so the 11.85 dB recorded for the CI run of dd7cb72 is not reproduced, and the later
   commits are not the cause. The entry "Larger latch load stranded the park" above saw the same mechanism at tt.
   The noise deck now parks the LO lines of its own parts circuit from bench sources (benches/noise_parts.inc),
   so its figures no longer depend on the ring's park; the whole channel is still parked for the row park_noise.

TIA noise with the parked quads' source impedance
   Parked, the quads show the TIA its coupling capacitors at baseband, about 10 kOhm at 1 MHz, and the TIA's own
   devices gave 13.9 nV/sqrt(Hz) at its output at tt (a parked ``.noise`` of the channel, split by device). While
   the LO runs, the quads turn the RF side's admittance at the LO harmonics into a baseband resistance between
   the TIA inputs, 1.17 kOhm at tt, of which the fundamental gives 0.46 of the 0.86 mS and the quad nodes'
   switched capacitance most of the rest. Against 2.4 kOhm of feedback that raises the gain of the TIA's
   input noise from about 1.1 to about 5, and the TIA on that resistance gives 49.2 nV/sqrt(Hz). The noise deck
   reads the TIA on the translated resistance, which it computes at each corner.

Sum of CI runs over 150 minutes
   The clean-clone CI run of commit 477fd58, eight runs side by side and nothing else on the machine, added up
   to 181.5 minutes, against 112.6 minutes for the same decks in the run of d43bdc6 plus about 15 minutes for
   the model benches. Eight phase generator runs at once took 27 to 31 s each against 23 s with two at once,
   so every run was slowed by a third. CI now runs four simulations side by side (``CHECK_JOBS``), and the model
   bench runs the phase generator at the one clock sign that it compares.

Model
-----

Mismatch draws twice as skewed as the phase generator
   The first 1,000 model draws took each line's rise and duty as independent normals at their sigma over 30
   phase generator samples (about 5.5 ps and 0.4 %). A converter's offset moves a line's rise and its duty
   together and leaves its centre nearly in place, so independent draws put about 5 ps of random skew on each
   quad against the 2.4 ps that the samples hold, and read HR3 at 40.3 dB mean and 32.0 dB worst. The draws now
   take the samples' covariance for each block, and read 47.4 dB mean and 38.6 dB worst (records/montecarlo*.csv).

Replay broken by the model bench's title
   The model bench writes its block decks with the deck's title as their first line, as signoff does. The
   replaying deck includes the head of its own run.sp in a second circuit, where a title line is read as a
   device, and an apostrophe in it stopped ngspice. The title now goes in as a comment.

Model build stopped in a fresh clone
   The first clean-clone CI run after the model landed stopped at ``make model``: Verilator makes only the last
   level of its ``-Mdir`` folder, and build/ did not exist yet. The Makefile now makes build/model first.

First model fault too weak to fail a row
   A copy of lo5's driver with its output stage sized like the second stage moved lo5's rise by 5.3 ps and its
   duty by 1 %, and the model's HR3 only from 57.7 to 46.6 dB at tt (model_blocks bench), above the 30 dB row.
   The planted fault is a converter wired like lo1's instead, which reads 15.3 to 15.4 dB at every corner.

