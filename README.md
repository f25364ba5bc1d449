# Carmix

Carmix is a 433 MHz harmonic-rejection receiver front end on SKY130 for a wearable patient-monitoring chip. It
takes differential RF from a 50 Ohm source and gives differential baseband I and Q. Six inverter-based
transconductor cells weighted 5:7:5 feed six double-balanced passive quads, driven by eight LO phases 45 degrees
apart from a CML divide-by-four. Each path therefore sees a three-level staircase LO whose third and fifth
harmonics cancel, without trimming, so the off-chip band filter ahead of the mixer can go. Two fully differential
Miller TIAs with common-mode feedback turn the quad currents into baseband voltages, and a constant-gm bias
feeds everything from the shared 1.8 V supply.

```
             +-- cell I-45 (5) --Cc-- quad lo7/lo3 --+
rfp,rfn --Cin+-- cell I0   (7) --Cc-- quad lo0/lo4 --+-- TIA I -- outip,outin
   (50 ohm)  +-- cell I+45 (5) --Cc-- quad lo1/lo5 --+
             +-- cell Q45  (5) --Cc-- quad lo1/lo5 --+
             +-- cell Q90  (7) --Cc-- quad lo2/lo6 --+-- TIA Q -- outqp,outqn
             +-- cell Q135 (5) --Cc-- quad lo3/lo7 --+
clkp,clkn (1.732 GHz, CML) -- phase_gen (CML divide by 4) -- lo0..lo7
bias (constant gm) -- vddgm (3.1 mA), TIA and phase generator references, vcm
```

## Results

Every figure below comes from the schematic (every block as transistors, estimated wire loads, junction areas
on every device) and was made by one run of `bash .ci/run` on a fresh clone of commit dd7cb72, which ran
`signoff run signoff/carmix.toml` at the three corners of the locked limits, five fixed-seed mismatch samples where
a row asks for them, and ended `SIGNOFF OPEN` (model_agreement is open). Nothing here comes from an extracted
layout or from the model, because neither exists yet. The worst value over the corners and samples is given.
Every rejection figure is the worse of the I and Q paths and of the clock port's two signs (51 % duty and
+10 mV, 49 % and -10 mV); the channel's tone runs replay the LO lines of a whole-channel run at the same corner,
sample and sign (below).

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, wide-range conversion gain | at least 18 dB | 25.47 dB | tt | met |
| function, wide-range conversion gain | at least 18 dB | 25.11 dB | slow_cold | met |
| conversion_gain_narrow | at least 30 dB | 37.14 dB | slow_cold | met |
| bandwidth_wide | at least 2.5 MHz | 3.22 MHz | slow_cold | met |
| hr3 | at least 30 dB | 48.39 dB | fast_hot | met |
| hr3_mismatch | at least 30 dB | 41.89 dB | tt, sample 3 of 5, 49 % and -10 mV | met |
| hr5 | at least 30 dB | 45.28 dB | slow_cold, 51 % and +10 mV | met |
| hr5_mismatch | at least 30 dB | 39.10 dB | tt, sample 3 of 5, 49 % and -10 mV | met |
| supply_rejection, both ranges | at least 40 dB | 50.86 dB | slow_cold, narrow, sample 1 | met |
| phase_margin_dm, both ranges | at least 55 deg | 88.68 deg | slow_cold, narrow | met |
| phase_margin_cm, both ranges | at least 55 deg | 77.55 deg | tt, wide | met |
| bias_startup, 1 us and 100 us ramps | at least 1 uA | 14.72 uA | slow_cold, 1 us | met |
| power | at most 20 mW | 16.62 mW | tt | met |
| model_agreement | at most 1 dB | none | | pending: the model is not built |
| hr3_typical_stretch | at least 40 dB | 49.57 dB | tt | met (stretch) |
| noise_figure_stretch, estimate from .noise | at most 8 dB | 11.85 dB | fast_hot (11.77 dB at tt) | missed (stretch) |

By clock sign, at 51 % and +10 mV against 49 % and -10 mV: HR3 49.57 and 50.98 dB, HR5 47.33 and 46.11 dB at
tt; HR3 51.94 and 49.60 dB, HR5 45.28 and 47.27 dB at slow_cold; HR3 48.39 and 48.48 dB, HR5 48.13 and 47.98 dB
at fast_hot. In the five mismatch samples the worse sign reads 41.89 to 49.41 dB of HR3 and 39.10 to 45.54 dB of
HR5.

