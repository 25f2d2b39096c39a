import math
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.6
NA = 1e-9
FUNCTION = ["clk", "held", "input", "loadx"]
NEXT = ["clk", "held", "next"]
SETTLE = ["clk", "held", "input"]
PLATES = ["clk", "plates", "input"]
CSUM_FREQUENCY = np.linspace(200e3, 1e6, 5)  # ac lin 5 200k 1meg


# CASE FILES

def case(name):
    """Path of a case file, which must exist: a missing case is a failed test, never a skipped one."""
    path = CASES / name
    assert path.is_file(), f"{path} is missing; run tests/cases/generate.py"
    return str(path)


def record(name, names):
    return measure.read_wrdata(case(name), names)


def table(name):
    phases, values = np.loadtxt(case(name), unpack=True)
    return phases, values


def loop(name):
    return measure.read_complex(case(name))


def figures_of(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def trim_folder(folder, loop_held="loop_held.dat", plates="plates_rising_worse.dat"):
    """A trim run folder assembled from case files under the names that the testbench writes."""
    sources = {
        "settle.dat": "settle_slow_fast.dat",
        "plates.dat": plates,
        "loop_idle.dat": "loop_idle.dat",
        "loop_held.dat": loop_held,
        "csum.dat": "csum.dat",
    }
    for name, source in sources.items():
        shutil.copy(case(source), folder / name)
    return folder


# READING

def test_read_wrdata_columns():
    read = measure.read_wrdata(case("read_function.dat"), FUNCTION)
    assert set(read) == {"time", "clk", "held", "input", "loadx"}
    data = np.loadtxt(case("read_function.dat"))
    columns = {"time": data[:, 0], "clk": data[:, 1], "held": data[:, 3], "input": data[:, 5], "loadx": data[:, 7]}
    for name in read:
        assert read[name] == pytest.approx(columns[name], rel=1e-7, abs=1e-20)
    # +4 then -4 nA, held inverted, the next cell's plates at 25 mV/nA
    assert max(read["clk"]) == pytest.approx(VDD)
    assert (min(read["input"]), max(read["input"])) == pytest.approx((-4 * NA, 4 * NA))
    assert (min(read["held"]), max(read["held"])) == pytest.approx((-4 * NA, 4 * NA))
    assert (min(read["loadx"]), max(read["loadx"])) == pytest.approx((-0.1, 0.1))
    assert read["input"][np.argmin(read["held"])] == pytest.approx(4 * NA)


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(str(tmp_path / "absent.dat"), ["clk"])


@pytest.mark.parametrize("name", [
    "garbled_two_vectors.dat",
    "garbled_stray_column.dat",
    "garbled_single_row.dat",
    "garbled_cut_row.dat",
    "garbled_nan.dat",
    "garbled_inf.dat",
    "garbled_bad_number.dat",
    "garbled_time_backwards.dat",
])
def test_read_wrdata_garbled(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(case(name), SETTLE)


@pytest.mark.filterwarnings("ignore:loadtxt")
def test_read_wrdata_empty():
    with pytest.raises(MeasureError):
        measure.read_wrdata(case("garbled_empty.dat"), ["clk"])


def test_read_complex_vectors():
    read_frequency, vectors = loop("read_complex.dat")
    assert read_frequency == pytest.approx(CSUM_FREQUENCY)
    assert len(vectors) == 2
    assert vectors[0] == pytest.approx(1 + 2j * CSUM_FREQUENCY / 1e6)
    assert vectors[1] == pytest.approx(-3 - 1j * CSUM_FREQUENCY / 1e6)


@pytest.mark.parametrize("name", [
    "complex_garbled_four_columns.dat",
    "complex_garbled_two_rows.dat",
    "complex_garbled_nan.dat",
])
def test_read_complex_garbled(name):
    with pytest.raises(MeasureError):
        measure.read_complex(case(name))


def test_read_complex_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_complex(str(tmp_path / "absent.dat"))


# PHASES

def test_track_windows_from_hold():
    # tracks of 50, 30 and 50 us, each after a 50 us hold
    columns = record("clock_from_hold.dat", ["clk"])
    found = measure.track_windows(columns["time"], columns["clk"])
    expected = [(50e-6, 100e-6, 150e-6), (150e-6, 180e-6, 230e-6), (230e-6, 280e-6, 330e-6)]
    assert len(found) == 3
    for window, reference in zip(found, expected):
        assert window == pytest.approx(reference, abs=1e-12)


def test_track_windows_opening_track_and_open_hold():
    # opens in a partial track, holds 30 us after the first track, ends in the hold of the second
    columns = record("clock_opening_track.dat", ["clk"])
    found = measure.track_windows(columns["time"], columns["clk"])
    assert [window[:2] for window in found] == [pytest.approx((90e-6, 140e-6)), pytest.approx((170e-6, 220e-6))]
    assert found[0][2] == pytest.approx(170e-6)
    assert found[1][2] is None


def test_samples_skip():
    # four 50 us tracks starting at 50, 150, 250 and 350 us; the last hold ends at 450 us
    columns = record("clock_four_tracks.dat", ["clk"])
    entries = measure.samples(columns, 1)
    assert [entry["track_start"] for entry in entries] == pytest.approx([150e-6, 250e-6, 350e-6])
    assert entries[-1]["hold_end"] == pytest.approx(450e-6)
    with pytest.raises(MeasureError):
        measure.samples(columns, 4)


@pytest.mark.parametrize("name", [
    "clock_never_tracks.dat",
    "clock_always_tracks.dat",
    "clock_ends_in_track.dat",
    "clock_hold_never_ends.dat",
])
def test_no_complete_track(name):
    with pytest.raises(MeasureError):
        measure.samples(record(name, ["clk"]), 0)


# FUNCTION

BENCH_LEVELS = [0.0, 4 * NA, -4 * NA, 2 * NA, -1 * NA]


@pytest.mark.parametrize("name, gains", [
    ("function_gain_a.dat", [0.0, 0.005, 0.0125, 0.01, 0.02]),
    ("function_gain_b.dat", [0.0, 0.0125, 0.005, 0.01, 0.02]),
])
def test_error_pct_known(name, gains):
    figures, rows = measure.function_figures(record(name, FUNCTION), 3)
    # |g*x| / 4 nA: 0.5 % and 1.25 % at 4 nA, 0.5 % at 2 and 1 nA
    assert figures["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(0.0, abs=1e-6)
    assert [row[0] for row in rows] == pytest.approx(BENCH_LEVELS, abs=1e-18)
    assert rows[1][1] == pytest.approx(-(1 + gains[1]) * 4 * NA)


def test_error_pct_non_inverting():
    # held +1.005 times the input, so 200.5 % at 4 nA
    figures, _ = measure.function_figures(record("function_non_inverting.dat", FUNCTION), 3)
    assert figures["error_pct"] == pytest.approx(200.5, rel=1e-6)


@pytest.mark.parametrize("name, error, droop", [
    # 2 pA/us from the hold start: 60 pA at the first read, 99 pA at the last
    ("function_drift_a.dat", 2.475, 39.0),
    ("function_drift_b.dat", 2.475, 39.0),
    # -100 pA offset rising 2 pA/us: -40 pA at the first read, -1 pA at the last
    ("function_offset_drift.dat", 1.0, 39.0),
])
def test_error_and_droop_reads(name, error, droop):
    figures, _ = measure.function_figures(record(name, FUNCTION), 3)
    assert figures["error_pct"] == pytest.approx(error, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(droop, rel=1e-6)


def test_error_and_droop_long_hold():
    # 70 us hold, 2 pA/us: 60 pA at the first read, 139 pA at the last
    figures, _ = measure.function_figures(record("function_long_hold.dat", FUNCTION), 3)
    assert figures["error_pct"] == pytest.approx(3.475, rel=1e-6)
    assert figures["droop_pa"] == pytest.approx(79.0, rel=1e-6)


def test_input_read_at_track_end():
    # the input takes its level 20 us into the track
    figures, rows = measure.function_figures(record("function_late_input.dat", FUNCTION), 3)
    assert figures["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert [row[0] for row in rows] == pytest.approx(BENCH_LEVELS, abs=1e-18)


def test_skip_leaves_out_startup():
    # start-up tracks hold 3 nA against a 0 nA input: 75 %
    columns = record("function_startup_held.dat", FUNCTION)
    assert measure.function_figures(columns, 3)[0]["error_pct"] == pytest.approx(1.25, rel=1e-6)
    assert measure.function_figures(columns, 2)[0]["error_pct"] == pytest.approx(75.0, rel=1e-6)


@pytest.mark.parametrize("name", ["function_overshoot_a.dat", "function_overshoot_b.dat"])
def test_load_overshoot_over_4na_steps(name):
    # 3 and 7 % at the 4 nA samples; the 20 % overshoot of the 2 nA sample does not count
    figures, _ = measure.function_figures(record(name, FUNCTION), 3)
    assert figures["load_overshoot_pct"] == pytest.approx(7.0, rel=1e-6)


def test_no_4na_sample():
    with pytest.raises(MeasureError, match="4 nA"):
        measure.function_figures(record("function_no_4na.dat", FUNCTION), 3)


@pytest.mark.parametrize("name, expected", [
    ("step_rising.dat", 15.0),
    ("step_falling.dat", 15.0),
    ("step_no_overshoot.dat", 0.0),
])
def test_step_overshoot(name, expected):
    columns = record(name, ["plate"])
    assert measure.step_overshoot(columns["time"], columns["plate"], 10e-6, 60e-6) == pytest.approx(expected)


def test_step_overshoot_needs_a_step():
    columns = record("step_flat.dat", ["plate"])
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


def test_thd_interleaved():
    assert THD_EXPECTED == pytest.approx(-39.031, abs=1e-3)
    assert measure.thd_db(*table("thd_interleaved.dat")) == pytest.approx(THD_EXPECTED, abs=1e-9)


def test_thd_shuffled():
    # unwrapped, as the testbench's phase node
    assert measure.thd_db(*table("thd_shuffled.dat")) == pytest.approx(THD_EXPECTED, abs=1e-9)


def test_thd_ten_phases_hide_the_fifth():
    assert measure.thd_db(*table("thd_ten_phases.dat")) == pytest.approx(-40.0, abs=1e-9)
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_db(*table("thd_ten_phases_twice.dat"))


@pytest.mark.parametrize("name", [
    "thd_untiled_random.dat",
    "thd_untiled_grid_21.dat",     # 20 of a 21-point grid
    "thd_untiled_shift_02.dat",    # shifted by other than half a step
])
def test_thd_phases_not_tiling(name):
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_db(*table(name))


def test_thd_too_few():
    with pytest.raises(MeasureError):
        measure.thd_db(*table("thd_five_phases.dat"))
    phases, values = table("thd_interleaved.dat")
    with pytest.raises(MeasureError):
        measure.thd_db(phases[:19], values)


def test_thd_figures_from_record():
    figures = measure.thd_figures(record("thd_record.dat", ["clk", "held", "phase"]), 20)
    assert figures["thd_db"] == pytest.approx(THD_EXPECTED, abs=1e-3)


def test_thd_record_without_shift():
    # ten phases sampled twice do not tile a period
    with pytest.raises(MeasureError, match="tile"):
        measure.thd_figures(record("thd_record_no_shift.dat", ["clk", "held", "phase"]), 20)


# SETTLING
# Rising: zeta 0.5 at 33 kHz, still 1.70 % off at 40 us and 0.32 % at 45 us, so 45 us (50 us if the
# 50 us track, -0.37 %, were the reference). Falling: zeta 0.55 at 40 kHz, already -0.18 % at 25 us
# but 1.60 % at 30 us and 0.84 % at 35 us, so 40 us.


@pytest.mark.parametrize("name, expected_rising, expected_falling", [
    ("settle_slow_fast.dat", 45.0, 40.0),
    ("settle_fast_slow.dat", 40.0, 45.0),
])
def test_settle_known(name, expected_rising, expected_falling):
    figures = measure.settle_figures(record(name, SETTLE), 2)
    assert figures["settle_rising_us"] == pytest.approx(expected_rising)
    assert figures["settle_falling_us"] == pytest.approx(expected_falling)
    assert figures["settle_us"] == pytest.approx(45.0)


def test_settle_reference_is_longest_track():
    figures = measure.settle_figures(record("settle_no_reference.dat", SETTLE), 2)
    assert figures["settle_rising_us"] == pytest.approx(50.0)


def test_settle_time_order_free():
    # (length, held, step): the 25 us point is within tolerance but the 30 us point is not
    points = [(25e-6, 1.0e-11, 4e-9), (50e-6, 0.0, 4e-9), (30e-6, 3e-11, 4e-9), (40e-6, -1.5e-11, 4e-9)]
    assert measure.settle_time(points, 0.005) == pytest.approx(40e-6)
    assert measure.settle_time(points[::-1], 0.005) == pytest.approx(40e-6)
    assert measure.settle_time(points, 0.01) == pytest.approx(25e-6)


def test_settle_needs_pairs():
    with pytest.raises(MeasureError, match="pairs"):
        measure.settle_figures(record("settle_slow_fast.dat", SETTLE), 1)


def test_settle_needs_both_directions():
    with pytest.raises(MeasureError, match="falling"):
        measure.settle_figures(record("settle_no_falling.dat", SETTLE), 2)


def test_settle_needs_a_step():
    with pytest.raises(MeasureError, match="no step"):
        measure.settle_figures(record("settle_no_step.dat", SETTLE), 2)


# OVERSHOOT
# The reference tracks overshoot by 12 % and 7 % and every other step by 40 %.

@pytest.mark.parametrize("name, rising, falling", [
    ("plates_rising_worse.dat", 12.0, 7.0),
    ("plates_falling_worse.dat", 7.0, 12.0),
])
def test_overshoot_worse_direction(name, rising, falling):
    figures = measure.overshoot_figures(record(name, PLATES), 2)
    assert figures["overshoot_rising_pct"] == pytest.approx(rising, rel=1e-6)
    assert figures["overshoot_falling_pct"] == pytest.approx(falling, rel=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(12.0, rel=1e-6)


def test_overshoot_code3_tt():
    # The trim testbench at tt, code 3: the rising reference rings to 3.517 %, while the falling
    # one, which settles into the idle loop, does not overshoot. Its two reference tracks differ in
    # length by 70 ps, and the falling one is the longer.
    columns = record("plates_code3_tt.dat", PLATES)
    entries = measure.samples(columns, 0)
    assert len(entries) == 4
    lengths = [entry["track_end"] - entry["track_start"] for entry in entries[1::2]]
    assert lengths == pytest.approx([300e-6, 300e-6], abs=1e-9)
    assert lengths[1] > lengths[0]
    figures = measure.overshoot_figures(columns, 0)
    assert figures["overshoot_rising_pct"] == pytest.approx(3.5169, abs=1e-4)
    assert figures["overshoot_falling_pct"] == pytest.approx(0.0, abs=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(3.5169, abs=1e-4)


def test_overshoot_needs_both_directions():
    with pytest.raises(MeasureError, match="falling"):
        measure.overshoot_figures(record("plates_no_falling.dat", PLATES), 2)


# LOOP GAIN

@pytest.mark.parametrize("name, crossover, pole", [("loop_idle.dat", 130e3, 260e3), ("loop_held.dat", 45e3, 30e3)])
def test_phase_margin_first_order(name, crossover, pole):
    frequency, (gain,) = loop(name)
    margin, found = measure.phase_margin(frequency, gain)
    assert margin == pytest.approx(90 - math.degrees(math.atan(crossover / pole)), abs=0.05)
    assert found == pytest.approx(crossover, rel=2e-3)


def test_phase_margin_two_poles():
    # 100/((1 + s/p1)(1 + s/p2)), crossover from |L|^2 = 1 as a quadratic in w^2
    gain, first, second = 100.0, 2 * math.pi * 1e3, 2 * math.pi * 300e3
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    omega = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    frequency, (loop_gain,) = loop("loop_two_poles.dat")
    margin, found = measure.phase_margin(frequency, loop_gain)
    assert margin == pytest.approx(180 - math.degrees(math.atan(omega / first) + math.atan(omega / second)), abs=0.05)
    assert found == pytest.approx(omega / (2 * math.pi), rel=2e-3)


@pytest.mark.parametrize("name", [
    "loop_positive_first_order.dat",   # positive feedback
    "loop_positive_one_pole.dat",      # positive feedback
    "loop_below_unity.dat",            # below unity from the start
    "loop_no_crossing.dat",            # never crosses
])
def test_phase_margin_fails(name):
    frequency, (loop_gain,) = loop(name)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, loop_gain)


# SUMMING-NODE CAPACITANCE

@pytest.mark.parametrize("name, summing, hold", [("csum.dat", 60e-15, 150e-15), ("csum_swapped.dat", 150e-15, 60e-15)])
def test_summing_capacitance(name, summing, hold):
    frequency, (admittance, ratio) = loop(name)
    fitted = measure.summing_capacitance(frequency, admittance, ratio)
    assert fitted[0] == pytest.approx(summing, rel=1e-6)
    assert fitted[1] == pytest.approx(hold, rel=1e-6)


def test_summing_capacitance_underdetermined():
    frequency, (admittance, ratio) = loop("csum_no_plate_ratio.dat")
    with pytest.raises(MeasureError):
        measure.summing_capacitance(frequency, admittance, ratio)


# CMFB

@pytest.mark.parametrize("folder", ["cmfb_a", "cmfb_b"])
def test_cmfb_worst_margin(folder):
    # 45 degrees at a 130 kHz pole and 63.4 at 260 kHz; CMFB2 in hold (13 degrees) does not count
    figures = measure.cmfb_figures(str(CASES / folder))
    assert figures["pm_cmfb1_deg"] == pytest.approx(45.0, abs=0.05)
    assert figures["pm_cmfb2_deg"] == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=0.05)


def test_cmfb_voltage_run_alone_is_wrong():
    # The 45 degree break of cmfb_a, whose 20 Mohm driver sees a 50 fF load: its voltage run alone
    # reads far more margin than the loop has.
    frequency, (voltage_ratio,) = loop("cmfb_a/cmfb1_v_1_7.dat")
    assert measure.phase_margin(frequency, voltage_ratio)[0] > 60
    frequency, combined = measure.read_injections(str(CASES / "cmfb_a"), "cmfb1_{run}_1_7.dat")
    assert measure.phase_margin(frequency, combined)[0] == pytest.approx(45.0, abs=0.05)


def test_injection_method_on_a_known_loop(tmp_path):
    # tests/cases/loop_known.spice: T = gm1 gm2 Zm (Zx || Zy), 54.8 degrees at 25.9 kHz, run through
    # ngspice with the testbench's break, its two injections and their ratios.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    run = subprocess.run(["ngspice", "-b", str(CASES / "loop_known.spice")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    frequency, combined = measure.read_injections(str(tmp_path), "loop_{run}.dat")
    s = 2j * math.pi * frequency
    driver = 20e6 / (1 + s * 20e6 * 20e-15)
    load = 1e12 / (1 + s * 1e12 * 0.2e-12)
    middle = 1e9 / (1 + s * 1e9 * 1e-12)
    expected = 100e-9 * 100e-9 * middle * driver * load / (driver + load)
    assert np.allclose(combined, expected, rtol=1e-4)
    margin, crossover = measure.phase_margin(frequency, combined)
    assert margin == pytest.approx(54.77, abs=0.05)
    assert crossover == pytest.approx(25.87e3, rel=1e-3)
    frequency, (voltage_ratio,) = measure.read_complex(str(tmp_path / "loop_v.dat"))
    assert measure.phase_margin(frequency, voltage_ratio)[0] > margin + 30


def test_injected_loop_extremes():
    # A driver of no impedance takes all the injected current: the current ratio is infinite and
    # the loop gain is the voltage ratio. Ratios that cancel give no loop gain.
    voltage_ratio = np.array([10.0 - 5.0j, 0.5 + 0.1j])
    assert measure.injected_loop(voltage_ratio, np.full(2, 1e15)) == pytest.approx(voltage_ratio, rel=1e-9)
    with pytest.raises(MeasureError, match="cancel"):
        measure.injected_loop(np.array([1.0 + 0j]), np.array([-3.0 + 0j]))


@pytest.mark.parametrize("missing", ["cmfb2_i_1_7.dat", "cmfb1_v_0_0.dat"])
def test_cmfb_missing_file(tmp_path, capsys, missing):
    folder = tmp_path / "cmfb"
    shutil.copytree(CASES / "cmfb_a", folder)
    (folder / missing).unlink()
    assert measure.main(["cmfb", str(folder)]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert output.err.startswith("measure: ")


def test_cmfb_runs_on_different_frequencies(tmp_path):
    folder = tmp_path / "cmfb"
    shutil.copytree(CASES / "cmfb_a", folder)
    rows = (folder / "cmfb1_i_0_7.dat").read_text().splitlines()
    (folder / "cmfb1_i_0_7.dat").write_text("\n".join(rows[:1] + rows[2:]) + "\n")
    with pytest.raises(MeasureError, match="different frequencies"):
        measure.cmfb_figures(str(folder))


# NEXT CELL

@pytest.mark.parametrize("name", ["next_a.dat", "next_b.dat"])
def test_next_cell_worst_in_either_order(name):
    # Next-cell gain errors of 0.5 % and 1.25 % at +4 and -4 nA, in both orders, and 1 % at +2 nA
    # (0.5 % of full scale). The record's end cuts the last sample's next hold, so it never counts.
    assert measure.next_cell_figures(record(name, NEXT), 3) == pytest.approx({"next_error_pct": 1.25}, rel=1e-6)


def test_next_cell_sign():
    # A next cell that held the device's value with its sign is 200 % off at 4 nA.
    figures = measure.next_cell_figures(record("next_non_inverting.dat", NEXT), 3)
    assert figures["next_error_pct"] == pytest.approx(200.0, rel=1e-6)


def test_next_cell_without_a_complete_hold():
    with pytest.raises(MeasureError, match="no complete hold"):
        measure.next_cell_figures(record("next_one_sample.dat", NEXT), 3)


def test_main_function_with_next(capsys):
    argv = ["function", case("function_main.dat"), "--skip", "3", "--next", case("next_a.dat")]
    assert measure.main(argv) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["next_error_pct"] == pytest.approx(1.25, rel=1e-6)


def test_main_function_next_missing(tmp_path, capsys):
    argv = ["function", case("function_main.dat"), "--skip", "3", "--next", str(tmp_path / "next.dat")]
    assert measure.main(argv) == 1
    assert "no such file" in capsys.readouterr().err


# COMMAND LINE

def test_main_function(capsys):
    assert measure.main(["function", case("function_main.dat"), "--skip", "3"]) == 0
    output = capsys.readouterr()
    figures = figures_of(output.out)
    assert figures == pytest.approx({"error_pct": 1.25, "droop_pa": 0.0, "load_overshoot_pct": 7.0}, rel=1e-5, abs=1e-6)
    assert output.out.count("sample:") == 5
    assert output.err == ""


def test_main_thd(capsys):
    assert measure.main(["thd", case("thd_record.dat"), "--skip", "20"]) == 0
    assert figures_of(capsys.readouterr().out)["thd_db"] == pytest.approx(THD_EXPECTED, abs=1e-3)


def test_main_trim(tmp_path, capsys):
    folder = trim_folder(tmp_path)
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


def missing_csum(folder):
    trim_folder(folder)
    (folder / "csum.dat").unlink()
    return ["trim", str(folder), "--skip", "2"]


@pytest.mark.parametrize("arguments", [
    lambda folder: ["function", str(folder / "absent.dat")],
    lambda folder: ["thd", str(folder / "absent.dat")],
    lambda folder: ["trim", str(folder / "absent")],
    lambda folder: ["function", case("function_nan.dat"), "--skip", "3"],
    lambda folder: ["function", case("function_no_track.dat")],
    lambda folder: ["thd", case("thd_record.dat"), "--skip", "21"],
    lambda folder: ["trim", str(trim_folder(folder, loop_held="loop_no_crossing.dat")), "--skip", "2"],
    missing_csum,
], ids=["missing function", "missing thd", "missing trim", "nan", "no track", "wrong skip", "no crossing", "no csum"])
def test_main_failure(tmp_path, capsys, arguments):
    assert measure.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure: ")
    assert output.err.count("\n") == 1


def test_main_zero_loop_gain(tmp_path, capsys):
    assert measure.main(["trim", str(trim_folder(tmp_path, loop_held="loop_zero.dat")), "--skip", "2"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure: ")


# LOADED LOOP

def test_unstable_pole_margin_known_answer():
    frequency, (loop,) = measure.read_complex(case("loop_unstable_pole.dat"))
    margin, crossover = measure.phase_margin(frequency, loop, unstable_pole=True)
    assert margin == pytest.approx(51.10, abs=0.3)
    assert crossover == pytest.approx(7.86e3, rel=0.02)


def test_unstable_pole_inverted_fails():
    frequency, (loop,) = measure.read_complex(case("loop_unstable_pole.dat"))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop, unstable_pole=True)


def test_stable_loop_same_margin_as_unstable_pole():
    frequency, (loop,) = measure.read_complex(case("loop_two_poles.dat"))
    assert measure.phase_margin(frequency, loop, unstable_pole=True)[0] == pytest.approx(
        measure.phase_margin(frequency, loop)[0], abs=1e-9)


def unstable_margin(pole, crossing_gain=20e3, unstable=100.0):
    """Margin in degrees of 2 pi fc/((s - 2 pi f0)(1 + s/(2 pi p))): atan(f/f0) - atan(f/p) where |L| = 1."""
    low, high = 1.0, 1e8
    for _ in range(200):
        middle = math.sqrt(low * high)
        if crossing_gain / (math.hypot(middle, unstable) * math.hypot(1, middle / pole)) > 1:
            low = middle
        else:
            high = middle
    return math.degrees(math.atan(low / unstable) - math.atan(low / pole))


def test_unstable_margin_reference():
    assert unstable_margin(10e3, crossing_gain=10e3) == pytest.approx(51.10, abs=0.3)


def loaded_folder(folder, levels=None, unlink=()):
    """A copy of loaded_a, with another level list or without some files."""
    shutil.copytree(CASES / "loaded_a", folder)
    if levels:
        shutil.copy(case(f"loaded_lists/{levels}"), folder / "loaded_levels.dat")
    for name in unlink:
        (folder / name).unlink()
    return str(folder)


LOADED_EXPECTED = {
    "pm_loaded_deg": unstable_margin(30e3),                              # 59.7, -4 nA in a, +4 nA in b
    "pm_loaded_7na_deg": unstable_margin(6e3),                           # 30.0
    "pm_range_deg": unstable_margin(4e3),                                # 24.5, 9 nA in a, 2 nA in b
    "bound_na": 10.6,
    "sign_gap_deg": unstable_margin(20e3) - unstable_margin(10e3),       # 13.2, at 10.282 nA
}


@pytest.mark.parametrize("folder", ["loaded_a", "loaded_b"])
def test_loaded_figures_in_either_order(folder):
    figures = measure.loaded_figures(str(CASES / folder))
    assert set(figures) == set(LOADED_EXPECTED)
    for name, value in LOADED_EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.3), name
    assert figures["bound_na"] == pytest.approx(10.6, rel=1e-9)


def test_loaded_leaves_out_levels_at_the_bound(capsys):
    # the bound itself with a saturated loop and 12 nA without a loop file
    figures = measure.loaded_figures(str(CASES / "loaded_above_bound"))
    for name, value in LOADED_EXPECTED.items():
        assert figures[name] == pytest.approx(value, abs=0.3), name
    assert capsys.readouterr().out.count("left out") == 2


def test_loaded_saturated_loop_fails():
    # the 10 nA loop is an integrator of gain 8 at 10 Hz, which alone would read a 90 degree margin
    frequency, (loop,) = measure.read_complex(case("loaded_saturated/loaded_10.dat"))
    assert measure.phase_margin(frequency, loop, unstable_pole=True)[0] == pytest.approx(90.0, abs=0.1)
    with pytest.raises(MeasureError, match="saturated"):
        measure.loaded_figures(str(CASES / "loaded_saturated"))


def test_loaded_inverted_sign_fails():
    with pytest.raises(MeasureError):
        measure.loaded_figures(str(CASES / "loaded_inverted"))


@pytest.mark.parametrize("unlink", ["loaded_5.dat", "loaded_14.dat", "loaded_levels.dat"])
def test_loaded_missing_file_fails(tmp_path, unlink):
    with pytest.raises(MeasureError, match="no such file"):
        measure.loaded_figures(loaded_folder(tmp_path / "loaded", unlink=[unlink]))


@pytest.mark.parametrize("levels, match", [
    ("no_bound.dat", "bound"),
    ("bad_number.dat", "unreadable"),
    ("short_row.dat", "every row"),
    ("out_of_order.dat", "numbered"),
    ("nan.dat", "every row"),
    ("zero_bound.dat", "bound of 0"),
    ("wide_step.dat", "step of 3.00 nA"),
    ("no_knee.dat", "stops at 9.00 nA"),
    ("no_negative_top.dat", "no -10.282 nA"),
    ("no_negative_four.dat", "no -4 nA"),
    ("not_inverted.dat", "holds [+]4 nA"),
    ("empty.dat", "bound"),
])
def test_loaded_level_list_refused(tmp_path, levels, match):
    with pytest.raises(MeasureError, match=match):
        measure.loaded_figures(loaded_folder(tmp_path / "loaded", levels=levels))


def test_main_loaded(capsys):
    assert measure.main(["loaded", str(CASES / "loaded_b")]) == 0
    output = capsys.readouterr().out
    assert output.count("phase margin") == 15
    assert figures_of(output) == pytest.approx(LOADED_EXPECTED, abs=0.3)


def test_main_loaded_saturated(capsys):
    assert measure.main(["loaded", str(CASES / "loaded_saturated")]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "saturated" in output.err


# HOLD RINGING
# Holds of -8, +11, -11, +11 and -11 nA after +8, -12, +16, -20 and +40 nA, each with 5 % of ringing early
# in the hold, which the figure leaves out.

RINGING = ["clk", "held", "input"]
RINGING_TRACKS = [8 * NA, -12 * NA, 16 * NA, -20 * NA, 40 * NA]
RINGING_HELD = [-8 * NA, 11 * NA, -11 * NA, 11 * NA, -11 * NA]


@pytest.mark.parametrize("name, worst_hold, swing", [
    ("ringing_a.dat", 3, 88e-12),   # 0.8 % of 11 nA after -20 nA
    ("ringing_b.dat", 0, 64e-12),   # 0.8 % of 8 nA after +8 nA
])
def test_ringing_worst_hold_in_either_order(name, worst_hold, swing):
    figures, rows = measure.ringing_figures(record(name, RINGING), 3)
    assert figures == pytest.approx({"ringing_pct": 0.8}, rel=1e-6)
    assert [row[0] for row in rows] == pytest.approx(RINGING_TRACKS, rel=1e-9)
    assert [row[1] for row in rows] == pytest.approx(RINGING_HELD, rel=1e-9)
    assert rows[worst_hold][2] == pytest.approx(swing, rel=1e-6)


@pytest.mark.parametrize("name, match", [
    ("ringing_weak.dat", "holds"),            # -0.5 nA after +8 nA
    ("ringing_excess.dat", "holds"),          # -12 nA after +8 nA
    ("ringing_non_inverting.dat", "holds"),   # every hold with its track's sign
    ("ringing_wrong_levels.dat", "expected"), # +12 nA where -12 nA belongs
    ("ringing_short.dat", "found 4"),
    ("ringing_long.dat", "found 6"),
])
def test_ringing_refuses_other_holds(name, match):
    with pytest.raises(MeasureError, match=match):
        measure.ringing_figures(record(name, RINGING), 3)


@pytest.mark.parametrize("skip", [2, 4])
def test_ringing_wrong_skip_fails(skip):
    with pytest.raises(MeasureError):
        measure.ringing_figures(record("ringing_a.dat", RINGING), skip)


def test_main_hold_ringing(capsys):
    assert measure.main(["hold_ringing", case("ringing_a.dat"), "--skip", "3"]) == 0
    output = capsys.readouterr().out
    assert output.count("hold after") == 5
    assert "swing 88.00 pA" in output
    assert figures_of(output) == pytest.approx({"ringing_pct": 0.8}, rel=1e-5)


@pytest.mark.parametrize("arguments", [
    lambda folder: ["hold_ringing", str(folder / "absent.dat"), "--skip", "3"],
    lambda folder: ["hold_ringing", case("garbled_cut_row.dat"), "--skip", "3"],
    lambda folder: ["hold_ringing", case("garbled_nan.dat"), "--skip", "3"],
    lambda folder: ["hold_ringing", case("ringing_weak.dat"), "--skip", "3"],
    lambda folder: ["hold_ringing", case("ringing_short.dat"), "--skip", "3"],
], ids=["missing", "cut row", "nan", "weak hold", "four holds"])
def test_main_hold_ringing_failure(tmp_path, capsys, arguments):
    assert measure.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("measure: ")


# OVERLOAD

@pytest.mark.parametrize("name, periods", [("clean", 0), ("one", 1), ("two", 2), ("late", 6), ("stuck", 7), ("near", 0)])
def test_overload_recovery_periods(name, periods):
    figures = measure.overload_figures(record(f"overload_{name}.dat", SETTLE), 3)
    assert figures["recovery_periods"] == periods


def test_overload_needs_the_overload_first():
    with pytest.raises(MeasureError):
        measure.overload_figures(record("overload_missing.dat", SETTLE), 3)


def test_overload_wrong_skip_fails():
    with pytest.raises(MeasureError):
        measure.overload_figures(record("overload_clean.dat", SETTLE), 2)


# POWER-UP

def test_powerup_settled_sine():
    figures = measure.powerup_figures(record("powerup_settled.dat", ["clk", "held", "phase"]), 10)
    assert figures["powerup_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["powerup_amplitude_na"] == pytest.approx(4.0, rel=1e-3)


@pytest.mark.parametrize("name, error", [("powerup_early_miss.dat", 2.5), ("powerup_late_miss.dat", 1.5)])
def test_powerup_miss_in_either_period(name, error):
    figures = measure.powerup_figures(record(name, ["clk", "held", "phase"]), 10)
    assert figures["powerup_error_pct"] == pytest.approx(error, rel=0.01)


def test_powerup_latched_repeating_fails():
    with pytest.raises(MeasureError):
        measure.powerup_figures(record("powerup_latched.dat", ["clk", "held", "phase"]), 10)


def test_powerup_one_period_fails():
    with pytest.raises(MeasureError):
        measure.powerup_figures(record("powerup_short.dat", ["clk", "held", "phase"]), 10)


def test_powerup_misaligned_periods_fail():
    with pytest.raises(MeasureError):
        measure.powerup_figures(record("powerup_settled.dat", ["clk", "held", "phase"]), 9)
