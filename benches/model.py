#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py: model parameters from block runs and their agreement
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
SUPPLY_LOW_V = 1.08
SUPPLY_HIGH_V = 1.32
SUPPLY_TYPICAL_V = 1.2
READY_RATIO = 1.75
SETTLED_MV = 2.0
CORE_PERIODS = 2
STEP_PERIODS = 4
PHASE_GUARD_S = 2e-9
EDGE_S = 1e-9

# ------------------------------------------------------------------------------
# Core run
# ------------------------------------------------------------------------------
# pump_core alone with bench phases at the trimmed period, in one transient:
# 50 and then 150 uA at 1.08 V, the supply stepped to 1.32 V at 150 uA, then
# 50 uA. Each window is the last CORE_PERIODS phase periods before the end of
# its segment. The output closes about 58% of its gap each period, so it
# has settled within 0.5 mV of each step about six periods later.
CORE_RAMP_S = 100e-9
CORE_ENABLE_S = 200e-9
CORE_PHASES_S = CORE_ENABLE_S + 20e-9
CORE_SUPPLY_STEP_S = 2.3e-6
CORE_SUPPLY_RAMP_S = 100e-9
CORE_SEGMENTS = (
    # supply, load, segment start, segment end
    (SUPPLY_LOW_V, 50e-6, CORE_ENABLE_S, 1.5e-6),
    (SUPPLY_LOW_V, 150e-6, 1.5e-6, 2.3e-6),
    (SUPPLY_HIGH_V, 150e-6, 2.3e-6, 3.3e-6),
    (SUPPLY_HIGH_V, 50e-6, 3.3e-6, 4.1e-6),
)
CORE_STOP_S = CORE_SEGMENTS[-1][3]
CFLY_RAMP_S = 1e-6
CFLY_FROM_S = 0.2e-6
CFLY_TO_S = 0.8e-6

CORE = """* model bench: pump_core alone at two supplies and two loads
.include {header}
.include {netlist}
.include {root}/spice/pump_wells.spice

* supplies
vcore  vdd_core  0 pwl({supply})
vlogic vdd_logic 0 pwl({supply})
vref   vdd_ref   0 pwl({supply})

* enable and phases at the trimmed period, through 1 kohm and two inverters
ven en_src 0 pwl(0 0 {t_enable:.6g} 0 {t_enable_end:.6g} {high})
vp1 p1_src 0 pulse(0 {high} {t_p1:.6g} 1n 1n {p_width:.6g} {period:.6g})
vp2 p2_src 0 pulse(0 {high} {t_p2:.6g} 1n 1n {p_width:.6g} {period:.6g})
vs1 s1_src 0 pulse(0 {high} {t_s1:.6g} 1n 1n {s_width:.6g} {period:.6g})
vs2 s2_src 0 pulse(0 {high} {t_s2:.6g} 1n 1n {s_width:.6g} {period:.6g})
{drivers}
* core, wells and output load of the macro
x1 vdd_core 0 en_c p1_c p2_c s1_c s2_c vout_core pwell1 pwell2 nwell1 nwell2 pump_core
xwells vdd_core 0 pwell1 pwell2 nwell1 nwell2 pump_wells
vsense vout_core vout 0
{reservoir}
* stepped load, a kit mirror fed from a bench reference
iref  vdd_ref nref pwl({load})
xref  nref  nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
xsink nload nref 0 0 sg13_hv_nmos w=20u l=2u ng=2
vload vout nload 0

* drawn flying capacitor of one plate, charged by a ramp
vcfly cfly_probe 0 pwl(0 0 {cfly_ramp:.6g} {low})
{cfly}

.control
set wr_singlescale
set wr_vecnames
save v(vout) i(vload) i(vcfly)
tran 0.5n {t_stop:.6g} 0 0.5n uic
rusage time
wrdata core.txt v(vout) i(vload) i(vcfly)
.endc
.end
"""

CORE_COLUMNS = ("v(vout)", "i(vload)", "i(vcfly)")

# reservoir of the top level and the whole-circuit benches' switch gate
RESERVOIR = "".join(f"xres{k} vout 0 cap_cmim w=74u l=74u\n" for k in range(1, 12)) + \
    "xgate1 vout 0 cap_cmim w=57.7u l=57.7u\nxgate2 vout 0 cap_cmim w=57.7u l=57.7u\n" + \
    "xwvout vout 0 cparasitic c=50f\n"


