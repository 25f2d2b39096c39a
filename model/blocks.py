import math
import os
import re

import numpy as np
from scipy.optimize import least_squares

import measure
from sampler import ModelError, Parameters, Transfer, classab_law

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


def body_power(totals, parts, ratio):
    """Noise power of the silent bodies of xhigh_po resistors, each device's heads scaled by its body
    over one head. The heads are plain resistors, and a run in which they make no noise fails."""
    heads = sum(value ** 2 for name, value in totals.items()
                if name.startswith("r.") and any(part in name for part in parts)
                and not name.endswith(("_thermal", "_1overf")))
    if not heads > 0:
        raise ModelError(f"the xhigh_po heads of {', '.join(parts)} make no noise in .noise")
    return heads / 2 * ratio


# FITS

KNEE_BAND = (0.5, 0.95)   # the class-AB knee, as shares of the current at the end of the sweep
CURRENT_FLOOR = 0.2e-9    # added to the local current in the fit's relative error


def knee_points(plate, push):
    share = np.abs(push) / np.max(np.abs(push))
    return (plate > 0) & (share >= KNEE_BAND[0]) & (share <= KNEE_BAND[1])


def transfer_slope(plate, push):
    slope = np.gradient(push, plate)
    if np.any(slope[plate > 0] <= 0):
        raise ModelError("the class-AB transfer does not rise with the plate voltage")
    return slope


def slope_at_current(law, top, current):
    """Slope of the law where it carries `current`, from a dense grid of plate voltages up to `top`."""
    grid = np.linspace(0.0, top, 4001)
    values = classab_law(grid, **law)
    return np.interp(current, values, np.gradient(values, grid))


def fit_classab(plate, push):
    """I0, 2 n UT, the bound, the order of its knee and the bound's creep per volt of plate, fitted to
    the transfer. The current is fitted over the whole sweep. The slope is fitted at equal current
    on the rising half up to the top of the knee band, because the loop gain at a given held current
    is what sets the tracking error near the bound.

    Returns the law and its worst errors: over the sweep, and in the knee band for the current and for
    the slope at equal current."""
    slope = transfer_slope(plate, push)
    rising = plate > 0
    held = np.linspace(0.02, KNEE_BAND[1], 60) * np.max(np.abs(push))
    held_slope = np.interp(held, push[rising], slope[rising])
    knee = knee_points(plate, push)
    top = float(np.max(plate))

    def law(values):
        i0, vslope, ibound, order, creep = np.exp(values)
        return dict(i0=i0, vslope=vslope, ibound=ibound, knee=order, creep=creep)

    def residual(values):
        current = (classab_law(plate, **law(values)) - push) / (np.abs(push) + CURRENT_FLOOR)
        fitted = slope_at_current(law(values), top, held)
        return np.concatenate([current, np.log(np.maximum(fitted, 1e-15) / held_slope)])

    # The fit has shallow minima on either side of a sharp knee, so it starts from several orders.
    lower = np.log([1e-12, 1e-3, 1e-10, 0.3, 1e-6])
    upper = np.log([1e-7, 1.0, 1e-6, 30.0, 10.0])
    best = None
    for order in (1.0, 2.0, 4.0, 8.0):
        result = least_squares(residual, np.log([0.5e-9, 0.04, 12e-9, order, 0.05]), bounds=(lower, upper))
        if best is None or result.cost < best.cost:
            best = result
    if not best.success:
        raise ModelError(f"class-AB fit failed: {best.message}")
    fitted = law(best.x)
    model = classab_law(plate, **fitted)
    errors = {
        "worst": float(np.max(np.abs(model - push) / (np.abs(push) + CURRENT_FLOOR))),
        "knee_current": float(np.max(np.abs(model[knee] / push[knee] - 1))),
        "knee_slope": float(np.max(np.abs(slope_at_current(fitted, top, push[knee]) / slope[knee] - 1))),
    }
    return fitted, errors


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


