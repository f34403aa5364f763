#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ready_slew.py: READY against VOUT/VDD through a supply slew
# ------------------------------------------------------------------------------
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402

COLUMNS = ("v(vout)", "v(ready)", "v(vdd)")
START = re.compile(r"^slew_start_s = ([-+0-9.eE]+)\s*$", re.MULTILINE)


def slew_start(log_text):
    """The slew's start as the deck echoed it."""
    found = START.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} slew_start_s lines in the log")
    return float(found[0])


def main(arguments):
    folder = arguments[1] if len(arguments) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log"), errors="replace") as handle:
            start = slew_start(handle.read())
        columns = model.read_columns(os.path.join(folder, "slew.txt"), COLUMNS)
        lowest, wrong, low = model.ready_after_step(columns, start)
    except (OSError, ValueError) as error:
        print(f"ready_slew.py: {error}", file=sys.stderr)
        return 1
    print(f"slew_lowest_ratio = {lowest:.4f}")
    print(f"slew_ready_wrong_ns = {wrong * 1e9:.2f}")
    print(f"slew_ready_low_ns = {low * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
