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
AMPLITUDES = np.array([1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 14, 16, 18, 21, 24, 27, 30, 36, 45]) * 1e-9   # peak, differential
REFINE_STEPS = 5               # halvings of the crossing's bracket, in dB of amplitude
LONG_PERIODS = 20
THD_SKIP = 10                  # as the thd [[bench]] post line
NEXT_CODE = 1                  # the next cell's code in every whole-channel testbench
DESIGN = ROOT / "design" / "vouris.spice"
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


def thd_deck(folder, name, header, netlist, code, amplitude=None):
    """The thd testbench's own circuit at the trim code, written by the trim testbench's deck writer,
    and at `amplitude` (peak, differential) set on the same .param line as the code."""
    settings = None if amplitude is None else {"amplitude": f"{amplitude:.6g}"}
    try:
        text = trim_bench.deck(str(ROOT / "benches" / "thd.spice"), code, header, netlist, settings)
    except trim_bench.BenchError as error:
        raise ModelError(str(error)) from error
    path = folder / name
    path.write_text(text)
    return path


def trim_bits(code):
    return {f"TRIM{bit}": "{vdd}" if (code >> bit) & 1 else "0" for bit in range(3)}


# FIGURES

def model_thd(parameters, amplitude, periods=None):
    if periods is None:
        phases, held = sampler.record(parameters, amplitude)
    else:
        phases, held = sampler.long_record(parameters, amplitude, periods=periods)
    return measure.thd_db(phases, held)


