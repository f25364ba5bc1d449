"""The model bench: block runs at one corner, the model's parameters from them, and the model's figures.

signoff runs it as a command in the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set.
Each block deck is run as signoff runs a deck: the corner's header lines, then `.include cells.spice` with the
bench's cells, then the deck with its own includes written in, except the listed cells' schematics.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from carmix import reader
from carmix.reader import ReadError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "build" / "model" / "Vcarmix_channel_tb"
CELLS = ("im45", "i0", "ip45", "q45", "q90", "q135")
LISTED = ("hr_core", "gm_network", "phase_gen", "tia", "bias")
RANGES = ("wide", "narrow")
STEPS = 256
TONE_V = 10e-3
SETTLE_S = 500e-9
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class BenchError(Exception):
    pass


def compose(deck, header, netlist, folder, params=None):
    """Write folder/run.sp from a bench deck, and folder/cells.spice from the bench's netlist."""
    deck = Path(deck)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / "cells.spice")
    skipped = {(ROOT / "circuits" / f"{cell}.spice").resolve() for cell in LISTED}
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    body = []

    def expand(lines, base, depth):
        if depth > 8:
            raise BenchError(f"{deck}: includes nest deeper than 8")
        for line in lines:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if keyword == ".include":
                target = (base / words[1].strip("'\"")).resolve()
                if target in skipped:
                    continue
                if not target.is_file():
                    raise BenchError(f"{deck}: no such include {target}")
                expand(target.read_text().splitlines(), target.parent, depth + 1)
            else:
                # overrides go in again before the control block, so that they follow the deck's own .param
                if keyword == ".control":
                    body.extend(overrides)
                body.append(line)

    lines = deck.read_text().splitlines()
    expand(lines[1:], deck.parent, 0)
    # the title goes in as a comment, because the replaying decks include the head of run.sp in a second circuit
    text = [f"* {lines[0]}"] + Path(header).read_text().splitlines() + ["", ".include cells.spice"] + overrides + body
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    return folder / "run.sp"


def simulate(folder):
    """Run folder/run.sp in ngspice; any error line or exit status fails. Returns the printed figures."""
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if "error" in line.lower()]
    if status != 0 or errors:
        raise BenchError(f"{folder}/run.log: ngspice exit status {status}; {' | '.join(errors[:3])}")
    if "Total elapsed time" not in text:
        raise BenchError(f"{folder}/run.log: the run did not finish")
    return figures_in(text)


def figures_in(text):
    """The "name = value" figures that a run log prints."""
    figures = {}
    for line in text.splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def need(figures, name, where):
    if name not in figures or not math.isfinite(figures[name]):
        raise BenchError(f"{where}: no figure {name}")
    return figures[name]


def second_order(path):
    """zt, a1 and a2 of zt / (1 + a1 s + a2 s^2), fitted to a transimpedance curve up to three times its corner."""
    table = reader.load(path, ("frequency", "zt_re", "zt_im"), least=10)
    response = table["zt_re"] + 1j * table["zt_im"]
    frequency = table["frequency"]
    low = response[0]
    if abs(low) <= 0 or frequency[0] > 1e4:
        raise ReadError(f"{path}: no low-frequency transimpedance")
    below = numpy.nonzero(abs(response) < abs(low) / math.sqrt(2))[0]
    if not len(below):
        raise ReadError(f"{path}: the transimpedance never falls 3 dB")
    corner = frequency[below[0]]
    inside = frequency <= 3 * corner
    omega = 2 * math.pi * frequency[inside]
    residue = low / response[inside] - 1
    a1 = float(numpy.sum(residue.imag * omega) / numpy.sum(omega ** 2))
    a2 = float(-numpy.sum(residue.real * omega ** 2) / numpy.sum(omega ** 4))
    if a1 <= 0:
        raise ReadError(f"{path}: a fitted first-order term of {a1:g} s")
    return abs(low), a1, max(a2, 0.0)