`make mismatch` ran on commit 995c96e at tt on the schematic, 30 fixed-seed samples, both clock signs, with
the channel deck replaying each sample's own phase generator (two phase generator runs shared the machine for
part of it):

| Figure | Clock sign | Mean | Sigma | Worst of 30 |
|---|---|---|---|---|
| HR3 | 51 %, +10 mV | 44.56 dB | 3.89 dB | 39.25 dB (sample 20) |
| HR3 | 49 %, -10 mV | 44.80 dB | 3.80 dB | 39.68 dB (sample 20) |
| HR5 | 51 %, +10 mV | 43.76 dB | 3.68 dB | 37.29 dB (sample 29) |
| HR5 | 49 %, -10 mV | 43.35 dB | 3.40 dB | 36.97 dB (sample 29) |

The wide-range gain averaged 25.44 dB (worst 25.27 dB) and the worst power was 17.08 mW. The worst of 30
samples is above the 35 dB target for both harmonics at both signs. The whole and the replayed channel's
no-tone outputs differed by at most 0.02 mV in any sample, against offsets of up to about 18 mV, so both
circuits hold the same mismatch draws. The run on commit 1ece669, before the duty loop and the replay, read
worst values of 36.84 and 37.52 dB of HR3 and 38.23 and 37.69 dB of HR5. On the phase generator bench (30
samples, tt, CI run of commit 531386e, the same phase generator) the odd-against-even shift is 0.89 ps sigma
(worst 1.81 ps) and the random quad skew 2.43 ps RMS (2.19 ps mean), against the 2 ps target, which stays
open in `signoff/pending`.

The rejection rows are specified on the extracted core. The core is not drawn yet, so these are schematic
figures and the extracted runs stand in `signoff/pending`.

The project's own rows hold the block benches, the park checks and the start-up cases (same CI run, commit
dd7cb72, schematic).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| gm_unit_transconductance | at least 0.8 mS | 0.876 mS | slow_cold |
| gm_input_division | at least 0.85 | 0.878 | fast_hot |
| gm_source_headroom | at least 0.25 V | 0.409 V | slow_cold |
| core_unit_transconductance | at least 0.8 mS | 0.885 mS | fast_hot |
| core_centre_ratio, 30 samples | at most 3 % | 2.82 % | tt, sample 10 |
| core_iq_mismatch, 30 samples | at most 3 % | 2.21 % | tt, sample 25 |
| bias_startup_nominal, bias_preset_nominal | at least 10 uA | 14.7 uA | slow_cold |
| tia_startup_cm, after a supply ramp | at most 50 mV | 31.6 mV | fast_hot, 100 us |
| tia_preset_cm, from outputs and inputs at vdd | at most 50 mV | 31.6 mV | fast_hot |
| lo_phase_error | at most 1 deg | 0.138 deg | slow_cold |
| lo_odd_even_shift, worse clock sign | at most 0.23 deg | 0.030 deg | fast_hot |
| lo_odd_even_shift_sigma, 30 samples | at most 1 ps | 0.89 ps | tt |
| lo_duty_low, lo_duty_high | 49 to 51 % | 49.85 to 50.44 % | fast_hot, slow_cold |
| lo_swing | at least 1.36 V | 1.70 V | slow_cold |
| phase_gen_current | at most 3.5 mA | 3.48 mA | tt |
| tia_rail_recovery | 0.55 to 0.65 V | 0.584 to 0.617 V | fast_hot, slow_cold |
| tia_current | at most 1.4 mA | 1.21 mA | tt |
| park_channel, park_supply, park_stability, park_noise and the channel's mismatch park | at least 1 | 1 | every run |

At tt the channel deck reads 16.62 mW; the phase generator draws 3.48 mA with its drivers' switching (phase_gen
deck) and each TIA 1.21 mA (tia deck). An older split, from commit b5d5924, gave 3.14 mA for the
transconductors (gm_unit deck) and about 0.13 mA for the bias from a scratch operating point that no committed
bench prints; it was not measured again. At fast_hot the channel drew 25.4 mW in that run, mostly because the
constant-gm reference, and with it the transconductor current, rises by about half. Power is specified at
typical only.

