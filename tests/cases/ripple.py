"""Wrdata files of a channel under a square supply ripple, with known output ripple, for the ripple reader's tests."""

import math

import numpy

from carmix.reader import LO_HZ
from cases.synthetic import _write

STEP = 0.1e-9
EDGE = 1e-9
SETTLE = 50e-9


def square(time, amplitude, frequency=1e6):
    """A square wave of the given peak-to-peak amplitude about zero, rising from its low level at t=0 through
    EDGE-long ramps, with 50 % crossings half a period apart."""
    period = 1 / frequency
    phase = numpy.mod(time, period)
    half = period / 2
    level = numpy.clip(phase / EDGE, 0, 1) * (phase < half) + numpy.clip(1 - (phase - half) / EDGE, 0, 1) * (phase >= half)
    return amplitude * (level - 0.5)


def run(path, gain_i=0.01, gain_q=0.02, sine=None, ripple=0.05, supply=1.8, stop=2.5e-6, offset=(2e-3, -1e-3),
        lo_residue=1e-3, order=("time", "vdd", "vi", "vq")):
    """One run: each output is gain times the supply ripple, or a sine of the given amplitude at the ripple
    frequency in place of it, plus an offset, a start-up transient and LO residue at twice the LO. order names
    the columns under which time, vdd, vi and vq are written."""
    time = numpy.arange(0, stop + STEP / 2, STEP)
    ripple_wave = square(time, ripple)
    start = 0.1 * numpy.exp(-time / SETTLE)
    residue = lo_residue * numpy.sin(2 * math.pi * 2 * LO_HZ * time)
    outputs = []
    for gain, level in zip((gain_i, gain_q), offset):
        wave = gain * ripple_wave if sine is None else sine * numpy.sin(2 * math.pi * 1e6 * time + 0.4)
        outputs.append(level + wave + start + residue)
    values = (time, supply + ripple_wave, outputs[0], outputs[1])
    _write(path, dict(zip(order, values)))


def folder(path, narrow=None, **options):
    """The transistor record's files, the narrow range's alike unless narrow gives its own options."""
    run(path / "ripple_wide.txt", **options)
    run(path / "ripple_narrow.txt", **{**options, **(narrow or {})})
