# ------------------------------------------------------------------------------
# bench_times.py: wall time of each bench from its run folders
# ------------------------------------------------------------------------------
# A run's wall time is taken as the time from its deck being written to its log
# being last written, so it includes ngspice's start-up. A deck bench leaves
# run.log, a command bench command.log beside the deck that it wrote. A command
# bench that writes no deck (Icarus, the flow's reports) is timed from the
# header that signoff writes before the command starts.
import os
import sys


def run_times(signoff_folder):
    """Map (configuration, bench) to the list of run wall times in seconds."""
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
    if not times:
        raise ValueError(f"no runs under {signoff_folder}")
    return times


def main(argv):
    times = run_times(argv[1])
    print(f"{'configuration':<24} {'bench':<12} {'runs':>5} {'total s':>9} {'longest s':>10}")
    for (configuration, bench), values in sorted(times.items()):
        print(f"{configuration:<24} {bench:<12} {len(values):>5} {sum(values):>9.1f} {max(values):>10.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
