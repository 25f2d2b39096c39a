#!/usr/bin/env python3
"""Figures of the Vouris testbenches, read from the vectors that the decks write with wrdata."""

import argparse
import math
import os
import sys

import numpy as np

FULL_SCALE = 4e-9          # the specification's 4 nA input
SETTLE_TOLERANCE = 0.005   # 0.5 % of the step
START_DELAY = 30e-6        # next cell settled after the hold begins
END_MARGIN = 0.5e-6        # last read before the hold ends
INPUT_LEAD = 1e-6          # input read before the sampling edge
RECOVERY_TOLERANCE = 0.02  # 2 % of full scale, after an overload or a power-up
OVERLOAD = 40e-9           # the overload track's input
SATURATED_GAIN = 10        # loop gain at the lowest frequency below which a loop is saturated
LEVEL_STEP = 2e-9          # widest step between the loaded testbench's levels
KNEE = 0.97                # top loaded level, as a fraction of the bound
HELD_TOLERANCE = 0.05      # a holding cell's held current against its level, and 50 pA more
RINGING_LEVELS = (8e-9, -12e-9, 16e-9, -20e-9, 40e-9)  # the hold ringing testbench's tracks
RINGING_WINDOW = 20e-6     # end of the hold over which the swing is read


class MeasureError(Exception):
    pass


# READING

def load_table(path):
    """The numbers of a wrdata file, two-dimensional."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        return np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error


def read_wrdata(path, names):
    """Columns of a wrdata file as arrays: time first, then one per name."""
    data = load_table(path)
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {"time": time}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def value_at(time, values, instant):
    if instant < time[0] or instant > time[-1]:
        raise MeasureError(f"read at {instant * 1e6:.2f} us lies outside the record")
    return float(np.interp(instant, time, values))


# PHASES

def track_windows(time, clock):
    """(start, end, next start) of every complete track phase, the clock being high in track.

    The next start is None where the record ends in the hold."""
    high = clock > 0.5 * (np.max(clock) + np.min(clock))
    edges = np.flatnonzero(np.diff(high.astype(int)))
    rises = [time[edge] for edge in edges if high[edge + 1]]
    falls = [time[edge] for edge in edges if not high[edge + 1]]
    windows = []
    for rise in rises:
        fall = next((instant for instant in falls if instant > rise), None)
        if fall is None:
            break
        following = next((instant for instant in rises if instant > fall), None)
        windows.append((rise, fall, following))
    return windows


def samples(columns, skip):
    """One entry per complete track and the whole hold after it, after the first `skip` tracks."""
    entries = [
        {"track_start": start, "track_end": end, "hold_end": following}
        for start, end, following in track_windows(columns["time"], columns["clk"])
        if following is not None
    ][skip:]
    if not entries:
        raise MeasureError("no complete track and hold after the start-up periods")
    return entries


# FUNCTION

def held_sample(columns, entry):
    """Input sampled by a track, the held value at the start and the end of the hold after it, and the
    larger error of the two in parts of full scale."""
    time = columns["time"]
    sampled = value_at(time, columns["input"], entry["track_end"] - INPUT_LEAD)
    start = value_at(time, columns["held"], entry["track_end"] + START_DELAY)
    end = value_at(time, columns["held"], entry["hold_end"] - END_MARGIN)
    # The cell inverts: the held cell sinks what it was fed.
    return sampled, start, end, max(abs(start + sampled), abs(end + sampled)) / FULL_SCALE


def function_figures(columns, skip):
    time = columns["time"]
    errors, droops, overshoots, rows = [], [], [], []
    for entry in samples(columns, skip):
        sampled, start, end, error = held_sample(columns, entry)
        errors.append(error * 100)
        droops.append(abs(end - start))
        if abs(abs(sampled) - FULL_SCALE) < 0.05 * FULL_SCALE:
            overshoots.append(step_overshoot(time, columns["loadx"], entry["track_end"], entry["hold_end"]))
        rows.append((sampled, start, end))
    if not overshoots:
        raise MeasureError("no 4 nA sample for the next cell's overshoot")
    return {
        "error_pct": worst(errors),
        "droop_pa": worst(droops) * 1e12,
        "load_overshoot_pct": worst(overshoots),
    }, rows


def next_cell_figures(columns, skip):
    """The next cell's held value, read in the device's following track while the next cell holds,
    against the device's held value at the end of the hold in which the next cell sampled it."""
    time = columns["time"]
    starts = {start: end for start, end, _ in track_windows(time, columns["clk"])}
    errors = []
    for entry in samples(columns, skip):
        if entry["hold_end"] not in starts:
            continue
        device = value_at(time, columns["held"], entry["hold_end"] - END_MARGIN)
        start = value_at(time, columns["next"], entry["hold_end"] + START_DELAY)
        end = value_at(time, columns["next"], starts[entry["hold_end"]] - END_MARGIN)
        # The next cell inverts too: it sinks what the device delivered.
        errors.append(max(abs(start + device), abs(end + device)) / FULL_SCALE * 100)
    if not errors:
        raise MeasureError("no complete hold of the next cell after a device sample")
    return {"next_error_pct": worst(errors)}


