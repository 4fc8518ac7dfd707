"""Wall time of every simulation in a sign-off run, from the files that each run folder holds.

signoff gives every bench run a folder of its own, spec/BENCH/RUN, and writes its deck first and its
logs last, so a run's wall time is the span of its files' modification times. The table lists the
runs by the time they ended, counted from the first run's start, so its last lines are the tail that
holds the sign-off's end. Planted faults rerun their rows in faults/NAME/run and are listed there.

    python3 doc/run_times.py build/signoff/carvox
    python3 doc/run_times.py build/signoff/carvox --summary
"""

import argparse
import os
import sys
from pathlib import Path


class TimesError(Exception):
    pass


def span(folder):
    """First and last modification time of the files below a folder."""
    # A link is timed by itself, not by its target, because a run links the controller's .vvp,
    # which was built long before the run started.
    times = []
    for parent, _, names in os.walk(folder):
        for name in names:
            times.append(os.lstat(os.path.join(parent, name)).st_mtime)
    if not times:
        raise TimesError(f"{folder}: no files")
    return min(times), max(times)


def runs(folder):
    """(name, start, end) of every bench run and every fault, in seconds since the epoch."""
    root = Path(folder)
    spec = root / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec}: missing; run signoff first")
    found = []
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found.append((f"{bench.name} {run.name}", *span(run)))
    faults = root / "faults"
    if faults.is_dir():
        for fault in sorted(path for path in faults.iterdir() if path.is_dir()):
            found.append((f"fault {fault.name}", *span(fault)))
    if not found:
        raise TimesError(f"{spec}: no bench runs")
    return found


def table(found):
    origin = min(start for _, start, _ in found)
    lines = ["| run | start (s) | end (s) | wall (s) |", "|---|---|---|---|"]
    for name, start, end in sorted(found, key=lambda item: item[2]):
        lines.append(f"| {name} | {start - origin:.0f} | {end - origin:.0f} | {end - start:.0f} |")
    return "\n".join(lines)


def summary(found):
    """Wall time summed over each bench's runs, and its longest run, longest total first."""
    benches = {}
    for name, start, end in found:
        bench = name.split(" ")[0] if not name.startswith("fault ") else name
        total, longest, count = benches.get(bench, (0.0, 0.0, 0))
        benches[bench] = (total + end - start, max(longest, end - start), count + 1)
    origin = min(start for _, start, _ in found)
    finish = max(end for _, _, end in found)
    lines = ["| bench | runs | summed wall (s) | longest run (s) |", "|---|---|---|---|"]
    for bench, (total, longest, count) in sorted(benches.items(), key=lambda item: -item[1][0]):
        lines.append(f"| {bench} | {count} | {total:.0f} | {longest:.0f} |")
    lines.append(f"| all | {len(found)} | {sum(item[0] for item in benches.values()):.0f} | "
                 f"{finish - origin:.0f} from the first start to the last end |")
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="a sign-off run's folder, such as build/signoff/carvox")
    parser.add_argument("--summary", action="store_true", help="one line a bench instead of a run")
    options = parser.parse_args(arguments)
    try:
        found = runs(options.folder)
    except TimesError as error:
        print(f"run_times.py: error: {error}", file=sys.stderr)
        return 1
    print(summary(found) if options.summary else table(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