def pwl_text(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def core_supply_points():
    return [(0.0, 0.0), (CORE_RAMP_S, SUPPLY_LOW_V), (CORE_SUPPLY_STEP_S, SUPPLY_LOW_V),
            (CORE_SUPPLY_STEP_S + CORE_SUPPLY_RAMP_S, SUPPLY_HIGH_V)]


def core_load_points():
    points = [(0.0, CORE_SEGMENTS[0][1])]
    for (_, before, _, _), (_, after, start, _) in zip(CORE_SEGMENTS, CORE_SEGMENTS[1:]):
        if after != before:
            points += [(start, before), (start + 10e-9, after)]
    return points


def core_deck(header, netlist, root, period, flying):
    """Core deck with its phases at period and a copy of the flying units."""
    if not 50e-9 < period < 200e-9:
        raise ValueError(f"phase period {period * 1e9:.1f} ns is not near 100 ns")
    half = period / 2
    cfly = "".join(f"xcfly{k} cfly_probe 0 cap_cmim {size}\n" for k, size in enumerate(flying, 1))
    return CORE.format(
        header=header, netlist=netlist, root=root,
        supply=pwl_text(core_supply_points()), load=pwl_text(core_load_points()),
        t_enable=CORE_ENABLE_S, t_enable_end=CORE_ENABLE_S + EDGE_S, high=SUPPLY_HIGH_V,
        low=SUPPLY_LOW_V, t_p1=CORE_PHASES_S, t_p2=CORE_PHASES_S + half,
        t_s1=CORE_PHASES_S + PHASE_GUARD_S, t_s2=CORE_PHASES_S + PHASE_GUARD_S + half,
        p_width=half - PHASE_GUARD_S - EDGE_S, s_width=half - 3 * PHASE_GUARD_S - EDGE_S,
        period=period, drivers=f".include {root}/benches/phase_drivers.inc\n",
        reservoir=RESERVOIR, cfly=cfly,
        cfly_ramp=CFLY_RAMP_S, t_stop=CORE_STOP_S)


# ------------------------------------------------------------------------------
# Flying capacitor in the netlist
# ------------------------------------------------------------------------------
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")


def spice_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def flying_units(netlist_text, top, bottom):
    """Size texts of the cap_cmim units between top and bottom in pump_core,
    with the area that they add up to in m2."""
    inside = False
    sizes, area = [], 0.0
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "pump_core"
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or not head.startswith("x") or "cap_cmim" not in [w.lower() for w in words]:
            continue
        model_at = [w.lower() for w in words].index("cap_cmim")
        if [w.lower() for w in words[1:model_at]] != [top, bottom]:
            continue
        values = {}
        for word in words[model_at + 1:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise ValueError(f"cannot read {line.strip()!r}")
            values[name.lower()] = spice_number(value)
        if "w" not in values or "l" not in values:
            raise ValueError(f"no w or l in {line.strip()!r}")
        sizes.append(" ".join(words[model_at + 1:]))
        area += values["w"] * values["l"] * values.get("m", 1.0)
    if not sizes:
        raise ValueError(f"no cap_cmim between {top} and {bottom} in pump_core")
    return sizes, area


def flying_capacitor(netlist_text):
    """Units of one flying capacitor; both plates must hold the same area."""
    sizes, area = flying_units(netlist_text, "top1", "bottom1")
    _, other = flying_units(netlist_text, "top2", "bottom2")
    if abs(area - other) > 0.01 * area:
        raise ValueError(f"flying capacitors of {area * 1e12:.0f} and {other * 1e12:.0f} um2 differ")
    return sizes


# ------------------------------------------------------------------------------
# Clock chain run
# ------------------------------------------------------------------------------
# The trim bench's deck, then one more transient at the corner and the trimmed
# code, from power-down, for the delay from EN to the first plate phase.
START_STOP_S = 300e-9
MIN_PHASE_S = 10e-9
DECK_TAIL = "rusage time\n.endc\n.end\n"
START_RUN = """
* start from power-down at the corner and the trimmed code
setplot const
let trim_set_code = trim_code
let trim_set_level = vdd_corner
source {root}/benches/trim_code.ctl
delete all
save v(en) v(p1) v(p2)
tran 0.05n {stop} 0 0.05n
wrdata start.txt v(en) v(p1) v(p2)
"""
START_COLUMNS = ("v(en)", "v(p1)", "v(p2)")


def clock_deck(header, netlist, root):
    deck = trim.DECK.format(header=header, netlist=netlist, root=root,
                            tran=trim.TRAN, retry=trim.RETRY, start=trim.START,
                            reference=f"{trim.REFERENCE_A:.6g}")
    if not deck.endswith(DECK_TAIL):
        raise ValueError("the trim deck does not end as expected")
    return deck[:-len(DECK_TAIL)] + START_RUN.format(root=root, stop=START_STOP_S) + DECK_TAIL


def first_pulse(times, values, threshold, after, width):
    """Rising edge of the first pulse after `after` that stays above threshold
    for at least width."""
    rise = None
    for k in range(1, len(times)):
        if times[k] <= after:
            continue
        low, high = values[k - 1], values[k]
        if rise is None and low < threshold <= high:
            rise = times[k - 1] + (threshold - low) * (times[k] - times[k - 1]) / (high - low)
        elif rise is not None and high < threshold:
            if times[k] - rise >= width:
                return rise
            rise = None
    if rise is not None and times[-1] - rise >= width:
        return rise
    raise ValueError(f"no pulse of {width * 1e9:.0f} ns after {after}")


def start_delay(columns, vdd, width=MIN_PHASE_S):
    """EN to the rising edge of the first plate phase that lasts at least
    width, so that a glitch as EN releases the phase generator is passed over."""
    times = columns["time"]
    t_en = first_rise(times, columns["v(en)"], vdd / 2)
    edges = []
    for name in ("v(p1)", "v(p2)"):
        try:
            edges.append(first_pulse(times, columns[name], vdd / 2, t_en, width))
        except ValueError:
            pass
    if not edges:
        raise ValueError("no plate phase after EN")
    return min(edges) - t_en


# ------------------------------------------------------------------------------
# Detector runs
# ------------------------------------------------------------------------------
def detector_deck(root, name, header, netlist, parameters=None):
    """A detector deck with the run's models and cells, and the given .param
    lines of the deck set to new values."""
    with open(os.path.join(root, "benches", name)) as handle:
        title, _, body = handle.read().partition("\n")
    for parameter, value in (parameters or {}).items():
        line = re.compile(rf"^\.param {parameter} += .*$", re.MULTILINE)
        body, count = line.subn(f".param {parameter} = {value:.6g}", body)
        if count != 1:
            raise ValueError(f"{name} has {count} lines for .param {parameter}")
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def start_of_model(core, fsw, t0, vdd, load=100e-6, cout=COUT_F):
    """Final value, time constant and delay of the model's own start at vdd."""
    share = (vdd - SUPPLY_LOW_V) / (SUPPLY_HIGH_V - SUPPLY_LOW_V)
    rsw = core["RSW_LOW_OHM"] + (core["RSW_HIGH_OHM"] - core["RSW_LOW_OHM"]) * share
    rout = switching_limit(fsw, core["CFLY_F"]) + rsw
    return {"vout_final": core["SUPPLY_GAIN"] * vdd - core["SUPPLY_OFFSET_V"] - load * rout,
            "vout_tau": rout * cout, "vout_delay": t0}


# ------------------------------------------------------------------------------
# Whole-circuit run
# ------------------------------------------------------------------------------
# EN rises at 1.2 us after the pump bench's 1 us supply ramp, with VOUT at
# ground. The output has settled within 1 mV by 1 us after EN, so the supply
# steps to the far end of the range 1.4 us after EN, in 100 ns, and the run
# goes on for 1.1 us more. The mean of one period wanders by about 1 mV from
# period to period in the whole circuit, so its windows span STEP_PERIODS.
T_ENABLE_S = 1.2e-6
T_STEP_S = 2.6e-6
STEP_RAMP_S = 100e-9
T_STOP_S = 3.8e-6

WHOLE_CIRCUIT = """* model bench: whole circuit at full load through a supply step
.include {header}
.include {netlist}
.include {root}/spice/fringepump.spice
.param t_enable = {t_enable}
.param i_ref    = 5u
.include {root}/benches/whole_circuit.inc
.include {root}/benches/analog_top.inc
.include {root}/benches/analog_wires.inc

* 100 uA load, a kit mirror fed from a bench reference
vload_ref   load_ref 0 dc {{vdd}}
iload_ref   load_ref load_gate 100u
xload_diode load_gate load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1
vload       vout load_drain dc 0
xload_out   load_drain load_gate 0 0 sg13_hv_nmos w=10u l=1u ng=2 m=1

.csparam vdd_corner = {{vdd}}
.control
set wr_singlescale
set wr_vecnames
{code}
alter @vsup[pwl] = [ 0 0 1e-06 $&vdd_corner {t_step} $&vdd_corner {t_step_end} {far} ]
{method}
save v(vout) v(en) v(ready) v(vdd) v(xdut.q) i(vtrimdelta) i(vload)
tran 0.2n {t_stop} 0 0.2n uic
rusage time
let supply_power = -v(vdd) * i(vtrimdelta)
let load_power = v(vout) * i(vload)
wrdata step.txt v(vout) i(vload) v(en) v(ready) v(xdut.q) supply_power load_power v(vdd)
echo "corner_vdd = $&vdd_corner"
.endc
.end
"""

WAVE_COLUMNS = ("v(vout)", "i(vload)", "v(en)", "v(ready)", "v(xdut.q)",
                "supply_power", "load_power", "v(vdd)")


def code_lines(code, vdd_source="vdd_corner"):
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} outside 0 to 31")
    return "\n".join(f"alter vcode{bit} dc = {(code >> bit) & 1} * $&{vdd_source}"
                     for bit in range(5))


def far_supply(vdd):
    """The end of the supply range farther from the corner's supply, 1.08 V at 1.2 V."""
    if not SUPPLY_LOW_V - 1e-6 <= vdd <= SUPPLY_HIGH_V + 1e-6:
        raise ValueError(f"supply {vdd} V outside the range")
    return SUPPLY_HIGH_V if vdd < SUPPLY_TYPICAL_V - 1e-6 else SUPPLY_LOW_V


def whole_circuit_deck(header, netlist, root, code, far, method=""):
    return WHOLE_CIRCUIT.format(
        header=header, netlist=netlist, root=root, t_enable=T_ENABLE_S,
        code=code_lines(code), t_step=T_STEP_S, t_step_end=T_STEP_S + STEP_RAMP_S, far=far,
        t_stop=T_STOP_S, method=method)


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


def last_edges(edges, stop, periods, earliest=0.0):
    """The last periods + 1 edges at or before stop, none before earliest."""
    inside = [t for t in edges if t <= stop]
    if len(inside) < periods + 1 or inside[-periods - 1] < earliest:
        raise ValueError(f"fewer than {periods} whole periods between {earliest} and {stop}")
    return inside[-periods - 1:]


def settled_mean(times, values, edges, limit_mv=SETTLED_MV):
    """Mean over whole periods between the first and last edge, after checking
    that the means of the two halves agree within limit_mv."""
    if len(edges) < 3 or (len(edges) - 1) % 2:
        raise ValueError("a settled window needs an even number of whole periods")
    middle = edges[(len(edges) - 1) // 2]
    first = window_mean(times, values, edges[0], middle)
    second = window_mean(times, values, middle, edges[-1])
    if abs(second - first) * 1000 > limit_mv:
        raise ValueError(f"output moved {(second - first) * 1000:.2f} mV within the window "
                         f"{edges[0] * 1e6:.3f} to {edges[-1] * 1e6:.3f} us, not settled")
    return window_mean(times, values, edges[0], edges[-1])


def period_edges(start, period, stop):
    count = int(math.floor((stop - start) / period + 1e-9))
    return [start + k * period for k in range(count + 1)]


def core_windows(columns, period):
    """Load, mean output and ripple in each core segment's settled window."""
    times = columns["time"]
    edges = period_edges(CORE_PHASES_S, period, CORE_STOP_S)
    points = []
    for supply, _, start, stop in CORE_SEGMENTS:
        window = last_edges(edges, stop, CORE_PERIODS, earliest=start + 0.5 * (stop - start))
        points.append({
            "vdd": supply,
            "v": settled_mean(times, columns["v(vout)"], window),
            "i": window_mean(times, columns["i(vload)"], window[0], window[-1]),
            "ripple": window_span(times, columns["v(vout)"], window[0], window[-1]),
        })
    return points


def ramp_capacitance(columns, slope):
    """Capacitance from the mean current of a voltage ramp of the given slope."""
    current = window_mean(columns["time"], columns["i(vcfly)"], CFLY_FROM_S, CFLY_TO_S)
    capacitance = abs(current) / slope
    if not 1e-12 < capacitance < 1e-9:
        raise ValueError(f"flying capacitance {capacitance * 1e12:.2f} pF is not plausible")
    return capacitance


def output_line(v_low, i_low, v_high, i_high):
    """Open-circuit output and output resistance from two loads."""
    if i_high == i_low:
        raise ValueError("two equal load currents give no output resistance")
    rout = (v_low - v_high) / (i_high - i_low)
    if rout <= 0:
        raise ValueError(f"output resistance {rout:.1f} ohm is not positive")
    return v_low + i_low * rout, rout


def supply_line(vdd_low, v0_low, vdd_high, v0_high):
    """a and b of V0 = a VDD - b from the open-circuit output at two supplies."""
    if vdd_high == vdd_low:
        raise ValueError("two equal supplies give no supply gain")
    gain = (v0_high - v0_low) / (vdd_high - vdd_low)
    if gain <= 0:
        raise ValueError(f"supply gain {gain:.3f} is not positive")
    return gain, gain * vdd_low - v0_low


def switching_limit(fsw, cfly):
    return 1.0 / (2.0 * fsw * cfly)


def ripple_factor(ripple, load, fsw, cout=COUT_F):
    """Peak-to-peak ripple over Iload / (2 f Cout)."""
    if load <= 0 or fsw <= 0:
        raise ValueError("ripple factor needs a positive load and frequency")
    return ripple / (load / (2.0 * fsw * cout))


def core_fit(points, fsw, cfly):
    """Model parameters of the core from its four settled windows."""
    by_supply = {}
    for point in points:
        by_supply.setdefault(point["vdd"], []).append(point)
    if sorted(by_supply) != [SUPPLY_LOW_V, SUPPLY_HIGH_V] or \
            any(len(pair) != 2 for pair in by_supply.values()):
        raise ValueError("the core fit needs two loads at each of the two supplies")
    fit = {}
    for supply, pair in by_supply.items():
        low, high = sorted(pair, key=lambda point: point["i"])
        v0, rout = output_line(low["v"], low["i"], high["v"], high["i"])
        fit[supply] = {"v0": v0, "rout": rout, "rsw": rout - switching_limit(fsw, cfly),
                       "factor": ripple_factor(high["ripple"], high["i"], fsw)}
    gain, offset = supply_line(SUPPLY_LOW_V, fit[SUPPLY_LOW_V]["v0"],
                               SUPPLY_HIGH_V, fit[SUPPLY_HIGH_V]["v0"])
    return {
        "SUPPLY_GAIN": gain, "SUPPLY_OFFSET_V": offset, "CFLY_F": cfly,
        "RSW_LOW_OHM": fit[SUPPLY_LOW_V]["rsw"], "RSW_HIGH_OHM": fit[SUPPLY_HIGH_V]["rsw"],
        "RIPPLE_FACTOR": 0.5 * (fit[SUPPLY_LOW_V]["factor"] + fit[SUPPLY_HIGH_V]["factor"]),
    }, fit


def step_windows(columns, vdd, far):
    """Settled windows before and after the supply step, READY time after EN."""
    times = columns["time"]
    threshold = 0.5 * min(vdd, far)
    edges = trim.rising_crossings(times, columns["v(xdut.q)"], threshold, times[0], times[-1])
    windows = []
    for start, stop in ((T_ENABLE_S, T_STEP_S), (T_STEP_S + STEP_RAMP_S, T_STOP_S)):
        window = last_edges(edges, stop, STEP_PERIODS, earliest=start + 0.5 * (stop - start))
        p_in = window_mean(times, columns["supply_power"], window[0], window[-1])
        p_out = window_mean(times, columns["load_power"], window[0], window[-1])
        if p_in <= 0 or p_out <= 0:
            raise ValueError("no power drawn or delivered in a window")
        windows.append({
            "from": window[0], "to": window[-1],
            "v": settled_mean(times, columns["v(vout)"], window),
            "i": window_mean(times, columns["i(vload)"], window[0], window[-1]),
            "efficiency": p_out / p_in,
        })
    t_en = first_rise(times, columns["v(en)"], vdd / 2)
    t_ready = first_rise(times, columns["v(ready)"], vdd / 2, after=t_en) - t_en
    return windows, t_ready


def ready_after_step(columns, start=T_STEP_S):
    """Lowest VOUT/VDD from the step on, and READY's time high below 1.75 VDD and low."""
    times = columns["time"]
    if not times[0] <= start < times[-1]:
        raise ValueError(f"step at {start} outside the run")
    lowest = math.inf
    wrong = low = 0.0
    for k in range(len(times) - 1):
        if times[k + 1] <= start:
            continue
        span = times[k + 1] - max(times[k], start)
        vdd = columns["v(vdd)"][k]
        if vdd <= 0:
            raise ValueError(f"no supply at {times[k]}")
        ratio = columns["v(vout)"][k] / vdd
        lowest = min(lowest, ratio)
        if columns["v(ready)"][k] > 0.5 * vdd:
            if ratio < READY_RATIO:
                wrong += span
        else:
            low += span
    return lowest, wrong, low


def window_errors_mv(model_means, transistor_means):
    """Signed error of each window, model less transistors, and the larger size."""
    if len(model_means) != len(transistor_means) or not model_means:
        raise ValueError("model and transistor windows do not pair up")
    errors = [1000.0 * (m - t) for m, t in zip(model_means, transistor_means)]
    return errors, max(abs(error) for error in errors)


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


def checked(step, function, *arguments):
    try:
        return function(*arguments)
    except (OSError, ValueError) as error:
        sys.exit(f"model: {step}: {error}")


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    with open(netlist) as handle:
        flying = checked("flying capacitor", flying_capacitor, handle.read())

    # clock chain: trim, frequency at the corner, start delay
    clock = run_ngspice(folder, "clock", checked("clock deck", clock_deck, header, netlist, root))
    for name in ("corner_vdd", "search_code", "trimmed_from", "trimmed_to"):
        need(clock, name, "clock chain")
    vdd = clock["corner_vdd"]
    code = int(round(clock["search_code"]))
    times, values = checked("clock chain", trim.read_waveform, os.path.join(folder, "corner.txt"))
    fsw = 1e6 * checked("clock chain", trim.frequency_mhz, times, values, vdd / 2,
                        clock["trimmed_from"], clock["trimmed_to"] + trim.ECHO_ROUNDING_S)
    start = checked("clock chain", read_columns, os.path.join(folder, "start.txt"), START_COLUMNS)
    t0 = checked("start delay", start_delay, start, vdd)

    # core alone at two supplies and two loads
    run_ngspice(folder, "core", checked("core deck", core_deck, header, netlist, root, 1.0 / fsw, flying))
    columns = checked("core", read_columns, os.path.join(folder, "core.txt"), CORE_COLUMNS)
    cfly = checked("core", ramp_capacitance, columns, SUPPLY_LOW_V / CFLY_RAMP_S)
    points = checked("core", core_windows, columns, 1.0 / fsw)
    core, fit = checked("core fit", core_fit, points, fsw, cfly)

    # detector: trips, blanking timer alone, and READY on the model's own start
    ready = run_ngspice(folder, "ready", detector_deck(root, "ready.sp", header, netlist))
    rise_ratio = need(ready, "trip_ratio", "ready")
    fall_ratio = need(ready, "trip_fall_ratio", "ready")
    blanking = run_ngspice(folder, "blanking", detector_deck(root, "ready_blanking.sp", header, netlist))
    t_timer = need(blanking, "blanking_us", "blanking") * 1e-6
    rising = run_ngspice(folder, "blanking_rise", checked(
        "detector deck", detector_deck, root, "ready_blanking.sp", header, netlist,
        start_of_model(core, fsw, t0, vdd)))
    t_blank = need(rising, "blanking_us", "blanking on the model's start") * 1e-6

    # whole circuit through the supply step
    # The kit's MOS models now and then stop a whole-circuit transient with
    # "timestep too small", so a stopped run is repeated once with the
    # trapezoidal rule.
    far = far_supply(vdd)
    whole = run_ngspice(folder, "step", whole_circuit_deck(header, netlist, root, code, far),
                        stall_ok=True)
    if whole is None:
        print("step run stopped with timestep too small, run again with the trapezoidal rule",
              file=sys.stderr)
        run_ngspice(folder, "step_trap",
                    whole_circuit_deck(header, netlist, root, code, far, "option method=trap"))
    columns = checked("whole circuit", read_columns, os.path.join(folder, "step.txt"), WAVE_COLUMNS)
    windows, t_ready = checked("whole circuit", step_windows, columns, vdd, far)
    lowest_ratio, ready_wrong, ready_low = checked("whole circuit", ready_after_step, columns)

    # model through the same step
    parameters = dict(core)
    parameters.update({
        "FSW_HZ": fsw, "T0_S": t0, "BLANK_S": t_blank, "RISE_RATIO": rise_ratio,
        "FALL_RATIO": fall_ratio, "VDD_V": vdd,
    })
    with open(os.path.join(folder, "model_parameters.txt"), "w") as handle:
        for name, value in parameters.items():
            handle.write(f"{name} = {value!r}\n")
    parameters.update({
        "FAR_VDD_V": far, "T_ENABLE_S": T_ENABLE_S, "T_STEP_S": T_STEP_S,
        "STEP_RAMP_S": STEP_RAMP_S, "T_STOP_S": T_STOP_S,
        "ILOAD_CORNER_A": windows[0]["i"], "ILOAD_FAR_A": windows[1]["i"],
        "CORNER_FROM_S": windows[0]["from"], "CORNER_TO_S": windows[0]["to"],
        "FAR_FROM_S": windows[1]["from"], "FAR_TO_S": windows[1]["to"],
    })
    try:
        output = run_icarus(folder, os.path.join(root, "model", "supply_step_tb.sv"), parameters,
                            log=os.path.join(folder, "supply_step_model.log"))
    except RuntimeError as error:
        sys.exit(f"model: {error}")
    model = trim.figures_of(output)
    model_means = [need(model, "model_corner_v", "model"), need(model, "model_far_v", "model")]
    model_t_ready = need(model, "model_t_ready_us", "model") * 1e-6
    errors, worst = window_errors_mv(model_means, [window["v"] for window in windows])

    print(f"trim_code = {code}")
    print(f"fsw_mhz = {fsw / 1e6:.4f}")
    print(f"t0_us = {t0 * 1e6:.4f}")
    print(f"cfly_pf = {cfly * 1e12:.2f}")
    for point in points:
        tag = f"{point['vdd'] * 100:.0f}_{point['i'] * 1e6:.0f}"
        print(f"core_vout_{tag} = {point['v']:.4f}")
    for supply in (SUPPLY_LOW_V, SUPPLY_HIGH_V):
        tag = f"{supply * 100:.0f}"
        print(f"v0_{tag}_v = {fit[supply]['v0']:.4f}")
        print(f"rout_{tag}_ohm = {fit[supply]['rout']:.1f}")
        print(f"rsw_{tag}_ohm = {fit[supply]['rsw']:.1f}")
    print(f"supply_gain = {core['SUPPLY_GAIN']:.4f}")
    print(f"supply_offset_v = {core['SUPPLY_OFFSET_V']:.4f}")
    print(f"ripple_factor = {core['RIPPLE_FACTOR']:.3f}")
    print(f"rise_ratio = {rise_ratio:.4f}")
    print(f"fall_ratio = {fall_ratio:.4f}")
    print(f"blanking_timer_us = {t_timer * 1e6:.4f}")
    print(f"blanking_us = {t_blank * 1e6:.4f}")
    print(f"corner_vdd_v = {vdd:.2f}")
    print(f"far_vdd_v = {far:.2f}")
    for window, label, model_v, error in zip(windows, ("corner", "far"), model_means, errors):
        print(f"iload_{label}_ua = {window['i'] * 1e6:.2f}")
        print(f"vout_{label}_v = {window['v']:.4f}")
        print(f"model_vout_{label}_v = {model_v:.4f}")
        print(f"error_{label}_mv = {error:.2f}")
        print(f"efficiency_{label}_pct = {100 * window['efficiency']:.2f}")
    print(f"t_ready_us = {t_ready * 1e6:.4f}")
    print(f"step_lowest_ratio = {lowest_ratio:.4f}")
    print(f"step_ready_wrong_ns = {ready_wrong * 1e9:.2f}")
    print(f"step_ready_low_ns = {ready_low * 1e9:.2f}")
    print(f"model_t_ready_us = {model_t_ready * 1e6:.4f}")
    print(f"t_ready_error_us = {(model_t_ready - t_ready) * 1e6:.4f}")
    print(f"vout_error_mv = {worst:.2f}")


if __name__ == "__main__":
    main()
