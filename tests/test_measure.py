import math
import pathlib
import sys

import numpy as np
import pytest

BENCHES = pathlib.Path(__file__).resolve().parents[1] / "benches"
sys.path.insert(0, str(BENCHES))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.6
NA = 1e-9
EDGE = 20        # ns
HOLD = 50_000    # ns
GRID = 1_000     # ns
SETTLE_LENGTHS = [10, 15, 20, 25, 30, 35, 40, 45, 50, 300]  # us


# RECORD BUILDING
# Times are kept in whole nanoseconds until the end, so that every PWL corner is an exact grid point
# and the clock edges fall where the test expects them.

def pwl(points, grid):
    times, values = zip(*points)
    return np.interp(grid, times, values)


def clocked(lengths, opening_track=0, hold=HOLD):
    """Clock corners and (start, end, next start) windows for tracks of the given lengths (ns).

    The record opens in hold, or in a partial track of opening_track ns, and ends 10 us into a
    closing track, so that the last hold is complete."""
    if opening_track:
        clock = [(0, VDD), (opening_track, VDD), (opening_track + EDGE, 0.0)]
        now = opening_track + EDGE + hold
    else:
        clock = [(0, 0.0)]
        now = hold
    starts = []
    for length in lengths:
        starts.append(now)
        clock += [(now, 0.0), (now + EDGE, VDD), (now + length, VDD), (now + length + EDGE, 0.0)]
        now += length + hold
    starts.append(now)
    clock += [(now, 0.0), (now + EDGE, VDD)]
    windows = [(start, start + length, following) for start, length, following in zip(starts, lengths, starts[1:])]
    return clock, windows, now + 10_000


def sample(stop, signals):
    corners = [time for points in signals.values() for time, _ in points]
    grid = np.unique(np.concatenate([np.arange(0, stop + 1, GRID), corners]))
    grid = grid[grid <= stop]
    columns = {"time": grid * 1e-9}
    for name, points in signals.items():
        columns[name] = pwl(points, grid)
    return columns


def input_points(windows, levels, change_at=5_000 - HOLD):
    """Input that takes each track's level at change_at from the track start, by default 5 us into the hold."""
    points, current = [(0, 0.0)], 0.0
    for (start, _, _), level in zip(windows, levels):
        change = start + change_at
        if level != current:
            points += [(change, current), (change + 1_000, level)]
            current = level
    return points


def step_points(start, previous, final, overshoot):
    return [(start, previous), (start + 5_000, final + overshoot * (final - previous)), (start + 15_000, final)]


def function_record(samples, startup=3, startup_held=0.0, hold=HOLD, change_at=5_000 - HOLD):
    """Function record: start-up tracks at 0 nA, then one 50 us track per sample.

    Each sample gives its input level and optionally gain, offset and drift (A/s) of the held value
    in the hold after its track, and the next cell's plate overshoot (fraction of the step)."""
    samples = [{"level": 0.0, "held": startup_held}] * startup + list(samples)
    clock, windows, stop = clocked([50_000] * len(samples), hold=hold)
    held, loadx = [(0, 0.0)], [(0, 0.0)]
    plate = 0.0
    for (_, end, following), entry in zip(windows, samples):
        level = entry["level"]
        start_value = entry.get("held", -(1 + entry.get("gain", 0.0)) * level + entry.get("offset", 0.0))
        drift = entry.get("drift", 0.0)
        held += [(end, 0.0)] + [(time, start_value + drift * (time - end) * 1e-9) for time in (end + EDGE, following)]
        held += [(following + EDGE, 0.0)]
        target = 25e6 * level  # 25 mV/nA
        if target != plate:
            loadx += step_points(end, plate, target, entry.get("overshoot", 0.0))
            plate = target
    return sample(stop, {
        "clk": clock,
        "held": held,
        "input": input_points(windows, [entry["level"] for entry in samples], change_at),
        "loadx": loadx,
    })


def distorted(phase):
    return 4 * NA * (np.sin(phase) + 0.01 * np.sin(3 * phase) + 0.005 * np.sin(5 * phase))