def supply_coupling(path):
    """Each path's differential output per volt of vdd at the lowest frequency, as a real part and a slope.

    The parked channel couples vdd to its differential outputs mostly through capacitance, so the coupling is
    taken as c0 + c1 s from the lowest point, and the TIA's poles shape it above. Up to 100 kHz this reads within
    about 2 dB of the supply deck, and at 1 MHz about 5 dB high, where the deck's own response bends.
    """
    table = reader.load(path, ("frequency", "vi_re", "vi_im", "vq_re", "vq_im"), least=2)
    omega = 2 * math.pi * table["frequency"][0]
    return (float(table["vi_re"][0]), float(table["vi_im"][0]) / omega,
            float(table["vq_re"][0]), float(table["vq_im"][0]) / omega)


def block_parameters(folder, header, netlist, supply=True, sides=("pos", "neg")):
    """Run the block decks and return the model's parameters for each clock sign.

    Without supply, the supply deck is not run and the model's supply coupling stays at its default of zero,
    which no figure of a run without ripple depends on.
    """
    folder = Path(folder)
    core = simulate(compose(ROOT / "benches/core.sp", header, netlist, folder / "core").parent)
    unit = simulate(compose(ROOT / "benches/gm_unit.sp", header, netlist, folder / "gm_unit").parent)
    simulate(compose(ROOT / "benches/tia.sp", header, netlist, folder / "tia").parent)
    couplings = {}
    for index, name in enumerate(RANGES if supply else ()):
        part = folder / f"supply_{name}"
        figures = simulate(compose(ROOT / "benches/supply.sp", header, netlist, part, {"narrow": index}).parent)
        if need(figures, "park_ok", part) != 1:
            raise BenchError(f"{part}: the ring is not parked")
        couplings[name] = supply_coupling(part / "supply_ac.txt")
    lines = {}
    for sign, side in ((1, "pos"), (-1, "neg")):
        if side not in sides:
            continue
        part = folder / f"phase_gen_{side}"
        simulate(compose(ROOT / "benches/phase_gen.sp", header, netlist, part, {"clock_sign": sign}).parent)
        lines[side] = reader.phases(part / f"phase_gen_{side}.txt")

    common = {
        "lo_hz": reader.LO_HZ,
        "vdd": float(os.environ.get("SIGNOFF_VDD", "nan")),
        "in_div": need(unit, "in_div", "gm_unit"),
        "gm_unit_s": need(unit, "gm_unit_ms", "gm_unit") * 1e-3,
    }
    if not math.isfinite(common["vdd"]):
        raise BenchError("SIGNOFF_VDD is not set")
    core_unit = need(core, "gm_unit_ms", "core")
    for cell in CELLS:
        common[f"weight_{cell}"] = need(core, f"gm_{cell}_ms", "core") / core_unit
    for index, name in enumerate(RANGES):
        zt, a1, a2 = second_order(folder / "tia" / f"tia_zt_{index}.txt")
        common[f"zt_{name}_ohm"] = zt
        common[f"a1_{name}_s"] = a1
        common[f"a2_{name}_s2"] = a2
        if supply:
            (common[f"supply_i_{name}"], common[f"supply_slope_i_{name}_s"],
             common[f"supply_q_{name}"], common[f"supply_slope_q_{name}_s"]) = couplings[name]

    parameters = {}
    for side, found in lines.items():
        each = dict(common)
        for line in range(reader.LINES):
            each[f"rise_s_{line}"] = found["rise_ps"][line] * 1e-12
            each[f"duty_{line}"] = found["duty_pct"][line] / 100
        parameters[side] = each
    return parameters


def write_parameters(path, parameters):
    with open(path, "w") as out:
        for name, value in parameters.items():
            out.write(f"{name} {value:.12g}\n")