def transistor_thd(folder, name, header, netlist, code, amplitude=None):
    """THD and largest held value of one thd testbench record, kept as `name`.dat. The deck always
    writes thd.dat, which is removed first, so that a run that writes nothing cannot be read from the
    record before it. The largest held value shows a channel that did not start."""
    record = folder / "thd.dat"
    record.unlink(missing_ok=True)
    ngspice(folder, thd_deck(folder, f"{name}.spice", header, netlist, code, amplitude))
    if not record.is_file():
        raise ModelError(f"{name}.spice wrote no thd.dat")
    kept = record.rename(folder / f"{name}.dat")
    columns = measure.read_wrdata(str(kept), ["clk", "held", "phase"])
    peak = max(abs(measure.value_at(columns["time"], columns["held"], entry["hold_end"] - measure.END_MARGIN))
               for entry in measure.samples(columns, THD_SKIP))
    return measure.thd_figures(columns, THD_SKIP)["thd_db"], peak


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
    common = {"HEADER": header, "NETLIST": netlist, "CORNER": corner, "ROOT": ROOT, **trim_bits(code)}
    timing["trim_reading"] = time.monotonic() - clock

    # BIAS POINT
    # The next cell's IB2 comes from the bias block at its own code.
    clock = time.monotonic()
    log = ngspice(folder, deck("bias.spice", folder, "bias.sp", common))
    vbn, vbp, vcp, vbf, vcm, vrefg = blocks.read_lines(log, "bias", 6)[0]
    log = ngspice(folder, deck("bias.spice", folder, "bias_next.sp", dict(common, **trim_bits(NEXT_CODE))))
    vbf_next = blocks.read_lines(log, "bias", 6)[0][3]

    # BLOCKS
    values = dict(common, VBN=vbn, VBP=vbp, VCP=vcp, VBF=vbf, VCM=vcm, VBFNEXT=vbf_next,
                  RZDEVICE=blocks.plate_resistor_device(DESIGN))
    blocks_log = ngspice(folder, deck("blocks.spice", folder, "blocks.sp", values))
    ch, cx, cxc = blocks.plate_capacitances(blocks.read_table(folder / "plate_ac.dat", 9), blocks.gm2_at_rest(folder))
    rz, rz_ratio = blocks.plate_resistor(blocks_log)
    timing["blocks"] = time.monotonic() - clock

    # TRACK LOOP
    clock = time.monotonic()
    group = cx + ch + cxc
    weights = {"PLATE": f"{cx / group:.6f}", "TOP": f"{(ch + cxc) / group:.6f}", "SHARE": f"{ch / group:.6f}"}
    track_log = ngspice(folder, deck("track.spice", folder, "track.sp", dict(common, **weights)))
    body_ratio = blocks.read_lines(track_log, "poly_body_to_head", 1)[0][0]
    timing["track"] = time.monotonic() - clock

    # TRANSISTOR THD
    clock = time.monotonic()
    transistor_4na, transistor_4na_peak = transistor_thd(folder, "thd_4na", header, netlist, code)
    timing["transistor_thd"] = time.monotonic() - clock

    # PARAMETERS
    parameters, notes = blocks.parameters(folder, blocks_log, temperature)

    # NOISE ESTIMATE
    # Both xhigh_po bodies, the bias resistor's and RZ's, are behavioural resistors and silent in
    # .noise, while their heads are plain resistors in series with them. A body's share is its heads'
    # scaled by its resistance over a head's.
    totals = blocks.noise_contributions(track_log)
    frozen_power = totals[""] ** 2
    gm1_track_power = blocks.device_power(totals, ".xgm1.")
    bias_body_power = blocks.body_power(totals, [".xbias.xr1."], body_ratio)
    plate_body_power = blocks.body_power(totals, [".xrz_p.", ".xrz_n."], rz_ratio)
    track_power = frozen_power - gm1_track_power + bias_body_power + plate_body_power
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
    amplitudes, sweep, limit_peak = sampler.refine_crossing(
        lambda amplitude: model_thd(parameters, amplitude, LONG_PERIODS), AMPLITUDES, sweep, THD_LIMIT, REFINE_STEPS)
    timing["model_sweep"] = time.monotonic() - clock
    for amplitude, thd in zip(amplitudes, sweep):
        print(f"model: {amplitude * 1e9:.3f} nA peak, THD {thd:.2f} dB")
    limit_rms = limit_peak / math.sqrt(2)
    dynamic_range = 20 * math.log10(limit_rms / held_noise)

    # TRANSISTOR THD AT THE LIMIT
    clock = time.monotonic()
    transistor_limit, transistor_limit_peak = transistor_thd(folder, "thd_limit", header, netlist, code, limit_peak)
    timing["transistor_thd_limit"] = time.monotonic() - clock

    following = parameters.next_cell()
    figures = {
        "code": code,
        "reading_pct": reading,
        "dr_db": dynamic_range,
        "thd_gap_db": abs(model_4na - transistor_4na),
        "transistor_thd_at_limit_db": transistor_limit,
        "thd_limit_gap_db": sampler.limit_gap(transistor_limit, THD_LIMIT),
        "model_thd_db": model_4na,
        "transistor_thd_db": transistor_4na,
        "transistor_held_peak_na": transistor_4na_peak * 1e9,
        "transistor_limit_held_peak_na": transistor_limit_peak * 1e9,
        "model_thd_held_input_db": held_4na,
        "thd34_input_rms_na": limit_rms * 1e9,
        "thd34_input_peak_na": limit_peak * 1e9,
        "held_noise_estimate_pa": held_noise * 1e12,
        "sampled_noise_estimate_pa": math.sqrt(sampled) * 1e12,
        "gm1_share_estimate_pa": math.sqrt(gm1_share) * 1e12,
        "gm1_share_single_pole_estimate_pa": gm2_idle * math.sqrt(gm1_single_pole) * 1e12,
        "hold_noise_estimate_pa": math.sqrt(hold_power) * 1e12,
        "poly_body_estimate_pa": gm2_idle * math.sqrt(bias_body_power) * 1e12,
        "rz_body_estimate_pa": gm2_idle * math.sqrt(plate_body_power) * 1e12,
        "gamma_track": parameters.gamma_track,
        "cs_ff": parameters.cs * 1e15,
        "cx_ff": parameters.cx * 1e15,
        "cxc_ff": parameters.cxc * 1e15,
        "ch_ff": parameters.ch * 1e15,
        "rz_mohm": parameters.rz * 1e-6,
        "rz_body_to_head": rz_ratio,
        "i0_na": parameters.i0 * 1e9,
        "vslope_mv": parameters.vslope * 1e3,
        "ibound_na": parameters.ibound * 1e9,
        "classab_table_points": len(parameters.transfer.plate),
        "knee": parameters.knee,
        "creep_pct_per_v": parameters.creep * 100,
        "gm2_idle_ns": gm2_idle * 1e9,
        "g2out_ns": parameters.g2out * 1e9,
        "lag_idle_us": sampler.lag(parameters, 0.0) * 1e6,
        "next_code": NEXT_CODE,
        "next_i0_na": following.i0 * 1e9,
        "next_vslope_mv": following.vslope * 1e3,
        "next_ibound_na": following.ibound * 1e9,
        "next_knee": following.knee,
        "next_creep_pct_per_v": following.creep * 100,
        "next_gm2_idle_ns": float(sampler.classab_slope(following, 0.0)) * 1e9,
        "next_lag_idle_us": sampler.lag(following, 0.0) * 1e6,
        "gm1_us": parameters.gm1 * 1e6,
        "i1max_na": parameters.i1max * 1e9,
        "slew_mv_per_us": parameters.i1max / sampler.plate_capacitance(parameters) * 1e-3,
        "r1_gohm": parameters.r1 * 1e-9,
        "swing_mv": parameters.swing * 1e3,
        "charge_step_uv": sampler.charge_step(parameters, 0.0) * 1e6,
        "charge_gain_ppm": parameters.charge[1] * 1e6,
    }
    figures.update(notes)
    for current, tau in zip(parameters.lag_current, parameters.lag_time):
        figures[f"lag_us_at_{current * 1e12:.0f}pa"] = tau * 1e6
    for current, tau in zip(following.lag_current, following.lag_time):
        figures[f"next_lag_us_at_{current * 1e12:.0f}pa"] = tau * 1e6
    figures.update({f"time_{name}_s": seconds for name, seconds in timing.items()})
    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, measure.MeasureError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
