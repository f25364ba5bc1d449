"""The datasheet's curves as small PNG files, from the committed records and a sign-off run's values.csv.

    python3 doc/plots.py RECORDS VALUES OUT
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 110


def table(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plots: {path}: no such file")
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"plots: {path}: no rows")
    return rows


def source(path):
    first = Path(path).read_text().splitlines()[0]
    return first.lstrip("# ").strip()


def values(path):
    found = {}
    for row in table(path):
        found[(row["row"], row["where"])] = float(row["value"])
    return found


def figure():
    fig, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    return fig, axes


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def gain(records, found, out):
    rows = table(records / "gain_curve.csv")
    fig, axes = figure()
    for name, colour in (("wide", "#1f5fbf"), ("narrow", "#bf3f1f")):
        points = [(float(row["baseband_hz"]) / 1e6, float(row["gain_db"])) for row in rows if row["range"] == name]
        axes.plot(*zip(*points), color=colour, label=f"{name} range, model")
    marks = [("function", "tt", "wide range at the LO, transistors"),
             ("conversion_gain_narrow", "tt", "narrow range at the LO, transistors")]
    for (row, where, label), colour in zip(marks, ("#1f5fbf", "#bf3f1f")):
        if (row, where) in found:
            axes.plot([0.25], [found[(row, where)]], "o", color=colour, markerfacecolor="none", label=label)
    if ("bandwidth_wide", "tt") in found and ("function", "tt") in found:
        axes.plot([found[("bandwidth_wide", "tt")]], [found[("function", "tt")] - 3], "s", color="#1f5fbf",
                  markerfacecolor="none", label="wide -3 dB point, transistors")
    axes.set_xscale("log")
    axes.set_xlabel("baseband frequency (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, tt", fontsize=10)
    axes.legend(fontsize=7)
    save(fig, out / "gain_curve.png")


def rejection(records, out):
    transistors = table(records / "mismatch.csv")
    draws = table(records / "montecarlo.csv")
    fig, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]), dpi=DPI, sharey=False)
    for axes, key, name in ((left, "hr3_db", "HR3"), (right, "hr5_db", "HR5")):
        axes.grid(True, color="#dddddd", linewidth=0.6)
        model = [float(row[key]) for row in draws]
        measured = [float(row[key]) for row in transistors]
        low = min(min(model), min(measured), 30) - 2
        high = max(max(model), max(measured)) + 2
        bins = [low + (high - low) * index / 40 for index in range(41)]
        axes.hist(model, bins=bins, density=True, color="#9fb7df", label=f"model, {len(model)} draws")
        axes.hist(measured, bins=bins, density=True, histtype="step", color="#bf3f1f", linewidth=1.5,
                  label=f"transistors, {len(measured)} samples")
        axes.axvline(30, color="black", linewidth=0.8, linestyle="--")
        axes.set_xlabel(f"{name} (dB)")
        axes.set_yticks([])
        axes.legend(fontsize=6)
    fig.suptitle("Rejection over mismatch, tt, wide range", fontsize=10)
    save(fig, out / "rejection_mismatch.png")


def supply(records, out):
    rows = table(records / "supply_rejection.csv")
    fig, axes = figure()
    colours = {"tt": "#1f5fbf", "slow_cold": "#1f8f3f", "fast_hot": "#bf3f1f"}
    for corner, colour in colours.items():
        for name, style in (("wide", "-"), ("narrow", "--")):
            worst = {}
            for row in rows:
                if row["corner"] == corner and row["range"] == name:
                    frequency = float(row["frequency_hz"])
                    worst[frequency] = min(worst.get(frequency, 1e9), float(row["psr_db"]))
            if worst:
                axes.plot(sorted(worst), [worst[key] for key in sorted(worst)], style, color=colour,
                          label=f"{corner}, {name}")
    axes.axhline(40, color="black", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("supply rejection (dB)")
    axes.set_title("Supply rejection, worst of 5 samples, worse path", fontsize=10)
    axes.legend(fontsize=6, ncol=2)
    save(fig, out / "supply_rejection.png")


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 doc/plots.py RECORDS VALUES OUT")
    records, found, out = Path(argv[1]), values(argv[2]), Path(argv[3])
    gain(records, found, out)
    rejection(records, out)
    supply(records, out)


if __name__ == "__main__":
    main(sys.argv)
