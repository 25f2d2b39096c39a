#!/usr/bin/env python3
"""Draws the curves of the datasheet from the runs of make datasheet-plots and the recorded trim sweeps."""

import argparse
import csv
import importlib.util
import math
import pathlib
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import blocks  # noqa: E402
import sampler  # noqa: E402

CONFIG = ROOT / "signoff" / "vouris.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:purple", "fast_hot": "tab:red"}
SIZE = (6, 4)                  # inches at 100 dpi, 600 by 400 pixels
DPI = 100
FUNCTION_SKIP = 3              # as the function [[bench]] post line
THD_TOLERANCE = 0.05           # dB between the model curve drawn here and the one the testbench printed
LIMITS = {"function": 2.0, "thd": -34.0, "settling": 40.0}
SETTLE_TOP = 80.0              # us; the sweep's 300 us (nothing settled) is drawn at the top edge


class PlotError(Exception):
    pass


# READING

def model_bench():
    """model/bench.py as a module, for its amplitudes and its THD of a long record."""
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def corner_temperatures():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    corners = list(config.get("corner", []))
    if "include" in config:
        with open(ROOT / config["include"], "rb") as handle:
            corners += tomllib.load(handle).get("corner", [])
    return {corner["name"]: float(corner["temp"]) for corner in corners}


def require(path):
    path = pathlib.Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise PlotError(f"{path}: missing or empty")
    return path


def check_extracted(run):
    """The run must have simulated vouris_gm2 from its extraction and the other blocks as schematics."""
    netlists = pathlib.Path(run) / "netlists"
    require(netlists / "vouris_gm2.spice")
    if (netlists / "vouris_gm2.schematic.spice").exists():
        raise PlotError(f"{netlists}: vouris_gm2 was simulated as a schematic")


def printed(log, name):
    values = [float(value) for value in re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.M)]
    if len(values) != 1 or not math.isfinite(values[0]):
        raise PlotError(f"the model testbench's log holds {len(values)} readable lines of {name}")
    return values[0]


def printed_sweep(log):
    rows = re.findall(r"^model: (\S+) nA peak, THD (\S+) dB$", log, re.M)
    if not rows:
        raise PlotError("the model testbench's log holds no THD sweep")
    return {float(amplitude): float(thd) for amplitude, thd in rows}


# PLOTS

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")


def plot_function(runs, plots):
    run = runs / "function"
    check_extracted(run)
    columns = measure.read_wrdata(str(require(run / "spec" / "function" / "tt" / "function.dat")),
                                  ["clk", "held", "input", "loadx"])
    entries = measure.samples(columns, FUNCTION_SKIP)
    time = columns["time"] * 1e6
    figure, (traces, errors) = plt.subplots(2, 1, figsize=SIZE, sharex=True, gridspec_kw={"height_ratios": [3, 2]})
    tracking = columns["clk"] > 0.5 * columns["clk"].max()
    traces.fill_between(time, -5, 5, where=tracking, color="0.92", step="mid", label="track")
    traces.plot(time, columns["input"] * 1e9, color="tab:blue", label="input")
    traces.plot(time, -columns["held"] * 1e9, color="tab:red", label="held, inverted")
    traces.set_ylabel("current (nA)")
    traces.set_ylim(-5, 5)
    traces.legend(loc="lower left", fontsize=8, ncol=3)

    for entry in entries:
        sampled, start, end, _ = measure.held_sample(columns, entry)
        instants = np.array([entry["track_end"] + measure.START_DELAY, entry["hold_end"] - measure.END_MARGIN]) * 1e6
        values = np.array([start + sampled, end + sampled]) / measure.FULL_SCALE * 100
        errors.plot(instants, values, color="tab:red", marker="o", markersize=3)
    for sign in (1, -1):
        errors.axhline(sign * LIMITS["function"], color="0.4", linestyle="--", linewidth=1)
    errors.set_ylabel("error (% of 4 nA)")
    errors.set_xlabel("time (us)")
    errors.set_ylim(-2.5, 2.5)
    errors.set_xlim(time[0], time[-1])
    save(figure, plots / "function_tt.png")


