"""Wrdata files of an ideal channel with known gains, for the reader's tests."""

import math

import numpy

from carmix.reader import LO_HZ

STEP = 10e-12
SETTLE = 10e-9


def _write(path, columns):
    names = list(columns)
    table = numpy.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def _time(stop):
    return numpy.arange(0, stop + STEP / 2, STEP)


def _outputs(time, level_i, level_q, offset=(3e-3, -2e-3)):
    """Outputs that settle exponentially to their levels, with LO ripple that averages out over whole periods."""
    rise = 1 - numpy.exp(-time / SETTLE)
    ripple = 0.01 * numpy.sin(2 * math.pi * 2 * LO_HZ * time)
    return offset[0] + level_i * rise + ripple, offset[1] + level_q * rise - ripple


def channel_run(path, harmonic=0, phase=0.0, amplitude=0.01, gain_i=20.0, gain_q=20.0, sense=-1,
                stop=200e-9, power=15e-3, offset=(3e-3, -2e-3)):
    """One transient: a tone at harmonic x LO with the given phase, or no tone for harmonic 0.

    gain_i and gain_q are the paths' conversion gains at that harmonic. sense = -1 is the rotation of a correct
    channel at the LO, and +1 that of swapped outputs. offset is each path's output offset.
    """
    time = _time(stop)
    angle = math.radians(phase)
    if harmonic:
        level_i, level_q = gain_i * amplitude * math.cos(angle), sense * gain_q * amplitude * math.sin(angle)
        tone = amplitude * numpy.sin(2 * math.pi * harmonic * LO_HZ * time + angle)
    else:
        level_i = level_q = 0.0
        tone = numpy.zeros_like(time)
    vi, vq = _outputs(time, level_i, level_q, offset)
    # mark stands for the replayed circuit's marker node and duty_trim for the whole channel's trim node
    _write(path, {"time": time, "vi": vi, "vq": vq, "vin": tone, "psup": numpy.full_like(time, power),
                  "mark": numpy.ones_like(time), "duty_trim": numpy.full_like(time, 1.0)})


def runs(folder, stem, gain_i=20.0, gain_q=20.0, hr3=(0.2, 0.2), hr5=(0.1, 0.1), sense=-1, sense3=1, power=15e-3):
    """The runs of one clock sign: the whole channel with no tone, then with the LO replayed no tone and the LO,
    3LO and 5LO at 0 and 90 degrees."""
    channel_run(folder / f"{stem}_full.txt", power=power, stop=205e-9)
    channel_run(folder / f"{stem}_none.txt", power=0.0)
    for phase in (0, 90):
        channel_run(folder / f"{stem}_h1_{phase}.txt", 1, phase, gain_i=gain_i, gain_q=gain_q, sense=sense, power=power)
        channel_run(folder / f"{stem}_h3_{phase}.txt", 3, phase + 17, gain_i=hr3[0], gain_q=hr3[1], sense=sense3)
        channel_run(folder / f"{stem}_h5_{phase}.txt", 5, phase - 40, gain_i=hr5[0], gain_q=hr5[1], sense=-sense3)


def channel_folder(folder, ratio=(4.0, 4.0), negative=None, **options):
    """Every file of the channel deck, alike at both clock signs unless negative gives the -1 sign's own options."""
    runs(folder, "channel_pos", **options)
    runs(folder, "channel_neg", **{**options, **(negative or {})})
    for name, scale in ((0, (1.0, 1.0)), (1, ratio)):
        _write(folder / f"channel_zt_{name}.txt", {"frequency": numpy.array([1e5, 1e5]),
                                                   "zi": 2400.0 * scale[0] * numpy.ones(2),
                                                   "zq": 2400.0 * scale[1] * numpy.ones(2)})


def function_folder(folder, gain_i=20.0, gain_q=20.0, sense=-1, hr3=(0.2, 0.2), replay_error=(0.2e-3, 0.1e-3)):
    """The function deck's files: the whole channel with no tone for 205 ns, then with the LO at 0 and 90 degrees
    and 3LO at 0 degrees, and the replayed 3LO run, whose outputs differ from the whole channel's by
    replay_error."""
    channel_run(folder / "function_none.txt", stop=205e-9)
    for phase in (0, 90):
        channel_run(folder / f"function_h1_{phase}.txt", 1, phase, gain_i=gain_i, gain_q=gain_q, sense=sense)
    channel_run(folder / "function_h3_0.txt", 3, 17, gain_i=hr3[0], gain_q=hr3[1])
    channel_run(folder / "function_replayed_h3_0.txt", 3, 17, gain_i=hr3[0], gain_q=hr3[1],
                offset=(3e-3 + replay_error[0], -2e-3 + replay_error[1]))


def bandwidth_folder(folder, corner_hz=(4e6, 4e6), gain=20.0, amplitude=0.01):
    """The bandwidth deck's files for one-pole baseband responses with the given corners."""
    channel_run(folder / "bandwidth_none.txt")
    for phase in (0, 90):
        channel_run(folder / f"bandwidth_h1_{phase}.txt", 1, phase, gain_i=gain, gain_q=gain)
    for index, (offset, stop) in enumerate(((2.5e6, 720e-9), (5e6, 520e-9)), start=1):
        time = _time(stop)
        time = time[time > 300e-9]
        levels = [gain / math.sqrt(1 + (offset / corner) ** 2) for corner in corner_hz]
        beat = 2 * math.pi * offset * time
        vi, vq = _outputs(time, 0, 0)
        _write(folder / f"bandwidth_off{index}.txt", {
            "time": time, "vi": vi + levels[0] * amplitude * numpy.cos(beat + 0.3),
            "vq": vq - levels[1] * amplitude * numpy.sin(beat + 0.3),
            "vin": amplitude * numpy.sin(2 * math.pi * (LO_HZ + offset) * time), "mark": numpy.ones_like(time)})


def phase_run(path, shift=0.0, quads=(0.0, 0.0, 0.0, 0.0), lines=(0.0,) * 8, duty=0.5, highs=None,
              order=tuple(range(8)), supply=1.8, current=3.3e-3, edge=40e-12, start=60e-9, stop=90e-9, step=5e-12):
    """The phase generator deck's lines: line k rises k eighths of an LO period after lo0, quad k's lines
    (k and k+4) are moved by quads[k], line k by lines[k] and the odd lines by shift more, and order[k] names the
    line written as k. duty is one duty cycle or one a line, and highs gives each line's high level in place
    of the supply."""
    period = 1 / LO_HZ
    duties = numpy.broadcast_to(duty, (8,))
    levels = numpy.full(8, supply) if highs is None else numpy.asarray(highs)
    time = numpy.arange(start, stop + step / 2, step)
    columns = {"time": time, "supply": numpy.full_like(time, supply), "isup": numpy.full_like(time, -current)}
    for line in range(8):
        source = order[line]
        delay = source * period / 8 + quads[source % 4] + lines[source] + (shift if source % 2 else 0.0)
        phase = numpy.mod(time - delay, period)
        high = duties[source] * period
        level = numpy.clip(phase / edge, 0, 1) * (phase < high) + numpy.clip(1 - (phase - high) / edge, 0, 1) * (phase >= high)
        columns[f"line{line}"] = levels[source] * level
    _write(path, columns)


def phase_folder(folder, negative=None, **options):
    """The files of the phase generator deck's runs at both clock signs, alike unless negative gives the -1
    sign's own options."""
    phase_run(folder / "phase_gen_pos.txt", **options)
    phase_run(folder / "phase_gen_neg.txt", **{**options, **(negative or {})})
