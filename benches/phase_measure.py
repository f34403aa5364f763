# ------------------------------------------------------------------------------
# phase_measure.py: overlap, early edges and gaps of the phases
# ------------------------------------------------------------------------------
# Run after benches/phase.sp or benches/phase_gap.sp with the waveform file
# that the deck wrote, by default $SIGNOFF_DIR/phase_waves.txt. Exits 1 without
# a figure when the file is missing, garbled or holds no event to measure from.

import os
import sys

COLUMNS = ["time", "v(vdut)", "v(en)", "v(q)", "v(p1)", "v(p2)", "v(s1)", "v(s2)"]
PHASES = ["p1", "p2", "s1", "s2"]


class MeasureError(Exception):
    pass


# ------------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------------
def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames, keyed by the name without v()."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {' '.join(missing)}")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path} line {number}: {len(fields)} fields for {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number")
        for name, value in zip(header, values):
            columns[name].append(value)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path} holds fewer than two points")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    return {name.replace("v(", "").replace(")", ""): values for name, values in columns.items()}


def supply_level(waves):
    values = sorted(waves["vdut"])
    supply = values[len(values) // 2]
    if supply < 0.5:
        raise MeasureError(f"supply at {supply:.3f} V")
    return supply / 2


def crossings(time, values, level):
    """Times at which values cross level, each with +1 rising or -1 falling."""
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0) != (after < 0):
            share = before / (before - after)
            moment = time[index - 1] + share * (time[index] - time[index - 1])
            found.append((moment, 1 if after >= 0 else -1))
    return found


def high_intervals(time, values, level):
    """(start, end) of every stretch above level; an open end is the record's."""
    intervals = []
    start = time[0] if values[0] >= level else None
    for moment, direction in crossings(time, values, level):
        if direction > 0:
            start = moment
        elif start is not None:
            intervals.append((start, moment))
            start = None
    if start is not None:
        intervals.append((start, time[-1]))
    return intervals


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def longest_both_high(first, second):
    longest = 0.0
    for start_a, end_a in first:
        for start_b, end_b in second:
            longest = max(longest, min(end_a, end_b) - max(start_a, start_b))
    return longest


def longest_alone(window, plate):
    """Longest stretch of a window interval with no plate interval under it."""
    longest = 0.0
    for start, end in window:
        cursor = start
        for plate_start, plate_end in sorted(plate):
            if plate_end <= cursor:
                continue
            if plate_start >= end:
                break
            longest = max(longest, min(plate_start, end) - cursor)
            cursor = max(cursor, plate_end)
        longest = max(longest, end - cursor)
    return longest


def smallest_gap(first, second):
    """Smallest time between an interval of one signal and an interval of the
    other; negative, by the length of the overlap, where the two overlap."""
    gaps = [max(start_a, start_b) - min(end_a, end_b)
            for start_a, end_a in first for start_b, end_b in second]
    return min(gaps) if gaps else None


def smallest_inset(window, plate):
    """Smallest margin of a window inside the plate interval that it overlaps
    most; a window with no plate under it counts minus its own length."""
    insets = []
    for start, end in window:
        shared = [(min(end, plate_end) - max(start, plate_start), plate_start, plate_end)
                  for plate_start, plate_end in plate]
        shared = [entry for entry in shared if entry[0] > 0]
        if not shared:
            insets.append(-(end - start))
            continue
        _, plate_start, plate_end = max(shared)
        insets.append(min(start - plate_start, plate_end - end))
    return min(insets) if insets else None


def figures(waves):
    level = supply_level(waves)
    time = waves["time"]
    high = {name: high_intervals(time, waves[name], level) for name in PHASES}

    enable = [moment for moment, direction in crossings(time, waves["en"], level) if direction > 0]
    if not enable:
        raise MeasureError("EN never rises")
    first_q = [moment for moment, _ in crossings(time, waves["q"], level) if moment > enable[0]]
    if not first_q:
        raise MeasureError("Q has no edge after EN")

    found = {}
    found["overlap_ns"] = 1e9 * max(longest_both_high(high["p1"], high["p2"]),
                                    longest_both_high(high["s1"], high["s2"]))
    found["early_crossings"] = sum(1 for name in PHASES
                                   for moment, _ in crossings(time, waves[name], level)
                                   if moment < first_q[0])
    found["window_ns"] = 1e9 * max(longest_alone(high["s1"], high["p1"]),
                                   longest_alone(high["s2"], high["p2"]))

    # An interval cut by either end of the record has no true edge there.
    closed = {name: [(start, end) for start, end in intervals
                     if start > time[0] and end < time[-1]]
              for name, intervals in high.items()}
    plate_gap = smallest_gap(closed["p1"], closed["p2"])
    insets = [smallest_inset(closed["s1"], closed["p1"]),
              smallest_inset(closed["s2"], closed["p2"])]
    if plate_gap is None or None in insets:
        raise MeasureError("the plate phases or windows never alternate")
    found["plate_gap_ns"] = 1e9 * plate_gap
    found["window_inset_ns"] = 1e9 * min(insets)
    found["gap_ns"] = min(found["plate_gap_ns"], found["window_inset_ns"])
    return found


def main(arguments):
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "phase_waves.txt")
    path = arguments[1] if len(arguments) > 1 else default
    try:
        found = figures(read_waves(path))
    except MeasureError as error:
        print(f"phase_measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
