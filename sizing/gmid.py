#!/usr/bin/env python3
import argparse
import concurrent.futures
import pathlib
import subprocess
import sys
import tempfile
import time

import numpy as np

MODEL_LIBRARY = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
DEVICES = {
    "nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1.0),
    "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1.0),
}
CORNERS = {"tt": 27.0, "ss": 0.0, "ff": 70.0}  # process: temperature in C
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)  # um
DRAIN_VOLTAGES = (0.3, 0.8)  # |Vds| in V
WIDTH = 1.0  # um
VGS_START, VGS_STOP, VGS_STEP = -0.3, 1.8, 0.001  # |Vgs| in V
CURRENT_GRID = np.logspace(-11, -6, 26)  # A/um, 5 points a decade
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
# Channel current "id" is used rather than the source current, because gmin across the
# junctions adds about 1 pA at 0.8 V, a tenth of the lowest grid point.
QUANTITIES = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")
COLUMNS = ("device", "corner", "L", "vds", "vgs", "id_per_w", "gm_id", "ic", "gds_id", "cgg_per_w")


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def instance_name(length_index, vds_index):
    return f"xm{length_index}v{vds_index}"


def vector_name(model, length_index, vds_index, quantity):
    return f"@m.{instance_name(length_index, vds_index)}.m{model}[{quantity}]"


def build_deck(device, corner, output_file):
    model, sign = DEVICES[device]
    ad = 0.29 * WIDTH
    pd = 2 * (WIDTH + 0.29)
    lines = [
        f"gm/ID sweep {device} {corner}",
        f".lib {MODEL_LIBRARY} {corner}",
        ".option scale=1e-6",
        f".temp {CORNERS[corner]}",
        "vg g 0 0",
    ]
    for vds_index, vds in enumerate(DRAIN_VOLTAGES):
        lines.append(f"vd{vds_index} d{vds_index} 0 {sign * vds}")
    for length_index, length in enumerate(LENGTHS):
        for vds_index in range(len(DRAIN_VOLTAGES)):
            lines.append(
                f"{instance_name(length_index, vds_index)} d{vds_index} g 0 0 {model} "
                f"w={WIDTH} l={length} ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}"
            )
    vectors = [
        vector_name(model, length_index, vds_index, quantity)
        for length_index in range(len(LENGTHS))
        for vds_index in range(len(DRAIN_VOLTAGES))
        for quantity in QUANTITIES
    ]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc vg {sign * VGS_START} {sign * VGS_STOP} {sign * VGS_STEP}",
        f"wrdata {output_file} " + " ".join(vectors),
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_sweep(device, corner, workdir):
    stem = workdir / f"{device}_{corner}"
    data_file = stem.with_suffix(".dat")
    deck_file = stem.with_suffix(".spice")
    deck_file.write_text(build_deck(device, corner, data_file))
    data_file.unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", str(deck_file)], capture_output=True, text=True, cwd=workdir
    )
    stem.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not data_file.exists():
        raise RuntimeError(f"ngspice failed for {device} {corner}, see {stem}.log")
    return read_sweep(device, data_file)


def read_sweep(device, data_file):
    model, sign = DEVICES[device]
    with open(data_file) as handle:
        header = handle.readline().split()
    data = np.loadtxt(data_file, skiprows=1, ndmin=2)
    expected = int(round((VGS_STOP - VGS_START) / VGS_STEP)) + 1
    if data.shape[0] != expected:
        raise RuntimeError(f"{data_file}: {data.shape[0]} sweep points, expected {expected}")
    column = {name.lower(): index for index, name in enumerate(header)}
    curves = {}
    for length_index, length in enumerate(LENGTHS):
        for vds_index, vds in enumerate(DRAIN_VOLTAGES):
            curve = {"vgs": sign * data[:, 0]}
            for quantity in QUANTITIES:
                name = vector_name(model, length_index, vds_index, quantity).lower()
                curve[quantity] = data[:, column[name]]
            curves[(length, vds)] = curve
    return curves


