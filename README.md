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

The datasheet, doc/datasheet.rst, gives the ports, operating conditions, electrical characteristics and main
curves.

## Results

Every figure below was made by one run of `bash .ci/run` on a fresh clone of commit d51905d with nothing else
running on the machine. It ran `signoff run signoff/carmix.toml` at the three corners of the locked limits,
with five fixed-seed mismatch samples where a row asks for them, and `signoff run signoff/core.toml`. The
channel's configuration ended `SIGNOFF PASS` and the core's `SIGNOFF OPEN`, with its two open rows in
`signoff/pending`. In every channel deck the core (the transconductor array and the switch bank) is the drawn
core's merged extraction, and the other blocks (bias, gm_network, phase generator, TIAs) are schematics with
estimated wire loads. signoff labels such a row "met on the schematic" because not every block is extracted.
The model's rows come from the model, with the parameters of block runs on the same netlists. The worst value
over the corners and samples is given. Every rejection figure is the worse of the I and Q paths and of the
clock port's two signs (51 % duty and +10 mV, 49 % and -10 mV). The channel's tone runs replay the LO lines of a
whole-channel run at the same corner, sample and sign (below). The circuits are those of commit d43bdc6, whose
CI run read the same figures on every row but the noise estimate, which was split since.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| function_tt, wide-range conversion gain, whole channel | at least 18 dB | 25.38 dB | tt | met, extracted core |
| function, wide-range conversion gain, whole channel | at least 18 dB | 25.00 dB | slow_cold | met, extracted core |
| conversion_gain_narrow | at least 30 dB | 37.03 dB | slow_cold | met, extracted core |
| bandwidth_wide | at least 2.5 MHz | 3.15 MHz | slow_cold | met, extracted core |
| hr3 | at least 30 dB | 41.95 dB | tt, 51 % and +10 mV | met, extracted core |
| hr3_mismatch | at least 30 dB | 36.04 dB | tt, sample 4 of 5, 51 % and +10 mV | met, extracted core |
| hr5 | at least 30 dB | 50.37 dB | slow_cold, 51 % and +10 mV | met, extracted core |
| hr5_mismatch | at least 30 dB | 41.17 dB | tt, sample 4 of 5, 49 % and -10 mV | met, extracted core |
| supply_rejection, both ranges | at least 40 dB | 54.45 dB | slow_cold, narrow, sample 4 | met, extracted core |
| phase_margin_dm, both ranges | at least 55 deg | 88.50 deg | slow_cold, narrow | met, extracted core |
| phase_margin_cm, both ranges | at least 55 deg | 77.39 deg | tt, wide | met, extracted core |
| bias_startup, 1 us and 100 us ramps | at least 1 uA | 14.72 uA | slow_cold, 1 us | met, extracted core |
| power | at most 20 mW | 16.62 mW | tt | met, extracted core |
| model_agreement, model against transistors, wide-range gain | at most 1 dB | 0.54 dB | slow_cold (0.37 dB at tt, 0.39 dB at fast_hot) | met, model and extracted core |
| hr3_typical_stretch | at least 40 dB | 41.95 dB | tt | met (stretch), extracted core |
| noise_figure_stretch, estimate from .noise | at most 8 dB | 11.42 dB | slow_cold (11.09 dB at tt) | missed (stretch), extracted core |

By clock sign, at 51 % and +10 mV against 49 % and -10 mV: HR3 41.95 and 42.72 dB, HR5 54.05 and 52.50 dB at
tt; HR3 43.40 and 42.01 dB, HR5 50.37 and 50.43 dB at slow_cold; HR3 41.95 and 42.00 dB, HR5 53.67 and 53.41 dB
at fast_hot. In the five mismatch samples the worse sign reads 36.04 to 44.53 dB of HR3 and 41.17 to 48.51 dB of
HR5. On the schematic core (CI run of dd7cb72) HR3 read 48.39 dB and HR5 45.28 dB at their worst corners.

`make mismatch` ran on commit d43bdc6 at tt on the extracted core, 30 fixed-seed samples, both clock signs,
with the channel deck replaying each sample's own phase generator, and nothing else on the machine:

| Figure | Clock sign | Mean | Sigma | Worst of 30 |
|---|---|---|---|---|
| HR3 | 51 %, +10 mV | 40.21 dB | 2.86 dB | 35.90 dB (sample 28) |
| HR3 | 49 %, -10 mV | 40.57 dB | 2.87 dB | 36.10 dB (sample 4) |
| HR5 | 51 %, +10 mV | 45.02 dB | 2.94 dB | 39.12 dB (sample 13) |
| HR5 | 49 %, -10 mV | 44.89 dB | 2.90 dB | 39.14 dB (sample 13) |

The wide-range gain averaged 25.36 dB (worst 25.15 dB) and the worst power was 17.21 mW. The worst of 30 samples
is above the 35 dB target for both harmonics at both signs. The whole and the replayed channel's no-tone outputs
differed by at most 0.016 mV in any sample, so both circuits hold the same mismatch draws. On the schematic core
(commit 995c96e) the same run read worst values of 39.25 and 39.68 dB of HR3 and 37.29 and 36.97 dB of HR5, with
mean HR3 of 44.56 and 44.80 dB and mean HR5 of 43.76 and 43.35 dB. The drawn core's signal wiring costs about
4.3 dB of mean HR3 and adds about 1.4 dB to mean HR5 (doc/failures.rst, Rejection lost to the signal wiring). On
the phase generator bench (30 samples, tt, CI run of commit 531386e) the odd-against-even shift is 0.89 ps sigma
(worst 1.81 ps) and the random quad skew 2.43 ps RMS (2.19 ps mean), against the 2 ps target, which stays open
in `signoff/pending`.

The 30-sample core rows read as follows on the schematic core (`signoff sim` of the core bench at tt on a
configuration without the extraction, commit 1b3c677, whose circuits are those of d43bdc6) and on the merged
extraction of the drawn core (the CI run of d51905d):

| Figure | Schematic mean | Schematic sigma | Extracted mean | Extracted sigma | Extracted worst of 30 |
|---|---|---|---|---|---|
| centre-to-side ratio error | 1.70 % | 0.58 % | 1.90 % | 0.57 % | 2.83 % (sample 8) |
| like I and Q cell mismatch | 1.05 % | 0.54 % | 1.28 % | 0.50 % | 2.18 % (sample 27) |

The nominal ratio error is 1.0 % on both, because 7/5 is 1.0 % under the square root of two. The extraction
keeps the schematic's sigma, so the merge draws each device's mismatch from its whole area.

The project's own rows hold the block benches, the model's rejection, the park checks and the start-up cases
(same CI run, commit d51905d; every block bench that holds the core simulates its extraction).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| gm_unit_transconductance | at least 0.8 mS | 0.873 mS | slow_cold |
| gm_input_division | at least 0.85 | 0.873 | fast_hot |
| gm_source_headroom | at least 0.25 V | 0.407 V | slow_cold |
| core_unit_transconductance | at least 0.8 mS | 0.884 mS | fast_hot |
| core_centre_ratio, 30 samples | at most 3 % | 2.83 % | tt, sample 8 |
| core_iq_mismatch, 30 samples | at most 3 % | 2.18 % | tt, sample 27 |
| bias_startup_nominal, bias_preset_nominal | at least 10 uA | 14.7 uA | slow_cold |
| tia_startup_cm, after a supply ramp | at most 50 mV | 31.6 mV | fast_hot, 1 us |
| tia_preset_cm, from outputs and inputs at vdd | at most 50 mV | 31.6 mV | fast_hot |
| lo_phase_error | at most 1 deg | 0.141 deg | slow_cold |
| lo_odd_even_shift, worse clock sign | at most 0.23 deg | 0.030 deg | fast_hot |
| lo_odd_even_shift_sigma, 30 samples | at most 1 ps | 0.89 ps | tt |
| lo_duty_low, lo_duty_high | 49 to 51 % | 49.86 to 50.45 % | fast_hot, slow_cold |
| lo_swing | at least 1.36 V | 1.70 V | slow_cold |
| phase_gen_current | at most 3.5 mA | 3.491 mA | tt |
| replay_error | at most -55 dB | -73.5 dB | tt |
| model_hr3, the model from the block runs | at least 30 dB | 57.17 dB | fast_hot |
| model_hr5, the model from the block runs | at least 30 dB | 60.93 dB | fast_hot |
| tia_rail_recovery | 0.55 to 0.65 V | 0.584 to 0.617 V | fast_hot, slow_cold |
| tia_current | at most 1.4 mA | 1.21 mA | tt |
| park_channel, park_supply, park_stability, park_noise and the channel's mismatch park | at least 1 | 1 | every run |

