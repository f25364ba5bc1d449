"""Records run outside CI on the model: spectra with blockers, the baseband gain curve, and the mismatch draws.

Each takes the model's parameters from a model_blocks run at one corner (signoff sim ... --out FOLDER) and
writes a small CSV file whose first line names its generator and the run it came from.
"""

import argparse
import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy

from carmix import model, reader
from carmix.reader import ReadError

GRID_HZ = 250e3
RECORD_S = 4e-6
SETTLE_S = 1e-6
EVERY = 16
WANTED_V = 10e-3
DRAWS = 1000
SEED = 1


def commit():
    found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=model.ROOT, capture_output=True, text=True)
    # the records themselves are left out, since one target writes several of them in turn
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!records"],
                           cwd=model.ROOT, capture_output=True, text=True).stdout.strip()
    if found.returncode != 0:
        raise ReadError("no git commit to name the run by")
    return found.stdout.strip() + ("+changes" if dirty else "")


def parameters_of(folder, corner="tt", side="pos", bench="model_blocks"):
    path = Path(folder) / "spec" / bench / corner / f"model_{side}" / "model.params"
    if not path.is_file():
        raise ReadError(f"{path}: no model parameters; run signoff sim with the {bench} bench first")
    return path


def read_parameters(path):
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 2:
            raise ReadError(f"{path}:{number}: not a name and a value")
        found[words[0]] = float(words[1])
    return found


def spectrum(folder, parameters_path, tones, narrow=0, name="spectrum"):
    """Complex amplitudes of vi and vq on the 250 kHz grid over a record after the model has settled."""
    table = model.run_model(folder, parameters_path, tones, SETTLE_S + RECORD_S, SETTLE_S, narrow=narrow,
                            every=EVERY, name=name)
    time = table["time"]
    step = EVERY / (reader.LO_HZ * model.STEPS)
    count = int(round(RECORD_S / step))
    if len(time) < count:
        raise ReadError(f"{name}: {len(time)} samples where the record needs {count}")
    frequency = numpy.fft.rfftfreq(count, step)
    amplitudes = {}
    for path in ("vi", "vq"):
        values = table[path][-count:]
        amplitudes[path] = 2 * numpy.fft.rfft(values) / count
    return frequency, amplitudes


def level_at(frequency, amplitudes, hz):
    index = int(round(hz / (frequency[1] - frequency[0])))
    if abs(frequency[index] - hz) > 1:
        raise ReadError(f"{hz:g} Hz is not on the record's grid")
    return [abs(amplitudes[path][index]) for path in ("vi", "vq")]


BLOCKERS = (
    ("3lo", 3, 1.5e6),
    ("5lo", 5, 2.0e6),
    ("7lo", 7, 2.5e6),
    ("out_of_band_12mhz", 1, 12e6),
    ("out_of_band_30mhz", 1, 30e6),
)
WANTED_OFFSET_HZ = 1e6


def spectra(folder, parameters_path):
    """The wanted tone at LO + 1 MHz beside blockers of the same amplitude, each read at its own baseband bin.

    A blocker at n LO + f folds to f, so every tone has its own bin. The rejection is the wanted tone's output
    over the blocker's, each per volt at the pins, on the worse path.
    """
    tones = [(reader.LO_HZ + WANTED_OFFSET_HZ, WANTED_V, 0.0)]
    tones += [(harmonic * reader.LO_HZ + offset, WANTED_V, 0.0) for _, harmonic, offset in BLOCKERS]
    frequency, amplitudes = spectrum(folder, parameters_path, tones)
    wanted = level_at(frequency, amplitudes, WANTED_OFFSET_HZ)
    rows = [("wanted", reader.LO_HZ + WANTED_OFFSET_HZ, WANTED_OFFSET_HZ, 20 * math.log10(min(wanted)), "")]
    for name, harmonic, offset in BLOCKERS:
        found = level_at(frequency, amplitudes, offset)
        rejection = min(reader.db(main / other) for main, other in zip(wanted, found))
        rows.append((name, harmonic * reader.LO_HZ + offset, offset, 20 * math.log10(max(found)), rejection))
    curve = [(hz, 20 * math.log10(max(abs(amplitudes["vi"][index]), abs(amplitudes["vq"][index]), 1e-12)))
             for index, hz in enumerate(frequency) if 0 < hz <= 40e6]
    return rows, curve


GAIN_OFFSETS_HZ = (0.25e6, 0.5e6, 1e6, 1.5e6, 2e6, 2.5e6, 3e6, 4e6, 5e6, 6e6, 8e6, 10e6, 15e6, 20e6)


def gain_curve(folder, parameters_path):
    """Conversion gain against baseband frequency in both ranges, tones at LO + f, worse path."""
    rows = []
    tones = [(reader.LO_HZ + offset, 1e-3, 0.0) for offset in GAIN_OFFSETS_HZ]
    for narrow, name in enumerate(model.RANGES):
        frequency, amplitudes = spectrum(folder, parameters_path, tones, narrow=narrow, name=f"gain_{name}")
        for offset in GAIN_OFFSETS_HZ:
            rows.append((name, offset, reader.db(min(level_at(frequency, amplitudes, offset)) / 1e-3)))
    return rows


