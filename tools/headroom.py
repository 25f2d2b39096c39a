#!/usr/bin/env python3
import csv
import datetime
import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "tools/headroom.toml"
BENCH = "headroom"
CORNERS = ["slow_cold", "fast_hot_low"]
OUT = "build/headroom"
TABLE = "doc/results/headroom.csv"
NOTE = "doc/headroom.md"
SOURCE = "vouris_gm2 extracted, the other blocks schematic"
COMMAND = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS), "-j", "2", "--out", OUT]

# RULE
BOLTZMANN = 1.380649e-23  # J/K
CHARGE = 1.602176634e-19  # C
ZERO_CELSIUS = 273.15     # K
FLOOR_UT = 4
GUARD = 0.050             # V

# name, time in the record (s)
INSTANTS = [
    ("track 0 nA", 399e-6),
    ("hold 0 nA", 425e-6),
    ("track +4 nA", 499e-6),
    ("hold +4 nA", 525e-6),
    ("track -4 nA", 599e-6),
    ("hold -4 nA", 625e-6),
]
HOLDS = [(name, time) for name, time in INSTANTS if name.startswith("hold")]

BLOCKS = {"vouris_gm1": "xgm1", "vouris_gm2": "xgm2"}


def units(stem, count):
    return [f"{stem}{index}" for index in range(1, count + 1)]


# SIGNAL PATH
# block, role, schematic devices, instance saved by benches/headroom.spice
DEVICES = [
    ("vouris_gm1", "input pair", ["XMI_p"], "xmi_p"),
    ("vouris_gm1", "input pair", ["XMI_n"], "xmi_n"),
    ("vouris_gm1", "tail", units("XMT", 20), "xmt1"),
    ("vouris_gm1", "folding source", units("XMS_p", 12), "xms_p1"),
    ("vouris_gm1", "folding source", units("XMS_n", 12), "xms_n1"),
    ("vouris_gm1", "cascode", ["XMC_p"], "xmc_p"),
    ("vouris_gm1", "cascode", ["XMC_n"], "xmc_n"),
    ("vouris_gm1", "sink cascode", ["XMCK_p"], "xmck_p"),
    ("vouris_gm1", "sink cascode", ["XMCK_n"], "xmck_n"),
    ("vouris_gm1", "output sink", units("XMK_p", 2), "xmk_p1"),
    ("vouris_gm1", "output sink", units("XMK_n", 2), "xmk_n1"),
    ("vouris_gm1", "CMFB1 sink", units("XMQ_p", 8), "xmq_p1"),
    ("vouris_gm1", "CMFB1 sink", units("XMQ_n", 8), "xmq_n1"),
    ("vouris_gm2", "follower source", ["XMPF_p"], "x40"),
    ("vouris_gm2", "follower source", ["XMPF_n"], "x42"),
    ("vouris_gm2", "follower", units("XMF3_p", 4), "x44"),
    ("vouris_gm2", "follower", units("XMF3_n", 4), "x18"),
    ("vouris_gm2", "follower feedback", ["XMFF_p"], "x30"),
    ("vouris_gm2", "follower feedback", ["XMFF_n"], "x7"),
    ("vouris_gm2", "current bound", ["XML_p"], "x54"),
    ("vouris_gm2", "current bound", ["XML_n"], "x52"),
    ("vouris_gm2", "output device", ["XMOA_p"], "x17"),
    ("vouris_gm2", "output device", ["XMOA_n"], "x46"),
    ("vouris_gm2", "output copy", ["XMOB_p"], "x72"),
    ("vouris_gm2", "output copy", ["XMOB_n"], "x24"),
    ("vouris_gm2", "push diode", ["XMPD_p"], "x41"),
    ("vouris_gm2", "push diode", ["XMPD_n"], "x35"),
    ("vouris_gm2", "push mirror", ["XMPM_p"], "x10"),
    ("vouris_gm2", "push mirror", ["XMPM_n"], "x76"),
    ("vouris_gm2", "CMFB2 tail", ["XMCT_p"], "x9"),
    ("vouris_gm2", "CMFB2 tail", ["XMCT_n"], "x25"),
    ("vouris_gm2", "CMFB2 pair", ["XMCS_p"], "x47"),
    ("vouris_gm2", "CMFB2 pair", ["XMCS_n"], "x3"),
    ("vouris_gm2", "CMFB2 pair", ["XMCR_p"], "x66"),
    ("vouris_gm2", "CMFB2 pair", ["XMCR_n"], "x15"),
    ("vouris_gm2", "CMFB2 load", units("XMCD", 2), "x5"),
    ("vouris_gm2", "CMFB2 push", ["XMCP_p"], "x4"),
    ("vouris_gm2", "CMFB2 push", ["XMCP_n"], "x71"),
    ("vouris_gm2", "CMFB2 sink", ["XMCN_p"], "x67"),
    ("vouris_gm2", "CMFB2 sink", ["XMCN_n"], "x8"),
]