def plate_capacitances(table, gm2_response):
    """CH, Cx and Cxc from the plate run: plate current, summing-node current, plate and top-plate
    voltage, with gm2's own current per volt of plate (gm2_response, at the same frequencies).

    The summing node sees jw CH v_c and gm2's current, so CH is what is left of its current over the
    top plate. The drive charges Cx at the plate and CH + Cxc at the top plate."""
    frequency = table[:, 0]
    if gm2_response.shape != frequency.shape:
        raise ModelError("the plate run and gm2's own response differ in frequency")
    omega = 2 * math.pi * frequency
    drive = table[:, 1] + 1j * table[:, 2]
    summing = table[:, 3] + 1j * table[:, 4]
    plate = table[:, 5] + 1j * table[:, 6]
    top = table[:, 7] + 1j * table[:, 8]
    ch = float(np.mean(((summing - gm2_response * plate) / top).imag / omega))
    # Where RZ leaves the top plate far below the plate, RZ's own spread capacitance shows, and
    # the two lumped capacitances no longer describe it. The fit keeps the band below that.
    inside = np.abs(top / plate) >= 0.4
    if np.count_nonzero(inside) < 3:
        raise ModelError("the plate run has fewer than three frequencies with the top plate above 0.4 of the plate")
    omega, plate, top = omega[inside], plate[inside], top[inside]
    rest = drive[inside] - 1j * omega * ch * top
    rows = np.vstack([np.column_stack([(1j * omega * plate).real, (1j * omega * top).real]),
                      np.column_stack([(1j * omega * plate).imag, (1j * omega * top).imag])])
    (cx, cxc), _, rank, _ = np.linalg.lstsq(rows, np.concatenate([rest.real, rest.imag]), rcond=None)
    if rank < 2:
        raise ModelError("the plate run does not separate the plate from the top plate")
    if not (0 < ch and 0 < cx and 0 <= cxc):
        raise ModelError(f"plate capacitances read CH {ch * 1e15:.1f} fF, Cx {cx * 1e15:.1f} fF "
                         f"and Cxc {cxc * 1e15:.1f} fF")
    return ch, float(cx), float(cxc)


# CLASS-AB LAG

def fit_lag(frequency, response, highest=300e3):
    """Time constant of a first-order lag, tan(lag) = w tau, fitted up to `highest`."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response)
    if not response.real[0] > 0:
        raise ModelError("gm2's AC transfer does not rise with its gates at the lowest frequency")
    inside = frequency <= highest
    if np.count_nonzero(inside) < 3:
        raise ModelError(f"the lag fit needs three frequencies or more up to {highest / 1e3:.0f} kHz")
    omega = 2 * math.pi * frequency[inside]
    delay = -np.angle(response[inside])
    if np.any(np.abs(delay) >= math.pi / 2):
        raise ModelError("gm2 lags by 90 degrees or more below the fit's highest frequency")
    tau = float(np.sum(omega * np.tan(delay)) / np.sum(omega ** 2))
    if not (math.isfinite(tau) and tau > 0):
        raise ModelError(f"gm2's lag fits a time constant of {tau:.3g} s")
    return tau


def lag_at(frequency, response, at):
    """Lag in degrees at one frequency, interpolated in log frequency."""
    degrees = -np.degrees(np.unwrap(np.angle(response)))
    return float(np.interp(math.log(at), np.log(frequency), degrees))


def lag_tables(folder, rows):
    """Held currents and lag time constants of the cell's and the next cell's class-AB stage, one
    row of `rows` (plate voltage, current, next current) and one lag file for each."""
    if len(rows) < 2:
        raise ModelError("the lag needs two held currents or more")
    tables = {"cell": [], "next": []}
    degrees = {}
    for plate, current, next_current in rows:
        data = read_table(os.path.join(folder, f"gm2_lag_{plate:g}.dat"), 5)
        for name, held, columns in (("cell", current, (1, 2)), ("next", next_current, (3, 4))):
            response = data[:, columns[0]] + 1j * data[:, columns[1]]
            tables[name].append((abs(held), fit_lag(data[:, 0], response)))
            for at in (100e3, 200e3):
                degrees[f"{name}_lag_{at / 1e3:.0f}k_at_{abs(held) * 1e12:.0f}pa"] = lag_at(data[:, 0], response, at)
    result = {}
    for name, table in tables.items():
        table = sorted(table)
        current = np.array([row[0] for row in table])
        if np.any(np.diff(current) <= 0):
            raise ModelError(f"the {name} lag rows repeat a held current")
        result[name] = (tuple(current), tuple(row[1] for row in table))
    return result, degrees


# PLATE RESISTOR

def plate_resistor_device(path):
    """Kit device and parameters of the plate resistors XRZ_p and XRZ_n of the top, which must agree."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    devices = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split(";")[0].split()
            if fields and fields[0].upper() in ("XRZ_P", "XRZ_N"):
                if len(fields) < 6 or not any(field.lower().startswith("l=") for field in fields[5:]):
                    raise ModelError(f"{path}: '{line.strip()}' gives no device with a length")
                devices[fields[0].upper()] = " ".join(fields[4:])
    if set(devices) != {"XRZ_P", "XRZ_N"}:
        raise ModelError(f"{path}: the plate resistors XRZ_p and XRZ_n are not both there")
    if devices["XRZ_P"] != devices["XRZ_N"]:
        raise ModelError(f"{path}: XRZ_p and XRZ_n differ ({devices['XRZ_P']}, {devices['XRZ_N']})")
    return devices["XRZ_P"]


def plate_resistor(blocks_log):
    """RZ and its body over one head, from the forced-current run."""
    resistance, ratio = read_lines(blocks_log, "plate_resistor", 2)[0]
    if not (resistance > 0 and ratio > 0):
        raise ModelError(f"the plate resistor reads {resistance:.4g} ohm with a body {ratio:.4g} times a head")
    return resistance, ratio