def sample_folders(root, bench, pattern):
    folders = sorted((Path(root) / "spec" / bench).glob(pattern), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(folders) < 2:
        raise ReadError(f"{root}/spec/{bench}: fewer than two sample runs named {pattern}")
    return folders


def block_spread(root):
    """Sigma of each cell's weight and of each line's rise and duty over the sampled block runs."""
    weights = []
    for folder in sample_folders(root, "core", "tt_sample_*"):
        figures = model.figures_in((folder / "run.log").read_text(errors="replace"))
        unit = model.need(figures, "gm_unit_ms", folder)
        weights.append([model.need(figures, f"gm_{cell}_ms", folder) / unit for cell in model.CELLS])
    rises, duties = [], []
    for folder in sample_folders(root, "phase_gen", "tt_clock_sign_1_sample_*"):
        found = reader.phases(folder / "phase_gen_pos.txt")
        rises.append(found["rise_ps"] * 1e-12)
        duties.append(found["duty_pct"] / 100)
    weights = numpy.array(weights)
    lines = numpy.hstack([numpy.array(rises), numpy.array(duties)])
    return {
        "samples_core": len(weights),
        "samples_phase_gen": len(lines),
        "weight_deviation": weights - weights.mean(axis=0),
        "line_deviation": lines - lines.mean(axis=0),
        "weight": numpy.std(weights, axis=0, ddof=1),
        "rise": numpy.std(rises, axis=0, ddof=1),
        "duty": numpy.std(duties, axis=0, ddof=1),
    }


def correlated(generator, deviation):
    """A normal draw with the sample covariance of the rows of deviation (samples less their mean)."""
    return generator.standard_normal(len(deviation)) @ deviation / math.sqrt(len(deviation) - 1)


def montecarlo(folder, parameters_path, spread, draws=DRAWS, seed=SEED):
    """The model's rejection over draws of the blocks' measured spread.

    Each block is drawn on its own, with the covariance of its samples, because a line's rise and duty move
    together (an offset in its converter moves both edges), and independent draws would double the quad skew.
    """
    nominal = read_parameters(parameters_path)
    generator = numpy.random.default_rng(seed)
    results = []
    folder = Path(folder)
    for draw in range(draws):
        each = dict(nominal)
        weights = correlated(generator, spread["weight_deviation"])
        lines = correlated(generator, spread["line_deviation"])
        for index, cell in enumerate(model.CELLS):
            each[f"weight_{cell}"] += weights[index]
        for line in range(reader.LINES):
            each[f"rise_s_{line}"] += lines[line]
            each[f"duty_{line}"] += lines[reader.LINES + line]
        path = folder / "draw.params"
        model.write_parameters(path, each)
        figures = model.model_figures(folder, path)
        results.append((draw, figures["hr3_db"], figures["hr5_db"]))
    return results


def summary(values):
    values = numpy.array(values)
    return {"mean": float(numpy.mean(values)), "sigma": float(numpy.std(values, ddof=1)),
            "percentile_1": float(numpy.percentile(values, 1)), "worst": float(numpy.min(values))}


RIPPLE_VPP = 50e-3
RIPPLE_STOP_S = 2.5e-6


def ripple(folder, parameters_path):
    """The model's figures under the transistor record's square ripple, 25 mV either side of vdd, both ranges."""
    from carmix import ripple as ripple_reader

    figures = {}
    for narrow, name in enumerate(model.RANGES):
        model.run_model(folder, parameters_path, [], RIPPLE_STOP_S, 0.0, narrow=narrow, ripple=RIPPLE_VPP,
                        every=EVERY, name=f"ripple_{name}")
        found = ripple_reader.model(Path(folder) / f"ripple_{name}.txt", name)
        figures.update({key: value for key, value in found.items() if f"_{name}_" in key})
    return {**figures, **ripple_reader.summary(figures)}


def write(path, heading, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        out.write(f"# {heading}\n")
        writer = csv.writer(out)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def mismatch(folder):
    """Each sample's HR3 and HR5 from a sampled channel run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise ReadError(f"{path}: no such file; run make mismatch first")
    found = {}
    with open(path) as table:
        for row in csv.DictReader(table):
            if row["row"] in ("hr3_mismatch", "hr5_mismatch"):
                sample = int(row["where"].rsplit(" ", 1)[1])
                found.setdefault(sample, {})[row["row"]] = float(row["value"])
    rows = [(sample, each["hr3_mismatch"], each["hr5_mismatch"]) for sample, each in sorted(found.items())
            if len(each) == 2]
    if len(rows) < 2 or len(rows) != len(found):
        raise ReadError(f"{path}: fewer than two samples, or a sample without both rejections")
    return rows


def supply(folder):
    """Supply rejection against frequency of every sampled supply run, worse path, from supply_ac.txt."""
    runs = sorted((Path(folder) / "spec" / "supply").glob("*_narrow_*_sample_*"))
    if not runs:
        raise ReadError(f"{folder}/spec/supply: no sampled runs")
    rows = []
    for run in runs:
        corner, rest = run.name.split("_narrow_")
        narrow, sample = rest.split("_sample_")
        table = reader.load(run / "supply_ac.txt", ("frequency", "vi_re", "vi_im", "vq_re", "vq_im"))
        gain_i = numpy.hypot(table["vi_re"], table["vi_im"])
        gain_q = numpy.hypot(table["vq_re"], table["vq_im"])
        for frequency, worst_gain in zip(table["frequency"], numpy.maximum(gain_i, gain_q)):
            rows.append((corner, model.RANGES[int(narrow)], int(sample), float(frequency), reader.db(1 / worst_gain)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m carmix.records")
    parser.add_argument("record", choices=("spectra", "montecarlo", "mismatch", "supply", "ripple"))
    parser.add_argument("blocks", help="signoff sim output folder of the model_blocks bench, or of the sampled "
                        "channel or supply run for mismatch and supply")
    parser.add_argument("out", help="folder for the record's CSV files")
    parser.add_argument("--samples", help="signoff sim output folder of the sampled core and phase_gen runs")
    parser.add_argument("--work", default="build/records/model", help="folder for the model's own runs")
    parser.add_argument("--run", help="the run that made the input folder, where it was not this commit")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)
    work.mkdir(parents=True, exist_ok=True)
    out = Path(arguments.out)
    try:
        if arguments.record in ("mismatch", "supply"):
            run = arguments.run or f"signoff sim at commit {commit()}"
            made = (f"made by python3 -m carmix.records {arguments.record} from {arguments.blocks}, the output of "
                    f"{run} (extracted core)")
            if arguments.record == "mismatch":
                rows = mismatch(arguments.blocks)
                write(out / "mismatch.csv", made, ("sample", "hr3_db", "hr5_db"), rows)
            else:
                rows = supply(arguments.blocks)
                write(out / "supply_rejection.csv", made, ("corner", "range", "sample", "frequency_hz", "psr_db"),
                      rows)
            print(f"{len(rows)} rows")
            return 0
        bench = "model" if arguments.record == "ripple" else "model_blocks"
        parameters_path = parameters_of(arguments.blocks, bench=bench)
        made = (f"made by python3 -m carmix.records {arguments.record} at commit {commit()} from the model with the "
                f"tt block runs of {arguments.blocks} ({bench} bench, extracted core)")
        if arguments.record == "ripple":
            figures = ripple(work, parameters_path)
            write(out / "ripple_model.csv", made, ("figure", "value"), list(figures.items()))
            reader.print_figures(figures)
        elif arguments.record == "spectra":
            rows, curve = spectra(work, parameters_path)
            write(out / "spectra.csv", made, ("tone", "input_hz", "baseband_hz", "output_dbv", "rejection_db"), rows)
            write(out / "spectrum.csv", made, ("baseband_hz", "output_dbv"), curve)
            write(out / "gain_curve.csv", made, ("range", "baseband_hz", "gain_db"), gain_curve(work, parameters_path))
            for row in rows:
                print(f"{row[0]}: {row[3]:.2f} dBV" + (f", rejection {row[4]:.2f} dB" if row[4] != "" else ""))
        else:
            if not arguments.samples:
                raise ReadError("montecarlo needs --samples")
            spread = block_spread(arguments.samples)
            results = montecarlo(work, parameters_path, spread)
            made += (f", drawn with the covariance of {spread['samples_core']} core and {spread['samples_phase_gen']} "
                     f"phase generator samples in {arguments.samples}, {DRAWS} draws, seed {SEED}")
            write(out / "montecarlo.csv", made, ("draw", "hr3_db", "hr5_db"), results)
            rows = []
            for index, name in ((1, "hr3_db"), (2, "hr5_db")):
                found = summary([result[index] for result in results])
                rows.append((name, found["mean"], found["sigma"], found["percentile_1"], found["worst"]))
                print(f"{name}: mean {found['mean']:.2f}, sigma {found['sigma']:.2f}, "
                      f"1 % point {found['percentile_1']:.2f}, worst {found['worst']:.2f}")
            sigmas = [(f"weight_{cell}", float(value)) for cell, value in zip(model.CELLS, spread["weight"])]
            sigmas += [(f"rise_s_{line}", float(value)) for line, value in enumerate(spread["rise"])]
            sigmas += [(f"duty_{line}", float(value)) for line, value in enumerate(spread["duty"])]
            write(out / "montecarlo_summary.csv", made, ("figure", "mean", "sigma", "percentile_1", "worst"), rows)
            write(out / "montecarlo_spread.csv", made, ("parameter", "sigma"), sigmas)
    except (ReadError, model.BenchError) as error:
        print(f"carmix.records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