class HeadroomError(Exception):
    pass


# ARITHMETIC

def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + ZERO_CELSIUS) / CHARGE


def required(vdsat, temperature_c):
    return max(FLOOR_UT * thermal_voltage(temperature_c), abs(vdsat)) + GUARD


def margin(vds, vdsat, temperature_c):
    return abs(vds) - required(vdsat, temperature_c)


def worst(samples, temperature_c):
    """The (instant, vds, vdsat) sample with the smallest margin, the earlier one on a tie."""
    if not samples:
        raise HeadroomError("no instant to judge")
    return min(samples, key=lambda sample: margin(sample[1], sample[2], temperature_c))


# READERS

def read_temperature(log):
    """The corner temperature that the testbench printed, in degrees Celsius."""
    log = pathlib.Path(log)
    if not log.is_file():
        raise HeadroomError(f"{log} is missing")
    values = re.findall(r"^temperature_c = (\S+)\s*$", log.read_text(errors="replace"), flags=re.MULTILINE)
    if len(values) != 1:
        raise HeadroomError(f"{log} prints temperature_c {len(values)} times, not once")
    try:
        value = float(values[0])
    except ValueError:
        raise HeadroomError(f"{log}: temperature_c '{values[0]}' is not a number") from None
    if not math.isfinite(value) or not -60 <= value <= 200:
        raise HeadroomError(f"{log}: temperature_c {value} is not a corner temperature")
    return value


def read_record(path, names):
    """Time and the named vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    skipped = 0
    while skipped < len(lines) and lines[skipped].startswith("#"):
        skipped += 1
    lines = lines[skipped:]
    if not lines:
        raise HeadroomError(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise HeadroomError(f"{path}: the first line is not a header that starts with time")
    missing = [name for name in names if name not in header]
    if missing:
        raise HeadroomError(f"{path} lacks {len(missing)} vectors, first {missing[0]}")

    rows = []
    for line_number, line in enumerate(lines[1:], start=skipped + 2):
        fields = line.split()
        if len(fields) != len(header):
            raise HeadroomError(f"{path}:{line_number}: {len(fields)} fields under {len(header)} names")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise HeadroomError(f"{path}:{line_number}: a field is not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise HeadroomError(f"{path}:{line_number}: a field is not finite")
        rows.append(row)
    if len(rows) < 2:
        raise HeadroomError(f"{path} holds {len(rows)} rows, too few to interpolate")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise HeadroomError(f"{path}: time does not increase on every row")
    return time, {name: data[:, header.index(name)] for name in names}


def at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise HeadroomError(f"{instant * 1e6:g} us lies outside the record, {time[0] * 1e6:g} to {time[-1] * 1e6:g} us")
    return float(np.interp(instant, time, values))


# NETLISTS

def read_devices(path, cell):
    """MOSFETs of one subcircuit: instance name, in lower case, to (drain, gate, source, bulk, model, w, l)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise HeadroomError(f"{path} is missing")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices, inside = {}, False
    for line in lines:
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) == 5 and "fet" in nets[4]:
                try:
                    size = (float(parameters["w"]), float(parameters["l"]))
                except (KeyError, ValueError):
                    raise HeadroomError(f"{path}: {words[0]} has no readable w and l") from None
                devices[keyword] = (*[net.lower() for net in nets], *size)
    if not devices:
        raise HeadroomError(f"{path} holds no MOSFET of {cell}")
    return devices


def signature(device):
    drain, gate, source, bulk, model, width, length = device
    return frozenset((drain, source)), gate, bulk, model, round(width, 4), round(length, 4)


