#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py: results tables from the sign-off reports
# ------------------------------------------------------------------------------
# Usage: python3 doc/results.py REPORTS RUN DOCUMENT...
# REPORTS holds one folder per configuration, as `signoff run` leaves them in
# build/signoff. Each block between "<!-- results CONFIG -->" and
# "<!-- end results -->" in a document is replaced by the table of that
# configuration's rows.
import csv
import os
import re
import sys
import tomllib

CORNERS = ("typical", "slow_cold", "fast_hot")
BEGIN = re.compile(r"^<!-- results (\S+) -->$")
END = "<!-- end results -->"

# The netlist that each bench simulates, in the words of the tables. signoff
# records one word for a run's netlists, given after it in parentheses.
WHOLE = "whole circuit, every leaf block extracted, wiring between blocks from the top's extraction"
HOLDS = {
    "pump":           WHOLE,
    "noload":         WHOLE,
    "op_start":       WHOLE,
    "powerdown":      WHOLE + ", routed sequencer",
    "model":          "model against the " + WHOLE,
    "core":           "pump_core extracted",
    "core_charged":   "pump_core extracted",
    "wells":          "pump_core extracted",
    "ready":          "ready_detector extracted",
    "ready_wake":     "ready_detector extracted",
    "ready_step":     "ready_detector extracted",
    "ready_en_level": "ready_detector extracted",
    "trim":           "oscillator, divider and phase generator extracted",
    "divider":        "divider extracted",
    "phase":          "divider and phase generator extracted",
    "phase_gap":      "phase generator extracted",
    "header":         "trim_select extracted",
    "zero_start":     WHOLE + ", routed sequencer",
    "sequencer":      "RTL in Icarus",
    "trim_procedure": "model and RTL in Icarus",
    "flow":           "routed sequencer",
}

# A bench of the same name that holds another netlist in one configuration
HOLDS_IN = {
    ("fringepump_analog", "pump"): "whole circuit, flat extraction of the drawn fringepump_analog",
}


class ReportError(Exception):
    pass


def load_rows(config_path):
    """Rows of a configuration and of the file it includes, in file order."""
    with open(config_path, "rb") as handle:
        config = tomllib.load(handle)
    rows = []
    if "include" in config:
        with open(config["include"], "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    rows += config.get("spec", [])
    if not rows:
        raise ReportError(f"{config_path}: no rows")
    return rows


def read_values(path):
    """Every value of a report: row name to a list of (where, value, netlist)."""
    if not os.path.exists(path):
        raise ReportError(f"missing {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ReportError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: not a number in {line}") from None
            values.setdefault(line["row"], []).append(
                (line["where"], value, line.get("netlist") or ""))
    return values


def corner_of(where):
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " "):
            return corner
    raise ReportError(f"no corner in '{where}'")


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:.1f}"
    return f"{value:.4g}"


def limit_text(row):
    unit = " " + row["unit"] if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return "reported"


def worst(row, values):
    """The figure that stands against the row's limit, as text."""
    unit = " " + row["unit"] if row.get("unit") else ""
    low, high = min(values), max(values)
    if ("min" in row) == ("max" in row):
        return number(low) + unit if low == high else f"{number(low)} to {number(high)}{unit}"
    return number(low if "min" in row else high) + unit


def table(rows, values, config=""):
    lines = ["| Row | Limit | typical | slow_cold | fast_hot | Netlist | Bench |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        found = values.get(row["name"])
        if not found:
            raise ReportError(f"row {row['name']}: no value in the report")
        by_corner = {}
        netlists = []
        for where, value, netlist in found:
            by_corner.setdefault(corner_of(where), []).append(value)
            if netlist and netlist not in netlists:
                netlists.append(netlist)
        bench = row["figure"].split(".", 1)[0]
        cells = [worst(row, by_corner[corner]) if corner in by_corner else ""
                 for corner in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        holds = HOLDS_IN.get((config, bench), HOLDS.get(bench, bench))
        netlist = f"{holds} (signoff: {' and '.join(netlists)})" if netlists else holds
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {netlist} | {bench} |")
    return lines


def render(document, reports, run, configs="signoff"):
    out = []
    lines = document.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        match = BEGIN.match(line)
        index += 1
        if not match:
            continue
        config = match.group(1)
        try:
            stop = lines.index(END, index)
        except ValueError:
            raise ReportError(f"results {config}: no end marker") from None
        rows = load_rows(os.path.join(configs, config + ".toml"))
        values = read_values(os.path.join(reports, config, "spec", "values.csv"))
        out.append(f"<!-- generated by doc/results.py from signoff/{config}.toml in {run} -->")
        out += table(rows, values, config)
        out.append(END)
        index = stop + 1
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) < 4:
        print(f"usage: {argv[0]} REPORTS RUN DOCUMENT...", file=sys.stderr)
        return 2
    reports, run = argv[1], argv[2]
    texts = {}
    try:
        for path in argv[3:]:
            with open(path) as handle:
                texts[path] = render(handle.read(), reports, run)
    except ReportError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        with open(path, "w") as handle:
            handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