def charge_polynomial(rows):
    """Plate step of S2 against the plate voltage before it, as a cubic."""
    rows = np.asarray(rows)
    if len(rows) < 5:
        raise ModelError("the charge step needs five plate voltages or more")
    if np.any(rows[:, 1:] == 99):
        raise ModelError("a charge-step measure failed")
    before, after = rows[:, 1], rows[:, 2]
    return tuple(np.polynomial.polynomial.polyfit(before, after - before, 3))


def classab_stage(folder, prefix):
    """One class-AB copy: its transfer as the model's table, the law fitted to it, which the testbench
    prints, and the output conductance, with the fit's errors."""
    transfer = read_table(os.path.join(folder, f"{prefix}_transfer.dat"), 2)
    law, errors = fit_classab(transfer[:, 0], transfer[:, 1])
    law["transfer"] = Transfer(transfer[:, 0], transfer[:, 1])
    output_zero = read_table(os.path.join(folder, f"{prefix}_output_0.dat"), 2)
    output_high = read_table(os.path.join(folder, f"{prefix}_output_0.12.dat"), 2)
    g_zero = slope_at_zero(output_zero[:, 0], output_zero[:, 1], 0.02)
    g_high = slope_at_zero(output_high[:, 0], output_high[:, 1], 0.02)
    push_high = abs(float(np.interp(0.12, transfer[:, 0], transfer[:, 1])))
    stage = dict(law, g2out=g_zero, g2out_slope=(g_high - g_zero) / push_high)
    errors.update(span=float(transfer[-1, 0]), top=float(transfer[-1, 1]))
    return stage, errors


def parameters(folder, blocks_log, temperature):
    """Model parameters of the cell and of the next cell from the block runs in `folder`."""
    stage, errors = classab_stage(folder, "gm2")
    next_stage, next_errors = classab_stage(folder, "gm2_next")
    lags, lag_degrees = lag_tables(folder, read_lines(blocks_log, "lag_current", 3))

    first = read_table(os.path.join(folder, "gm1_transfer.dat"), 2)
    gm1, i1max = fit_first_stage(first[:, 0], first[:, 1])
    idle = read_table(os.path.join(folder, "gm1_output.dat"), 2)
    g1out = -slope_at_zero(idle[:, 0], idle[:, 1], 0.1)
    if g1out <= 0:
        raise ModelError(f"gm1's output conductance reads {g1out:.3g} S")
    driven = read_table(os.path.join(folder, "gm1_output_driven.dat"), 2)
    swing = output_swing(driven[:, 0], driven[:, 1])

    ch, cx, cxc = plate_capacitances(read_table(os.path.join(folder, "plate_ac.dat"), 9),
                                     gm2_at_rest(folder))
    rz, _ = plate_resistor(blocks_log)

    csum = read_table(os.path.join(folder, "csum.dat"), 5)
    cs = summing_capacitance(csum)

    step = charge_polynomial(read_lines(blocks_log, "charge_step", 5))

    cell = Parameters(
        cs=cs, cx=cx, ch=ch, cxc=cxc, rz=rz, gm1=gm1, i1max=i1max, r1=1 / g1out, swing=swing,
        charge=step, temperature=temperature, lag_current=lags["cell"][0], lag_time=lags["cell"][1],
        **stage)
    following = cell.replace(lag_current=lags["next"][0], lag_time=lags["next"][1], **next_stage)
    notes = {}
    for name, fit in (("classab", errors), ("next_classab", next_errors)):
        notes.update({f"{name}_span_v": fit["span"], f"{name}_top_na": fit["top"] * 1e9,
                      f"{name}_fit_error_pct": 100 * fit["worst"],
                      f"{name}_knee_current_error_pct": 100 * fit["knee_current"],
                      f"{name}_knee_slope_error_pct": 100 * fit["knee_slope"]})
    notes.update({f"{name}_deg": value for name, value in lag_degrees.items()})
    return cell.replace(successor=following), notes


def gm2_at_rest(folder):
    """gm2's own current per volt of plate at zero held current, at the plate run's frequencies."""
    plate = read_table(os.path.join(folder, "plate_ac.dat"), 9)
    lag = read_table(os.path.join(folder, "gm2_lag_0.dat"), 5)
    response = lag[:, 1] + 1j * lag[:, 2]
    index = [int(np.argmin(np.abs(lag[:, 0] - value))) for value in plate[:, 0]]
    if np.max(np.abs(lag[index, 0] / plate[:, 0] - 1)) > 1e-6:
        raise ModelError("the lag run does not hold the plate run's frequencies")
    return response[index]


def summing_capacitance(table):
    frequency = table[:, 0]
    admittance = table[:, 1] + 1j * table[:, 2]
    plate_ratio = table[:, 3] + 1j * table[:, 4]
    cs, _ = measure.summing_capacitance(frequency, admittance, plate_ratio)
    if not cs > 0:
        raise ModelError(f"summing-node capacitance reads {cs * 1e15:.1f} fF")
    return float(cs)
