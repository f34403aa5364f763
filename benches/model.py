#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: model parameters from the transistors and their agreement
# ------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import trim  # noqa: E402

COUT_F = 100e-12
STALL = "Timestep too small"

# ------------------------------------------------------------------------------
# Load staircase
# ------------------------------------------------------------------------------
# The supply ramps over 1 us and EN rises at 1.2 us, as in the pump bench. The
# output settles within 1 mV 1 us after EN, and within 5 mV 0.35 us after each
# later step (three to five output time constants), so every mean is taken
# over the last 0.3 us of its step.
T_ENABLE_S = 1.2e-6
T_STEP2_S = 2.4e-6
T_STEP3_S = 3.05e-6
T_STOP_S = 3.7e-6
WINDOW_S = 0.3e-6
START_FRACTION = 0.9
STEPS_A = (50e-6, 150e-6, 100e-6)
STEP_ENDS_S = (T_STEP2_S, T_STEP3_S, T_STOP_S)

# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
# The trim search is the trim bench's, without its corner runs.
CORNER_RUNS = "* trimmed and middle codes at the corner"

WHOLE_CIRCUIT = """* model bench: whole circuit under a load staircase
.include {header}
.include {netlist}
.include {root}/spice/fringepump.spice
.param t_enable = {t_enable}
.include {root}/benches/whole_circuit.inc
.include {root}/benches/analog_top.inc

* load staircase, a kit mirror fed from a stepped bench reference
vload_ref   load_ref 0 dc {{vdd}}
iload_ref   load_ref load_gate pwl(0 {i1} {t2} {i1} {t2e} {i2} {t3} {i2} {t3e} {i3})
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload       vout load_drain dc 0
xload_out   load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner = {{vdd}}
.control
set wr_singlescale
set wr_vecnames
{code}
{method}
save v(vout) v(en) v(ready) v(vdd) v(xdut.q) i(vtrimdelta) i(vload)
tran 0.2n {t_stop} 0 0.2n uic
rusage time
let supply_power = -v(vdd) * i(vtrimdelta)
let load_power = v(vout) * i(vload)
wrdata staircase.txt v(vout) i(vload) v(en) v(ready) v(xdut.q) supply_power load_power
echo "corner_vdd = $&vdd_corner"
.endc
.end
"""

WAVE_COLUMNS = ("v(vout)", "i(vload)", "v(en)", "v(ready)", "v(xdut.q)",
                "supply_power", "load_power")


def search_deck(header, netlist, root):
    deck = trim.DECK.format(header=header, netlist=netlist, root=root,
                            tran=trim.TRAN, retry=trim.RETRY, start=trim.START)
    head, found, _ = deck.partition(CORNER_RUNS)
    if not found:
        raise ValueError("the trim deck has no corner-run section to cut")
    return head + "rusage time\n.endc\n.end\n"


def ready_deck(header, netlist, root):
    with open(os.path.join(root, "benches", "ready.sp")) as handle:
        title, _, body = handle.read().partition("\n")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def code_lines(code, vdd_source="vdd_corner"):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return "\n".join(f"alter vcode{bit} dc = {(code >> bit) & 1} * $&{vdd_source}"
                     for bit in range(5))


def whole_circuit_deck(header, netlist, root, code, method=""):
    edge = 10e-9
    return WHOLE_CIRCUIT.format(
        header=header, netlist=netlist, root=root, t_enable=T_ENABLE_S,
        i1=STEPS_A[0], i2=STEPS_A[1], i3=STEPS_A[2],
        t2=T_STEP2_S, t2e=T_STEP2_S + edge, t3=T_STEP3_S, t3e=T_STEP3_S + edge,
        t_stop=T_STOP_S, code=code_lines(code), method=method)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------
def read_columns(path, names):
    """Columns of a wrdata file with one time scale and vector names."""
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = rows[0]
    if header[0] != "time" or header[1:] != list(names):
        raise ValueError(f"{path}: columns {header}, expected time {' '.join(names)}")
    columns = {name: [] for name in header}
    for row in rows[1:]:
        if len(row) != len(header):
            raise ValueError(f"{path}: bad row {row}")
        for name, text in zip(header, row):
            columns[name].append(float(text))
    times = columns["time"]
    if len(times) < 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise ValueError(f"{path}: time does not rise")
    return columns