def run_model(folder, parameters_path, tones, stop, start, narrow=0, ripple=0.0, every=1, name="run"):
    """One model run; returns its output table (time, vdd, vi, vq) from start on."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL} is missing: run make model")
    folder = Path(folder).resolve()
    parameters_path = Path(parameters_path).resolve()
    tone_path = folder / f"{name}.tones"
    tone_path.write_text("".join(f"{hz:.12g} {amp:.12g} {deg:.12g}\n" for hz, amp, deg in tones))
    out = folder / f"{name}.txt"
    command = [str(MODEL), f"+params={parameters_path}", f"+tones={tone_path}", f"+stop={stop:.12g}",
               f"+from={start:.12g}", f"+out={out}", f"+narrow={narrow}", f"+ripple={ripple:.12g}",
               f"+every={every}"]
    with open(folder / f"{name}.log", "w") as log:
        status = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not out.is_file():
        raise BenchError(f"{folder}/{name}.log: the model stopped with status {status}")
    return reader.load(out, ("time", "vdd", "vi", "vq"))


def model_settled(folder, parameters_path, harmonic, phase, narrow=0):
    """Settled I and Q outputs of the model under one tone, averaged over whole LO periods, and the amplitude."""
    period = 1 / reader.LO_HZ
    stop = SETTLE_S + reader.WINDOW_PERIODS * period
    table = run_model(folder, parameters_path, [(harmonic * reader.LO_HZ, TONE_V, phase)], stop,
                      stop - reader.WINDOW_PERIODS * period - 2 * period / STEPS, narrow=narrow,
                      name=f"{RANGES[narrow]}_h{harmonic}_{phase}")
    start, end = reader.window(table["time"])
    return (reader.average(table["time"], table["vi"], start, end),
            reader.average(table["time"], table["vq"], start, end), TONE_V)


def model_figures(folder, parameters_path, harmonics=(1, 3, 5), ranges=(0,)):
    """Gain of each range, and rejection in the wide range, each the worse path."""
    figures = {}
    for narrow in ranges:
        # rejection in the wide range only
        tones = harmonics if narrow == 0 else (1,)
        found = {f"h{harmonic}_{phase}": model_settled(folder, parameters_path, harmonic, phase, narrow)
                 for harmonic in tones for phase in (0, 90)}
        reader.check_sense(found)
        gains = {harmonic: reader.path_gains(found, f"h{harmonic}") for harmonic in tones}
        figures[f"gain_{RANGES[narrow]}_db"] = reader.db(reader.worst(gains[1]))
        for harmonic in (tone for tone in tones if tone != 1):
            figures[f"hr{harmonic}_db"] = reader.worst(
                reader.db(main / other) for main, other in zip(gains[1], gains[harmonic]))
    return figures


def transistor_gain(folder, header, netlist):
    """Wide-range gain of the transistors: one whole-channel run, and the lo tone replayed at 0 and 90 degrees."""
    part = Path(folder) / "channel"
    simulate(compose(ROOT / "benches/model_gain.sp", header, netlist, part).parent)
    found = reader.settled(part, "model", ("h1_0", "h1_90"), marks=("mark",), base_marks=("duty_trim",))
    reader.check_sense(found)
    return reader.db(reader.worst(reader.path_gains(found, "h1")))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carmix.model")
    parser.add_argument("--blocks-only", action="store_true",
                        help="the block runs and the model alone, without the transistors' gain")
    arguments = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"carmix.model: {missing} is not set", file=sys.stderr)
        return 1
    try:
        # The model bench compares gain at 51 % and +10 mV alone, so it leaves the other sign to model_blocks.
        sides = ("pos", "neg") if arguments.blocks_only else ("pos",)
        parameters = block_parameters(folder / "blocks", header, netlist, supply=not arguments.blocks_only,
                                      sides=sides)
        printed = {}
        for side, each in parameters.items():
            model_folder = folder / f"model_{side}"
            model_folder.mkdir(exist_ok=True)
            path = model_folder / "model.params"
            write_parameters(path, each)
            figures = model_figures(model_folder, path, ranges=(0, 1) if side == "pos" else (0,))
            for name, value in figures.items():
                printed[f"{name.removesuffix('_db')}_{side}_db"] = value
        printed["gain_wide_db"] = printed["gain_wide_pos_db"]
        printed["gain_narrow_db"] = printed["gain_narrow_pos_db"]
        printed["hr3_db"] = min(value for name, value in printed.items() if name.startswith("hr3_"))
        printed["hr5_db"] = min(value for name, value in printed.items() if name.startswith("hr5_"))
        if not arguments.blocks_only:
            transistors = transistor_gain(folder, header, netlist)
            printed["transistor_gain_wide_db"] = transistors
            printed["gain_error_db"] = abs(printed["gain_wide_db"] - transistors)
    except (BenchError, ReadError) as error:
        print(f"carmix.model: {error}", file=sys.stderr)
        return 1
    reader.print_figures(printed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
