#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py: the flow as a sign-off bench
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import report

ROOT = Path(__file__).resolve().parent.parent
BUILT = ROOT / "build" / "trim_sequencer.spice"


def differences(routed, built):
    """Lines of one netlist missing from the other, as a short list."""
    if routed == built:
        return []
    routed_lines, built_lines = routed.splitlines(), built.splitlines()
    only_routed = sorted(set(routed_lines) - set(built_lines))
    only_built = sorted(set(built_lines) - set(routed_lines))
    if not only_routed and not only_built:
        return ["same lines in another order"]
    return ([f"only here: {line}" for line in only_routed[:5]]
            + [f"only in {BUILT.name}: {line}" for line in only_built[:5]])


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bench.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    folder = Path(folder)
    work = folder / "flow"
    netlist = folder / "trim_sequencer.spice"

    # flow run in the bench's own folder
    environment = dict(os.environ, FLOW_WORK_HOME=str(work), FLOW_NETLIST=str(netlist),
                       NUM_CORES=os.environ.get("FLOW_CORES", "2"))
    with open(folder / "flow.log", "w") as log:
        run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], env=environment,
                             stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    if run.returncode:
        print(f"bench.py: flow/run.sh failed ({run.returncode}), see {folder / 'flow.log'}",
              file=sys.stderr)
        return 1

    try:
        values = report.figures(work)
    except (OSError, report.ReportError) as error:
        print(f"bench.py: {error}", file=sys.stderr)
        return 1

    # The power-down bench simulates the netlist that make flow built, so the
    # run here must give exactly that netlist.
    if not BUILT.is_file():
        print(f"bench.py: missing {BUILT}; run make flow", file=sys.stderr)
        return 1
    found = differences(netlist.read_text(), BUILT.read_text())
    if found:
        print(f"bench.py: the routed netlist differs from {BUILT}; run make flow", file=sys.stderr)
        for line in found:
            print(f"  {line}", file=sys.stderr)
        return 1

    report.print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