def window_mean(times, values, start, stop):
    """Time-weighted mean over [start, stop], linear between samples."""
    if not times[0] <= start < stop <= times[-1]:
        raise ValueError(f"window {start}..{stop} outside the run")
    area = 0.0
    for k in range(1, len(times)):
        left, right = max(times[k - 1], start), min(times[k], stop)
        if right <= left:
            continue
        span = times[k] - times[k - 1]
        v_left = values[k - 1] + (values[k] - values[k - 1]) * (left - times[k - 1]) / span
        v_right = values[k - 1] + (values[k] - values[k - 1]) * (right - times[k - 1]) / span
        area += 0.5 * (v_left + v_right) * (right - left)
    return area / (stop - start)


def window_span(times, values, start, stop):
    """Peak-to-peak of the samples within [start, stop)."""
    inside = [v for t, v in zip(times, values) if start <= t < stop]
    if len(inside) < 2:
        raise ValueError(f"fewer than two samples in {start}..{stop}")
    return max(inside) - min(inside)


def first_rise(times, values, threshold, after=0.0):
    """First time after `after` at which the signal rises through threshold."""
    for k in range(1, len(times)):
        low, high = values[k - 1], values[k]
        if times[k] > after and low < threshold <= high:
            return times[k - 1] + (threshold - low) * (times[k] - times[k - 1]) / (high - low)
    raise ValueError(f"no rise through {threshold} after {after}")


def output_line(v_low, i_low, v_high, i_high):
    """Open-circuit output and output resistance from two load steps."""
    if i_high == i_low:
        raise ValueError("two equal load currents give no output resistance")
    rout = (v_low - v_high) / (i_high - i_low)
    if rout <= 0:
        raise ValueError(f"output resistance {rout:.1f} ohm is not positive")
    return v_low + i_low * rout, rout


def start_delay(t_reach, rout, cout=COUT_F, fraction=START_FRACTION):
    """Delay after EN that puts a single-pole rise through fraction at t_reach."""
    return t_reach + rout * cout * math.log(1.0 - fraction)


def staircase_figures(columns, vdd):
    """Step means, ripple, start and frequency of the staircase run."""
    times = columns["time"]
    vout = columns["v(vout)"]
    steps = []
    for end in STEP_ENDS_S:
        start = end - WINDOW_S
        steps.append({
            "v": window_mean(times, vout, start, end),
            "i": window_mean(times, columns["i(vload)"], start, end),
            "ripple": window_span(times, vout, start, end),
            "p_in": window_mean(times, columns["supply_power"], start, end),
            "p_out": window_mean(times, columns["load_power"], start, end),
        })
    t_en = first_rise(times, columns["v(en)"], vdd / 2)
    t_reach = first_rise(times, vout, START_FRACTION * steps[0]["v"], after=t_en) - t_en
    t_ready = first_rise(times, columns["v(ready)"], vdd / 2, after=t_en) - t_en
    fsw = trim.frequency_mhz(times, columns["v(xdut.q)"], vdd / 2,
                             T_STOP_S - WINDOW_S, T_STOP_S) * 1e6
    return steps, t_reach, t_ready, fsw


def vout_error_mv(model_v, transistor_v):
    return 1000.0 * abs(model_v - transistor_v)


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------
def run_ngspice(folder, name, deck, stall_ok=False):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        if stall_ok and STALL in log:
            return None
        sys.exit(f"model: ngspice failed in {name}, see {folder}/{name}.log")
    return trim.figures_of(result.stdout)


def need(figures, name, run):
    if name not in figures:
        sys.exit(f"model: the {run} run left no {name}")
    return figures[name]


def run_icarus(folder, testbench, parameters, plusargs=(), log=None):
    """Output of the model under one of its testbenches, with the given parameters.

    The testbench's module is named as its file. A failed compile or run raises
    RuntimeError, after the run's output has gone to log where one is given.
    """
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    top = os.path.splitext(os.path.basename(testbench))[0]
    binary = os.path.join(folder, f"{top}.vvp")
    command = ["iverilog", "-g2012", "-o", binary]
    command += [f"-P{top}.{name}={value!r}" for name, value in parameters.items()]
    command += [os.path.join(root, "model", "fringepump_model.sv"), testbench]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed\n{compiled.stdout}{compiled.stderr}")
    result = subprocess.run(["vvp", "-n", binary, *plusargs], cwd=folder,
                            capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp failed, see {log}" if log else
                           f"vvp failed\n{result.stdout}{result.stderr}")
    return result.stdout


