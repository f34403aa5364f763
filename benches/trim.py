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
# CLOCK_CHAIN is the circuit with its loads, which the oscillator sweep shares.
CLOCK_CHAIN = """* reference current, off until enable, 10 Mohm and 0.1 pF beside it
ibias vdd ibias pwl(0 0 10n 0 11n 5u)
rbias vdd ibias 10meg
cbias vdd ibias 0.1p

* code
vcode0 code0 0 dc 0
vcode1 code1 0 dc 0
vcode2 code2 0 dc 0
vcode3 code3 0 dc 0
vcode4 code4 0 dc 0
rcode0 code0 trim0 1k
rcode1 code1 trim1 1k
rcode2 code2 trim2 1k
rcode3 code3 trim3 1k
rcode4 code4 trim4 1k

* clock chain
xosc   vdd 0 en ibias trim0 trim1 trim2 trim3 trim4 clk iready oscillator
xdiv   vdd 0 en clk q qb divider
xphase vdd 0 en q qb p1 p2 s1 s2 phase_generator

* loads: ready detector tail, core drivers of about 20 fF, wire loads
xready iready iready vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1
xp1    p1  0 cap_cmim w=3.65u l=3.65u
xp2    p2  0 cap_cmim w=3.65u l=3.65u
xs1    s1  0 cap_cmim w=3.65u l=3.65u
xs2    s2  0 cap_cmim w=3.65u l=3.65u
xwclk  clk 0 cparasitic c=8f
xwq    q   0 cparasitic c=5f
xwqb   qb  0 cparasitic c=5f
"""

DECK = """* trim bench: oscillator, divider and phase generator
.include {header}
.include {netlist}
.csparam vdd_corner = {{vdd}}

* supply, with the trim search's offset
vsup       vdd_set 0       dc {{vdd}}
vtrimdelta vdd     vdd_set dc 0

* enable through 1 kohm with a 1 ns edge, at the corner's supply
ven_drive en_drive 0 pwl(0 0 10n 0 11n {{vdd}})
ren       en_drive en 1k

""" + CLOCK_CHAIN + """
.control
set wr_singlescale
set wr_vecnames
set trim_scripts = "{root}/benches"
set trim_probe = "v(clk)"
set trim_ratio = 2
set trim_tran = "{tran}"
set trim_retry_tran = "{retry}"
set trim_from = {start}
source {root}/benches/trim_search.ctl
echo "corner_vdd = $&vdd_corner"
echo "search_code = $&trim_code"
echo "search_fsw_mhz = $&trim_fsw_mhz"

* trimmed and middle codes at the corner, rerun as in the search
set trim_probe = "v(q)"
let trim_half = vdd_corner / 2
let trim_attempt = 1
while trim_attempt le 2
  let trim_running = 0
  let trim_reached = 1
  let trim_open = $trim_from
  let corner_pass = 0
  while corner_pass lt 2
    * code
    let corner_code = trim_code
    if corner_pass eq 1
      let corner_code = 16
      let trim_open = trim_now + trim_settle
    end
    let trim_set_code = corner_code
    let trim_set_level = vdd_corner
    source {root}/benches/trim_code.ctl

    * window of one whole period
    source {root}/benches/trim_window.ctl
    if trim_reached eq 0
      break
    end
    if trim_edges lt 2
      echo "Error: corner run at code $&corner_code found no whole period of v(q)"
      quit 1
    end
    if corner_pass eq 0
      echo "trimmed_from = $&trim_open"
      echo "trimmed_to = $&trim_now"
    else
      echo "untrimmed_from = $&trim_open"
      echo "untrimmed_to = $&trim_now"
    end
    let corner_pass = corner_pass + 1
  end
  if trim_reached eq 1
    break
  end
  destroy $trim_plot
  if trim_attempt eq 1
    echo "corner run stopped at $&trim_now s, run again"
  else
    echo "Error: corner run stopped at $&trim_now s twice"
    quit 1
  end
  let trim_attempt = trim_attempt + 1
end
delete all
setplot $trim_plot
wrdata corner.txt v(q)
rusage time
.endc
.end
"""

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
                       tran=TRAN, retry=RETRY, start=START)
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