The noise figure is an estimate. ngspice has no periodic noise analysis and its devices are silent in
transient, so the noise deck adds the RF stage's noise factor from a parked `.noise` at the LO frequency to the
baseband output noise at 1 MHz referred back through the settled transient gain. The parked RF figure also
counts the TIA's own output noise that reaches the quad side at the LO frequency, so it is pessimistic.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V, shared with a microcontroller |
| rfp, rfn | input | differential RF from a 50 Ohm source, DC-isolated on chip |
| clkp, clkn | input | 1.732 GHz CML clock, common mode 1.3 V, 0.4 V peak to peak on each side, DC-coupled |
| range | input | CMOS level, 0 selects the wide range and 1 the narrow range |
| outip, outin, outqp, outqn | output | differential I and Q baseband, common mode near vcm, each loaded by 2 pF |

The latches of the divider are clocked alternately by the two clock phases, so the even LO phases follow one
clock edge and the odd phases the other. Clock duty error and a DC offset between clkp and clkn therefore shift
the odd phases against the even ones, and a common shift of d radians limits HR3 and HR5 to about 2/d. The
clock port is specified as follows.

| Clock parameter | Limit | Odd-against-even shift at the limit, uncorrected |
|---|---|---|
| duty cycle | 50 +/- 1 % | 5.8 ps |
| differential DC offset, clkp against clkn | at most 10 mV | 1.3 ps |
| edges, 20 to 80 % | at most 50 ps | |

The phase generator absorbs this error of either sign with a duty-cycle corrector inside the block. It senses
the LO lines at rail level: products of adjacent lines build an image of the clock and one of its complement,
an integrating amplifier nulls the difference of their averages, and a 50 uA pair against the clock buffer's
200 uA steers the buffer outputs. The correction is clamped by that ratio, so a parked clock still steers every
latch. A common duty loop holds every line's duty cycle at 50 %: eight matched 400 kOhm resistors average the
lines, and an amplifier trims the pull-down of each driver's first inverter until the average is vdd/2. Without
it the crossing corners spread the duty from 48.65 to 51.39 % (doc/failures.rst). The bench reads at most 1.5 ps (0.23 degrees) of odd-against-even shift at the port's limits, and the
row lo_odd_even_shift_sigma holds the corrector's own mismatch to 1 ps sigma over 30 samples.
The corrector starts from preset levels in every transient deck and settles within the first 60 ns. Every deck
that drives the clock does so at the port's limits: the channel deck at both signs (51 % and +10 mV, 49 % and
-10 mV), reading the worse of the two, the phase generator deck at both signs in separate runs, the function
deck at 51 % and +10 mV, and the bandwidth and noise decks at the sign that reads the lower bandwidth (the
figures differ by 0.03 % and 0 dB between signs at tt). The phase generator's rows set the sign of each of its
runs (clock_sign, 1 or -1). The 30 mismatch samples of lo_odd_even_shift_sigma run at 51 % and +10 mV only, and
every other row of the bench is held at both signs at each of its corners.

The channel and bandwidth decks simulate the whole channel once for each clock sign, with no tone, and record
its eight LO lines from t=0. Their no-tone and tone transients then run on a second circuit in which those
recorded lines drive the core (benches/channel_replay.inc): the tone never reaches the phase generator, whose
supply is the ideal source, so its lines are the same in every run of one sign. Power, the parked transimpedance
and the park check come from the whole channel. A replayed transient costs about a quarter of a whole one. At
tt the two ways read the same gain and rejections within 0.9 dB of each other, the size of the timestep error
of the 10 ps cap (doc/failures.rst, Benches). In a mismatch sample the replayed circuit draws its core and TIA
devices anew from the same seed, so the phase generator of a sample and its core are independent draws.

The function deck holds the rows function_tt and function, and measures the replay. At 51 % and +10 mV it runs
the whole channel with no tone, recording the LO lines, then with the LO tone at 0 and 90 degrees and with the
3LO tone at 0 degrees, and finally replays the 3LO run from its own record. The gain comes from the whole channel
alone. The row replay_error holds the difference of the two circuits' settled outputs under the 3LO tone, taken
over the whole channel's LO response to a tone of that amplitude, at -55 dB or lower at every corner, so that the
replay can move a 35 dB rejection by at most 0.9 dB. The outputs are compared without subtracting a no-tone run,
so the figure also carries the two circuits' offset difference. At tt on the schematic (`signoff sim`) it read
25.59 dB of wide-range gain and a replay error of -83.9 dB (11.5 uV on Q against a 3LO response of 0.63 mV).

## Running it