def thd_record(shift=math.pi / 10, warmup=20, count=20, frequency=1e3):
    """THD record as in the bench: 1 kHz sine, 100 us periods, phase advanced after the warm-up and 10 samples."""
    tracks = warmup + count
    clock, windows, stop = clocked([50_000] * tracks)
    shift_at = windows[warmup + count // 2 - 1][1] + 10_000
    phase = [(0, 0.0), (shift_at, 2 * math.pi * frequency * shift_at * 1e-9)]
    phase += [(shift_at + 1, phase[-1][1] + shift), (stop, 2 * math.pi * frequency * stop * 1e-9 + shift)]
    held = [(0, 0.0)]
    for _, end, following in windows:
        value = -float(distorted(pwl(phase, [end])[0]))
        held += [(end, 0.0), (end + EDGE, value), (following, value), (following + EDGE, 0.0)]
    return sample(stop, {"clk": clock, "held": held, "phase": phase})


def residual(length, zeta, natural):
    """Fraction of the step still to go after a track of length (s), two poles at natural frequency (Hz)."""
    sigma = zeta * 2 * math.pi * natural
    damped = 2 * math.pi * natural * math.sqrt(1 - zeta**2)
    return math.exp(-sigma * length) * (math.cos(damped * length) + sigma / damped * math.sin(damped * length))


def slow(length):
    return residual(length, 0.5, 33e3)


def fast(length):
    return residual(length, 0.55, 40e3)


def settle_record(rising, falling, gain=0.01, lengths=SETTLE_LENGTHS, plate_overshoot=0.12):
    """Settling record as in the trim bench: opens in track, two warm-up tracks, then 60 us preset and
    test track pairs, rising (0 to 4 nA) then falling. The held value of a test track is
    -(1 + gain) times where the input got to, so the reference differs from the ideal."""
    tracks, levels, tests = [50_000, 50_000], [0.0, 0.0], []
    for before, after, response in ((0.0, 4 * NA, rising), (4 * NA, 0.0, falling)):
        for length in lengths:
            tracks += [60_000, length * 1000]
            levels += [before, after]
            tests += [None, (before, after, response(length * 1e-6), length)]
    tests = [None, None] + tests
    clock, windows, stop = clocked(tracks, opening_track=50_000)
    held, plates = [(0, 0.0)], [(0, 0.0)]
    plate = 0.0
    for (start, end, following), level, test in zip(windows, levels, tests):
        value = -(1 + gain) * (level if test is None else test[1] + (test[0] - test[1]) * test[2])
        held += [(end, 0.0), (end + EDGE, value), (following, value), (following + EDGE, 0.0)]
        target = 0.1e9 * level  # 100 mV/nA
        # Every other step overshoots by 40 %, which the trim figure must not pick up.
        if target != plate:
            overshoot = plate_overshoot if test is not None and test[3] == max(lengths) else 0.4
            plates += step_points(start, plate, target, overshoot)
            plate = target
    return sample(stop, {
        "clk": clock,
        "held": held,
        "input": input_points(windows, levels),
        "plates": plates,
    })


def first_order_loop(frequency, crossover, pole):
    """a*w0/(s*(1 + s/p)) scaled to unity at the crossover: margin 90 - atan(fc/p) degrees."""
    s = 2j * math.pi * frequency
    gain = 2 * math.pi * crossover * math.sqrt(1 + (crossover / pole) ** 2)
    return gain / (s * (1 + s / (2 * math.pi * pole)))


def admittance_of(frequency, summing, hold, conductance, plate_ratio):
    omega = 2 * math.pi * frequency
    return conductance + 1j * omega * summing + 1j * omega * hold * (1 - plate_ratio)


def plate_ratio_of(frequency):
    return 0.8 / (1 + 1j * frequency / 400e3)


def write_wrdata(path, columns, names):
    time = columns["time"]
    with open(path, "w") as handle:
        for index in range(len(time)):
            row = []
            for name in names:
                row += [time[index], columns[name][index]]
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")
    return path


def write_complex(path, frequency, *vectors):
    with open(path, "w") as handle:
        for index in range(len(frequency)):
            row = []
            for vector in vectors:
                row += [frequency[index], vector[index].real, vector[index].imag]
            handle.write("".join(f"{value: .8e} " for value in row) + "\n")
    return path


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


AC_FREQUENCY = np.logspace(1, 7, 121)  # ac dec 20 10 10meg
CSUM_FREQUENCY = np.linspace(200e3, 1e6, 5)  # ac lin 5 200k 1meg


def write_trim(folder, loop_held=None):
    settle = settle_record(slow, fast)
    write_wrdata(folder / "settle.dat", settle, ["clk", "held", "input"])
    write_wrdata(folder / "plates.dat", settle, ["clk", "plates", "input"])
    write_complex(folder / "loop_idle.dat", AC_FREQUENCY, first_order_loop(AC_FREQUENCY, 130e3, 260e3))
    if loop_held is None:
        loop_held = first_order_loop(AC_FREQUENCY, 45e3, 30e3)
    write_complex(folder / "loop_held.dat", AC_FREQUENCY, loop_held)
    ratio = plate_ratio_of(CSUM_FREQUENCY)
    write_complex(folder / "csum.dat", CSUM_FREQUENCY,
                  admittance_of(CSUM_FREQUENCY, 60e-15, 150e-15, 2e-9, ratio), ratio)
    return folder


# READING

def test_read_wrdata_columns(tmp_path):
    columns = function_record([{"level": 4 * NA}, {"level": -4 * NA}])
    path = write_wrdata(tmp_path / "function.dat", columns, ["clk", "held", "input", "loadx"])
    read = measure.read_wrdata(str(path), ["clk", "held", "input", "loadx"])
    assert set(read) == {"time", "clk", "held", "input", "loadx"}
    for name in read:
        assert read[name] == pytest.approx(columns[name], rel=1e-7, abs=1e-20)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.dat"), ["clk"])


@pytest.mark.parametrize("text", [
    "0 1.6 0 0\n1e-6 1.6 1e-6 0\n",                  # two vectors where three are named
    "0 1.6 0 0 0 0 0\n1e-6 1.6 1e-6 0 1e-6 0 1e-6\n",  # a stray column
    "0 1.6 0 0 0 0\n",                               # a single row
    "0 1.6 0 0 0 0\n1e-6 1.6 1e-6\n",                # a cut-off row
    "0 1.6 0 0 0 0\n1e-6 1.6 1e-6 nan 1e-6 0\n",
    "0 1.6 0 0 0 0\n1e-6 1.6 1e-6 inf 1e-6 0\n",
    "0 1.6 0 0 0 0\n1e-6 1.6 1e-6 0 1e-6 0x\n",
    "2e-6 1.6 2e-6 0 2e-6 0\n1e-6 1.6 1e-6 0 1e-6 0\n",  # time runs backwards
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), ["clk", "held", "input"])


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_empty(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(path), ["clk"])


def test_read_complex_vectors(tmp_path):
    frequency = CSUM_FREQUENCY
    first, second = 1 + 2j * frequency / 1e6, -3 - 1j * frequency / 1e6
    path = write_complex(tmp_path / "csum.dat", frequency, first, second)
    read_frequency, vectors = measure.read_complex(str(path))
    assert read_frequency == pytest.approx(frequency)
    assert len(vectors) == 2
    assert vectors[0] == pytest.approx(first)
    assert vectors[1] == pytest.approx(second)


@pytest.mark.parametrize("text", [
    "1e3 1 0 1e3\n1e4 1 0 1e4\n1e5 1 0 1e5\n",
    "1e3 1 0\n1e4 1 0\n",
    "1e3 1 0\n1e4 nan 0\n1e5 1 0\n",
])
def test_read_complex_garbled(tmp_path, text):
    path = tmp_path / "loop.dat"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_complex(str(path))


def test_read_complex_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_complex(str(tmp_path / "absent.dat"))


# PHASES

def test_track_windows_from_hold():
    clock, windows, stop = clocked([50_000, 30_000, 50_000])
    columns = sample(stop, {"clk": clock})
    found = measure.track_windows(columns["time"], columns["clk"])
    expected = [(start * 1e-9, end * 1e-9, following * 1e-9) for start, end, following in windows]
    assert len(found) == 3
    for window, reference in zip(found, expected):
        assert window == pytest.approx(reference, abs=1e-12)


def test_track_windows_opening_track_and_open_hold():
    # opens in a partial track, holds 30 us after the first track, ends in the hold of the second
    clock = [(0, VDD), (40_000, VDD), (40_020, 0.0), (90_000, 0.0), (90_020, VDD), (140_000, VDD),
             (140_020, 0.0), (170_000, 0.0), (170_020, VDD), (220_000, VDD), (220_020, 0.0)]
    columns = sample(270_000, {"clk": clock})
    found = measure.track_windows(columns["time"], columns["clk"])
    assert [window[:2] for window in found] == [pytest.approx((90e-6, 140e-6)), pytest.approx((170e-6, 220e-6))]
    assert found[0][2] == pytest.approx(170e-6)
    assert found[1][2] is None


def test_samples_skip():
    clock, windows, stop = clocked([50_000] * 4)
    columns = sample(stop, {"clk": clock})
    entries = measure.samples(columns, 1)
    assert [entry["track_start"] for entry in entries] == pytest.approx([start * 1e-9 for start, _, _ in windows[1:]])
    assert entries[-1]["hold_end"] == pytest.approx(windows[-1][2] * 1e-9)
    with pytest.raises(MeasureError):
        measure.samples(columns, 4)


@pytest.mark.parametrize("clock, stop", [
    ([(0, 0.0), (300_000, 0.0)], 300_000),                                     # never tracks
    ([(0, VDD), (300_000, VDD)], 300_000),                                     # always tracks
    ([(0, 0.0), (50_000, 0.0), (50_020, VDD), (100_000, VDD)], 120_000),       # ends in the first track
    ([(0, 0.0), (50_000, 0.0), (50_020, VDD), (100_000, VDD), (100_020, 0.0)], 140_000),  # hold never ends
])
def test_no_complete_track(clock, stop):
    with pytest.raises(MeasureError):
        measure.samples(sample(stop, {"clk": clock}), 0)


# FUNCTION

BENCH_LEVELS = [0.0, 4 * NA, -4 * NA, 2 * NA, -1 * NA]


def function_samples(**per_level):
    """Samples at the bench's levels; keyword lists hold one value per level."""
    entries = [{"level": level} for level in BENCH_LEVELS]
    for key, values in per_level.items():
        for entry, value in zip(entries, values):
            entry[key] = value
    return entries


@pytest.mark.parametrize("gains", [
    [0.0, 0.005, 0.0125, 0.01, 0.02],
    [0.0, 0.0125, 0.005, 0.01, 0.02],
])
def test_error_pct_known(gains):
    figures, rows = measure.function_figures(function_record(function_samples(gain=gains)), 3)
    # |g*x| / 4 nA: 0.5 % and 1.25 % at 4 nA, 0.5 % at 2 and 1 nA
    assert figures["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(0.0, abs=1e-6)
    assert [row[0] for row in rows] == pytest.approx(BENCH_LEVELS, abs=1e-18)
    assert rows[1][1] == pytest.approx(-(1 + gains[1]) * 4 * NA)


def test_error_pct_non_inverting():
    entries = function_samples(gain=[0.0, 0.005, 0.005, 0.005, 0.005])
    for entry in entries:
        entry["held"] = (1 + entry["gain"]) * entry["level"]
    figures, _ = measure.function_figures(function_record(entries), 3)
    assert figures["error_pct"] == pytest.approx(200.5, rel=1e-6)


@pytest.mark.parametrize("offsets, drifts, error, droop", [
    # 2 pA/us from the hold start: 60 pA at the first read, 99 pA at the last
    ([0, 0, 0, 0, 0], [0, 2e-6, -1e-6, 0, 0], 2.475, 39.0),
    ([0, 0, 0, 0, 0], [0, -1e-6, 2e-6, 0, 0], 2.475, 39.0),
    # -100 pA offset rising 2 pA/us: -40 pA at the first read, -1 pA at the last
    ([0, -100e-12, 0, 0, 0], [0, 2e-6, 0, 0, 0], 1.0, 39.0),
])
def test_error_and_droop_reads(offsets, drifts, error, droop):
    entries = function_samples(offset=offsets, drift=drifts)
    figures, _ = measure.function_figures(function_record(entries), 3)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(droop, rel=1e-6)


def test_error_and_droop_long_hold():
    # 70 us hold, 2 pA/us: 60 pA at the first read, 139 pA at the last
    entries = function_samples(drift=[0, 2e-6, 0, 0, 0])
    figures, _ = measure.function_figures(function_record(entries, hold=70_000), 3)
    assert figures["error_pct"] == pytest.approx(3.475, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(79.0, rel=1e-6)


def test_input_read_at_track_end():
    # the input takes its level 20 us into the track
    entries = function_samples(gain=[0.0, 0.005, 0.0125, 0.01, 0.02])
    figures, rows = measure.function_figures(function_record(entries, change_at=20_000), 3)
    assert figures["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert [row[0] for row in rows] == pytest.approx(BENCH_LEVELS, abs=1e-18)


def test_skip_leaves_out_startup():
    # start-up tracks hold 3 nA against a 0 nA input: 75 %
    record = function_record(function_samples(gain=[0.0, 0.005, 0.0125, 0.01, 0.02]), startup_held=3 * NA)
    assert measure.function_figures(record, 3)[0]["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert measure.function_figures(record, 2)[0]["error_pct"] == pytest.approx(75.0, rel=1e-6)


@pytest.mark.parametrize("overshoots", [
    [0.0, 0.03, 0.07, 0.2, 0.0],
    [0.0, 0.07, 0.03, 0.2, 0.0],
])
def test_load_overshoot_over_4na_steps(overshoots):
    # the 20 % overshoot of the 2 nA sample does not count
    figures, _ = measure.function_figures(function_record(function_samples(overshoot=overshoots)), 3)
    assert figures["load_overshoot_pct"] == pytest.approx(7.0, rel=1e-6)


def test_no_4na_sample():
    entries = [{"level": level} for level in (0.0, 2 * NA, -2 * NA)]
    with pytest.raises(MeasureError, match="4 nA"):
        measure.function_figures(function_record(entries), 3)


@pytest.mark.parametrize("previous, final, peak, expected", [
    (0.0, 0.1, 0.115, 15.0),
    (0.1, -0.1, -0.13, 15.0),
    (0.0, 0.1, 0.1, 0.0),
])
def test_step_overshoot(previous, final, peak, expected):
    points = [(0, previous), (10_000, previous), (15_000, peak), (25_000, final), (60_000, final)]
    columns = sample(60_000, {"plate": points})
    assert measure.step_overshoot(columns["time"], columns["plate"], 10e-6, 60e-6) == pytest.approx(expected)


def test_step_overshoot_needs_a_step():
    columns = sample(60_000, {"plate": [(0, 0.1), (60_000, 0.1)]})
    with pytest.raises(MeasureError):
        measure.step_overshoot(columns["time"], columns["plate"], 10e-6, 60e-6)
    with pytest.raises(MeasureError):
        measure.step_overshoot(columns["time"], columns["plate"], 10e-6, 11.5e-6)


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, 3.0]])
def test_worst(values):
    assert measure.worst(values) == 3.0
    assert measure.worst(reversed(values)) == 3.0


def test_worst_of_nothing():
    with pytest.raises(MeasureError):
        measure.worst([])


# THD
# 1 % third and 0.5 % fifth harmonic: sqrt(1e-4 + 2.5e-5) = -39.03 dB

THD_EXPECTED = 20 * math.log10(math.sqrt(0.01**2 + 0.005**2))
TEN_PHASES = 2 * math.pi * np.arange(10) / 10
INTERLEAVED = np.concatenate([TEN_PHASES, TEN_PHASES + math.pi / 10])


def test_thd_interleaved():
    assert THD_EXPECTED == pytest.approx(-39.031, abs=1e-3)
    assert measure.thd_db(INTERLEAVED, -distorted(INTERLEAVED)) == pytest.approx(THD_EXPECTED, abs=1e-9)


def test_thd_shuffled():
    order = np.random.default_rng(7).permutation(len(INTERLEAVED))
    phases = INTERLEAVED[order] + 2 * math.pi * np.arange(20)[order]  # unwrapped, as the bench's phase node
    assert measure.thd_db(phases, distorted(INTERLEAVED[order])) == pytest.approx(THD_EXPECTED, abs=1e-9)


def test_thd_ten_phases_hide_the_fifth():
    assert measure.thd_db(TEN_PHASES + 0.3, distorted(TEN_PHASES + 0.3)) == pytest.approx(-40.0, abs=1e-9)
    repeated = np.concatenate([TEN_PHASES, TEN_PHASES])
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_db(repeated, distorted(repeated))


@pytest.mark.parametrize("phases", [
    np.random.default_rng(3).uniform(0, 2 * math.pi, 20),
    2 * math.pi * np.arange(20) / 21,                      # 20 of a 21-point grid
    np.concatenate([TEN_PHASES, TEN_PHASES + 0.2]),        # shifted by other than half a step
])
def test_thd_phases_not_tiling(phases):
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_db(phases, distorted(phases))


def test_thd_too_few():
    phases = 2 * math.pi * np.arange(5) / 5
    with pytest.raises(MeasureError):
        measure.thd_db(phases, distorted(phases))
    with pytest.raises(MeasureError):
        measure.thd_db(INTERLEAVED[:19], distorted(INTERLEAVED))


def test_thd_figures_from_record():
    figures = measure.thd_figures(thd_record(), 20)
    assert figures["thd_db"] == pytest.approx(THD_EXPECTED, abs=1e-3)


def test_thd_record_without_shift():
    # ten phases sampled twice do not tile a period
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_figures(thd_record(shift=0.0), 20)


# SETTLING
# Rising: zeta 0.5 at 33 kHz, still 1.70 % off at 40 us and 0.32 % at 45 us, so 45 us (50 us if the
# 50 us track, -0.37 %, were the reference). Falling: zeta 0.55 at 40 kHz, already -0.18 % at 25 us
# but 1.60 % at 30 us and 0.84 % at 35 us, so 40 us.


@pytest.mark.parametrize("rising, falling, expected_rising, expected_falling", [
    (slow, fast, 45.0, 40.0),
    (fast, slow, 40.0, 45.0),
])
def test_settle_known(rising, falling, expected_rising, expected_falling):
    figures = measure.settle_figures(settle_record(rising, falling), 2)
    assert figures["settle_rising_us"] == pytest.approx(expected_rising)
    assert figures["settle_falling_us"] == pytest.approx(expected_falling)
    assert figures["settle_us"] == pytest.approx(45.0)


def test_settle_reference_is_longest_track():
    record = settle_record(slow, slow, lengths=SETTLE_LENGTHS[:-1])
    figures = measure.settle_figures(record, 2)
    assert figures["settle_rising_us"] == pytest.approx(50.0)


def test_settle_time_order_free():
    # (length, held, step): the 25 us point is within tolerance but the 30 us point is not
    points = [(25e-6, 1.0e-11, 4e-9), (50e-6, 0.0, 4e-9), (30e-6, 3e-11, 4e-9), (40e-6, -1.5e-11, 4e-9)]
    assert measure.settle_time(points, 0.005) == pytest.approx(40e-6)
    assert measure.settle_time(points[::-1], 0.005) == pytest.approx(40e-6)
    assert measure.settle_time(points, 0.01) == pytest.approx(25e-6)


def test_settle_needs_pairs():
    with pytest.raises(MeasureError, match="pairs"):
        measure.settle_figures(settle_record(slow, fast), 1)


def test_settle_needs_both_directions():
    record = settle_record(slow, fast)
    entries = measure.samples(record, 2)
    cut = entries[len(entries) // 2]["track_start"] + 5e-6
    kept = record["time"] <= cut
    with pytest.raises(MeasureError, match="falling"):
        measure.settle_figures({name: values[kept] for name, values in record.items()}, 2)


def test_settle_needs_a_step():
    record = settle_record(slow, fast)
    record["input"] = np.zeros_like(record["input"])
    with pytest.raises(MeasureError, match="no step"):
        measure.settle_figures(record, 2)


# LOOP GAIN

@pytest.mark.parametrize("crossover, pole", [(130e3, 260e3), (45e3, 30e3)])
def test_phase_margin_first_order(crossover, pole):
    margin, found = measure.phase_margin(AC_FREQUENCY, first_order_loop(AC_FREQUENCY, crossover, pole))
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / pole)), abs=0.05)
    assert found == pytest.approx(crossover, rel=2e-3)


