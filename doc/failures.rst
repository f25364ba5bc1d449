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
   width or a longer channel. Larger converter devices slowed their nodes and made the skew worse, so the
   converter is sized for slew.

Parked operating point
   With only the latch outputs set by ``.nodeset``, Newton failed and gmin stepping, which ignores
   ``.nodeset``, landed on the balanced ring with all eight LO lines at one level, in the supply, stability and
   noise decks. The clock buffer outputs and the driver first stages are now set too, parked decks add a
   20 kOhm pull on two holding-latch nodes, and the park check accepts any of the four states with four
   adjacent lines high, because one mismatch sample settled in another legal state.

Duty cycle at slow and hot
   At the slow_hot crossing (ss, 1.7 V, 85 C, typical passives) every LO line is high for 51.74 % of the period
   against the 51 % limit of lo_duty_high (``make crossings`` on commit cd8a410). The latch outputs hold 50.0 %.
   The line duty is the balance of three edge asymmetries that all move with temperature: the converter's slow
   falling edge, the weak long nfet that raises the first driver inverter's threshold, and the last two driver
   stages. From ss at -20 C to ss at 85 C, both at 1.7 V with typical passives, the converter's fall lags its rise
   by 59 ps and then 115 ps, the first inverter's fall lags its rise by 12 ps and then 122 ps, and the last stages
   add 46 ps and then 33 ps to the high time. The driver inverts, so the converter's lag shortens the high time
   and the first inverter's lengthens it. The net shift moves from -1 ps to +40 ps of the 2.31 ns LO period.
   The phase generator is not mended yet, and its rows are run again at every crossing after its next change.

Benches
-------

Saved vectors lost on reset
   A ``save`` command in a control block is forgotten after ``reset``, so later runs saved every node. The
   decks use ``.save`` lines.

Timestep capped by the print step
   ``tran 2p`` capped the timestep and cost 3.5 times the points of ``tran 10p``. The decks use 10 ps.

Noise deck with no data
   ``.save`` lines restrict ``.noise`` as well, so the first noise runs saved nothing. The noise deck saves all
   vectors before its parked analyses.

Vector named like a function
   A vector named ``sgn`` shadowed the built-in function and gave wrong loop gains in silence. The decks use
   other names.