def check_instances(schematics, simulated, netlist):
    """Each saved instance must be its schematic devices in the run's netlist, with as many parallel units."""
    for block, _, names, instance in DEVICES:
        shapes = set()
        for name in names:
            if name.lower() not in schematics[block]:
                raise HeadroomError(f"design/{block}.spice has no {name}")
            shapes.add(signature(schematics[block][name.lower()]))
        if len(shapes) != 1:
            raise HeadroomError(f"{', '.join(names)} in design/{block}.spice are not parallel units")
        shape = shapes.pop()
        if instance not in simulated[block] or signature(simulated[block][instance]) != shape:
            raise HeadroomError(f"{instance} of {block} in {netlist} is not {names[0]}; "
                                "the save lines of benches/headroom.spice follow another netlist")
        count = sum(signature(device) == shape for device in simulated[block].values())
        if count != len(names):
            raise HeadroomError(f"{netlist} holds {count} devices like {names[0]} in {block}, not {len(names)}")


def vector(block, instance, model, quantity):
    return f"@m.xdut.xcore.{BLOCKS[block]}.{instance}.m{model}[{quantity}]"


# TABLE

def label(names):
    if len(names) > 2:
        return f"{names[0]} to {names[-1]}"
    return " and ".join(names)


def corner_rows(folder, corner):
    folder = pathlib.Path(folder)
    netlist = folder / "cells.spice"
    schematics = {block: read_devices(ROOT / "design" / f"{block}.spice", block) for block in BLOCKS}
    simulated = {block: read_devices(netlist, block) for block in BLOCKS}
    check_instances(schematics, simulated, netlist)
    temperature = read_temperature(folder / "run.log")

    names = {}
    for block, _, _, instance in DEVICES:
        model = simulated[block][instance][4]
        names[(block, instance)] = (vector(block, instance, model, "vds"), vector(block, instance, model, "vdsat"))
    wanted = [name for pair in names.values() for name in pair] + ["vm_p#branch", "vm_n#branch"]
    time, record = read_record(folder / f"{BENCH}.dat", wanted)

    held = [at(time, record["vm_p#branch"] - record["vm_n#branch"], instant) for _, instant in HOLDS]
    rows = []
    for block, role, devices, instance in DEVICES:
        vds_name, vdsat_name = names[(block, instance)]
        samples = [(name, at(time, record[vds_name], instant), at(time, record[vdsat_name], instant))
                   for name, instant in INSTANTS]
        instant, vds, vdsat = worst(samples, temperature)
        need = required(vdsat, temperature)
        rows.append({
            "corner": corner,
            "temperature_c": temperature,
            "block": block,
            "role": role,
            "devices": label(devices),
            "instance": instance,
            "vds_mv": abs(vds) * 1e3,
            "vdsat_mv": abs(vdsat) * 1e3,
            "required_mv": need * 1e3,
            "margin_mv": (abs(vds) - need) * 1e3,
            "instant": instant,
            "status": "met" if abs(vds) >= need else "short",
        })
    return rows, held


def run():
    shutil.rmtree(ROOT / OUT / "spec" / BENCH, ignore_errors=True)
    result = subprocess.run(COMMAND, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr, end="")
    if result.returncode != 0:
        raise HeadroomError(f"signoff sim exited {result.returncode}")
    for corner in CORNERS:
        if not re.search(rf"^{BENCH} {corner}: .*temperature_c=", result.stdout, flags=re.MULTILINE):
            raise HeadroomError(f"signoff sim printed no figure of {BENCH} at {corner}")


def generated_line(today):
    return (f"Generated by tools/headroom.py ({CONFIG}, corners {' and '.join(CORNERS)}, {today}; "
            f"{SOURCE}) from `{' '.join(COMMAND)}`")


# WRITERS

COLUMNS = ["corner", "temperature_c", "block", "role", "devices", "instance", "vds_mv", "vdsat_mv",
           "required_mv", "margin_mv", "instant", "status"]
NOTE_HEADER = ("| Block | Devices | Role | Corner | \\|Vds\\| (mV) | \\|Vdsat\\| (mV) | Required (mV) "
               "| Margin (mV) | Worst instant | Status |")
BOUND_REMARK = ("The current bounds (XML_p, XML_n) carry the follower and output currents of their side but are "
                "sources on vbn sized for about 26 nA at tt, far above what they carry up to 4 nA, so they sit "
                "in triode with a few millivolts across them and reach saturation only when they limit.")


def number(value):
    return f"{value:.1f}"


def write_table(path, rows, today):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {generated_line(today)}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow(number(row[name]) if isinstance(row[name], float) else row[name] for name in COLUMNS)


