#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim.py: trim search and switching frequency at one corner
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

TARGET_MHZ = 10.0
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The search and the corner run are one transient each. The first window opens
# 140 ns after EN, when the period has settled within 0.1%, and each later code
# is set with the oscillator running and read after trim_settle. Each window
# closes on the second rising edge of the probe. The search reads one period of
# CLK, and the corner run one period of Q, from which the figures come.
# The deck is benches/trim.sp, with benches/clock_chain.inc (the circuit and
# its loads, which the oscillator sweep shares) in place of {clock_chain}.
BENCHES = os.path.dirname(os.path.abspath(__file__))


def bench_text(name):
    with open(os.path.join(BENCHES, name)) as handle:
        return handle.read()


CLOCK_CHAIN = bench_text("clock_chain.inc")
DECK = bench_text("trim.sp").replace("{clock_chain}\n", CLOCK_CHAIN)

# The IBIAS range runs set i_ref, and every other run feeds the nominal 5 uA.
REFERENCE_A = 5e-6

TRAN = "tran 0.2n 3u 0 0.2n"
RETRY = "tran 0.1n 3u 0 0.1n"
START = 150e-9


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def read_waveform(path):
    """Time and value columns of a wrdata file with vector names."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "time":
        raise ValueError(f"{path}: no time column")
    times, values = [], []
    for row in lines[1:]:
        if len(row) != 2:
            raise ValueError(f"{path}: bad row {row}")
        times.append(float(row[0]))
        values.append(float(row[1]))
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not rise")
    return times, values


# ngspice's echo prints six significant digits, so a window end of about
# 500 ns can read up to 0.5 ps short of the sample where the window closed.
ECHO_ROUNDING_S = 1e-12


def rising_crossings(times, values, threshold, start, stop):
    """Times at which the signal rises through the threshold within the window.

    An edge belongs to the window when its first sample above the threshold
    does, as in the control script that closed the window, so an edge that
    straddles either end is counted the same way by both.
    """
    crossings = []
    for k in range(1, len(times)):
        low, high = values[k - 1], values[k]
        if low < threshold <= high and start < times[k] <= stop:
            crossings.append(times[k - 1] + (threshold - low) * (times[k] - times[k - 1]) / (high - low))
    return crossings


def frequency_mhz(times, values, threshold, start, stop):
    """Mean frequency over the whole periods between rising edges in the window."""
    edges = rising_crossings(times, values, threshold, start, stop)
    if len(edges) < 2:
        raise ValueError(f"{len(edges)} rising edges in the window, at least 2 needed")
    return (len(edges) - 1) / (edges[-1] - edges[0]) / 1e6


def figures_of(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def reference_current(environ=os.environ):
    """IBIAS reference of the run, from SIGNOFF_I_REF when the run sets one."""
    text = environ.get("SIGNOFF_I_REF")
    if text is None:
        return REFERENCE_A
    amps = float(text)
    if not 0 < amps < 1e-4:
        raise ValueError(f"reference current {text} A outside 0 to 100 uA")
    return amps


def trim_error_pct(search_mhz):
    return 100.0 * (search_mhz - TARGET_MHZ) / TARGET_MHZ


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       tran=TRAN, retry=RETRY, start=START,
                       reference=f"{reference_current():.6g}")
    path = os.path.join(folder, "trim.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "trim.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        sys.exit(f"trim: ngspice failed, see {folder}/trim.log")

    figures = figures_of(result.stdout)
    for name in ("corner_vdd", "search_code", "search_fsw_mhz", "trimmed_from",
                 "trimmed_to", "untrimmed_from", "untrimmed_to"):
        if name not in figures:
            sys.exit(f"trim: the run left no {name}")
    half = figures["corner_vdd"] / 2
    times, values = read_waveform(os.path.join(folder, "corner.txt"))
    trimmed = frequency_mhz(times, values, half, figures["trimmed_from"],
                            figures["trimmed_to"] + ECHO_ROUNDING_S)
    untrimmed = frequency_mhz(times, values, half, figures["untrimmed_from"],
                              figures["untrimmed_to"] + ECHO_ROUNDING_S)

    print(f"trim_code = {figures['search_code']:.0f}")
    print(f"fsw_mhz = {trimmed:.4f}")
    print(f"fsw_untrimmed_mhz = {untrimmed:.4f}")
    print(f"trim_error_pct = {trim_error_pct(figures['search_fsw_mhz']):.3f}")


if __name__ == "__main__":
    main()