def step_overshoot(time, values, start, end):
    """Overshoot of a step between two instants, in percent of the step."""
    inside = (time >= start) & (time <= end - END_MARGIN)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("too few points for an overshoot")
    initial = value_at(time, values, start)
    final = value_at(time, values, end - END_MARGIN)
    step = final - initial
    if abs(step) == 0:
        raise MeasureError("no step to measure an overshoot on")
    beyond = (values[inside] - final) * math.copysign(1.0, step)
    return max(0.0, float(np.max(beyond))) / abs(step) * 100


def worst(values):
    """Largest of a list of magnitudes."""
    values = list(values)
    if not values:
        raise MeasureError("nothing to take the worst of")
    return max(values)


# THD

def thd_figures(columns, skip):
    time = columns["time"]
    phases, held = [], []
    for entry in samples(columns, skip):
        phases.append(value_at(time, columns["phase"], entry["track_end"]))
        held.append(value_at(time, columns["held"], entry["hold_end"] - END_MARGIN))
    return {"thd_db": thd_db(phases, held)}


def thd_db(phases, values, highest=None):
    """THD of samples taken at known input phases (radians), which must tile one period evenly."""
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 6 or len(phases) != count:
        raise MeasureError(f"THD needs at least 6 samples with phases, got {count}")
    order = np.argsort(phases)
    phases, values = phases[order], values[order]
    grid = phases[0] + 2 * math.pi * np.arange(count) / count
    if np.max(np.abs(phases - grid)) > 0.02 * 2 * math.pi / count:
        raise MeasureError("sample phases do not tile one period evenly")
    spectrum = np.fft.fft(values) / count
    last = (count - 1) // 2 if highest is None else highest
    fundamental = abs(spectrum[1])
    if fundamental == 0:
        raise MeasureError("no fundamental in the samples")
    harmonics = np.abs(spectrum[2:last + 1])
    return 20 * math.log10(math.sqrt(float(np.sum(harmonics ** 2))) / fundamental)


# SETTLING

def step_series(columns, skip):
    """Test tracks of a settling record by direction, each with the size of its step.

    The tracks after the warm-up come in pairs. A track is a test where the input differs by at
    least half of full scale from that of the track before it, so a test may follow a preset or
    the opposite test; a track without such a step is a preset."""
    time = columns["time"]
    windows = samples(columns, 0)
    entries = samples(columns, skip)
    if len(entries) % 2:
        raise MeasureError("settling tracks must come in pairs")
    levels = [value_at(time, columns["input"], entry["track_end"] - INPUT_LEAD) for entry in windows]
    series = {}
    for index in range(max(skip, 1), len(windows)):
        before, after = levels[index - 1], levels[index]
        if abs(after - before) < 0.5 * FULL_SCALE:
            continue
        direction = "rising" if abs(after) > abs(before) else "falling"
        series.setdefault(direction, []).append((windows[index], abs(after - before)))
    if not series:
        raise MeasureError("the settling record carries no step")
    for direction in ("rising", "falling"):
        series.setdefault(direction, [])
    return series


def track_length(entry):
    return entry["track_end"] - entry["track_start"]


def settle_figures(columns, skip, tolerance=SETTLE_TOLERANCE):
    """The longest test of each direction is the reference."""
    time = columns["time"]
    series = step_series(columns, skip)
    figures = {}
    for direction in ("rising", "falling"):
        if len(series[direction]) < 2:
            raise MeasureError(f"no {direction} series")
        points = [
            (track_length(test), value_at(time, columns["held"], test["hold_end"] - END_MARGIN), step)
            for test, step in series[direction]
        ]
        figures[f"settle_{direction}_us"] = settle_time(points, tolerance) * 1e6
    figures["settle_us"] = worst([figures["settle_rising_us"], figures["settle_falling_us"]])
    return figures