def test_phase_margin_two_poles():
    # 100/((1 + s/p1)(1 + s/p2)), crossover from |L|^2 = 1 as a quadratic in w^2
    gain, first, second = 100.0, 2 * math.pi * 1e3, 2 * math.pi * 300e3
    s = 2j * math.pi * AC_FREQUENCY
    loop = gain / ((1 + s / first) * (1 + s / second))
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin, found = measure.phase_margin(AC_FREQUENCY, loop)
    assert margin == pytest.approx(180 - math.degrees(math.atan(omega / first) + math.atan(omega / second)), abs=0.05)
    assert found == pytest.approx(omega / (2 * math.pi), rel=2e-3)


@pytest.mark.parametrize("loop", [
    -first_order_loop(AC_FREQUENCY, 130e3, 260e3),                                # positive feedback
    -100 / (1 + 1j * AC_FREQUENCY / 1e3),                                         # positive feedback
    0.5 / (1 + 1j * AC_FREQUENCY / 1e3),                                          # below unity from the start
    100 / (1 + 1j * AC_FREQUENCY / 1e3) + 2,                                      # never crosses
])
def test_phase_margin_fails(loop):
    with pytest.raises(MeasureError):
        measure.phase_margin(AC_FREQUENCY, loop)


# SUMMING-NODE CAPACITANCE

