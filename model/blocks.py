import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

import measure
from sampler import ModelError, Parameters

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# READING

def read_table(path, columns):
    """Numbers of a wrdata file written with wr_vecnames: a header line, then `columns` columns."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise ModelError(f"{path}: empty")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != columns:
        raise ModelError(f"{path}: expected {columns} columns and two rows or more, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: the sweep does not rise")
    return data


def read_lines(text, name, count):
    """The `count` numbers after every 'name =' line of a log."""
    rows = []
    for line in text.splitlines():
        match = re.match(rf"^{re.escape(name)}\s*=\s*(.*)$", line.strip())
        if match:
            fields = match.group(1).split()
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise ModelError(f"'{line.strip()}': unparsed") from error
            if len(values) != count or not all(math.isfinite(value) for value in values):
                raise ModelError(f"'{line.strip()}': expected {count} finite numbers")
            rows.append(values)
    if not rows:
        raise ModelError(f"no '{name} =' line in the log")
    return rows


def noise_contributions(text):
    """Integrated output noise (V rms) of the last noise run in a log, by source."""
    totals = {}
    for line in text.splitlines():
        match = re.match(rf"^onoise_total(?:[._](\S+))?\s*=\s*({NUMBER})\s*$", line.strip())
        if not match:
            continue
        name = match.group(1) or ""
        if name == "":
            totals = {}
        totals[name] = float(match.group(2))
    if "" not in totals:
        raise ModelError("no integrated noise in the log")
    return totals


def device_power(totals, part):
    """Summed noise power of the devices whose names hold `part`, each device counted once."""
    power = 0.0
    for name, value in totals.items():
        if part not in name:
            continue
        if name.startswith("m.") and name.count(".") == 4 and name.endswith(("nfet_01v8", "pfet_01v8", "nfet_01v8_lvt", "pfet_01v8_lvt")):
            power += value ** 2
        elif name.startswith("r.") and not name.endswith(("_thermal", "_1overf")):
            power += value ** 2
    return power


# FITS

def fit_classab(plate, push):
    """I0, 2 n UT and the bound of the class-AB law against the plate voltage."""
    def residual(values):
        i0, vslope, ibound = np.exp(values)
        ideal = 2 * i0 * np.sinh(plate / vslope)
        model = ideal / np.sqrt(1 + (ideal / ibound) ** 2)
        return (model - push) / (np.abs(push) + 0.2e-9)

    start = np.log([0.25e-9, 0.07, 25e-9])
    result = least_squares(residual, start)
    if not result.success:
        raise ModelError(f"class-AB fit failed: {result.message}")
    i0, vslope, ibound = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    return i0, vslope, ibound, worst


def slope_at_zero(sweep, values, span):
    inside = np.abs(sweep) <= span
    if np.count_nonzero(inside) < 3:
        raise ModelError("too few points for a slope")
    return float(np.polyfit(sweep[inside], values[inside], 1)[0])


def fit_first_stage(drive, current):
    """gm1 and its output current limit from the inverting transfer."""
    slope = slope_at_zero(drive, current, 0.006)
    if slope >= 0:
        raise ModelError(f"gm1's transfer rises ({slope * 1e6:.3g} uS): it must invert")

    def residual(values):
        gm1, i1max = np.exp(values)
        return (-i1max * np.tanh(gm1 * drive / i1max) - current) / 1e-9

    inside = np.abs(drive) <= 0.1
    drive, current = drive[inside], current[inside]
    result = least_squares(residual, np.log([-slope, np.max(np.abs(current))]))
    gm1, i1max = np.exp(result.x)
    return gm1, i1max


def output_swing(levels, current):
    """Largest differential output level at which the driven output current stays within 20 %."""
    reference = float(np.interp(0.0, levels, current))
    inside = np.abs(current - reference) <= 0.2 * abs(reference)
    edge = np.flatnonzero(~inside)
    positive = levels[edge[levels[edge] > 0]] if edge.size else np.array([])
    negative = levels[edge[levels[edge] < 0]] if edge.size else np.array([])
    upper = positive.min() if positive.size else levels[-1]
    lower = -negative.max() if negative.size else -levels[0]
    return float(min(upper, lower))


def capacitance(frequency, current, voltage=1.0):
    """Capacitance from the imaginary part of the admittance that a current and its voltage give."""
    return float(np.mean((current / voltage).imag / (2 * math.pi * frequency)))


def plate_capacitances(table):
    """CH and Cx from the plate run: plate current, summing-node current and plate voltage."""
    frequency = table[:, 0]
    plate = table[:, 5] + 1j * table[:, 6]
    total = capacitance(frequency, table[:, 1] + 1j * table[:, 2], plate)
    ch = capacitance(frequency, table[:, 3] + 1j * table[:, 4], plate)
    cx = total - ch
    if not (0 < ch and 0 < cx):
        raise ModelError(f"plate capacitances read CH {ch * 1e15:.1f} fF and Cx {cx * 1e15:.1f} fF")
    return ch, cx


def charge_polynomial(rows):
    """Plate step of S2 against the plate voltage before it, as a cubic."""
    rows = np.asarray(rows)
    if len(rows) < 5:
        raise ModelError("the charge step needs five plate voltages or more")
    if np.any(rows[:, 1:] == 99):
        raise ModelError("a charge-step measure failed")
    before, after = rows[:, 1], rows[:, 2]
    return tuple(np.polynomial.polynomial.polyfit(before, after - before, 3))


def parameters(folder, blocks_log, temperature):
    """Model parameters from the block runs in `folder`."""
    transfer = read_table(os.path.join(folder, "gm2_transfer.dat"), 2)
    i0, vslope, ibound, fit_error = fit_classab(transfer[:, 0], transfer[:, 1])

    output_zero = read_table(os.path.join(folder, "gm2_output_0.dat"), 2)
    output_high = read_table(os.path.join(folder, "gm2_output_0.12.dat"), 2)
    g_zero = slope_at_zero(output_zero[:, 0], output_zero[:, 1], 0.02)
    g_high = slope_at_zero(output_high[:, 0], output_high[:, 1], 0.02)
    push_high = abs(float(np.interp(0.12, transfer[:, 0], transfer[:, 1])))

    first = read_table(os.path.join(folder, "gm1_transfer.dat"), 2)
    gm1, i1max = fit_first_stage(first[:, 0], first[:, 1])
    idle = read_table(os.path.join(folder, "gm1_output.dat"), 2)
    g1out = -slope_at_zero(idle[:, 0], idle[:, 1], 0.1)
    if g1out <= 0:
        raise ModelError(f"gm1's output conductance reads {g1out:.3g} S")
    driven = read_table(os.path.join(folder, "gm1_output_driven.dat"), 2)
    swing = output_swing(driven[:, 0], driven[:, 1])

    ch, cx = plate_capacitances(read_table(os.path.join(folder, "plate_ac.dat"), 7))

    csum = read_table(os.path.join(folder, "csum.dat"), 5)
    cs = summing_capacitance(csum)

    step = charge_polynomial(read_lines(blocks_log, "charge_step", 5))

    dc = read_table(os.path.join(folder, "track_dc.dat"), 4)
    current = 2 * dc[:, 0]

    return Parameters(
        cs=cs, cx=cx, ch=ch, i0=i0, vslope=vslope, ibound=ibound,
        g2out=g_zero, g2out_slope=(g_high - g_zero) / push_high,
        gm1=gm1, i1max=i1max, r1=1 / g1out, swing=swing, charge=step,
        table_current=current, table_sum=dc[:, 1], table_pin=dc[:, 2],
        temperature=temperature,
    ), {"classab_fit_error_pct": 100 * fit_error}


def summing_capacitance(table):
    frequency = table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 2]
    plate_ratio = table[:, 3] + 1j * table[:, 4]
    cs, _ = measure.summing_capacitance(frequency, admittance, plate_ratio)
    if not cs > 0:
        raise ModelError(f"summing-node capacitance reads {cs * 1e15:.1f} fF")
    return float(cs)
