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

RESULTS_TABLE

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

| Clock parameter | Limit | Odd-against-even shift at the limit |
|---|---|---|
| duty cycle | 50 +/- 1 % | 5.8 ps |
| differential DC offset, clkp against clkn | at most 10 mV | 1.3 ps |
| edges, 20 to 80 % | at most 50 ps | |

Together these take 7 ps of the 23 ps that 30 dB allows. The channel, bandwidth and noise decks drive the clock at
51 % duty with a 10 mV offset.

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

`make channel` runs the channel deck at typical and prints its figures. `make check` runs the tests, prints the
open items and then `signoff run signoff/carmix.toml`, which leaves `spec/table.md` and `spec/values.csv` in
`build/signoff/carmix/`.

## Simulation cost

SIM_COST

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: bias, gm_array, gm_network, switch_bank, hr_core, phase_gen, tia, and the top level carmix |
| benches/ | ngspice decks: channel, bandwidth, supply, stability, startup, noise, and the block decks gm_unit, phase_gen and tia |
| carmix/reader.py | reads the channel, bandwidth and noise decks' wrdata files and prints their figures |
| tests/ | the reader's tests; tests/cases/ holds the inputs that the project writes itself |
| signoff/ | carmix.toml, the locked limits copied from the specification, and the pending list |
| doc/ | design review and design failures |
