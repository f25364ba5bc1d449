"""Sum of the ngspice runs' elapsed times in signoff run folders, per configuration and bench, from each run
log's 'Total elapsed time'. A run log without that line is reported and makes the exit status non-zero."""

import re
import sys
from collections import defaultdict
from pathlib import Path

PATTERN = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.]+)")


def bench_of(log, root):
    """The bench a run belongs to: the folder after the last 'spec' in its path, which also holds a command
    bench's own ngspice runs in their subfolders."""
    parts = log.relative_to(root).parts
    if "spec" in parts:
        return parts[len(parts) - 1 - parts[::-1].index("spec") + 1]
    return log.parent.parent.name


def main(argv):
    roots = [Path(folder) for folder in argv[1:]] or [Path("build/signoff/carmix")]
    per_bench = defaultdict(list)
    missing = []
    for root in roots:
        # every ngspice run folder holds its deck, run.sp, beside its log
        logs = sorted(deck.with_name("run.log") for deck in root.glob("**/run.sp"))
        if not logs:
            print(f"no run.log under {root}")
            return 1
        for log in logs:
            found = PATTERN.findall(log.read_text(errors="replace")) if log.exists() else []
            if not found:
                missing.append(log)
                continue
            per_bench[f"{root.name}/{bench_of(log, root)}"].append(float(found[-1]))
    total = 0.0
    for bench, times in sorted(per_bench.items()):
        total += sum(times)
        print(f"{bench:20s} {len(times):3d} runs {sum(times):9.1f} s  (longest {max(times):.1f} s)")
    print(f"{'all':20s} {sum(len(t) for t in per_bench.values()):3d} runs {total:9.1f} s = {total / 60:.1f} min")
    for log in missing:
        print(f"no elapsed time in {log}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
