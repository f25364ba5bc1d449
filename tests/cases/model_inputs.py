"""Parameter sets and block-run files with known answers, for the model's tests."""

import math

import numpy

from carmix.reader import LO_HZ

CELLS = ("im45", "i0", "ip45", "q45", "q90", "q135")
UNITS = (5, 7, 5, 5, 7, 5)


def ideal_parameters(**changes):
    """An exact 5:7:5 channel with ideal lo lines, one-pole ranges and no supply coupling."""
    parameters = {
        "lo_hz": LO_HZ,
        "vdd": 1.8,
        "in_div": 0.9,
        "gm_unit_s": 1e-3,
        "zt_wide_ohm": 2400.0,
        "a1_wide_s": 1 / (2 * math.pi * 5e6),
        "a2_wide_s2": 0.0,
        "zt_narrow_ohm": 9600.0,
        "a1_narrow_s": 1 / (2 * math.pi * 5e6),
        "a2_narrow_s2": 0.0,
        "supply_i_wide": 0.0,
        "supply_q_wide": 0.0,
        "supply_i_narrow": 0.0,
        "supply_q_narrow": 0.0,
    }
    for cell, units in zip(CELLS, UNITS):
        parameters[f"weight_{cell}"] = float(units)
    for line in range(8):
        parameters[f"rise_s_{line}"] = 0.0
        parameters[f"duty_{line}"] = 0.5
    parameters.update(changes)
    return parameters


def ideal_gain(parameters, narrow=False):
    """(2/pi) g in_div (7 + 10 cos 45) zt of an exact channel."""
    zt = parameters["zt_narrow_ohm" if narrow else "zt_wide_ohm"]
    return 2 / math.pi * parameters["gm_unit_s"] * parameters["in_div"] * (7 + 10 * math.cos(math.pi / 4)) * zt


def transimpedance_curve(path, zt, a1, a2, sign=-1):
    """The TIA bench's wrdata file of zt / (1 + a1 s + a2 s^2), 1 kHz to 1 GHz at 40 points a decade."""
    frequency = numpy.logspace(3, 9, 241)
    response = sign * zt / (1 + a1 * 2j * math.pi * frequency + a2 * (2j * math.pi * frequency) ** 2)
    rows = ["frequency zt_re zt_im"] + [f"{f:.12e} {z.real:.12e} {z.imag:.12e}" for f, z in zip(frequency, response)]
    path.write_text("\n".join(rows) + "\n")


def supply_curve(path, coupling_i, coupling_q, slope_i=0.0, slope_q=0.0):
    """The supply bench's wrdata file of c0 + c1 s for each path, from 1 Hz to 1 MHz."""
    frequency = numpy.logspace(0, 6, 31)
    rows = ["frequency vi_re vi_im vq_re vq_im"]
    rows += [f"{f:.12e} {coupling_i:.12e} {2 * math.pi * f * slope_i:.12e} {coupling_q:.12e} "
             f"{2 * math.pi * f * slope_q:.12e}" for f in frequency]
    path.write_text("\n".join(rows) + "\n")
