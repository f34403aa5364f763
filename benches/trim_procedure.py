#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_procedure.py: datasheet trim procedure on the model in Icarus
# ------------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sequencer  # noqa: E402

SOURCES = ["model/fringepump_model.sv", "model/fringepump_model_top.sv", "rtl/trim_sequencer.sv",
           "model/trim_procedure_tb.sv"]
TABLES = {
    "oscillator_codes": "tests/cases/oscillator_codes_typical.txt",
    "trim_search": "tests/cases/trim_search_typical.txt",
}


def main():
    root = os.getcwd()
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    plusargs = [f"+{name}={os.path.join(root, path)}" for name, path in TABLES.items()]
    checks, failures = sequencer.simulate(root, folder, "trim_procedure_tb", SOURCES, plusargs,
                                          sequencer.bench_results)
    print(f"checks = {checks}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