@pytest.mark.parametrize("summing, hold, conductance", [(60e-15, 150e-15, 2e-9), (150e-15, 60e-15, 0.0)])
def test_summing_capacitance(summing, hold, conductance):
    ratio = plate_ratio_of(CSUM_FREQUENCY)
    fitted = measure.summing_capacitance(CSUM_FREQUENCY, admittance_of(CSUM_FREQUENCY, summing, hold, conductance, ratio), ratio)
    assert fitted[0] == pytest.approx(summing, rel=1e-6)
    assert fitted[1] == pytest.approx(hold, rel=1e-6)


def test_summing_capacitance_underdetermined():
    ratio = np.zeros(len(CSUM_FREQUENCY), dtype=complex)
    admittance = admittance_of(CSUM_FREQUENCY, 60e-15, 150e-15, 2e-9, ratio)
    with pytest.raises(MeasureError):
        measure.summing_capacitance(CSUM_FREQUENCY, admittance, ratio)


# CMFB

CMFB_FREQUENCY = np.logspace(1, 8, 141)  # ac dec 20 10 100meg


def write_cmfb(folder, poles1, poles2):
    """CMFB loop files with a 130 kHz crossover, one pole frequency per file of each loop."""
    names1 = [f"cmfb1_{track}_{code}.dat" for track in (1, 0) for code in (0, 7)]
    names2 = [f"cmfb2_{track}_{code}.dat" for track in (1, 0) for code in (0, 7)]
    for name, pole in list(zip(names1, poles1)) + list(zip(names2, poles2)):
        write_complex(folder / name, CMFB_FREQUENCY, first_order_loop(CMFB_FREQUENCY, 130e3, pole))
    return folder


