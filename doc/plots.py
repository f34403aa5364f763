#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: typical curves of the datasheet
# ------------------------------------------------------------------------------
import os
import sys
import tempfile

try:
    import matplotlib
except ImportError:
    sys.exit("plots.py needs matplotlib: pip install matplotlib")

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import model  # noqa: E402
import records  # noqa: E402
import trim  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
LABELS = {"typical": "typical (tt, 1.2 V, 27 C)", "slow_cold": "slow_cold (ss, 1.08 V, -40 C)",
          "fast_hot": "fast_hot (ff, 1.32 V, 85 C)"}


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def bench_figures(records_out, corner):
    with open(os.path.join(records.run_folder(records_out, corner), "command.log")) as handle:
        figures = trim.figures_of(handle.read())
    if "vout_error_mv" not in figures:
        raise ValueError(f"the model bench at {corner} left no figures")
    return figures


def code_table(corner):
    path = os.path.join(ROOT, "tests", "cases", f"oscillator_codes_{corner}.txt")
    codes, mhz = [], []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            code, value = line.split()
            codes.append(int(code))
            mhz.append(float(value))
    if codes != list(range(32)):
        raise ValueError(f"{path}: codes are not 0 to 31")
    return codes, mhz


def model_trace(parameters, figures, folder):
    """The model from EN through the supply step, every 10 ns."""
    driven = dict(parameters)
    driven.update({"FAR_VDD_V": figures["far_vdd_v"],
                   "ILOAD_CORNER_A": figures["iload_corner_ua"] * 1e-6,
                   "ILOAD_FAR_A": figures["iload_far_ua"] * 1e-6})
    output = model.run_icarus(folder, os.path.join(ROOT, "model", "supply_step_tb.sv"), driven,
                              plusargs=("+trace",))
    times, vout, ready = [], [], []
    for line in output.splitlines():
        if line.startswith("trace "):
            _, t, v, r = line.split()
            times.append(float(t))
            vout.append(float(v))
            ready.append(int(r))
    if not times:
        raise ValueError("the model printed no trace")
    return times, vout, ready


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------
def output_against_load(records_out, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        parameters = records.read_parameters(records.parameters_path(records_out, corner))
        with tempfile.TemporaryDirectory() as folder:
            sweep, _ = records.run_records(parameters, folder)
        axes.plot([p[0] for p in sweep], [p[1] for p in sweep], color=COLOURS[corner],
                  label=f"{LABELS[corner]}, model")
        figures = bench_figures(records_out, corner)
        axes.plot([figures["iload_corner_ua"]], [figures["vout_corner_v"]], "o",
                  color=COLOURS[corner])
    axes.axhline(1.95, color="grey", linestyle="--", label="specification, at least 1.95 V")
    axes.set_xlabel("Load current (uA)")
    axes.set_ylabel("Mean VOUT (V)")
    axes.set_title("Output against load at the corner's supply (dots: transistors, extracted core)",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_output_load.png"), dpi=100)


def start_up(records_out, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for corner in CORNERS:
        columns = model.read_columns(os.path.join(records.run_folder(records_out, corner), "step.txt"),
                                     model.WAVE_COLUMNS)
        keep = [k for k, t in enumerate(columns["time"])
                if model.T_ENABLE_S - 0.1e-6 <= t <= model.T_STEP_S]
        times = [(columns["time"][k] - model.T_ENABLE_S) * 1e6 for k in keep]
        upper.plot(times, [columns["v(vout)"][k] for k in keep], color=COLOURS[corner],
                   label=f"{LABELS[corner]}, transistors")
        lower.plot(times, [columns["v(ready)"][k] for k in keep], color=COLOURS[corner])
    parameters = records.read_parameters(records.parameters_path(records_out, "typical"))
    with tempfile.TemporaryDirectory() as folder:
        times, vout, _ = model_trace(parameters, bench_figures(records_out, "typical"), folder)
    keep = [k for k, t in enumerate(times) if model.T_ENABLE_S - 0.1e-6 <= t <= model.T_STEP_S]
    upper.plot([(times[k] - model.T_ENABLE_S) * 1e6 for k in keep], [vout[k] for k in keep],
               color="black", linestyle=":", label="typical, model")
    upper.set_ylabel("VOUT (V)")
    upper.set_title("Start-up from EN at 100 uA", fontsize=9)
    upper.legend(fontsize=7)
    upper.grid(True, alpha=0.3)
    lower.set_ylabel("READY (V)")
    lower.set_xlabel("Time after EN (us)")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_start_up.png"), dpi=100)


def frequency_against_code(out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        codes, mhz = code_table(corner)
        axes.plot(codes, mhz, ".-", color=COLOURS[corner], label=corner)
    axes.axhspan(8.5, 11.5, color="grey", alpha=0.15, label="10 MHz within 15%")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Switching frequency (MHz)")
    axes.set_title("Frequency against code at 27 C and 1.2 V, process of each corner",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_frequency_code.png"), dpi=100)


def efficiency_against_supply(records_out, out):
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        figures = bench_figures(records_out, corner)
        points = sorted([(figures["corner_vdd_v"], figures["efficiency_corner_pct"]),
                         (figures["far_vdd_v"], figures["efficiency_far_pct"])])
        axes.plot([p[0] for p in points], [p[1] for p in points], "o-", color=COLOURS[corner],
                  label=LABELS[corner])
    axes.axhline(70, color="grey", linestyle="--", label="specification, at least 70% at typical")
    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_title("Efficiency at 100 uA against supply, all blocks counted (transistors)",
                   fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "datasheet_efficiency_supply.png"), dpi=100)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RECORDS_FOLDER OUTPUT_FOLDER")
    records_out, out = sys.argv[1], sys.argv[2]
    if not os.path.isdir(records_out):
        sys.exit(f"plots.py: no {records_out}, run make records first")
    output_against_load(records_out, out)
    start_up(records_out, out)
    frequency_against_code(out)
    efficiency_against_supply(records_out, out)


if __name__ == "__main__":
    main()