def series(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def describe(row):
    return (f"{number(row['vds_mv'])} mV against {number(row['required_mv'])} mV, a margin of "
            f"{number(row['margin_mv'])} mV at {row['instant']}")


def introduction(rows, held):
    temperatures = {row["corner"]: row["temperature_c"] for row in rows}
    floors = " and ".join(f"{(FLOOR_UT * thermal_voltage(temperature) + GUARD) * 1e3:.0f} mV at {corner}"
                          for corner, temperature in temperatures.items())
    saturated = [row for row in rows if row["vdsat_mv"] > FLOOR_UT * thermal_voltage(row["temperature_c"]) * 1e3]
    floor_text = ("every Vdsat in the table lies below 4 UT, so the floor sets every requirement"
                  if not saturated else f"Vdsat lies above 4 UT in {len(saturated)} entries")
    held_text = " and ".join(f"{series([f'{value * 1e9:+.2f}' for value in values])} nA at {corner}"
                             for corner, values in held.items())
    return (
        "We check that every device of the signal path keeps a drain-source voltage of at least "
        "max(4 UT, Vdsat) + 50 mV, with UT = kT/q at the corner temperature. The operating points come from "
        "one transient of the whole channel and its next cell (benches/headroom.spice) at slow_cold (ss, 1.4 V, "
        "0 C, passives high) and at fast_hot_low (ff, 1.4 V, 70 C, passives low), with vouris_gm2 extracted and "
        "the other blocks as schematics. Each device is read 1 us before the end of the tracks of 0, +4 and "
        "-4 nA and in the middle of the hold after each (hold +4 nA is the hold after the track of +4 nA), "
        "and the table gives the instant with the smallest margin. The floor 4 UT + 50 mV is "
        f"{floors}, and {floor_text}. Parallel units share all four nets, so one unit stands for its group. "
        f"The channel held {held_text} in the middle of the three holds, which shows that both runs sampled. "
        "The sampling switches are not gain devices and are left out.")


def summary(rows):
    short = sorted((row for row in rows if row["status"] == "short"), key=lambda row: row["margin_mv"])
    met = sorted((row for row in rows if row["status"] == "met"), key=lambda row: row["margin_mv"])
    lines = []
    if short:
        lines.append(f"Of the {len(rows)} entries, {len(short)} are short:")
        lines.append("")
        lines += [f"- {row['corner']}, {row['devices']} ({row['role']}): {number(row['vds_mv'])} mV against "
                  f"{number(row['required_mv'])} mV, short by {number(-row['margin_mv'])} mV at {row['instant']}."
                  for row in short]
        lines.append("")
        if any(row["role"] == "current bound" for row in short):
            lines += [BOUND_REMARK, ""]
    else:
        lines += [f"All {len(rows)} entries are met.", ""]
    if met:
        lines.append("The smallest margins that are met are those of "
                     + "; ".join(f"{row['devices']} ({row['role']}) at {row['corner']}, {describe(row)}"
                                 for row in met[:3]) + ".")
    return lines


def write_note(path, rows, held, today):
    order = {(block, instance): index for index, (block, _, _, instance) in enumerate(DEVICES)}
    lines = [generated_line(today), "", "# Headroom of the signal path", "", introduction(rows, held), "",
             NOTE_HEADER, "|---|---|---|---|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (order[(row["block"], row["instance"])], CORNERS.index(row["corner"]))):
        lines.append(f"| {row['block']} | {row['devices']} | {row['role']} | {row['corner']} "
                     f"| {number(row['vds_mv'])} | {number(row['vdsat_mv'])} | {number(row['required_mv'])} "
                     f"| {number(row['margin_mv'])} | {row['instant']} | {row['status']} |")
    lines += ["", "## Smallest margins", "", *summary(rows)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def main():
    try:
        run()
        rows, held = [], {}
        for corner in CORNERS:
            corner_table, held[corner] = corner_rows(ROOT / OUT / "spec" / BENCH / corner, corner)
            rows += corner_table
    except HeadroomError as error:
        print(f"headroom: {error}; no table written", file=sys.stderr)
        return 1

    today = datetime.date.today().isoformat()
    write_table(ROOT / TABLE, rows, today)
    write_note(ROOT / NOTE, rows, held, today)
    print(f"headroom: wrote {TABLE} and {NOTE}, {sum(row['status'] == 'short' for row in rows)} entries short")
    return 0


if __name__ == "__main__":
    sys.exit(main())