def overshoot_figures(columns, skip):
    """Overshoot of the plates in the reference track of each direction, and the worse of the two.

    The rising and falling references are equally long, so each is found within its own direction.
    A falling step settles into the idle loop and may not overshoot at all."""
    series = step_series(columns, skip)
    figures = {}
    for direction in ("rising", "falling"):
        if not series[direction]:
            raise MeasureError(f"no {direction} step")
        reference = max((test for test, _ in series[direction]), key=track_length)
        figures[f"overshoot_{direction}_pct"] = step_overshoot(
            columns["time"], columns["plates"], reference["track_start"], reference["track_end"])
    figures["overshoot_pct"] = worst([figures["overshoot_rising_pct"], figures["overshoot_falling_pct"]])
    return figures


def settle_time(points, tolerance):
    """Shortest track length after which every longer one lies within tolerance of the longest.

    A series in which no shorter track settles gives the reference length itself."""
    points = sorted(points)
    reference = points[-1][1]
    step = points[-1][2]
    settled = points[-1][0]
    for length, held, _ in reversed(points[:-1]):
        if abs(held - reference) > tolerance * step:
            break
        settled = length
    return settled


# LOOP GAIN

def read_complex(path):
    """Frequency and one complex vector per pair of columns of an AC wrdata file."""
    data = load_table(path)
    if data.shape[0] < 3 or data.shape[1] % 3 or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: expected frequency, real and imaginary columns, found shape {data.shape}")
    frequency = data[:, 0]
    vectors = [data[:, index + 1] + 1j * data[:, index + 2] for index in range(0, data.shape[1], 3)]
    return frequency, vectors


def wrapped(degrees):
    """An angle in degrees brought into (-360, 0]."""
    remainder = math.fmod(degrees, 360)
    return remainder - 360 if remainder > 0 else remainder


def phase_margin(frequency, loop, unstable_pole=False):
    """Phase margin in degrees at the first unity crossing of a loop gain that is positive at low frequency.

    With unstable_pole the open loop has one right-half-plane pole at low frequency, as a tracking cell
    has with a holding cell before it: the gain can then start near 180 degrees, and the phase at the
    crossing is read modulo 360."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError("the loop gain never falls below unity")
    phase = np.unwrap(np.angle(loop)) * 180 / math.pi
    if unstable_pole:
        # Between the pole and the crossing the loop acts as an integrator, near -90 degrees.
        middle = int(np.argmin(np.abs(np.log(frequency / (0.1 * frequency[below[0]])))))
        if not -180 < wrapped(phase[middle]) < 0:
            raise MeasureError(f"the loop gain is at {phase[middle]:.1f} degrees a decade below its crossing, "
                               "not negative feedback")
    elif not -180 < phase[0] <= 45:
        raise MeasureError(f"the loop gain starts at {phase[0]:.1f} degrees, not as negative feedback")
    upper = below[0]
    lower = upper - 1
    if magnitude[upper] == 0:
        raise MeasureError(f"the loop gain is zero at {frequency[upper]:.4g} Hz")
    weight = math.log(magnitude[lower]) / (math.log(magnitude[lower]) - math.log(magnitude[upper]))
    crossing = phase[lower] + weight * (phase[upper] - phase[lower])
    if unstable_pole:
        crossing = wrapped(crossing)
    return 180 + crossing, math.exp(math.log(frequency[lower]) + weight * math.log(frequency[upper] / frequency[lower]))


def summing_capacitance(frequency, admittance, plate_ratio):
    """Summing-node and hold capacitance from the input admittance with the loop open at the gates.

    The hold capacitor carries j*w*CH*(1 - A) for a plate voltage A times the input's, so
    Im(Y) = w*(Cs + CH*(1 - Re A)) and Re(Y) = G + w*CH*Im(A), fitted over frequency."""
    omega = 2 * math.pi * np.asarray(frequency)
    rows = np.vstack([
        np.column_stack([omega, omega * (1 - plate_ratio.real), np.zeros_like(omega)]),
        np.column_stack([np.zeros_like(omega), omega * plate_ratio.imag, np.ones_like(omega)]),
    ])
    target = np.concatenate([admittance.imag, admittance.real])
    solution, _, rank, _ = np.linalg.lstsq(rows, target, rcond=None)
    if rank < 3:
        raise MeasureError("the admittance does not determine the summing-node capacitance")
    return solution[0], solution[1]


def trim_figures(folder, skip):
    figures = settle_figures(read_wrdata(os.path.join(folder, "settle.dat"), ["clk", "held", "input"]), skip)
    figures.update(overshoot_figures(read_wrdata(os.path.join(folder, "plates.dat"), ["clk", "plates", "input"]), skip))
    for name in ("idle", "held"):
        frequency, (loop,) = read_complex(os.path.join(folder, f"loop_{name}.dat"))
        figures[f"pm_{name}_deg"], figures[f"crossover_{name}_khz"] = phase_margin(frequency, loop)
        figures[f"crossover_{name}_khz"] /= 1e3
    frequency, (admittance, plate_ratio) = read_complex(os.path.join(folder, "csum.dat"))
    figures["csum_ff"] = summing_capacitance(frequency, admittance, plate_ratio)[0] * 1e15
    return figures


def read_levels(path):
    """Bound and (level, held) rows of the loaded testbench's level list, in nA, in the order of its loop files."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or len(lines[0]) != 2 or lines[0][0] != "bound":
        raise MeasureError(f"{path}: does not open with the bound")
    try:
        bound = float(lines[0][1])
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from error
    if any(len(row) != 3 for row in rows) or not np.all(np.isfinite([bound] + sum(rows, []))):
        raise MeasureError(f"{path}: expected index, level and held current on every row")
    if [row[0] for row in rows] != list(range(len(rows))):
        raise MeasureError(f"{path}: the levels are not numbered 0 to {len(rows) - 1} in order")
    if not bound > 0:
        raise MeasureError(f"{path}: a bound of {bound:g} nA")
    return bound, [(level, held) for _, level, held in rows]


