#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sequencer.py: trim sequencer testbench and reset test in Icarus
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

RTL = "rtl/trim_sequencer.sv"
BENCH = "tests/sequencer/trim_sequencer_tb.sv"
RESET = "tests/sequencer/trim_sequencer_reset_tb.sv"
TABLES = {
    "typical": "tests/cases/oscillator_codes_typical.txt",
    "slow_cold": "tests/cases/oscillator_codes_slow_cold.txt",
    "fast_hot": "tests/cases/oscillator_codes_fast_hot.txt",
    "trim_search": "tests/cases/trim_search_typical.txt",
}

SUMMARY = re.compile(r"^(checks|failures|unknown_outputs) = (\d+)$")


# ------------------------------------------------------------------------------
# Summaries
# ------------------------------------------------------------------------------
def summary_of(text, lines_of, names):
    """Summary figures of a bench's output, and how many lines start with
    lines_of[0]. Every line ahead of the summary must start with one of lines_of."""
    figures = {}
    listed = 0
    for line in text.splitlines():
        match = SUMMARY.match(line)
        if match:
            if match.group(1) not in names or match.group(1) in figures:
                raise ValueError(f"unexpected summary line: {line!r}")
            figures[match.group(1)] = int(match.group(2))
        elif figures:
            raise ValueError(f"line after the summary: {line!r}")
        elif line.startswith(lines_of[0]):
            listed += 1
        elif not line.startswith(lines_of[1:]):
            raise ValueError(f"unparsed line: {line!r}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"no summary line for {', '.join(missing)}")
    return figures, listed


def bench_results(text):
    """Checks made and checks failed."""
    figures, listed = summary_of(text, ("fail ", "case ", "note "), ("checks", "failures"))
    if figures["checks"] == 0:
        raise ValueError("the bench made no check")
    if listed != figures["failures"] or figures["failures"] > figures["checks"]:
        raise ValueError(f"{listed} failed checks listed, failures = {figures['failures']}")
    return figures["checks"], figures["failures"]


def reset_unknowns(text):
    figures, listed = summary_of(text, ("unknown ",), ("unknown_outputs",))
    if listed != figures["unknown_outputs"]:
        raise ValueError(f"{listed} unknown bits listed, unknown_outputs = {figures['unknown_outputs']}")
    return figures["unknown_outputs"]


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run(command, folder, log_name):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, log_name), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"sequencer: {command[0]} exited with {result.returncode}, "
                 f"see {os.path.join(folder, log_name)}")
    return result.stdout


def simulate(root, folder, name, sources, plusargs, parse):
    image = os.path.join(folder, f"{name}.vvp")
    run(["iverilog", "-g2012", "-o", image] + [os.path.join(root, path) for path in sources],
        folder, f"{name}.compile.log")
    output = run(["vvp", "-n", image] + plusargs, folder, f"{name}.log")
    try:
        return parse(output)
    except ValueError as error:
        sys.exit(f"sequencer: {name}: {error}")


def main():
    root = os.getcwd()
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    plusargs = [f"+{name}={os.path.join(root, path)}" for name, path in TABLES.items()]
    checks, failures = simulate(root, folder, "trim_sequencer_tb", [RTL, BENCH], plusargs,
                                bench_results)
    unknowns = simulate(root, folder, "trim_sequencer_reset_tb", [RTL, RESET], [], reset_unknowns)
    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")


if __name__ == "__main__":
    main()
