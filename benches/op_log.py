#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# op_log.py: failed operating-point attempts in an ngspice log
# ------------------------------------------------------------------------------
# ngspice tries gmin stepping, then source stepping, and at last starts the
# transient from a transient operating point. Each failed try and each fallback
# leaves one line in the log, so the count is zero only when Newton converged
# on the first try or after a stepping that completed.
import os
import re
import sys

FAILURES = (
    "Dynamic gmin stepping failed",
    "True gmin stepping failed",
    "spice3 gmin stepping failed",
    "source stepping failed",
    "Transient op started",
)

# the operating point was solved and the transient ran to its end
DONE = re.compile(r"^\s*Total analysis time \(seconds\) = \s*[0-9.eE+-]+\s*$", re.MULTILINE)
OP_SOLVED = re.compile(r"Initial Transient Solution|Transient op finished successfully",
                       re.IGNORECASE)


class LogError(Exception):
    pass


def op_failures(text):
    """Failed stepping attempts and transient-operating-point fallbacks."""
    if not OP_SOLVED.search(text):
        raise LogError("no operating point in the log")
    if not DONE.search(text):
        raise LogError("the log holds no finished analysis")
    lower = text.lower()
    return sum(lower.count(line.lower()) for line in FAILURES)


def main(arguments):
    default = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    path = arguments[1] if len(arguments) > 1 else default
    try:
        with open(path, errors="replace") as handle:
            count = op_failures(handle.read())
    except (OSError, LogError) as error:
        print(f"op_log.py: {path}: {error}", file=sys.stderr)
        return 1
    print(f"op_failures = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