def level_index(levels, level):
    """Position of a level (nA) in the list, or None."""
    return next((index for index, value in enumerate(levels) if abs(value - level) < 1e-3), None)


def check_levels(bound, levels):
    """The levels below the bound must run from 0 to at least KNEE of it in steps of at most LEVEL_STEP, with
    both signs at 4 nA, at 7 nA and at the top level."""
    positive = sorted(level for level in levels if 0 <= level < bound)
    if not positive or abs(positive[0]) > 1e-3:
        raise MeasureError("the level list does not start at 0 nA")
    widest = max(np.diff(positive), default=0.0)
    if widest > LEVEL_STEP * 1e9 + 1e-3:
        raise MeasureError(f"the level list leaves a step of {widest:.2f} nA below the bound")
    top = positive[-1]
    if top < KNEE * bound - 1e-3:
        raise MeasureError(f"the level list stops at {top:.2f} nA, below {KNEE * 100:.0f} % of the "
                           f"{bound:.2f} nA bound")
    for level in (4.0, -4.0, 7.0, -7.0, -top):
        if level_index(levels, level) is None or abs(level) >= bound:
            raise MeasureError(f"the level list holds no {level:+.5g} nA below the {bound:.2f} nA bound")


def loaded_figures(folder):
    """Margins of the tracking cell's loop for every level that the cell before it holds below the current
    bound, from the level list and the loop files that the deck wrote. A level at or above the bound has the
    tracking cell at its own bound and is left out."""
    bound, rows = read_levels(os.path.join(folder, "loaded_levels.dat"))
    levels = [level for level, _ in rows]
    check_levels(bound, levels)
    margins = {}
    for index, (level, held) in enumerate(rows):
        if abs(level) >= bound:
            print(f"held {level:+.5g} nA: at or above the {bound:.2f} nA bound, left out")
            continue
        # The cell inverts: it holds the level negated.
        if abs(held + level) > HELD_TOLERANCE * abs(level) + 0.05:
            raise MeasureError(f"held {level:+.5g} nA: the holding cell holds {held:+.4g} nA")
        frequency, (loop,) = read_complex(os.path.join(folder, f"loaded_{index}.dat"))
        if abs(loop[0]) < SATURATED_GAIN:
            raise MeasureError(f"held {level:+.5g} nA: loop gain {abs(loop[0]):.3g} at {frequency[0]:.4g} Hz, "
                               "a saturated loop")
        margin, crossover = phase_margin(frequency, loop, unstable_pole=True)
        print(f"held {level:+.5g} nA: holds {held:+.4f} nA, phase margin {margin:.1f} degrees at "
              f"{crossover / 1e3:.2f} kHz")
        margins[index] = margin

    def at(level):
        return margins[level_index(levels, level)]

    paired = [level for level in levels if 0 < level < bound and level_index(levels, -level) is not None]
    return {
        "pm_loaded_deg": min(at(0.0), at(4.0), at(-4.0)),
        "pm_loaded_7na_deg": min(at(7.0), at(-7.0)),
        "pm_range_deg": min(margins.values()),
        "bound_na": bound,
        "sign_gap_deg": worst(abs(at(level) - at(-level)) for level in paired),
    }


