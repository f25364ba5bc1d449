"""Figures of the channel, function, bandwidth, noise and phase generator decks, read from their wrdata files."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy

CLOCK_HZ = 1.732e9
LO_HZ = CLOCK_HZ / 4
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50.0
# baseband frequency of the TIA's noise run
TIA_NOISE_HZ = 1e6

# averaging window, in whole LO periods at the end of a run
WINDOW_PERIODS = 16

CHANNEL_RUNS = ("none", "h1_0", "h1_90", "h3_0", "h3_90", "h5_0", "h5_90")
FUNCTION_RUNS = ("h1_0", "h1_90", "h3_0")
# the clock port at 51 % duty and +10 mV, and at 49 % and -10 mV
CLOCK_SIGNS = ("pos", "neg")
BANDWIDTH_OFFSETS_HZ = (2.5e6, 5e6)


class ReadError(Exception):
    pass


def load(path, columns, least=2):
    """The named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise ReadError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or any(name not in header for name in columns):
        raise ReadError(f"{path}: the header {' '.join(header)!r} lacks {', '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise ReadError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != len(header):
            raise ReadError(f"{path}:{number}: {len(values)} values under {len(header)} names")
        rows.append(values)
    if len(rows) < least:
        raise ReadError(f"{path}: fewer than {least} rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise ReadError(f"{path}: a value is not finite")
    return {name: table[:, header.index(name)] for name in columns}


def window(time, periods=WINDOW_PERIODS, frequency=LO_HZ):
    """Start and end of the last whole periods of a run."""
    end = time[-1]
    start = end - periods / frequency
    if start < time[0] or numpy.any(numpy.diff(time) <= 0):
        raise ReadError(f"the run is shorter than {periods} periods, or its time does not rise")
    return start, end


def _clipped(time, values, start, end):
    """Samples inside [start, end], with the edges interpolated."""
    inside = (time > start) & (time < end)
    times = numpy.concatenate(([start], time[inside], [end]))
    samples = numpy.concatenate(([numpy.interp(start, time, values)], values[inside], [numpy.interp(end, time, values)]))
    return times, samples


def average(time, values, start, end):
    times, samples = _clipped(time, values, start, end)
    return numpy.trapezoid(samples, times) / (end - start)


def phasor(time, values, frequency, start, end):
    """Complex amplitude of the component at frequency; the window must hold whole periods of it."""
    times, samples = _clipped(time, values, start, end)
    return 2 * numpy.trapezoid(samples * numpy.exp(-2j * math.pi * frequency * times), times) / (end - start)


def worst(values, lowest=True):
    """The worse of the paths' figures: the lowest for gain and rejection."""
    values = list(values)
    if not values or any(not math.isfinite(value) for value in values):
        raise ReadError(f"no finite figure among {values}")
    return min(values) if lowest else max(values)


def db(ratio):
    if ratio <= 0:
        raise ReadError(f"a ratio of {ratio} has no decibel value")
    return 20 * math.log10(ratio)


def settled(folder, stem, runs, marks=(), base_marks=None):
    """Per run: settled I and Q outputs less the no-tone run, and the input tone's amplitude.

    The tone runs must end together, and every run is read over their last whole periods. The no-tone run may
    go on past them, as a whole-channel run that records the LO lines for a replay does.

    marks names columns that every file of these runs must hold, such as the channel deck's mark of its
    replayed circuit; a file without them was written from the wrong circuit. base_marks, where given, are the
    no-tone run's own, for a no-tone run on the whole channel under tone runs on the replayed one.
    """
    base_marks = marks if base_marks is None else base_marks
    base = load(Path(folder) / f"{stem}_none.txt", ("time", "vi", "vq") + tuple(base_marks))
    window(base["time"])
    stop = None
    found = {}
    for run in runs:
        harmonic = int(run.split("_")[0][1:])
        table = load(Path(folder) / f"{stem}_{run}.txt", ("time", "vi", "vq", "vin") + tuple(marks))
        start, end = window(table["time"])
        if stop is None:
            stop = end
        elif abs(end - stop) > 1e-12:
            raise ReadError(f"{stem}_{run} ends at {end:.4g} s and {stem}_{runs[0]} at {stop:.4g} s")
        if base["time"][0] > start or base["time"][-1] < end - 1e-12:
            raise ReadError(f"{stem}_none does not hold the tone runs' window, {start:.4g} to {end:.4g} s")
        offset_i = average(base["time"], base["vi"], start, end)
        offset_q = average(base["time"], base["vq"], start, end)
        amplitude = abs(phasor(table["time"], table["vin"], harmonic * LO_HZ, start, end))
        if amplitude <= 0:
            raise ReadError(f"{stem}_{run}: no input tone")
        found[run] = (average(table["time"], table["vi"], start, end) - offset_i,
                      average(table["time"], table["vq"], start, end) - offset_q, amplitude)
    return found


def path_gains(found, harmonic):
    """I and Q conversion gain at a harmonic, each the root-sum-square of its 0 and 90 degree responses."""
    first, second = found[f"{harmonic}_0"], found[f"{harmonic}_90"]
    amplitude = (first[2] + second[2]) / 2
    return (math.hypot(first[0], second[0]) / amplitude, math.hypot(first[1], second[1]) / amplitude)


def check_sense(found):
    """Refuse an LO response whose I/Q rotation has the wrong sense.

    The Q quads switch a quarter LO period after the I quads, so advancing the tone by 90 degrees turns (I, Q) by
    -90 degrees. Swapped I and Q outputs turn it by +90.
    """
    zero, quarter = complex(*found["h1_0"][:2]), complex(*found["h1_90"][:2])
    if zero == 0 or quarter == 0:
        raise ReadError("no output at the LO")
    turn = math.degrees(numpy.angle(quarter / zero))
    if not -135 < turn < -45:
        raise ReadError(f"the outputs turn by {turn:.0f} degrees for a 90 degree step of the LO tone, not by -90: I and Q swapped or an LO phase misplaced")
    return turn


def channel_sign(folder, stem):
    """Gain, rejection and power of the channel deck's runs at one sign of the clock port's error."""
    found = settled(folder, stem, CHANNEL_RUNS[1:], marks=("mark",))
    check_sense(found)
    gains = {harmonic: path_gains(found, harmonic) for harmonic in ("h1", "h3", "h5")}
    # Power comes from the whole channel's run, whose LO lines the no-tone and tone runs replay. That run
    # holds the replayed runs' window and a little more; power and its no-tone outputs are read over it.
    supply = load(Path(folder) / f"{stem}_full.txt", ("time", "psup", "duty_trim", "vi", "vq"))
    replayed = load(Path(folder) / f"{stem}_none.txt", ("time", "vi", "vq"))
    start, end = window(replayed["time"])
    if supply["time"][0] > start or supply["time"][-1] < end:
        raise ReadError(f"{stem}_full does not hold the replayed runs' window, {start:.4g} to {end:.4g} s")
    replay_offset = max(abs(average(supply["time"], supply[path], start, end)
                            - average(replayed["time"], replayed[path], start, end))
                        for path in ("vi", "vq"))
    return {
        "replay_offset_mv": 1e3 * replay_offset,
        "wide": [db(gain) for gain in gains["h1"]],
        "hr3": [db(main / third) for main, third in zip(gains["h1"], gains["h3"])],
        "hr5": [db(main / fifth) for main, fifth in zip(gains["h1"], gains["h5"])],
        "power_mw": 1e3 * average(supply["time"], supply["psup"], start, end),
    }


def channel(folder):
    """The channel deck's figures, each the worse over both paths and both signs of the clock port's error."""
    signs = {sign: channel_sign(folder, f"channel_{sign}") for sign in CLOCK_SIGNS}
    wide_i = worst(each["wide"][0] for each in signs.values())
    wide_q = worst(each["wide"][1] for each in signs.values())
    figures = {
        "cg_wide_db": worst((wide_i, wide_q)),
        "cg_wide_i_db": wide_i,
        "cg_wide_q_db": wide_q,
        "hr3_db": worst(value for each in signs.values() for value in each["hr3"]),
        "hr5_db": worst(value for each in signs.values() for value in each["hr5"]),
    }
    for sign, each in signs.items():
        figures[f"hr3_{sign}_db"] = worst(each["hr3"])
        figures[f"hr5_{sign}_db"] = worst(each["hr5"])
    ratio = transimpedance_ratio(folder)
    figures["cg_narrow_db"] = worst(gain + db(each) for gain, each in zip((wide_i, wide_q), ratio))
    figures["power_mw"] = worst((each["power_mw"] for each in signs.values()), lowest=False)
    figures["replay_offset_mv"] = worst((each["replay_offset_mv"] for each in signs.values()), lowest=False)
    return figures


def function(folder):
    """Wide-range gain of the whole channel, and the error of the replayed 3LO run against the whole channel's.

    The replay error is the difference of the two circuits' settled outputs under the same 3LO tone, over the
    whole channel's LO response to a tone of that amplitude, so it reads straight against a rejection ratio.
    Neither run is taken less a no-tone run, so the figure also holds the two circuits' offset difference.
    """
    whole = settled(folder, "function", FUNCTION_RUNS, marks=("duty_trim",))
    check_sense(whole)
    gains = path_gains(whole, "h1")
    direct = load(Path(folder) / "function_h3_0.txt", ("time", "vi", "vq", "duty_trim"))
    replayed = load(Path(folder) / "function_replayed_h3_0.txt", ("time", "vi", "vq", "mark"))
    start, end = window(direct["time"])
    if abs(window(replayed["time"])[1] - end) > 1e-12:
        raise ReadError(f"function_replayed_h3_0 ends at {replayed['time'][-1]:.4g} s and function_h3_0 at {end:.4g} s")
    amplitude = whole["h3_0"][2]
    errors = [abs(average(replayed["time"], replayed[key], start, end) - average(direct["time"], direct[key], start, end))
              / (gain * amplitude) for key, gain in zip(("vi", "vq"), gains)]
    return {
        "cg_wide_db": db(worst(gains)),
        "cg_wide_i_db": db(gains[0]),
        "cg_wide_q_db": db(gains[1]),
        "replay_error_db": db(worst(errors, lowest=False)),
        "replay_error_i_db": db(errors[0]),
        "replay_error_q_db": db(errors[1]),
    }


def transimpedance_ratio(folder):
    """Narrow over wide transimpedance of each path, from the parked .ac runs."""
    wide = load(Path(folder) / "channel_zt_0.txt", ("frequency", "zi", "zq"), least=1)
    narrow = load(Path(folder) / "channel_zt_1.txt", ("frequency", "zi", "zq"), least=1)
    if not numpy.allclose(wide["frequency"], narrow["frequency"]):
        raise ReadError("the wide and narrow .ac runs differ in frequency")
    return [float(narrow[key][0] / wide[key][0]) for key in ("zi", "zq")]


def offset_gain(folder, run, offset):
    """Each path's amplitude at a baseband offset per volt of input, over the last whole offset periods."""
    table = load(Path(folder) / f"bandwidth_{run}.txt", ("time", "vi", "vq", "vin", "mark"))
    periods = int(math.floor((table["time"][-1] - table["time"][0]) * offset))
    if periods < 1:
        raise ReadError(f"bandwidth_{run} holds less than one period of its {offset / 1e6:g} MHz offset")
    start, end = window(table["time"], periods, offset)
    tone_start, tone_end = window(table["time"], WINDOW_PERIODS, LO_HZ + offset)
    amplitude = abs(phasor(table["time"], table["vin"], LO_HZ + offset, tone_start, tone_end))
    return [abs(phasor(table["time"], table[key], offset, start, end)) / amplitude for key in ("vi", "vq")]


def corner_frequency(points):
    """The -3 dB frequency from (frequency, dB) points that start at (0, 0).

    Between points the excess 10^(-dB/10) - 1 is interpolated linearly in frequency squared, which is exact for one
    pole. Past the last point a one-pole fit through it is taken.
    """
    excess = [(frequency ** 2, 10 ** (-level / 10) - 1) for frequency, level in points]
    for (low, low_excess), (high, high_excess) in zip(excess, excess[1:]):
        if low_excess < 1 <= high_excess:
            return math.sqrt(low + (high - low) * (1 - low_excess) / (high_excess - low_excess))
    square, last = excess[-1]
    if not 0 < last < 1:
        raise ReadError(f"no -3 dB point can be read from {points}")
    return math.sqrt(square / last)


def bandwidth(folder):
    found = settled(folder, "bandwidth", ("h1_0", "h1_90"), marks=("mark",))
    check_sense(found)
    settled_gain = path_gains(found, "h1")
    curves = [[(0.0, 0.0)], [(0.0, 0.0)]]
    for index, offset in enumerate(BANDWIDTH_OFFSETS_HZ, start=1):
        for path, gain in enumerate(offset_gain(folder, f"off{index}", offset)):
            curves[path].append((offset, db(gain / settled_gain[path])))
    corners = [corner_frequency(curve) / 1e6 for curve in curves]
    return {"bw_wide_mhz": worst(corners), "bw_wide_i_mhz": corners[0], "bw_wide_q_mhz": corners[1]}


# Each path's staircase: its three cells' weights and the LO phases of their quads, in degrees.
STAIRCASE_WEIGHTS = (5, 7, 5)
STAIRCASE_PHASES_DEG = (-45.0, 0.0, 45.0)
# Odd LO harmonics summed for the source's folding. Past them the sum of 1/n^2 leaves under 3e-6.
FOLDING_HARMONICS = 200001
NOISE_PATHS = ("i", "q")


def staircase_weight(harmonic, weights=STAIRCASE_WEIGHTS, phases=STAIRCASE_PHASES_DEG):
    """|W_n|, the magnitude of the sum of w_k exp(-j n theta_k) over one path's cells, at the nth LO harmonic."""
    harmonic = numpy.asarray(harmonic, dtype=float)
    total = sum(weight * numpy.exp(-1j * harmonic * math.radians(phase)) for weight, phase in zip(weights, phases))
    return numpy.abs(total)


def source_folding(weights=STAIRCASE_WEIGHTS, phases=STAIRCASE_PHASES_DEG, harmonics=FOLDING_HARMONICS):
    """Source noise that reaches baseband from every odd LO harmonic, over the share of the LO's own two sidebands.

    A square wave's nth harmonic is 1/n of its first, so the staircase passes the source at n flo with the weight
    |W_n| / n. For 5:7:5 at 45 degrees |W_n| is 7 + 5 sqrt(2) where n is 1 or 7 modulo 8 and 7 - 5 sqrt(2)
    where n is 3 or 5 modulo 8, so the sum is 1.053: the 7th, 9th, 15th ... harmonics fold, the others hardly.
    """
    odd = numpy.arange(1, harmonics + 1, 2)
    first = staircase_weight(1, weights, phases)
    return float(numpy.sum((staircase_weight(odd, weights, phases) / odd) ** 2) / first ** 2)


def array_scale(weights=STAIRCASE_WEIGHTS, phases=STAIRCASE_PHASES_DEG):
    """(pi^2/8) (U/|W_1|)^2: the array's excess noise factor while the LO runs over that of the parked array.

    Parked with every cell of a path at one sign, the U units' signals add in phase. Running, the signal converts
    with (2/pi) |W_1| at each of the two sidebands, while each cell's own noise, independent of the others' and
    taken white over the LO harmonics, is commuted by a square wave of unit mean square and reaches baseband whole.
    """
    units = sum(weights)
    return math.pi ** 2 / 8 * (units / staircase_weight(1, weights, phases)) ** 2


def _noise_file(folder, name, columns, frequency):
    table = load(Path(folder) / name, ("frequency",) + columns, least=1)
    if abs(table["frequency"][0] / frequency - 1) > 1e-6:
        raise ReadError(f"{name}: read at {table['frequency'][0]:.6g} Hz, not at {frequency:.6g} Hz")
    values = {column: float(table[column][0]) for column in columns}
    for column, value in values.items():
        if not value > 0:
            raise ReadError(f"{name}: {column} is {value:g}")
    return values


def noise_path(folder, path, gain, source):
    """Noise factor of one path and its parts.

    gain is the path's settled conversion gain, pin volts to output volts.
    """
    rf = _noise_file(folder, f"noise_rf_{path}.txt", ("inoise", "onoise", "pins"), LO_HZ)
    tia = _noise_file(folder, f"noise_tia_{path}.txt", ("inoise", "onoise", "transimpedance"), TIA_NOISE_HZ)
    if rf["pins"] > 1:
        raise ReadError(f"noise_rf_{path}.txt: the pins carry {rf['pins']:g} of the source's voltage")
    parked = rf["inoise"] ** 2 / source
    if parked < 1:
        raise ReadError(f"noise_rf_{path}.txt: a noise factor of {parked:.4g}, under the source's own")
    folding = source_folding()
    array = array_scale() * (parked - 1)
    # The TIA's input noise current at 1 MHz, through the transimpedance that the settled gain holds.
    amplifier = (tia["inoise"] * tia["transimpedance"]) ** 2 / (2 * gain ** 2 * rf["pins"] ** 2 * source)
    # The ideal conversion, beside the settled one: (2/pi) |W_1| / U times the parked array's current per pin
    # volt, times the TIA's transimpedance. The sense reads a path's differential current i, into one ground and
    # out of the other, as 2 i, and the TIA's test source drives i, hence the half.
    parked_gain = rf["onoise"] / rf["inoise"] / rf["pins"]
    ideal = 2 / math.pi * staircase_weight(1) / sum(STAIRCASE_WEIGHTS) * parked_gain / 2 * tia["transimpedance"]
    return {
        "total": folding + array + amplifier, "folding": folding, "array": array, "amplifier": amplifier,
        "parked": parked, "tia_in_pa": 1e12 * tia["inoise"], "gain": gain, "ideal": float(ideal),
    }


def noise(folder, temperature):
    """Double-sideband noise figure estimate from .noise of the channel's parts and the settled transient gain.

    ngspice has no periodic noise analysis, so the noise deck simulates the parts that a running LO joins, and
    this reader joins them by the noise equation of the staircase mixer. Per path (I and Q):

        F = sum over odd n of |W_n|^2 / (n^2 |W_1|^2)                      source, folded from the harmonics
          + (pi^2/8) (U/|W_1|)^2 (F_park - 1)                               transconductor array
          + N_tia / (2 G^2 H^2 4 k T R_s)                                   TIA

    W_n is the sum of w_k exp(-j n theta_k) over the path's cells, weights w = 5, 7, 5 at LO phases theta = -45, 0
    and 45 degrees, and U = 17, their units. R_s is the 50 ohm source and T the simulation temperature.

    The source term is 1.053: the staircase passes the source at the 7th, 9th, 15th, 17th ... harmonics with the
    weight 1/n and rejects it at the 3rd, 5th, 11th, 13th ... but for the 5:7:5 residue (source_folding).

    F_park is the array's noise factor at the LO, from the parked .noise of the transconductor array from the
    source into ideal virtual grounds, with every cell of the path at one sign, so that U units add in phase. The
    cells' own noise does not cancel in the staircase, and taken white over the LO harmonics it reaches baseband
    whole, while the signal converts with (2/pi)|W_1| at each sideband: hence the factor 1.80 (array_scale).

    N_tia is the TIA's output noise at 1 MHz, written as its input noise current at 1 MHz times its transimpedance
    at 10 kHz, so that it reads against the settled gain. Both come from the TIA whose inputs are joined by the
    quads' source resistance while the LO runs (the RF side's admittance turned to baseband by the commuting
    quads, which the deck computes). It is referred to the input through both sidebands of the settled conversion
    gain G (pin volts to output volts, from the transient runs) and the pin division H of the source at the LO.

    nf_dsb_db is the worse path. nf_rf_db is the RF stage alone (source and array terms), nf_tia_db what the TIA
    alone would give behind a noiseless array (1 plus its term), nf_park_db the parked array's own figure, and
    the shares are those of the excess noise F - 1. tia_in_pa is the TIA's input noise current at 1 MHz in
    pA/sqrt(Hz), and cg_ideal_db the conversion gain that the parts give with ideal commuting, beside the
    settled cg_settled_db, as a check on the parts' scale.
    """
    if not temperature > -273.15:
        raise ReadError(f"a temperature of {temperature} C")
    found = settled(folder, "noise", ("h1_0", "h1_90"), marks=("mark",), base_marks=("duty_trim",))
    check_sense(found)
    gains = path_gains(found, "h1")
    source = 4 * BOLTZMANN * (temperature + 273.15) * SOURCE_OHM
    paths = {path: noise_path(folder, path, gain, source) for path, gain in zip(NOISE_PATHS, gains)}
    worse = max(paths.values(), key=lambda each: each["total"])
    excess = worse["total"] - 1
    return {
        "nf_dsb_db": 10 * math.log10(worse["total"]),
        "nf_dsb_i_db": 10 * math.log10(paths["i"]["total"]),
        "nf_dsb_q_db": 10 * math.log10(paths["q"]["total"]),
        "nf_rf_db": 10 * math.log10(worse["folding"] + worse["array"]),
        "nf_tia_db": 10 * math.log10(1 + worse["amplifier"]),
        "nf_park_db": 10 * math.log10(worse["parked"]),
        "array_share_pct": 100 * worse["array"] / excess,
        "tia_share_pct": 100 * worse["amplifier"] / excess,
        "folding_share_pct": 100 * (worse["folding"] - 1) / excess,
        "tia_in_pa": worse["tia_in_pa"],
        "cg_settled_db": db(worse["gain"]),
        "cg_ideal_db": db(worse["ideal"]),
    }


LINES = 8
PHASE_PERIODS = 8
PHASE_READ_FROM = 64e-9


def crossings(time, values, level, rising):
    """Times at which values cross level in one direction, linearly interpolated."""
    above = values > level
    index = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def _first_after(times, start):
    later = times[times >= start]
    if not len(later):
        raise ReadError(f"no edge after {start * 1e9:.3f} ns")
    return later[0]


def line_edges(table, line, starts, period, half, low, high):
    """Rise, fall and 10-90 % edge times of one LO line in each period that starts at a rise of lo0.

    The rise taken is the first one at or after the period's start less a sixteenth of a period, which is where
    an LO line k rises k eighths of a period after lo0.
    """
    time, values = table["time"], table[f"line{line}"]
    rises = crossings(time, values, half, True)
    falls = crossings(time, values, half, False)
    rise_low = crossings(time, values, low, True)
    rise_high = crossings(time, values, high, True)
    fall_high = crossings(time, values, high, False)
    fall_low = crossings(time, values, low, False)
    found = []
    for start in starts:
        rise = _first_after(rises, start + (line / LINES - 1 / 16) * period)
        fall = _first_after(falls, rise)
        rise_start = rise_low[rise_low <= rise][-1] if numpy.any(rise_low <= rise) else numpy.nan
        fall_start = fall_high[fall_high <= fall][-1] if numpy.any(fall_high <= fall) else numpy.nan
        found.append((rise, fall, _first_after(rise_high, rise) - rise_start, _first_after(fall_low, fall) - fall_start))
    return numpy.array(found)


def phases(path):
    """Edge timing of the eight LO lines over whole LO periods read from PHASE_READ_FROM.

    Each quad k switches on lo_k against lo_k+4, so its phase is the mean of the centres of their high pulses,
    the second taken half a period early. Quad errors are against k eighths of a period after quad 0's ideal
    place. The odd-against-even shift is the mean error of quads 1 and 3 less that of quads 0 and 2, and the
    random skew is the spread of the four quad errors left after the mean and that shift are removed.
    """
    names = ["time", "supply", "isup"] + [f"line{line}" for line in range(LINES)]
    table = load(path, names)
    supply = float(numpy.mean(table["supply"]))
    half, low, high = supply / 2, 0.1 * supply, 0.9 * supply
    reference = crossings(table["time"], table["line0"], half, True)
    reference = reference[reference >= PHASE_READ_FROM]
    if len(reference) < PHASE_PERIODS + 2:
        raise ReadError(f"{path}: lo0 rises {len(reference)} times after {PHASE_READ_FROM * 1e9:g} ns, "
                        f"fewer than {PHASE_PERIODS + 2}")
    starts = reference[:PHASE_PERIODS]
    period = (reference[PHASE_PERIODS] - reference[0]) / PHASE_PERIODS
    if abs(period * LO_HZ - 1) > 0.01:
        raise ReadError(f"{path}: lo0 runs at {1 / period / 1e6:.1f} MHz, not the LO")
    edges = [line_edges(table, line, starts, period, half, low, high) for line in range(LINES)]
    rise = numpy.array([numpy.mean(edge[:, 0] - starts) for edge in edges])
    width = numpy.array([numpy.mean(edge[:, 1] - edge[:, 0]) for edge in edges])
    centre = rise + width / 2
    ideal = numpy.arange(LINES) * period / LINES + period / 4
    error = centre - ideal
    quad = (error[:4] + error[4:]) / 2
    shift = (quad[1] + quad[3] - quad[0] - quad[2]) / 2
    residue = quad - numpy.mean(quad) - numpy.array([-1, 1, -1, 1]) * shift / 2
    levels_high, levels_low = [], []
    for line, edge in enumerate(edges):
        values = table[f"line{line}"]
        levels_high.append(numpy.interp(edge[:, 0] + width[line] / 2, table["time"], values).min())
        levels_low.append(numpy.interp(edge[:, 1] + (period - width[line]) / 2, table["time"], values).max())
    slopes = numpy.array([edge[:, 2:] for edge in edges])
    if not numpy.all(numpy.isfinite(slopes)):
        raise ReadError(f"{path}: an LO edge has no 10 % or 90 % crossing")
    return {
        "rise_ps": (rise - numpy.arange(LINES) * period / LINES) * 1e12,
        "quad_ps": quad * 1e12,
        "shift_ps": shift * 1e12,
        "shift_deg": shift / period * 360,
        "skew_ps": math.sqrt(numpy.sum(residue ** 2) / 2) * 1e12,
        "phase_err_deg": float(numpy.max(numpy.abs(rise - numpy.arange(LINES) * period / LINES))) / period * 360,
        "duty_pct": width / period * 100,
        "swing_v": min(levels_high) - max(levels_low),
        "edge_rise_ps": float(numpy.max(slopes[:, :, 0])) * 1e12,
        "edge_fall_ps": float(numpy.max(slopes[:, :, 1])) * 1e12,
        "current_ma": -average(table["time"], table["isup"], starts[0], starts[0] + PHASE_PERIODS * period) * 1e3,
    }


def clock_side(sign):
    """File suffix of a clock sign: pos for 1 (51 % duty, +10 mV), neg for -1 (49 %, -10 mV)."""
    sides = {1: "pos", -1: "neg"}
    try:
        value = float(sign)
    except (TypeError, ValueError):
        value = None
    if value not in sides:
        raise ReadError(f"clock sign {sign!r} is neither 1 nor -1")
    return sides[value]


def phase_gen(folder, sign):
    """Figures of the phase generator's block deck, from its one run at the given clock sign."""
    side = clock_side(sign)
    found = phases(Path(folder) / f"phase_gen_{side}.txt")
    figures = {f"oe_shift_{side}_ps": found["shift_ps"]}
    for index, value in enumerate(found["quad_ps"]):
        figures[f"quad{index}_{side}_ps"] = value
    figures["oe_shift_ps"] = abs(found["shift_ps"])
    figures["oe_shift_deg"] = abs(found["shift_deg"])
    figures["quad_skew_ps"] = found["skew_ps"]
    figures["phase_err_deg"] = found["phase_err_deg"]
    figures["duty_min_pct"] = worst(found["duty_pct"])
    figures["duty_max_pct"] = worst(found["duty_pct"], lowest=False)
    figures["swing_min_v"] = found["swing_v"]
    figures["rise_max_ps"] = found["edge_rise_ps"]
    figures["fall_max_ps"] = found["edge_fall_ps"]
    figures["ipg_ma"] = found["current_ma"]
    return figures


def print_figures(figures):
    """Figures as signoff reads them, one "name = value" line each."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carmix.reader")
    parser.add_argument("bench", choices=("channel", "function", "bandwidth", "noise", "phase_gen"))
    parser.add_argument("folder")
    parser.add_argument("--temp", type=float, default=os.environ.get("SIGNOFF_TEMP"),
                        help="simulation temperature in C, for the noise bench")
    parser.add_argument("--sign", default=os.environ.get("SIGNOFF_CLOCK_SIGN"),
                        help="clock sign of the run, 1 or -1, for the phase generator bench")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench == "noise":
            if arguments.temp is None:
                raise ReadError("the noise figure needs --temp or SIGNOFF_TEMP")
            figures = noise(arguments.folder, float(arguments.temp))
        elif arguments.bench == "phase_gen":
            if arguments.sign is None:
                raise ReadError("the phase generator figures need --sign or SIGNOFF_CLOCK_SIGN")
            figures = phase_gen(arguments.folder, arguments.sign)
        else:
            readers = {"channel": channel, "function": function, "bandwidth": bandwidth}
            figures = readers[arguments.bench](arguments.folder)
    except ReadError as error:
        print(f"carmix.reader: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