def model_curves(runs, temperatures):
    bench = model_bench()
    curves = {}
    for corner in CORNERS:
        folder = runs / "model" / "spec" / "model" / corner
        log = require(folder / "command.log").read_text()
        if f"model testbench at corner {corner}" not in log:
            raise PlotError(f"{folder}: the log is not that of the model testbench at {corner}")
        blocks_log = require(folder / "blocks.log").read_text()
        parameters, _ = blocks.parameters(str(folder), blocks_log, temperatures[corner] + 273.15)
        sweep = np.array([bench.model_thd(parameters, amplitude, bench.LONG_PERIODS) for amplitude in bench.AMPLITUDES])
        reference = printed_sweep(log)
        for amplitude, thd in zip(bench.AMPLITUDES, sweep):
            key = round(amplitude * 1e9)
            if key not in reference or abs(reference[key] - thd) > THD_TOLERANCE:
                raise PlotError(f"{corner}: the model gives {thd:.2f} dB at {key} nA here and "
                                f"{reference.get(key, 'nothing')} in the testbench's log")
        columns = measure.read_wrdata(str(require(folder / "thd_4na.dat")), ["clk", "held", "phase"])
        transistor = measure.thd_figures(columns, bench.THD_SKIP)["thd_db"]
        if abs(transistor - printed(log, "transistor_thd_db")) > 0.01:
            raise PlotError(f"{corner}: thd_4na.dat gives {transistor:.2f} dB, the log another figure")
        noise = {name: printed(log, f"{name}_estimate_pa") for name in ("sampled_noise", "gm1_share", "hold_noise", "held_noise")}
        code = printed(log, "code")
        curves[corner] = {"amplitudes": bench.AMPLITUDES * 1e9, "thd": sweep, "transistor": transistor,
                          "amplitude": bench.THD_AMPLITUDE * 1e9, "noise": noise, "code": round(code),
                          "label": f"{corner}, code {code:.0f}"}
        print(f"plot_datasheet: model at {corner}, code {code:.0f}, THD at 4 nA {transistor:.2f} dB (transistors)")
    return curves


def read_thd_curve(path):
    """Transistor THD against amplitude by corner, from the table of make thd-curve."""
    with open(require(path), newline="") as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    points = {}
    for row in rows:
        if not row["thd_db"] and row.get("failure"):
            continue
        points.setdefault(row["corner"], []).append((float(row["amplitude_na"]), float(row["thd_db"]), int(row["code"])))
    missing = [corner for corner in CORNERS if len(points.get(corner, [])) < 2]
    if missing:
        raise PlotError(f"{path}: no transistor curve for {', '.join(missing)}")
    return {corner: sorted(values) for corner, values in points.items()}


def plot_thd(curves, transistor_points, plots):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, curve in curves.items():
        axis.semilogx(curve["amplitudes"], curve["thd"], color=COLOURS[corner], marker=".", label=f"{curve['label']}, model")
        amplitudes, thd, codes = zip(*transistor_points[corner])
        if set(codes) != {curve["code"]}:
            raise PlotError(f"{corner}: the transistor curve ran at code {sorted(set(codes))}, the model at {curve['code']}")
        axis.semilogx(amplitudes, thd, color=COLOURS[corner], marker="s", markersize=6, markerfacecolor="none",
                      linestyle=":", label=f"{curve['label']}, transistors")
    axis.axhline(LIMITS["thd"], color="0.4", linestyle="--", linewidth=1, label="-34 dB")
    axis.set_xticks([1, 2, 4, 10, 20, 40], ["1", "2", "4", "10", "20", "40"])
    axis.set_xlabel("input, differential peak (nA)")
    axis.set_ylabel("THD of the held output (dB)")
    axis.set_title("1 kHz sine, 10 kS/s, at the code that the trim procedure picks", fontsize=9)
    axis.grid(True, which="both", color="0.9")
    axis.legend(fontsize=7, ncol=2, loc="upper left")
    save(figure, plots / "thd_amplitude.png")