# HOLD RINGING

def ringing_figures(columns, skip):
    """Peak-to-peak swing of the held current over the end of every hold, in percent of the held value.

    The tracks after the start-up must carry exactly the RINGING_LEVELS, and every hold must hold its track
    inverted, no more than it tracked and at least 90 % of the smallest level: the bound lies above it."""
    time = columns["time"]
    entries = samples(columns, skip)
    if len(entries) != len(RINGING_LEVELS):
        raise MeasureError(f"expected {len(RINGING_LEVELS)} holds after the start-up tracks, found {len(entries)}")
    floor = 0.9 * min(abs(level) for level in RINGING_LEVELS)
    swings, rows = [], []
    for entry, expected in zip(entries, RINGING_LEVELS):
        tracked = value_at(time, columns["input"], entry["track_end"] - INPUT_LEAD)
        if abs(tracked - expected) > 0.05 * abs(expected):
            raise MeasureError(f"a track at {tracked * 1e9:+.2f} nA where {expected * 1e9:+.0f} nA was expected")
        end = entry["hold_end"] - END_MARGIN
        start = end - RINGING_WINDOW
        if start < entry["track_end"]:
            raise MeasureError("a hold shorter than the ringing window")
        held = value_at(time, columns["held"], end)
        inverted = -math.copysign(1.0, tracked) * held
        if not floor <= inverted <= 1.05 * abs(tracked):
            raise MeasureError(f"the hold after {tracked * 1e9:+.2f} nA holds {held * 1e9:+.3f} nA")
        inside = (time > start) & (time < end)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("too few points for a swing")
        window = np.concatenate([[value_at(time, columns["held"], start), held], columns["held"][inside]])
        swing = float(np.max(window) - np.min(window))
        swings.append(swing / abs(held) * 100)
        rows.append((tracked, held, swing))
    return {"ringing_pct": worst(swings)}, rows


# RECOVERY

def overload_figures(columns, skip):
    """Periods after the overload track until every later held value lies within tolerance.

    The first sample after the start-up periods must be the overload. A record whose last sample still
    misses gives every sample after the overload."""
    entries = samples(columns, skip)
    if len(entries) < 3:
        raise MeasureError("an overload record needs the overload and at least two samples after it")
    overload = held_sample(columns, entries[0])[0]
    if abs(abs(overload) - OVERLOAD) > 0.05 * OVERLOAD:
        raise MeasureError(f"the first sample holds {overload * 1e9:+.2f} nA, not the {OVERLOAD * 1e9:.0f} nA overload")
    misses = [held_sample(columns, entry)[3] > RECOVERY_TOLERANCE for entry in entries[1:]]
    last = max((index for index, miss in enumerate(misses) if miss), default=-1)
    return {"recovery_periods": last + 1}


def powerup_figures(columns, skip):
    """Worst difference between each held sample and the one a sine period later, in the last two periods.

    Comparing like phases leaves out the loop's lag and its settled gain error, which other rows judge.
    A latched pair of cells can repeat itself exactly, so the last period must also be the full-scale
    sine within 10 %."""
    time = columns["time"]
    entries = samples(columns, skip)
    if len(entries) < 12 or len(entries) % 2:
        raise MeasureError(f"the power-up record needs two sine periods of samples after the start, got {len(entries)}")
    count = len(entries) // 2
    phases = np.array([value_at(time, columns["phase"], entry["track_end"]) for entry in entries])
    held = np.array([value_at(time, columns["held"], entry["hold_end"] - END_MARGIN) for entry in entries])
    if np.max(np.abs(np.mod(phases[count:] - phases[:count] + math.pi, 2 * math.pi) - math.pi)) > 0.02:
        raise MeasureError("the two periods of samples do not meet the sine at the same phases")
    # The cell inverts: held = -A sin(phase - lag) = -A cos(lag) sin(phase) + A sin(lag) cos(phase).
    basis = np.column_stack([-np.sin(phases[count:]), np.cos(phases[count:])])
    (cosine, sine), _, rank, _ = np.linalg.lstsq(basis, held[count:], rcond=None)
    if rank < 2:
        raise MeasureError("the sample phases do not determine the settled sine")
    amplitude = math.hypot(cosine, sine)
    if abs(amplitude - FULL_SCALE) > 0.1 * FULL_SCALE:
        raise MeasureError(f"the last sine period holds {amplitude * 1e9:.2f} nA, not the full-scale input")
    return {
        "powerup_error_pct": float(np.max(np.abs(held[:count] - held[count:]))) / FULL_SCALE * 100,
        "powerup_amplitude_na": amplitude * 1e9,
    }


