# ------------------------------------------------------------------------------
# bench_times.py: wall time of each bench from its run folders
# ------------------------------------------------------------------------------
# A run's wall time is taken as the time from its deck being written to its log
# being last written, so it includes ngspice's start-up. A deck bench leaves
# run.log, a command bench command.log beside the deck that it wrote. A command
# bench that writes no deck (Icarus, the flow's reports) is timed from the
# header that signoff writes before the command starts.
#
# The CPU time of a run is ngspice's own count, the last "Total analysis time"
# that `rusage time` printed in each ngspice log of the run folder, summed over
# the logs, because a command bench may start ngspice more than once.
import os
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")


def cpu_seconds(folder):
    """ngspice's analysis time of one run folder, or None with no count."""
    total = None
    for name in sorted(os.listdir(folder)):
        if not name.endswith(".log"):
            continue
        last = None
        with open(os.path.join(folder, name), errors="replace") as handle:
            for line in handle:
                if line.startswith("Total analysis time"):
                    match = ANALYSIS.match(line.strip())
                    if not match:
                        raise ValueError(f"unread analysis time in {folder}/{name}: {line.strip()}")
                    last = float(match.group(1))
        if last is not None:
            total = (total or 0.0) + last
    return total


def run_times(signoff_folder, cpu=None):
    """Map (configuration, bench) to the list of run wall times in seconds.

    With a dictionary as cpu, the same keys get each run's ngspice count.
    """
    times = {}
    if not os.path.isdir(signoff_folder):
        raise FileNotFoundError(f"no sign-off folder {signoff_folder}")
    for configuration in sorted(os.listdir(signoff_folder)):
        spec = os.path.join(signoff_folder, configuration, "spec")
        if not os.path.isdir(spec):
            continue
        for bench in sorted(os.listdir(spec)):
            for folder, _, files in os.walk(os.path.join(spec, bench)):
                logs = [name for name in ("run.log", "command.log") if name in files]
                if not logs:
                    continue
                deck = [name for name in files if name.endswith(".sp")]
                if not deck and "command.log" in logs and "header.spice" in files:
                    deck = ["header.spice"]
                if not deck:
                    raise ValueError(f"run folder without a deck: {folder}")
                start = min(os.path.getmtime(os.path.join(folder, name)) for name in deck)
                stop = max(os.path.getmtime(os.path.join(folder, name)) for name in logs)
                times.setdefault((configuration, bench), []).append(max(stop - start, 0.0))
                if cpu is not None:
                    cpu.setdefault((configuration, bench), []).append(cpu_seconds(folder))
    if not times:
        raise ValueError(f"no runs under {signoff_folder}")
    return times


def cpu_text(values):
    counted = [value for value in values if value is not None]
    if not counted:
        return "no ngspice count"
    text = f"{min(counted):.1f} to {max(counted):.1f}"
    if len(counted) < len(values):
        text += f" ({len(values) - len(counted)} runs without a count)"
    return text


def main(argv):
    cpu = {}
    times = run_times(argv[1], cpu)
    print(f"{'configuration':<24} {'bench':<14} {'runs':>5} {'wall total s':>12} {'wall longest s':>14}"
          f"  ngspice CPU s per run")
    for (configuration, bench), values in sorted(times.items()):
        print(f"{configuration:<24} {bench:<14} {len(values):>5} {sum(values):>12.1f} {max(values):>14.1f}"
              f"  {cpu_text(cpu[(configuration, bench)])}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
