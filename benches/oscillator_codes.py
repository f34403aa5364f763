#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# oscillator_codes.py: switching frequency of every trim code
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

CODES = 32
TARGET_MHZ = 10.0
TABLE = "oscillator_codes.txt"
TRANSIENT = re.compile(r"^oscillator sweep: transient from code (\S+)\s*$")
STEP = re.compile(r"^oscillator code (\S+): (\S+) MHz\s*$")

# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
# The circuit and its loads are those of the trim bench. One transient steps
# the code from 0 to 31 with the oscillator running, at 27 C and 1.2 V as in
# the trim search. Each code is read over one whole period of CLK once
# trim_settle has passed, as the search reads it.
DECK = """* oscillator codes bench: oscillator, divider and phase generator
.include {header}
.include {netlist}

* supply at 1.2 V whatever the corner
vsup   vdd_set 0       dc {{vdd}}
vdelta vdd     vdd_set dc {{1.2 - vdd}}

* enable through 1 kohm with a 1 ns edge
ven_drive en_drive 0 pwl(0 0 10n 0 11n 1.2)
ren       en_drive en 1k

* reference current, off until enable, 10 Mohm and 0.1 pF beside it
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

.control
set trim_scripts = "{root}/benches"
set trim_probe = "v(clk)"
let trim_half = 0.6
let trim_settle = 60n
let trim_span = 600n
let trim_poll = 10n
option temp=27

* transient files for trim_segment.ctl
echo "* sweep step" > trim_step.ctl
echo ".control" >> trim_step.ctl
echo "remcirc" >> trim_step.ctl
echo "{tran}" >> trim_step.ctl
echo ".endc" >> trim_step.ctl
echo "* sweep step, rerun" > trim_retry.ctl
echo ".control" >> trim_retry.ctl
echo "remcirc" >> trim_retry.ctl
echo "{retry}" >> trim_retry.ctl
echo ".endc" >> trim_retry.ctl

* sweep
* The kit's MOS models now and then stop a transient with "timestep too
* small". The sweep then starts a new transient at the code that was cut
* short, with the shorter step of trim_retry.ctl, up to three times.
let sweep_code = 0
let sweep_stops = 0
let trim_attempt = 1
while sweep_code le 31
  echo "oscillator sweep: transient from code $&sweep_code"
  let trim_running = 0
  let trim_reached = 1
  let trim_open = {start}
  while sweep_code le 31
    let trim_set_code = sweep_code
    let trim_set_level = 1.2
    source {root}/benches/trim_code.ctl
    if trim_running gt 0
      let trim_open = trim_now + trim_settle
    end
    source {root}/benches/trim_window.ctl
    if trim_reached eq 0
      break
    end
    if trim_edges lt 2
      echo "Error: code $&sweep_code found no whole period of v(clk)"
      quit 1
    end
    let sweep_mhz = 1 / (trim_second - trim_first) / 2 / 1e6
    echo "oscillator code $&sweep_code: $&sweep_mhz MHz"
    let sweep_code = sweep_code + 1
  end
  if trim_running gt 0
    destroy $trim_plot
  end
  if trim_reached eq 0
    let sweep_stops = sweep_stops + 1
    echo "oscillator sweep stopped at $&trim_now s at code $&sweep_code"
    if sweep_stops gt 3
      echo "Error: oscillator sweep stopped $&sweep_stops times"
      quit 1
    end
    let trim_attempt = 2
  end
end
rusage time
.endc
.end
"""

TRAN = "tran 0.2n 8u 0 0.2n"
RETRY = "tran 0.1n 8u 0 0.1n"
START = 150e-9


# ------------------------------------------------------------------------------
# Log and table
# ------------------------------------------------------------------------------
def sweep_of(log):
    """Switching frequency in MHz of each code, from codes 0 to 31 in order.

    A transient that stopped short is followed by a new one from the code it
    left unread, so every code must appear once and in order.
    """
    mhz = []
    transients = 0
    for line in log.splitlines():
        if line.startswith("oscillator sweep: transient"):
            match = TRANSIENT.match(line)
            if not match or float(match.group(1)) != len(mhz):
                raise ValueError(f"transient out of order: {line!r}")
            transients += 1
            continue
        if not line.startswith("oscillator code"):
            continue
        match = STEP.match(line)
        if not match or transients == 0:
            raise ValueError(f"unparsed sweep line: {line!r}")
        code, value = float(match.group(1)), float(match.group(2))
        if code != len(mhz) or len(mhz) == CODES:
            raise ValueError(f"code {match.group(1)} out of order")
        if not value > 0:
            raise ValueError(f"code {match.group(1)}: frequency {value} MHz")
        mhz.append(value)
    if len(mhz) != CODES:
        raise ValueError(f"{len(mhz)} codes in the log, {CODES} needed")
    return mhz


def table_text(mhz, corner):
    lines = [f"# generated by benches/oscillator_codes.py (make oscillator-codes), "
             f"{corner} process at 27 C and 1.2 V: code, switching frequency in MHz"]
    lines += [f"{code} {value:.4f}" for code, value in enumerate(mhz)]
    return "\n".join(lines) + "\n"


def largest_step_pct(mhz):
    return max(100.0 * abs(b - a) / a for a, b in zip(mhz, mhz[1:]))


def nearest_code(mhz):
    return min(range(len(mhz)), key=lambda code: abs(mhz[code] - TARGET_MHZ))


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"],
                       netlist=os.environ["SIGNOFF_NETLIST"], root=root,
                       tran=TRAN, retry=RETRY, start=START)
    path = os.path.join(folder, "oscillator_codes.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "oscillator_codes.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        sys.exit(f"oscillator_codes: ngspice failed, see {folder}/oscillator_codes.log")

    try:
        mhz = sweep_of(result.stdout)
    except ValueError as error:
        sys.exit(f"oscillator_codes: {error}, see {folder}/oscillator_codes.log")
    with open(os.path.join(folder, TABLE), "w") as handle:
        handle.write(table_text(mhz, corner))

    print(f"fsw_code0_mhz = {mhz[0]:.4f}")
    print(f"fsw_code31_mhz = {mhz[-1]:.4f}")
    print(f"largest_step_pct = {largest_step_pct(mhz):.3f}")
    print(f"nearest_code = {nearest_code(mhz)}")


if __name__ == "__main__":
    main()