# CMFB

def injected_loop(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at the same break (Middlebrook's combination).

    It holds where neither side of the break has low impedance against the other, which either ratio
    alone assumes."""
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the voltage and current ratios cancel, no loop gain")
    return (voltage_ratio * current_ratio - 1) / denominator


def read_injections(folder, stem):
    """The loop gain of one break from its voltage-run and current-run files."""
    frequency, (voltage_ratio,) = read_complex(os.path.join(folder, stem.format(run="v")))
    current_frequency, (current_ratio,) = read_complex(os.path.join(folder, stem.format(run="i")))
    if current_frequency.shape != frequency.shape or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise MeasureError(f"{stem.format(run='v|i')}: the two runs have different frequencies")
    return frequency, injected_loop(voltage_ratio, current_ratio)


def cmfb_figures(folder):
    """Worst phase margin of each CMFB loop over the runs that the deck wrote, named by loop, injection
    (v or i), phase (1 track, 0 hold) and code. CMFB2 is sampled onto its hold capacitor, so its loop is
    open in hold and is judged in track only."""
    expected = {
        "pm_cmfb1_deg": [f"cmfb1_{{run}}_{track}_{code}.dat" for track in (1, 0) for code in (0, 7)],
        "pm_cmfb2_deg": [f"cmfb2_{{run}}_1_{code}.dat" for code in (0, 7)],
    }
    figures = {}
    for name, stems in expected.items():
        margins = []
        for stem in stems:
            frequency, loop = read_injections(folder, stem)
            margin, crossover = phase_margin(frequency, loop)
            margins.append(margin)
            print(f"{stem.format(run='*')}: phase margin {margin:.1f} degrees at {crossover / 1e3:.1f} kHz")
        figures[name] = min(margins)
    return figures


# COMMAND LINE

def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["function", "thd", "trim", "cmfb", "loaded", "overload", "powerup",
                                          "hold_ringing"])
    parser.add_argument("data", help="wrdata file written by the deck (for trim, cmfb and loaded, its folder)")
    parser.add_argument("--skip", type=int, default=0, help="start-up tracks to leave out")
    parser.add_argument("--next", help="function only: wrdata file of the device's and the next cell's held values")
    args = parser.parse_args(argv)
    try:
        if args.bench == "function":
            figures, rows = function_figures(read_wrdata(args.data, ["clk", "held", "input", "loadx"]), args.skip)
            for sampled, start, end in rows:
                print(f"sample: input {sampled * 1e9:+.4f} nA, held {start * 1e9:+.4f} nA at start, {end * 1e9:+.4f} nA at end")
            if args.next:
                figures.update(next_cell_figures(read_wrdata(args.next, ["clk", "held", "next"]), args.skip))
        elif args.bench == "thd":
            figures = thd_figures(read_wrdata(args.data, ["clk", "held", "phase"]), args.skip)
        elif args.bench == "trim":
            figures = trim_figures(args.data, args.skip)
        elif args.bench == "loaded":
            figures = loaded_figures(args.data)
        elif args.bench == "overload":
            figures = overload_figures(read_wrdata(args.data, ["clk", "held", "input"]), args.skip)
        elif args.bench == "powerup":
            figures = powerup_figures(read_wrdata(args.data, ["clk", "held", "phase"]), args.skip)
        elif args.bench == "hold_ringing":
            figures, rows = ringing_figures(read_wrdata(args.data, ["clk", "held", "input"]), args.skip)
            for tracked, held, swing in rows:
                print(f"hold after {tracked * 1e9:+.2f} nA: held {held * 1e9:+.4f} nA, swing {swing * 1e12:.2f} pA "
                      f"({swing / abs(held) * 100:.4f} %)")
        else:
            figures = cmfb_figures(args.data)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
