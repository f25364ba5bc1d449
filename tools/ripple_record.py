"""Copies the figures of a `make ripple` run into the committed record, records/ripple_transistors.csv."""

import csv
import re
import subprocess
import sys
from pathlib import Path

from carmix.ripple import PATHS, RANGES

FIGURE = re.compile(r"^([a-z0-9_]+) = (\S+)$")
ELAPSED = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.]+)")
SOURCE = "transistors, whole channel with the extracted core (hr_core_merged.spice), tt"


def expected():
    names = [f"{kind}_{name}_{path}_{unit}" for name in RANGES for path in PATHS
             for kind, unit in (("psrr_1mhz", "db"), ("ripple_pp", "mv"))]
    return names + ["psrr_1mhz_db", "ripple_pp_mv"]


def unit(name):
    return {"db": "dB", "mv": "mV"}[name.rsplit("_", 1)[1]]


def figures(run):
    found = {}
    for number, line in enumerate((run / "post.log").read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            raise SystemExit(f"{run}/post.log:{number}: not a figure: {line!r}")
        found[match.group(1)] = float(match.group(2))
    missing = [name for name in expected() if name not in found]
    if missing:
        raise SystemExit(f"{run}/post.log lacks {', '.join(missing)}")
    return {name: found[name] for name in expected()}


def elapsed(run):
    found = ELAPSED.findall((run / "run.log").read_text(errors="replace"))
    if not found:
        raise SystemExit(f"{run}/run.log holds no elapsed time")
    return float(found[-1])


def check_source(run):
    """Refuse a run that did not simulate the extracted core at tt."""
    if "* hr_core, extracted by the project" not in (run / "cells.spice").read_text():
        raise SystemExit(f"{run}/cells.spice does not hold the extracted core")
    if not (run / "run.sp").read_text().startswith("* run at tt,"):
        raise SystemExit(f"{run}/run.sp is not a run at tt")


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m tools.ripple_record OUT_FOLDER RECORD_CSV")
    run = Path(argv[1]) / "spec" / "ripple" / "tt"
    check_source(run)
    values = figures(run)
    commit = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=12"], check=True,
                            capture_output=True, text=True).stdout.strip()
    made = f"make ripple at commit {commit}, written by tools/ripple_record.py"

    with open(argv[2], "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(("figure", "value", "unit", "source", "run"))
        for name, value in values.items():
            writer.writerow((name, f"{value:.6g}", unit(name), SOURCE, made))
        writer.writerow(("elapsed_s", f"{elapsed(run):.1f}", "s", "ngspice run log, both ranges", made))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
