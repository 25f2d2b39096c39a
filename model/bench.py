import math
import os
import pathlib
import re
import subprocess
import sys
import time

import importlib.util

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "trim"))

import measure  # noqa: E402
import blocks  # noqa: E402
import sampler  # noqa: E402
from sampler import ModelError  # noqa: E402
import procedure  # noqa: E402

# The trim testbench's own deck writer, loaded under another name because both scripts are bench.py
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "trim" / "bench.py")
trim_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim_bench)

THD_LIMIT = -34.0
THD_AMPLITUDE = 4e-9
AMPLITUDES = np.array([1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 18, 21, 24, 27, 30, 33, 36, 40, 45]) * 1e-9   # peak, differential
LONG_PERIODS = 20
THD_SKIP = 10                  # as the thd [[bench]] post line
# ngspice reads .spiceinit from the run folder, and the kit's models need the hsa compatibility mode.
INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# NGSPICE

def deck(template, folder, name, values):
    text = (ROOT / "model" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@[A-Z0-9]+@", text)
    if leftover:
        raise ModelError(f"{template}: placeholder {leftover.group(0)} was left unfilled")
    path = folder / name
    path.write_text(text)
    return path


def ngspice(folder, path):
    """Runs one deck in the run folder and returns its log; an ngspice error fails the testbench."""
    log = path.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise ModelError(f"{path.name}: ngspice exit {result.returncode}; {errors[:3]}")
    return text


def thd_deck(folder, header, netlist, code):
    """The thd testbench's own circuit at the trim code, written by the trim testbench's deck writer."""
    try:
        text = trim_bench.deck(str(ROOT / "benches" / "thd.spice"), code, header, netlist)
    except trim_bench.BenchError as error:
        raise ModelError(str(error)) from error
    path = folder / "thd.spice"
    path.write_text(text)
    return path


# FIGURES

def model_thd(parameters, amplitude, periods=None):
    if periods is None:
        phases, held = sampler.record(parameters, amplitude)
    else:
        phases, held = sampler.long_record(parameters, amplitude, periods=periods)
    return measure.thd_db(phases, held)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    (folder / ".spiceinit").write_text(INIT)
    timing = {}
    print(f"model testbench at corner {corner}")

    # TRIM
    # The model describes a trimmed part, so the production procedure picks the code first, from its
    # own reading at code 4, exactly as the trim testbench does.
    clock = time.monotonic()
    try:
        reading_text = trim_bench.deck(trim_bench.READING_DECK, procedure.READ_CODE, header, netlist)
        trim_bench.simulate("reading", reading_text, str(folder), ["reading.dat"])
    except trim_bench.BenchError as error:
        raise ModelError(str(error)) from error
    reading, code = procedure.trim(str(folder / "reading.dat"))
    print(f"trim at {corner}: reading {reading:.3f} % at code {procedure.READ_CODE}, code {code} chosen")
    bits = {f"TRIM{bit}": "{vdd}" if (code >> bit) & 1 else "0" for bit in range(3)}
    common = {"HEADER": header, "NETLIST": netlist, "CORNER": corner, "ROOT": ROOT, **bits}
    timing["trim_reading"] = time.monotonic() - clock

    # BIAS POINT
    clock = time.monotonic()
    log = ngspice(folder, deck("bias.spice", folder, "bias.sp", common))
    vbn, vbp, vcp, vbf, vcm, vrefg = blocks.read_lines(log, "bias", 6)[0]

    # BLOCKS
    values = dict(common, VBN=vbn, VBP=vbp, VCP=vcp, VBF=vbf, VCM=vcm)
    blocks_log = ngspice(folder, deck("blocks.spice", folder, "blocks.sp", values))
    ch, cx = blocks.plate_capacitances(blocks.read_table(folder / "plate_ac.dat", 7))
    timing["blocks"] = time.monotonic() - clock

    # TRACK LOOP
    clock = time.monotonic()
    track_log = ngspice(folder, deck("track.spice", folder, "track.sp", dict(common, SHARE=f"{ch / (ch + cx):.6f}")))
    body_ratio = blocks.read_lines(track_log, "poly_body_to_head", 1)[0][0]
    timing["track"] = time.monotonic() - clock

    # TRANSISTOR THD
    clock = time.monotonic()
    ngspice(folder, thd_deck(folder, header, netlist, code))
    columns = measure.read_wrdata(str(folder / "thd.dat"), ["clk", "held", "phase"])
    transistor_thd = measure.thd_figures(columns, THD_SKIP)["thd_db"]
    timing["transistor_thd"] = time.monotonic() - clock

    # PARAMETERS
    parameters, notes = blocks.parameters(folder, blocks_log, temperature)

    # NOISE ESTIMATE
    totals = blocks.noise_contributions(track_log)
    frozen_power = totals[""] ** 2
    gm1_track_power = blocks.device_power(totals, ".xgm1.")
    head_power = sum(value ** 2 for name, value in totals.items()
                     if name.startswith("r.") and ".xbias.xr1." in name and not name.endswith(("_thermal", "_1overf")))
    if not head_power > 0:
        raise ModelError("the bias block's xhigh_po resistor makes no noise in .noise")
    # The xhigh_po body is a behavioural resistor and silent in .noise, while its heads are plain
    # resistors in series with it. The body's share is the heads' scaled by its resistance.
    body_power = head_power / 2 * body_ratio
    track_power = frozen_power - gm1_track_power + body_power
    parameters = parameters.replace(gamma_track=track_power / (sampler.sampled_noise_power(parameters.replace(gamma_track=1.0))))

    # Each cell's gm1 share comes from the closed-loop run, and the next cell's adds its own. The
    # single-pole form of the design review is printed beside it as a check.
    gm1_noise = blocks.read_table(folder / "gm1_noise.dat", 2)
    gm1_single_pole = sampler.gm1_share_power(parameters, gm1_noise[:, 0], gm1_noise[:, 1] ** 2)
    gm1_power = 2 * gm1_track_power
    gm2_noise = blocks.read_table(folder / "gm2_noise.dat", 2)
    hold_power = sampler.hold_noise_power(parameters, gm2_noise[:, 0], gm2_noise[:, 1] ** 2)
    gm2_idle = float(sampler.classab_slope(parameters, 0.0))
    sampled = gm2_idle ** 2 * sampler.sampled_noise_power(parameters)
    gm1_share = gm2_idle ** 2 * gm1_power
    held_noise = math.sqrt(sampled + gm1_share + hold_power)

    # MODEL THD
    clock = time.monotonic()
    model_4na = model_thd(parameters, THD_AMPLITUDE)
    held_4na = measure.thd_db(*sampler.record(parameters, THD_AMPLITUDE, held_input=True))
    timing["model_4na"] = time.monotonic() - clock
    clock = time.monotonic()
    sweep = [model_thd(parameters, amplitude, LONG_PERIODS) for amplitude in AMPLITUDES]
    timing["model_sweep"] = time.monotonic() - clock
    for amplitude, thd in zip(AMPLITUDES, sweep):
        print(f"model: {amplitude * 1e9:.0f} nA peak, THD {thd:.2f} dB")
    limit_peak = sampler.crossing(AMPLITUDES, sweep, THD_LIMIT)
    limit_rms = limit_peak / math.sqrt(2)

    figures = {
        "code": code,
        "reading_pct": reading,
        "dr_db": 20 * math.log10(limit_rms / held_noise),
        "thd_gap_db": abs(model_4na - transistor_thd),
        "model_thd_db": model_4na,
        "transistor_thd_db": transistor_thd,
        "model_thd_held_input_db": held_4na,
        "thd34_input_rms_na": limit_rms * 1e9,
        "thd34_input_peak_na": limit_peak * 1e9,
        "held_noise_estimate_pa": held_noise * 1e12,
        "sampled_noise_estimate_pa": math.sqrt(sampled) * 1e12,
        "gm1_share_estimate_pa": math.sqrt(gm1_share) * 1e12,
        "gm1_share_single_pole_estimate_pa": gm2_idle * math.sqrt(gm1_single_pole) * 1e12,
        "hold_noise_estimate_pa": math.sqrt(hold_power) * 1e12,
        "poly_body_estimate_pa": gm2_idle * math.sqrt(body_power) * 1e12,
        "gamma_track": parameters.gamma_track,
        "cs_ff": parameters.cs * 1e15,
        "cx_ff": parameters.cx * 1e15,
        "ch_ff": parameters.ch * 1e15,
        "i0_na": parameters.i0 * 1e9,
        "vslope_mv": parameters.vslope * 1e3,
        "ibound_na": parameters.ibound * 1e9,
        "gm2_idle_ns": gm2_idle * 1e9,
        "g2out_ns": parameters.g2out * 1e9,
        "gm1_us": parameters.gm1 * 1e6,
        "i1max_na": parameters.i1max * 1e9,
        "slew_mv_per_us": parameters.i1max / sampler.plate_capacitance(parameters) * 1e-3,
        "r1_gohm": parameters.r1 * 1e-9,
        "swing_mv": parameters.swing * 1e3,
        "charge_step_uv": sampler.charge_step(parameters, 0.0) * 1e6,
        "charge_gain_ppm": parameters.charge[1] * 1e6,
        "switch_kohm": sampler.switch_resistance(parameters, THD_AMPLITUDE) * 1e-3,
    }
    figures.update(notes)
    figures.update({f"time_{name}_s": seconds for name, seconds in timing.items()})
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
