"""Supply ripple figures of the channel, from the wrdata files of the transistor record or of the model."""

import argparse
import math
import sys
from pathlib import Path

import numpy

from carmix.reader import LO_HZ, ReadError, average, db, load, phasor, print_figures, window, worst

RIPPLE_HZ = 1e6
RIPPLE_V = 0.05
RANGES = ("wide", "narrow")
PATHS = ("i", "q")
COLUMNS = ("time", "vdd", "vi", "vq")

# read window, after the start-up
PERIODS = 2
SETTLE_S = 0.4e-6

# sanity bounds of a file
SUPPLY_RANGE_V = (1.6, 2.0)
RIPPLE_TOLERANCE = 0.05
OUTPUT_LIMIT_V = 0.2


def lo_averaged(time, values, start, end):
    """values averaged over one LO period, at times from start plus that period to end.

    The averaging keeps the LO's own residue at the outputs out of the ripple, because the model carries none.
    """
    span = 1 / LO_HZ
    steps = numpy.diff(time) * (values[1:] + values[:-1]) / 2
    integral = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    times = numpy.linspace(start + span, end, int(math.ceil((end - start) / span * 8)) + 1)
    return (numpy.interp(times, time, integral) - numpy.interp(times - span, time, integral)) / span


def supply_check(path, time, supply, start, end):
    """The fundamental of the supply, after checking that the file holds the 50 mV square ripple on vdd."""
    mean = average(time, supply, start, end)
    if not SUPPLY_RANGE_V[0] <= mean <= SUPPLY_RANGE_V[1]:
        raise ReadError(f"{path}: vdd averages {mean:.4g} V, which is no supply")
    inside = (time >= start) & (time <= end)
    swing = numpy.ptp(supply[inside])
    fundamental = abs(phasor(time, supply, RIPPLE_HZ, start, end))
    square = 2 / math.pi * RIPPLE_V
    if abs(swing / RIPPLE_V - 1) > RIPPLE_TOLERANCE or abs(fundamental / square - 1) > RIPPLE_TOLERANCE:
        raise ReadError(f"{path}: vdd swings {1e3 * swing:.2f} mV with {1e3 * fundamental:.2f} mV at "
                        f"{RIPPLE_HZ / 1e6:g} MHz, not a {1e3 * RIPPLE_V:g} mV square wave "
                        f"({1e3 * square:.2f} mV at {RIPPLE_HZ / 1e6:g} MHz)")
    return fundamental


def waveform(path, name):
    """Rejection at the ripple frequency and peak-to-peak output ripple of each path, from one file.

    name labels the figures, normally the range of the run. The rejection is the supply's component at
    RIPPLE_HZ over the output's, and the ripple is the output's peak-to-peak after its mean is removed and
    an LO period's average is taken.
    """
    table = load(path, COLUMNS)
    time = table["time"]
    start, end = window(time, PERIODS, RIPPLE_HZ)
    if start < time[0] + SETTLE_S - 1e-12:
        raise ReadError(f"{path}: {PERIODS} ripple periods at the end leave less than "
                        f"{SETTLE_S * 1e6:g} us of start-up before them")
    supply = supply_check(path, time, table["vdd"], start, end)

    figures = {}
    for key in PATHS:
        values = table[f"v{key}"]
        mean = average(time, values, start, end)
        if abs(mean) > OUTPUT_LIMIT_V:
            raise ReadError(f"{path}: v{key} averages {mean:.4g} V, which is no differential output without a tone")
        output = abs(phasor(time, values, RIPPLE_HZ, start, end))
        if output == 0:
            raise ReadError(f"{path}: v{key} holds nothing at {RIPPLE_HZ / 1e6:g} MHz")
        figures[f"psrr_1mhz_{name}_{key}_db"] = db(supply / output)
        figures[f"ripple_pp_{name}_{key}_mv"] = 1e3 * numpy.ptp(lo_averaged(time, values - mean, start, end))
    return figures


def summary(figures):
    """The worse rejection and the larger ripple over every path and range."""
    return {
        "psrr_1mhz_db": worst(value for key, value in figures.items() if key.startswith("psrr_")),
        "ripple_pp_mv": worst((value for key, value in figures.items() if key.startswith("ripple_pp_")),
                              lowest=False),
    }


def transistors(folder):
    """Figures of the transistor record, one file a range: ripple_wide.txt and ripple_narrow.txt."""
    figures = {}
    for name in RANGES:
        figures.update(waveform(Path(folder) / f"ripple_{name}.txt", name))
    return {**figures, **summary(figures)}


def model(path, name="wide"):
    """Figures of one model run of the same ripple, named like the transistor record's of that range."""
    if name not in RANGES:
        raise ReadError(f"range {name!r} is neither {' nor '.join(RANGES)}")
    figures = waveform(path, name)
    return {**figures, **summary(figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carmix.ripple")
    commands = parser.add_subparsers(dest="source", required=True)
    record = commands.add_parser("transistors", help="the folder of the transistor record's run")
    record.add_argument("folder")
    behaviour = commands.add_parser("model", help="one waveform file of the model")
    behaviour.add_argument("file")
    behaviour.add_argument("--range", default="wide", choices=RANGES)
    arguments = parser.parse_args(argv)
    try:
        if arguments.source == "transistors":
            figures = transistors(arguments.folder)
        else:
            figures = model(arguments.file, arguments.range)
    except ReadError as error:
        print(f"carmix.ripple: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