The project needs ngspice, the SKY130A PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the
sign-off tool installed on this machine. `signoff` is not part of the project. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`.

On a fresh machine the whole check, tests and sign-off, is

```
bash .ci/run
```

and while designing, the reader's tests and one bench at one corner are

```
make test
make bench BENCH=channel CORNER=tt
```

`make channel` runs the channel deck at typical and prints its figures. Two targets run outside CI:
`make crossings` runs the block benches at the crossing corners (doc/crossings.rst holds its results), and
`make mismatch` runs the channel deck at tt over 30 fixed-seed mismatch samples into `build/mismatch/`. `make cost`
sums the ngspice runs' elapsed times of the last `signoff run` per bench.
`make check` runs the tests, prints the open items and then `signoff run signoff/carmix.toml`, which leaves
`spec/table.md` and `spec/values.csv` in
`build/signoff/carmix/`.

## Simulation cost

Measured on the clean-clone `bash .ci/run` of commit dd7cb72 with nothing else running on the 8-core machine,
signoff running eight ngspice runs side by side, from each run log's `Total elapsed time` (`make cost`, that
is tools/cost.py on build/signoff/carmix):

| Bench | Runs | Sum of elapsed times | Longest run |
|---|---|---|---|
| channel, two whole-channel runs, fourteen replayed runs and two parked .ac | 8 (3 corners, 5 samples) | 2648 s | 337 s |
| bandwidth, one whole-channel run of 725 ns and five replayed runs | 3 | 1021 s | 346 s |
| phase_gen, 90 ns at both clock signs | 36 (3 corners, 30 samples, 3 fault runs) | 1105 s | 35 s |
| noise, three transients and two parked .noise | 3 | 540 s | 183 s |
| startup, 1 us and 100 us ramps | 6 | 535 s | 158 s |
| supply, stability, core, gm_unit, tia | 75 | 104 s | 8 s |
| all | 131 | 5952 s, 99.2 minutes | |

The spec group took 753 s of wall time and the whole `.ci/run` about 14 minutes. Two later clean-clone runs
with the same circuits and decks, on commits 6a4e034 and 9ceb6ad, summed 103.5 and 114.9 minutes with spec
groups of 781 s and 874 s, so the sum varies by about 15 % from run to run. Each is under the 150 minutes that
keep a 2-core machine within CI's 120 minutes. The channel and bandwidth decks replay the phase
generator's recorded LO lines into the rest of the channel for every run but one a clock sign, which cut a
channel point from 943 to 976 s to 323 to 337 s and a bandwidth corner from about 560 s to about 340 s
(doc/failures.rst, "Channel deck over the simulation budget"). A whole-channel 200 ns transient costs about 55 s
alone, because the phase generator holds the mean timestep near 8.4 ps (23,908 timepoints) under the 10 ps cap;
the cap stays, because a 25 ps cap moved the harmonic responses by several dB. The transients keep 200 ns, and
even so at slow_cold (3.22 MHz, a 49 ns time constant) the averaging window starts 3.3 time constants after the
tone, so the wide gain there may read up to about 0.3 dB low. Every harmonic settles through the same baseband
pole, so the rejection ratios are not affected to first order. The sign-off tolerance is ngspice's default.

Two changes came after the table. The function deck, four whole-channel transients and one replayed, took 283 s
in one `signoff sim` run at tt, and runs at three corners. The phase_gen deck now loads the lines with hr_core
itself, and its run at tt went from 29 s to 47 s with the same number of timepoints.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, gm_array, gm_network, switch_bank, hr_core, phase_gen, tia, and the top level carmix |
| benches/ | ngspice decks: channel, function, bandwidth, supply, stability, startup, noise, and the block decks gm_unit, core, phase_gen and tia; channel_rig.inc, channel_sources.inc and ring_state.inc hold the channel's bench circuit and channel_replay.inc the channel less its phase generator, driven by recorded LO lines; blocks.toml lists the schematics, the block benches and their rows for both configurations |
| carmix/reader.py | reads the channel, function, bandwidth, noise and phase generator decks' wrdata files and prints their figures |
| tools/cost.py | sums each ngspice run log's `Total elapsed time` in a sign-off run folder, per bench (`make cost`) |
| tests/ | the reader's tests; tests/cases/ holds the inputs that the project writes itself, tests/faults/ the planted circuit faults |
| signoff/ | carmix.toml, the locked limits copied from the specification, and the pending list |
| crossings/ | crossings.toml, the crossing corners, run by `make crossings` and not by CI |
| doc/ | design review, design failures and the crossing results |
| Makefile | test, bench, channel, check, crossings, mismatch and cost targets |