def run_model(folder, root, parameters):
    try:
        output = run_icarus(folder, os.path.join(root, "model", "staircase_tb.sv"), parameters,
                            log=os.path.join(folder, "staircase_model.log"))
    except RuntimeError as error:
        sys.exit(f"model: {error}")
    return trim.figures_of(output)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    # trim, once
    search = run_ngspice(folder, "search", search_deck(header, netlist, root))
    code = int(round(need(search, "search_code", "trim search")))

    # detector trips
    ready = run_ngspice(folder, "ready", ready_deck(header, netlist, root))
    rise_ratio = need(ready, "trip_ratio", "ready")
    fall_ratio = need(ready, "trip_fall_ratio", "ready")

    # whole circuit under the staircase
    # The kit's MOS models now and then stop a whole-circuit transient with
    # "timestep too small", so a stopped run is repeated once with the
    # trapezoidal rule.
    whole = run_ngspice(folder, "staircase", whole_circuit_deck(header, netlist, root, code),
                        stall_ok=True)
    if whole is None:
        print("staircase stopped with timestep too small, run again with the trapezoidal rule",
              file=sys.stderr)
        whole = run_ngspice(folder, "staircase_trap",
                            whole_circuit_deck(header, netlist, root, code, "option method=trap"))
    vdd = need(whole, "corner_vdd", "staircase")
    columns = read_columns(os.path.join(folder, "staircase.txt"), WAVE_COLUMNS)
    steps, t_reach, t_ready, fsw = staircase_figures(columns, vdd)

    # parameters from the first two steps and the start
    v0, rout = output_line(steps[0]["v"], steps[0]["i"], steps[1]["v"], steps[1]["i"])
    t0 = start_delay(t_reach, rout)
    parameters = {
        "V0_V": v0, "ROUT_OHM": rout, "T0_S": t0, "T_READY_S": t_ready,
        "RIPPLE_V": steps[1]["ripple"], "IRIPPLE_A": steps[1]["i"],
        "FSW_HZ": fsw, "RISE_RATIO": rise_ratio, "FALL_RATIO": fall_ratio,
        "VDD_V": vdd, "T_ENABLE_S": T_ENABLE_S, "T_STEP2_S": T_STEP2_S,
        "T_STEP3_S": T_STEP3_S, "T_STOP_S": T_STOP_S,
        "I1_A": steps[0]["i"], "I2_A": steps[1]["i"], "I3_A": steps[2]["i"],
        "T_FROM_S": T_STOP_S - WINDOW_S, "T_TO_S": T_STOP_S,
    }
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value!r}\n")

    # model against the transistors on the third step
    model = run_model(folder, root, parameters)
    model_v = need(model, "model_mean_v", "model")

    print(f"trim_code = {code}")
    print(f"v0_v = {v0:.4f}")
    print(f"rout_ohm = {rout:.1f}")
    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"ripple_mv = {steps[1]['ripple'] * 1000:.2f}")
    print(f"fsw_mhz = {fsw / 1e6:.4f}")
    print(f"rise_ratio = {rise_ratio:.4f}")
    print(f"fall_ratio = {fall_ratio:.4f}")
    for step, label in zip(steps, ("50", "150", "100")):
        print(f"vout_{label}ua_v = {step['v']:.4f}")
        print(f"iload_{label}ua_ua = {step['i'] * 1e6:.2f}")
        print(f"efficiency_{label}ua_pct = {100 * step['p_out'] / step['p_in']:.2f}")
    print(f"ripple_100ua_mv = {steps[2]['ripple'] * 1000:.2f}")
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    if "model_t_ready_us" in model:
        print(f"model_t_ready_us = {model['model_t_ready_us']:.4f}")
    print(f"model_vout_v = {model_v:.4f}")
    print(f"vout_error_mv = {vout_error_mv(model_v, steps[2]['v']):.2f}")


if __name__ == "__main__":
    main()