def specific_current(curve, ut):
    """Return (n, IS) for one fine sweep, IS in A per um of width."""
    current = np.abs(curve["id"]) / WIDTH
    gm = np.abs(curve["gm"]) / WIDTH
    usable = current > CURRENT_GRID[0] / 10
    n = 1.0 / (ut * (gm[usable] / current[usable]).max())

    # Square-law slope d(sqrt(ID))/dVGS = sqrt(beta/(2n)) gives IS = 2*n*beta*UT^2.
    # The steepest point is taken because mobility reduction flattens the slope above it.
    slope = (gm[usable] / (2.0 * np.sqrt(current[usable]))).max()
    return n, float(4.0 * n**2 * ut**2 * slope**2)


def tabulate(device, corner, curves):
    ut = thermal_voltage(CORNERS[corner])
    rows, summary = [], []
    specific = {}
    for length in LENGTHS:
        specific[length] = specific_current(curves[(length, max(DRAIN_VOLTAGES))], ut)
        summary.append((device, corner, length, *specific[length]))

    for (length, vds), curve in curves.items():
        ispec = specific[length][1]

        current = np.abs(curve["id"]) / WIDTH
        log_current = np.log10(np.maximum(current, 1e-30))
        target = np.log10(CURRENT_GRID)
        below = np.flatnonzero(log_current < target[0])
        above = np.flatnonzero(log_current > target[-1])
        label = f"{device} {corner} L={length} vds={vds}"
        if below.size == 0 or above.size == 0 or below[-1] >= above[0]:
            raise RuntimeError(f"{label}: sweep does not cover the current grid")
        span = slice(below[-1], above[0] + 1)
        if np.any(np.diff(log_current[span]) <= 0):
            raise RuntimeError(f"{label}: current not monotonic in Vgs")

        x = log_current[span]
        drain = np.abs(curve["id"][span])
        gate_cap = curve["cgg"] + curve["cgso"] + curve["cgdo"] + curve["cgbo"]  # BSIM4 cgg is intrinsic only
        vgs = np.interp(target, x, curve["vgs"][span])
        gm_id = np.interp(target, x, np.abs(curve["gm"][span]) / drain)
        gds_id = np.interp(target, x, np.abs(curve["gds"][span]) / drain)
        cgg = np.interp(target, x, np.abs(gate_cap[span])) / WIDTH
        for index, value in enumerate(CURRENT_GRID):
            rows.append(
                (device, corner, length, vds, vgs[index], value, gm_id[index],
                 value / ispec, gds_id[index], cgg[index])
            )
    return rows, summary


def format_row(row):
    device, corner, length, vds, vgs, current, gm_id, level, gds_id, cgg = row
    return (
        f"{device},{corner},{length:g},{vds:g},{vgs:.4f},{current:.4e},{gm_id:.4f},"
        f"{level:.4e},{gds_id:.4e},{cgg:.4e}"
    )


def main():
    parser = argparse.ArgumentParser(description="gm/ID tables for nfet_01v8 and pfet_01v8 from ngspice DC sweeps")
    here = pathlib.Path(__file__).resolve().parent
    parser.add_argument("--output", type=pathlib.Path, default=here / "gmid.csv")
    parser.add_argument("--workdir", type=pathlib.Path, help="keep decks and logs here")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args()

    start = time.monotonic()
    with tempfile.TemporaryDirectory() as scratch:
        workdir = args.workdir or pathlib.Path(scratch)
        workdir.mkdir(parents=True, exist_ok=True)
        cases = [(device, corner) for device in DEVICES for corner in CORNERS]
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            sweeps = list(pool.map(lambda case: run_sweep(*case, workdir), cases))

    rows, summary = [], []
    for (device, corner), curves in zip(cases, sweeps):
        case_rows, case_summary = tabulate(device, corner, curves)
        rows += case_rows
        summary += case_summary

    # WRITE TABLE
    with open(args.output, "w") as handle:
        handle.write(f"# generated by sizing/{pathlib.Path(__file__).name}\n")
        handle.write(",".join(COLUMNS) + "\n")
        for row in rows:
            handle.write(format_row(row) + "\n")

    print(f"{'device':10} {'corner':6} {'L':>4} {'n':>6} {'IS (A/um)':>10}")
    for device, corner, length, n, ispec in summary:
        print(f"{device:10} {corner:6} {length:4g} {n:6.3f} {ispec:10.3e}")
    print(f"{len(rows)} rows written to {args.output} in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    sys.exit(main())