@pytest.mark.parametrize("poles1, poles2", [
    ([520e3, 130e3, 260e3, 390e3], [390e3, 260e3, 30e3, 30e3]),
    ([260e3, 390e3, 520e3, 130e3], [260e3, 390e3, 30e3, 30e3]),
])
def test_cmfb_worst_margin(tmp_path, poles1, poles2):
    # 45 degrees at a 130 kHz pole and 63.4 at 260 kHz; CMFB2 in hold (13 degrees) does not count
    figures = measure.cmfb_figures(str(write_cmfb(tmp_path, poles1, poles2)))
    assert figures["pm_cmfb1_deg"] == pytest.approx(45.0, abs=0.05)
    assert figures["pm_cmfb2_deg"] == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.05)


def test_cmfb_missing_file(tmp_path, capsys):
    folder = write_cmfb(tmp_path, [520e3] * 4, [520e3] * 4)
    (folder / "cmfb2_1_7.dat").unlink()
    assert measure.main(["cmfb", str(folder)]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert output.err.startswith("measure: ")


# COMMAND LINE

def test_main_function(tmp_path, capsys):
    record = function_record(function_samples(gain=[0.0, 0.005, 0.0125, 0.01, 0.02], overshoot=[0, 0.03, 0.07, 0.2, 0]))
    path = write_wrdata(tmp_path / "function.dat", record, ["clk", "held", "input", "loadx"])
    assert measure.main(["function", str(path), "--skip", "3"]) == 0
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert figures == pytest.approx({"error_pct": 1.25, "droop_pa": 0.0, "load_overshoot_pct": 7.0}, rel=1e-5, abs=1e-6)
    assert output.out.count("sample:") == 5
    assert output.err == ""


def test_main_thd(tmp_path, capsys):
    path = write_wrdata(tmp_path / "thd.dat", thd_record(), ["clk", "held", "phase"])
    assert measure.main(["thd", str(path), "--skip", "20"]) == 0
    assert figures_of(capsys.readouterr().out)["thd_db"] == pytest.approx(THD_EXPECTED, abs=1e-3)


def test_main_trim(tmp_path, capsys):
    folder = write_trim(tmp_path)
    assert measure.main(["trim", str(folder), "--skip", "2"]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["settle_rising_us"] == pytest.approx(45.0)
    assert figures["settle_falling_us"] == pytest.approx(40.0)
    assert figures["settle_us"] == pytest.approx(45.0)
    assert figures["overshoot_pct"] == pytest.approx(12.0, rel=1e-4)
    assert figures["pm_idle_deg"] == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.05)
    assert figures["crossover_idle_khz"] == pytest.approx(130.0, rel=2e-3)
    assert figures["pm_held_deg"] == pytest.approx(90 - math.degrees(math.atan(1.5)), abs=0.05)
    assert figures["crossover_held_khz"] == pytest.approx(45.0, rel=2e-3)
    assert figures["csum_ff"] == pytest.approx(60.0, rel=1e-4)


def nan_held(folder):
    path = write_wrdata(folder / "function.dat", function_record(function_samples()), ["clk", "held", "input", "loadx"])
    lines = path.read_text().splitlines()
    fields = lines[len(lines) // 2].split()
    fields[3] = "nan"
    lines[len(lines) // 2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return ["function", str(path), "--skip", "3"]


def no_track(folder):
    columns = sample(300_000, {"clk": [(0, 0.0), (300_000, 0.0)], "held": [(0, 0.0)], "input": [(0, 0.0)],
                               "loadx": [(0, 0.0)]})
    write_wrdata(folder / "function.dat", columns, ["clk", "held", "input", "loadx"])
    return ["function", str(folder / "function.dat")]


def wrong_skip(folder):
    write_wrdata(folder / "thd.dat", thd_record(), ["clk", "held", "phase"])
    return ["thd", str(folder / "thd.dat"), "--skip", "21"]


def no_crossing(folder):
    write_trim(folder, loop_held=100 / (1 + 1j * AC_FREQUENCY / 1e3) + 2)
    return ["trim", str(folder), "--skip", "2"]


def missing_csum(folder):
    write_trim(folder)
    (folder / "csum.dat").unlink()
    return ["trim", str(folder), "--skip", "2"]


@pytest.mark.parametrize("arguments", [
    lambda folder: ["function", str(folder / "absent.dat")],
    lambda folder: ["thd", str(folder / "absent.dat")],
    lambda folder: ["trim", str(folder / "absent")],
    nan_held,
    no_track,
    wrong_skip,
    no_crossing,
    missing_csum,
], ids=["missing function", "missing thd", "missing trim", "nan", "no track", "wrong skip", "no crossing", "no csum"])
def test_main_failure(tmp_path, capsys, arguments):
    assert measure.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure: ")
    assert output.err.count("\n") == 1


def test_main_zero_loop_gain(tmp_path, capsys):
    loop = 100 / (1 + 1j * AC_FREQUENCY / 1e3)
    loop[np.flatnonzero(np.abs(loop) < 1)[0]] = 0
    assert measure.main(["trim", str(write_trim(tmp_path, loop_held=loop)), "--skip", "2"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure: ")