def plot_noise(curves, plots):
    shares = [("sampled_noise", "sampled"), ("gm1_share", "gm1, two cells"), ("hold_noise", "gm2 in hold"),
              ("held_noise", "total")]
    figure, axis = plt.subplots(figsize=SIZE)
    width = 0.2
    positions = np.arange(len(curves))
    for index, (name, label) in enumerate(shares):
        values = [curve["noise"][name] for curve in curves.values()]
        bars = axis.bar(positions + (index - 1.5) * width, values, width, label=label,
                        color="0.3" if name == "held_noise" else None)
        axis.bar_label(bars, fmt="%.1f", fontsize=7)
    axis.set_xticks(positions, [curve["label"] for curve in curves.values()])
    axis.set_ylabel("held noise, estimate (pA rms)")
    axis.set_title("Estimate from .noise at zero input, shares add in power", fontsize=9)
    axis.legend(fontsize=8)
    save(figure, plots / "held_noise.png")


def read_sweep(path):
    with open(require(path), newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if [int(row["code"]) for row in rows] != list(range(8)):
        raise PlotError(f"{path}: the codes are not 0 to 7")
    failed = [row["code"] for row in rows if row["status"] != "ok"]
    if failed:
        raise PlotError(f"{path}: codes {', '.join(failed)} did not run")
    return rows


def plot_settling(sweeps, plots):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        rows = read_sweep(sweeps / f"sweep_trim_{corner}.csv")
        codes = np.array([int(row["code"]) for row in rows])
        settle = np.array([float(row["settle_us"]) for row in rows])
        shown = np.minimum(settle, SETTLE_TOP)
        axis.plot(codes, shown, color=COLOURS[corner], marker="o", label=corner)
        beyond = settle > SETTLE_TOP
        axis.plot(codes[beyond], shown[beyond], color=COLOURS[corner], marker="^", markersize=9, linestyle="none")
    axis.axhline(LIMITS["settling"], color="0.4", linestyle="--", linewidth=1, label="40 us")
    axis.plot([], [], color="0.4", marker="^", linestyle="none", label="no test track up to 50 us settled")
    axis.set_xlabel("trim code")
    axis.set_ylabel("settling of a 4 nA step to 0.5 % (us)")
    axis.set_ylim(0, SETTLE_TOP + 5)
    axis.set_xticks(range(8))
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8)
    save(figure, plots / "settling_trim.png")


def plot_loop(runs, plots):
    run = runs / "trim"
    check_extracted(run)
    folder = run / "spec" / "trim_code" / "tt_code_4.0"
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for name, label, colour in (("idle", "0 nA held", "tab:blue"), ("held", "4 nA held", "tab:red")):
        frequency, (loop,) = measure.read_complex(str(require(folder / f"loop_{name}.dat")))
        margin, crossover = measure.phase_margin(frequency, loop)
        text = f"{label}: {margin:.1f} deg at {crossover / 1e3:.1f} kHz"
        magnitude.semilogx(frequency, 20 * np.log10(np.abs(loop)), color=colour, label=text)
        phase.semilogx(frequency, np.unwrap(np.angle(loop)) * 180 / math.pi, color=colour)
        print(f"plot_datasheet: loop gain, {text}")
    magnitude.axhline(0, color="0.4", linewidth=1)
    phase.axhline(-180, color="0.4", linewidth=1)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.legend(fontsize=8, title="phase margin", title_fontsize=8)
    for axis in (magnitude, phase):
        axis.grid(True, which="major", color="0.9")
    save(figure, plots / "loop_gain_tt.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="the run folder of make datasheet-plots")
    parser.add_argument("plots", help="folder for the PNG files")
    parser.add_argument("--sweeps", default=str(ROOT / "doc" / "results"),
                        help="folder of sweep_trim_CORNER.csv and thd_amplitude.csv")
    args = parser.parse_args(argv)
    runs, plots = pathlib.Path(args.runs), pathlib.Path(args.plots)
    plots.mkdir(parents=True, exist_ok=True)
    try:
        check_extracted(runs / "model")
        curves = model_curves(runs, corner_temperatures())
        plot_function(runs, plots)
        plot_thd(curves, read_thd_curve(pathlib.Path(args.sweeps) / "thd_amplitude.csv"), plots)
        plot_settling(pathlib.Path(args.sweeps), plots)
        plot_loop(runs, plots)
        plot_noise(curves, plots)
    except (PlotError, measure.MeasureError, sampler.ModelError, KeyError, ValueError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
