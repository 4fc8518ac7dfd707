"""Results tables of the README and of the crossings notes, from the figures that runs leave.

Reads the [[spec]] rows of a configuration (and the files it includes), the run's spec/values.csv
(one line a figure: row, where, value, unit, netlist) and its spec/table.md (the judged statistic and
status of each row), and prints a Markdown table: each row's limit, its figure at tt, ss and ff or
over its mismatch samples, the netlist that gave it, and its status as the run judged it. The netlist
is read from the cells that each bench's runs simulated: every cell that signoff extracted from its
layout is named, or "drawn cells extracted" where all six drawn cells were, and the other cells are
schematics. Figures of the
model bench read "model", whatever cells its block simulations used.

    python3 doc/results_table.py signoff/carvox.toml build/signoff/carvox/spec

With --crossings, the folder is that of `make crossings`, and the table has one column a crossing.
With --cpu, the table is the CPU time a sample period that the long benches of the run printed.
"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")
CROSSINGS = (("ss", "ss, -40 C, 1.62 V"), ("ff vdd=1.62", "ff, 85 C, 1.62 V"),
             ("ss_rc_low", "ss, low R and C"), ("ff_rc_high", "ff, high R and C"),
             ("ff_cold", "ff, -40 C, 1.98 V"))
DRAWN = ("ota", "bootstrap", "comparator", "int1_bank", "int2_bank", "adder")
EXTRACTED = "drawn cells extracted, rest schematic"
MODEL_BENCH = "model"


class TableError(Exception):
    pass


def spec_rows(config):
    """The [[spec]] rows in file order, included files first."""
    path = Path(config)
    if not path.is_file():
        raise TableError(f"{config}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{config}: {error}") from None
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += spec_rows(include)
    return rows + data.get("spec", [])


def number(text):
    value = float(text)
    return f"{value:.3g}" if abs(value) < 1e4 else f"{value:.3e}"


def read_values(folder):
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: missing; run signoff first")
    values = {}
    with path.open(newline="") as file:
        reader = csv.DictReader(file)
        needed = {"row", "where", "value", "netlist"}
        if not reader.fieldnames or not needed <= set(reader.fieldnames):
            raise TableError(f"{path}: expected the columns {', '.join(sorted(needed))}")
        for line in reader:
            try:
                float(line["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: row {line['row']} at {line['where']}: "
                                 f"unreadable value {line['value']!r}") from None
            values.setdefault(line["row"], []).append(line)
    return values


def cells_of(line):
    """The cells of a Markdown table line; a pipe escaped with a backslash stays in its cell."""
    inner = line.strip()
    inner = inner[1:] if inner.startswith("|") else inner
    inner = inner[:-1] if inner.endswith("|") and not inner.endswith("\\|") else inner
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]


def read_status(folder):
    """Worst figure and status of each row of table.md, keyed by its description."""
    path = Path(folder) / "table.md"
    if not path.is_file():
        raise TableError(f"{path}: missing; run signoff first")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("| Row |"):
        raise TableError(f"{path}: no table header")
    header = cells_of(lines[0])
    status = {}
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise TableError(f"{path}: unparsed line {line!r}")
        entry = dict(zip(header, cells))
        status[entry["Row"]] = entry
    return status


def netlist(folders, bench):
    """What a bench simulated, from the cells of its runs in the given spec folders."""
    if bench == MODEL_BENCH:
        return "model"
    kinds = set()
    for folder in folders:
        for cells in sorted(Path(folder).glob(f"{bench}/*/cells.spice")):
            drawn = re.findall(r"(?m)^\* (\w+), extracted by Magic$", cells.read_text())
            kinds.add(extracted_label(drawn))
    if not kinds:
        return "no run"
    if len(kinds) > 1:
        raise TableError(f"bench {bench}: its runs simulated different netlists")
    return kinds.pop()


def extracted_label(drawn):
    if not drawn:
        return "schematic"
    if set(drawn) >= set(DRAWN):
        return EXTRACTED
    return "extracted " + ", ".join(sorted(set(drawn))) + "; rest schematic"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")
    if row.get("samples"):
        statistic = row.get("statistic", "every sample")
        text += f" ({statistic}, {row['samples']} seeds)"
    if row.get("stretch"):
        text += ", stretch"
    return text


def table(config, folder):
    rows = spec_rows(config)
    values = read_values(folder)
    status = read_status(folder)
    descriptions = [row.get("about", row["name"]) for row in rows]
    out = ["| row | limit | tt | ss | ff | netlist | status |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row["name"]
        lines = values.get(name, [])
        description = row.get("about", name)
        entry = status.get(description, {})
        state = entry.get("Status", "not run")
        if descriptions.count(description) > 1:
            # table.md names rows by their description, so a shared one cannot be told apart
            entry, state = {}, "see table.md: description shared with another row"
        bench = row["figure"].split(".")[0]
        kind = netlist([folder], bench) if lines else "no run"
        cells = []
        if row.get("samples"):
            # Every sample's figure, or the statistic alone where the run printed only that
            figures = [float(line["value"]) for line in lines]
            if not figures:
                text = "not run"
            elif row.get("statistic"):
                text = "; ".join(f"{number(line['value'])} ({line['where']})" for line in lines)
            else:
                text = f"{len(figures)} seeds at tt, {number(min(figures))} to {number(max(figures))}"
            cells = [text, "", ""]
        else:
            for corner in CORNERS:
                figures = [number(line["value"]) for line in lines
                           if line["where"] == corner or line["where"].startswith(corner + " ")]
                cells.append(", ".join(figures) if figures else "")
            others = [f"{number(line['value'])} at {line['where']}" for line in lines
                      if line["where"].split(" ")[0] not in CORNERS]
            if others:
                cells[0] = "; ".join(filter(None, [cells[0]] + others))
            if not lines:
                cells[0] = "not run"
        out.append(f"| {name} | {limit(row)} | " + " | ".join(cells) + f" | {kind} | {state} |")
    return "\n".join(out)


def crossings(config, folder):
    """One column a crossing, from every run folder of make crossings; misses in bold."""
    rows = spec_rows(config)
    folders = sorted(path.parent for path in Path(folder).glob("*/spec/values.csv"))
    if not folders:
        raise TableError(f"{folder}: no run folders with spec/values.csv; run make crossings first")
    values = {}
    for spec in folders:
        for name, lines in read_values(spec).items():
            values.setdefault(name, []).extend((line, spec) for line in lines)
    head = "| row | limit | " + " | ".join(title for _, title in CROSSINGS) + " | netlist |"
    out = [head, "|---" * (len(CROSSINGS) + 3) + "|"]
    for row in rows:
        lines = values.get(row["name"], [])
        if not lines:
            continue
        cells = []
        for where, _ in CROSSINGS:
            figures = [float(line["value"]) for line, _ in lines if line["where"] == where]
            text = []
            for value in figures:
                missed = ("max" in row and value > row["max"]) or ("min" in row and value < row["min"])
                text.append(f"**{number(value)}**" if missed else number(value))
            cells.append(", ".join(text))
        bench = row["figure"].split(".")[0]
        kind = netlist(sorted({spec for _, spec in lines}), bench)
        out.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells) + f" | {kind} |")
    return "\n".join(out)


# Long benches and the periods each simulates, in the order of the table
CPU_BENCHES = (("modulator_cpu", 20), ("modulator_dc", 160), ("modulator_dc_negative", 160),
               ("modulator_sine", 415), ("overload", 256))


def cpu(folder):
    """CPU seconds a sample period, as each run's cpu_time.py printed it, one line a bench."""
    pattern = re.compile(r"^cpu_per_period_s = (\S+)$", re.M)
    out = ["| run | tt | ss | ff |", "|---|---|---|---|"]
    for bench, periods in CPU_BENCHES:
        runs = {}
        for run in sorted(Path(folder).glob(f"{bench}/*/")):
            logs = [run / name for name in ("post.log", "command.log") if (run / name).is_file()]
            found = [match for log in logs for match in pattern.findall(log.read_text())]
            if len(found) != 1:
                raise TableError(f"{run}: expected one cpu_per_period_s line, found {len(found)}")
            runs[run.name] = float(found[0])
        if not runs:
            raise TableError(f"{folder}: no runs of {bench}")
        cells = [f"{runs[corner]:.2f} s" if corner in runs else "" for corner in CORNERS]
        out.append(f"| `{bench}`, {periods} periods | " + " | ".join(cells) + " |")
        samples = [value for name, value in runs.items() if "_sample_" in name]
        if samples:
            out.append(f"| `{bench}`, {len(samples)} mismatch seeds at tt | "
                       f"{min(samples):.2f} to {max(samples):.2f} s | | |")
    return "\n".join(out)


def main(arguments):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config", help="sign-off configuration, for example signoff/carvox.toml")
    parser.add_argument("folder", help="the run's spec folder, for example build/signoff/carvox/spec")
    parser.add_argument("--crossings", action="store_true",
                        help="the folder is that of make crossings, for example build/crossings")
    parser.add_argument("--cpu", action="store_true",
                        help="print the CPU time a sample period of the long benches instead")
    options = parser.parse_args(arguments)
    try:
        if options.cpu:
            print(cpu(options.folder))
        elif options.crossings:
            print(crossings(options.config, options.folder))
        else:
            print(table(options.config, options.folder))
    except TableError as error:
        print(f"results_table.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