Every figure holds once start-up has settled. The start-up rows read the bias currents and the TIA output common
mode after a supply ramp; the time from a supply ramp to a settled conversion gain is not characterised, and it
is much longer than the start-up of the bias currents.

The core's own configuration (signoff/core.toml, same CI run of d51905d) holds the drawn core on its resistance and
capacitance extraction:

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| DRC and LVS | clean, matched | clean, matched | | met |
| core_unit_transconductance | at least 0.8 mS | 0.819 mS | fast_hot | met |
| lo_line_resistance_spread | at most 8 Ohm | 5.99 Ohm | slow_cold | met |
| lo_line_capacitance_spread | at most 5 % | 0.77 % | slow_cold | met |
| output_pair_balance | at most 20 fF | 1.99 fF | fast_hot | met |
| input_pair_balance | at most 20 fF | 2.68 fF | slow_cold | met |
| output_load_per_unit | at most 14.7 fF | 18.57 fF | slow_cold | open |
| input_load_per_unit | at most 9.1 fF | 6.89 fF | slow_cold | met |
| load_iq_match | at most 1.5 % | 3.70 % | slow_cold | open |

At tt the LO lines read 54 to 59 Ohm and 104 fF with their quad's switches on, 68 fF with them off. The cell
outputs carry 82 to 114 fF and the quad inputs 32 to 42 fF, with their devices, so the 5-unit outputs read 16.4
to 18.3 fF a unit against 14.7 fF. The layout fault raised lo_line_resistance_spread to 14.8 to 15.3 Ohm at the
three corners, with DRC and LVS clean. Both open rows stand in `signoff/pending`; the rejection rows that they
protect are met on the extraction.

At tt the channel deck reads 16.62 mW. The phase generator draws 3.491 mA with its drivers' switching into the
extracted core's gates (phase_gen deck), 9 uA under its row, and each TIA 1.21 mA (tia deck). An older split,
from commit b5d5924, gave 3.14 mA for the transconductors (gm_unit deck) and about 0.13 mA for the bias from a
scratch operating point that no committed bench prints; it was not measured again. At fast_hot the channel drew
25.37 mW in the CI run of d43bdc6, mostly because the constant-gm reference, and with it the transconductor
current, rises by about half. Power is specified at typical only.

The noise figure is an estimate from `.noise`. ngspice has no periodic noise analysis and its devices are
silent in transient, so the noise deck simulates the parts that the running LO joins and carmix/reader.py joins
them, per path, by the noise equation of the staircase mixer:

```
F = sum over odd n of |W_n|^2 / (n^2 |W_1|^2)      source, folded from the LO harmonics
  + (pi^2/8) (U/|W_1|)^2 (F_park - 1)               transconductor array
  + N_tia / (2 G^2 H^2 4kT 50 Ohm)                  TIA
```

W_n is the sum of w_k exp(-j n theta_k) over the path's cells (5, 7 and 5 at -45, 0 and 45 degrees) and U = 17
units. The source term is 1.053: the staircase passes the source at the 7th, 9th, 15th ... harmonics with the
weight 1/n and rejects the others but for the 5:7:5 residue. F_park is the noise factor of the transconductor
array alone at 433 MHz, from the 50 Ohm source into ideal virtual grounds at vcm, with the LO lines parked from
bench sources so that every cell of the path passes with one sign (benches/noise_parts.inc). The cells' own
noise does not cancel in the staircase and, taken white over the LO harmonics, reaches baseband whole, while the
signal converts with (2/pi) |W_1| at each sideband, hence the factor 1.80. At tt the parked array's noise current
reads within 6 % from 433 MHz to 15 times that (a scratch run of the same circuit). N_tia is the TIA's input
noise current at 1 MHz times its transimpedance at 10 kHz, squared, with its inputs joined by the resistance that
the running quads present, which the deck
computes from the RF side's admittance at the odd LO harmonics up to the 79th (1.17 kOhm at tt). It is referred
to the input through both sidebands of the settled conversion gain G of the replayed tone runs and the pin
division H of the source. The reader also prints the ideal conversion gain of the parts, which reads within 0.4
dB of the settled one at each corner.

`signoff sim` of the noise deck at each corner, one run at a time with the machine otherwise near idle, read:

| Corner | nf_dsb_db | nf_rf_db, RF stage alone | nf_tia_db, TIA alone | Array share of F - 1 | TIA share | TIA source | Elapsed |
|---|---|---|---|---|---|---|---|
| tt | 11.09 dB | 9.13 dB | 7.53 dB | 60.2 % | 39.3 % | 1.17 kOhm | 116.4 s |
| slow_cold | 11.42 dB | 9.08 dB | 8.30 dB | 54.8 % | 44.8 % | 1.29 kOhm | 105.9 s |
| fast_hot | 11.22 dB | 9.08 dB | 7.89 dB | 57.5 % | 42.1 % | 0.95 kOhm | 117.2 s |

The I path is the worse one at every corner, by 0.02 to 0.08 dB. The transconductor array dominates; the parked
array's own figure is 6.9 to 7.0 dB at every corner, and the staircase's weights and the folding of the cells'
noise raise its share by 1.80. The TIA comes next, because its input noise sees a gain near 5 at tt on the low
source resistance of the running quads (doc/failures.rst, TIA noise with the parked quads' source impedance). The
previous split read 19.25 dB at fast_hot because the ring parks there with lo1 to lo4 high and the I quads then
passed 7 of their 17 units (doc/failures.rst, Noise figure read through 7 of 17 units at fast_hot). The previous
deck took 119.9 s at fast_hot under the same conditions.

## The model

model/carmix_channel.sv is a real-number SystemVerilog model of one channel, and model/carmix_channel_tb.sv
drives it with RF tones and a square supply ripple and writes its outputs. Both are built with Verilator 5
(`make model`, `verilator --binary --timing`, into build/model/). Verilator was chosen over Icarus because the
records below run the model for millions of steps: a 600 ns run of 66,000 steps takes about 0.05 s, and
`make montecarlo` runs it 6,000 times. The model steps at 1/256 of the LO period.

Each cell's current is the unit transconductance times its weight times the input division times the RF
voltage at the pins. Each quad multiplies that current by plus one while its plus line is high and minus one
while its minus line is high. Every line's rise and duty are those measured by the phase generator bench, and
the model integrates each step exactly for edges inside it, with the RF taken as linear across the step. The
quads of a path sum into a transimpedance zt / (1 + a1 s + a2 s^2) of the selected range. vdd reaches each
output as c0 + c1 s, shaped by the same poles.

The parameters come from block runs at the corner of the run:

| Parameter | Bench | Figure |
|---|---|---|
| cell weights | core | each cell's transconductance over the unit mean, switches parked |
| unit transconductance, input division | gm_unit | gm_unit_ms and in_div, bias and coupling network included |
| zt, a1 and a2 of each range | tia | least-squares fit of the .ac transimpedance up to three times its corner |
| supply coupling c0 and c1, each range and path | supply | real part and slope of the lowest .ac point, LO parked |
| each line's rise and duty at the bench's clock signs | phase_gen | edge times read after 64 ns, loaded by the core's gates |

The bench `model` (carmix/model.py) is a signoff command whose `cell` lists every block. At its corner it
runs those decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` as signoff runs a deck, the phase generator
at 51 % and +10 mV alone, writes the parameters to its run folder, runs the model (LO, 3LO and 5LO tones at 0 and 90 degrees in
the wide range, the LO tone in the narrow range) and reads the settled outputs as the channel reader does. It
then runs benches/model_gain.sp: one whole-channel transient with no tone at 51 % and +10 mV, whose LO lines are
recorded, and the LO tone at 0 and 90 degrees replayed from that record, as the channel deck does. It prints
gain_error_db, the model's wide-range gain less the transistors' (its magnitude), with the model's gains and
rejections at that sign, and
exits non-zero when any simulation fails. The function bench's replay_error row bounds the replay's error at
every corner. The bench `model_blocks` runs the block decks at both clock signs and the model alone (no
supply deck, no transistor transient) and holds the project's rows model_hr3 and model_hr5 at the specification's 30 dB.

In the CI run of d51905d the model bench read, against the transistors' whole-channel gain at 51 % and +10 mV
(benches/model_gain.sp) and the channel deck's rejection:

| Corner | Model, wide | Transistors, wide | gain_error_db | Model, narrow | Model HR3 | Channel HR3 | Model HR5 | Channel HR5 |
|---|---|---|---|---|---|---|---|---|
| tt | 25.75 dB | 25.38 dB | 0.37 dB | 37.79 dB | 57.53 dB | 41.95 dB | 62.25 dB | 52.50 dB |
| slow_cold | 25.54 dB | 25.00 dB | 0.54 dB | 37.56 dB | 57.71 dB | 42.01 dB | 62.16 dB | 50.37 dB |
| fast_hot | 25.77 dB | 25.38 dB | 0.39 dB | 37.83 dB | 57.17 dB | 41.95 dB | 60.93 dB | 53.41 dB |

The model's rejections are those of the model_blocks bench, the worse clock sign. Its gain reads 0.37 to 0.54 dB
above the transistors'. The model takes its transconductance from benches with the switches parked, so it
leaves out what the switching quads lose, the likely remainder. Its rejection reads
15 to 16 dB (HR3) and 7.5 to 12 dB (HR5) above the channel's. The missing effect is the quads' commutation of the
charge on each cell's output and quad input. That wiring capacitance does not scale with a cell's weight, so an
LO edge diverts a different share of a 5-unit cell's current than of a 7-unit cell's, and the staircase no longer
cancels exactly. The model commutates an ideal current, with weights measured with the switches parked. The LO
is not the cause: a replay of the slow_cold channel at commit f4e84dc, run by hand outside CI, in which every line
carried the recorded lo0 waveform at exact 45 degree steps, read 42.47 and 42.71 dB of HR3 for I and Q against
42.15 and 42.77 dB with the recorded lines, and the model fed with the channel's own recorded edges reads 57.7 dB
at tt, as with the block bench's. The core configuration's output_load_per_unit row, still open, holds the
wiring that sets this residue. The model's wide corner, from the TIA bench (4.85 MHz at tt), also lies above
the channel's (3.84 MHz, bandwidth deck), because the TIA bench stands in for the running quads with a fixed
6.8 pF behind 100 Ohm.

The model bench costs one whole-channel transient of 205 ns, two replayed ones of 200 ns and the block decks at
each corner: 142 s at tt, 146 s at slow_cold and 145 s at fast_hot of ngspice elapsed time in the CI run of
d51905d, and the model_blocks bench 104 s a corner. The model's own runs take under a second a corner and are not counted.

The planted fault tests/faults/lo5_converter_copied.patch gives lo5's converter the latch outputs in lo1's
order, a copied line, so lo5 runs in phase with lo1. It moves the model's HR3 from about 57.5 dB to 15.3 to
15.4 dB at the three corners, and model_hr3 fails. Its reruns are the model_blocks bench at three corners,
180 s of ngspice elapsed time with other simulations sharing the machine.

## Records

Records too long for CI run by make targets, once, and their results are committed in records/ as small CSV
files whose first line or last column names the command and commit that made them. The model records take
their parameters from a model_blocks (or model) run at tt on the extracted core.

| Target | What runs | Result |
|---|---|---|
| `make spectra` | the model with a wanted tone at LO + 1 MHz beside blockers of the same amplitude at 3LO + 1.5 MHz, 5LO + 2 MHz, 7LO + 2.5 MHz, LO + 12 MHz and LO + 30 MHz, 4 us on a 250 kHz grid; also the gain curve, tones at LO + 0.25 to 20 MHz in both ranges | rejection 57.9, 62.7, 17.7, 8.7 and 18.8 dB (records/spectra.csv, spectrum.csv, gain_curve.csv) |
| `make ripple` | a 50 mV square ripple at 1 MHz with 1 ns edges, 25 mV either side of 1.8 V, no tone, LO running, both ranges: the whole transistor channel (records/ripple.sp, 2.5 us a range) and the model | see below |
| `make montecarlo` | 30 samples of the core and phase generator benches at tt, then 1,000 model draws with those samples' covariance (seed 1) | HR3 mean 47.39 dB, sigma 3.51 dB, worst 38.63 dB; HR5 mean 48.57 dB, sigma 3.81 dB, worst 39.53 dB (records/montecarlo*.csv), against the transistors' 40.21 and 44.89 dB means below |
| `make mismatch` | the channel deck at tt over 30 samples | records/mismatch.csv, per sample |
| `make psr` | the supply deck at the three corners over five samples | records/supply_rejection.csv, the datasheet's curve |

The 7LO blocker passes, as it must with a three-level staircase, whose seventh harmonic is 1/7 of the
fundamental. The out-of-band figures are the TIA's roll-off alone.

The ripple record reads, at tt with nominal devices (transistors: `make ripple` at commit f66061e, 1717 s of
ngspice elapsed time for both ranges with other simulations sharing the machine; model: the model bench's
parameters at commit 7348557):

| Range | Path | Transistors, rejection at 1 MHz | Model, rejection at 1 MHz | Transistors, ripple p-p | Model, ripple p-p |
|---|---|---|---|---|---|
| wide | I | 102.55 dB | 91.66 dB | 1.1 uV | 9.3 uV |
| wide | Q | 99.78 dB | 95.11 dB | 2.0 uV | 6.2 uV |
| narrow | I | 89.99 dB | 79.56 dB | 2.7 uV | 32.3 uV |
| narrow | Q | 87.35 dB | 83.01 dB | 5.4 uV | 21.7 uV |

With nominal devices the two sides of the channel match, so the transistors carry only microvolts of ripple.
Both read the output after averaging over one LO period. The model reads 4 to 11 dB more ripple, for two named
reasons. Its coupling is the parked supply deck's lowest point extended as c0 + c1 s, which reads about 5 dB
high at 1 MHz where the deck's own response bends, and it leaves out the LO-running paths (the phase
generator's edges and the switching quads), which the parked deck does not see. Its peak-to-peak figure also
holds the edges that c1 passes. Mismatch, which brings the parked supply_rejection row down to 54.45 dB at its
worst, is in neither record. A scratch run of the transistors' wide range with reltol=1e-4 read within 0.4 dB
and 0.02 uV of the default tolerance.

## The drawn core

The transconductor array and the switch bank are drawn as one core, hr_core, by layout/hr_core.tcl, a Magic
script that places the kit's generator devices and wires them (`make layout`, build/layout/hr_core.gds, not
committed). The core measures 70.2 by 77.6 um.

![hr_core](doc/hr_core_layout.png)

The array is four rows (nfet on gp, nfet on gn, pfet on gn, pfet on gp) of 34 two-finger units and the
replica, with dummy gates at each row end. The six cells' units follow one interleaved sequence along a row,
and the gn rows run it reversed, so a gradient along the rows cancels in each cell's pair. Each cell output
leaves on a metal2 riser left of the array. The switch bank lies below, in two rows of 3 um fingers facing a
bus of the eight LO lines (0.14 um metal2 on a 0.88 um pitch, a grounded shield between every two lines).
Each tap crosses the whole bus and serves a pair of gates in both rows, so every gate reaches its line through
the same metals and vias. Each quad's switches are interleaved with the others' along the rows, and the
even lines' dummy gates sit on the baseband nets. The quad inputs run on one metal2 track a net in a field
above and below the bank, the p tracks nearest the rows and like I and Q quads side by side, and leave on the
left edge. The baseband tracks run over the switch rows and leave on the right edge.

Magic extracts one device a drawn finger. `make extract` extracts the flattened core with its capacitances
(layout/extract.tcl) and merges parallel fingers into one device of the summed width, the finger count and
the summed junction areas, with no multiplier, because the kit's mismatch term divides by the device's own
width and multiplier (tools/merge_fingers.py). The channel's configuration simulates that netlist in place of
the schematic core in every deck (benches/blocks.toml). Estimated loads for the routes outside the core (the
LO lines from the phase generator, the cell outputs to their coupling capacitors, the quad inputs, gate and
supply feeds) stay in circuits/carmix.spice and benches/channel_replay.inc, named as such.

signoff/core.toml signs off the core as a drawn block: DRC, LVS, a resistance and capacitance extraction
(`parasitics = "rc"`) and the core bench at the three corners, with rows on what the layout can spoil. Their
limits come from the rejection budget: 8 Ohm of series resistance delays a 120 fF line by about 1 ps, 5 % of
line capacitance moves an 18 ps driver delay by 1 ps, and 20 fF of pair imbalance is 1 % of a side cell's
current into its coupling capacitor. The layout fault tests/faults/lo5_widened.patch widens one LO line along
the bank. DRC and LVS pass on it, and lo_line_resistance_spread fails.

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
the LO lines at rail level: products of adjacent lines build an image of the clock and one of its complement, an
integrating amplifier nulls the difference of their averages, and a 50 uA pair against the clock buffer's 200 uA
steers the buffer outputs. The correction is clamped by that ratio, so a parked clock still steers every latch.
A common duty loop holds every line's duty cycle at 50 %: eight matched 400 kOhm resistors average the lines,
and an amplifier trims the pull-down of each driver's first inverter until the average is vdd/2. Without it the
crossing corners spread the duty from 48.65 to 51.39 % (doc/failures.rst). The bench reads at most 1.5 ps (0.23
degrees) of odd-against-even shift at the port's limits, and the row lo_odd_even_shift_sigma holds the
corrector's own mismatch to 1 ps sigma over 30 samples. The corrector starts from preset levels in every
transient deck, and settles from them within the first 60 ns. Started from the operating point with the clock
parked, as on a chip whose clock starts after power-up or after the clock was gated, it does not settle within
60 ns. Every deck that drives the clock does so at the port's limits: the channel deck at both signs (51 % and
+10 mV, 49 % and -10 mV), reading the worse of the two, the phase generator deck at both signs in separate
runs, the function deck at 51 % and +10 mV, and the bandwidth and noise decks at the sign that reads the lower
bandwidth (the figures differ by 0.03 % and 0 dB between signs at tt). The phase generator's rows set the sign
of each of its runs (clock_sign, 1 or -1). The 30 mismatch samples of lo_odd_even_shift_sigma run at 51 % and
+10 mV only, and every other row of the bench is held at both signs at each of its corners.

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
so the figure also carries the two circuits' offset difference. In the CI run of d51905d, on the extracted
core, it read a replay error of -73.5 dB at tt, -89.2 dB at slow_cold and -86.6 dB at fast_hot, with 25.38,
25.00 and 25.38 dB of wide-range gain.

## Running it

The project needs ngspice, Magic, Verilator 5 with a C++ compiler, the SKY130A PDK under `PDK_ROOT`, Python 3
with NumPy and pytest, Matplotlib for the datasheet's curves (`make datasheet`, not run in CI), a Python with the
klayout module for the layout plot (`PYTHON_EXE`), and `signoff`, the sign-off tool installed on this machine. `signoff` is not part of the project. Its last line is the verdict, and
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

`make layout` draws the core, `make extract` writes its merged extraction, on which every channel deck
depends, and `make plot` redraws doc/hr_core_layout.png from the GDS. `make model` builds the model, and
`make channel` runs the channel deck at typical and prints its figures. `make cost` sums the ngspice runs'
elapsed times of the last `signoff run` per bench. `make check` builds the model, runs the tests, prints the
open items and then `signoff run signoff/carmix.toml` and `signoff run signoff/core.toml`, which leave
`spec/table.md` and `spec/values.csv` in `build/signoff/carmix/` and `build/signoff/core/`.

These targets run outside CI and write their results into records/ or doc/:

| Target | Runs |
|---|---|
| `make crossings` | the block benches at the crossing corners (doc/crossings.rst) |
| `make mismatch` | the channel deck at tt over 30 fixed-seed samples, into records/mismatch.csv |
| `make spectra`, `make montecarlo`, `make ripple`, `make psr` | the records above |
| `make datasheet` | doc/plots.py, the datasheet's curves from records/ and a sign-off run's values.csv (`VALUES=`) |

## Simulation cost

Measured on the clean-clone `bash .ci/run` of commit d51905d with nothing else running on the 8-core machine,
signoff running four ngspice runs side by side (`CHECK_JOBS`), from each run log's `Total elapsed time`
(`make cost`, that is tools/cost.py on build/signoff/carmix and build/signoff/core). Every channel deck
simulates the merged extraction of the drawn core. The model benches' own runs of the model (under a second a
corner) and the tests are not in the sum.

| Bench | Runs | Sum of elapsed times | Longest run |
|---|---|---|---|
| channel, two whole-channel runs, fourteen replayed runs and two parked .ac | 8 (3 corners, 5 samples) | 3738 s | 523 s |
| bandwidth, one whole-channel run of 725 ns and five replayed runs | 3 | 1496 s | 527 s |
| function, four whole-channel runs and one replayed run | 3 | 1094 s | 374 s |
| phase_gen, 90 ns at one clock sign a run | 42 (3 corners at both signs, 30 samples, 6 fault runs) | 1179 s | 41 s |
| model, block decks, one whole-channel run and two replayed runs | 21 (3 corners) | 432 s | 112 s |
| model_blocks, block decks at both clock signs | 30 (3 corners, 3 fault corners) | 313 s | 27 s |
| noise, one whole-channel run, replayed tone runs and the parts' .noise | 3 | 321 s | 109 s |
| startup, 1 us and 100 us ramps | 6 | 629 s | 171 s |
| supply, stability, core, gm_unit, tia | 75 | 169 s | 14 s |
| core configuration, core bench on the resistance extraction | 6 (3 corners, 3 fault runs) | 275 s | 70 s |
| all | 197 | 9645 s, 160.7 minutes | |

The sum is over the 150 minutes that keep a 2-core machine within CI's 120 minutes, and the item stands in
`signoff/pending`. The same decks read 112.6 minutes in the clean-clone run of d43bdc6, and the model benches
add about 12 minutes, so about 125 minutes were expected. On the day of this run the machine was slower: the
channel deck's tt run took 24.8 s of analysis and 494 s in all against 16.6 s and 353 s in the run of d43bdc6,
on the same deck and netlist. Eight phase generator runs side by side took 27 to 31 s each against 23 s with two.
The clean-clone run of commit 477fd58, with eight runs side by side, read 181.5 minutes, so CI now runs four. At
half the sum a 2-core machine would still finish in about 80 minutes. The spec group of the channel configuration
took 2300 s of wall time, the core configuration's 77 s, and the whole `.ci/run` 45.2 minutes. Further savings
would come from the noise deck, whose settled gain the parts' own ideal gain matched within 0.4 dB at every
corner (cg_settled_db against cg_ideal_db in its output), and from the model bench's block decks, which
model_blocks repeats.

The channel and bandwidth decks replay the phase generator's recorded LO lines into the rest of the channel for
every run but one a clock sign, which cut a channel point from 943 to 976 s to 323 to 337 s and a bandwidth
corner from about 560 s to about 340 s (doc/failures.rst, "Channel deck over the simulation budget"). A
whole-channel 200 ns transient costs about 55 s alone on an idle machine, because the phase generator holds the
mean timestep near 8.4 ps (23,908 timepoints) under the 10 ps cap; the cap stays, because a 25 ps cap moved the
harmonic responses by several dB. The transients keep 200 ns, and even so at slow_cold (3.22 MHz, a 49 ns time
constant) the averaging window starts 3.3 time constants after the tone, so the wide gain there may read up to
about 0.3 dB low. Every harmonic settles through the same baseband pole, so the rejection ratios are not affected
to first order. The sign-off tolerance is ngspice's default.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, gm_array, gm_network, switch_bank, hr_core, phase_gen, tia, and the top level carmix |
| benches/ | ngspice decks: channel, function, bandwidth, supply, stability, startup, noise, model_gain, and the block decks gm_unit, core, phase_gen and tia; channel_rig.inc, channel_sources.inc and ring_state.inc hold the channel's bench circuit, channel_replay.inc the channel less its phase generator, driven by recorded LO lines, and noise_parts.inc the noise deck's parts; blocks.toml lists the schematics, the block benches and their rows for both configurations |
| model/ | carmix_channel.sv, the real-number model, and carmix_channel_tb.sv, its stimulus and output writer |
| carmix/reader.py | reads the channel, function, bandwidth, noise and phase generator decks' wrdata files and prints their figures |
| carmix/model.py | the model and model_blocks benches: block decks, parameters, model runs and the transistors' gain |
| carmix/records.py | the model records (spectra, gain curve, mismatch draws, ripple) and the collected mismatch and supply curves |
| carmix/ripple.py | reads the supply ripple record's wrdata files, or the model's, and prints their figures |
| layout/ | hr_core.tcl, the Magic script that draws the core; extract.tcl, the core's own extraction; plot.py, the layout plot |
| tools/ | merge_fingers.py merges the extracted fingers into the schematic's devices (`make extract`); cost.py sums each ngspice run log's `Total elapsed time` in sign-off run folders, per bench (`make cost`); ripple_record.py writes records/ripple_transistors.csv from a `make ripple` run |
| tests/ | the readers', the model's, the records', the finger merge's and the replay circuit's tests; tests/cases/ holds the inputs that the project writes itself, tests/faults/ the planted circuit and layout faults |
| signoff/ | carmix.toml (the channel and the model), core.toml (the drawn core), the locked limits copied from the specification, and the pending list |
| crossings/ | crossings.toml, the crossing corners, run by `make crossings` and not by CI |
| records/ | records.toml and ripple.sp, the transistor ripple record, and the records' CSV files, each naming the command and commit that made it |
| doc/ | the datasheet and its curves (plots.py makes them), design review, design failures, the crossing results and the layout plot |
| Makefile | test, bench, channel, check, model, crossings, mismatch, spectra, montecarlo, ripple, psr, datasheet, cost, layout, extract and plot targets |
