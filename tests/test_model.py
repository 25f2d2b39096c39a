import math
import pathlib
import sys

import numpy as np
import pytest
from scipy.special import iv

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import blocks  # noqa: E402
import measure  # noqa: E402
import sampler  # noqa: E402
from sampler import ModelError, Parameters  # noqa: E402

NA = 1e-9


def case(name):
    path = CASES / name
    assert path.is_file(), f"{path} is missing; run tests/cases/model/generate.py"
    return path


def linear(**changes):
    """A cell whose stages are linear over the test's range, with no charge step or hold coupling."""
    values = dict(cs=0.5e-12, cx=0.05e-12, ch=0.3e-12, i0=1e-3, vslope=2e-3 / 100e-9,
                  ibound=1.0, g2out=0.0, g2out_slope=0.0, gm1=1.4e-6, i1max=1.0, r1=1e15, swing=10.0)
    values.update(changes)
    return Parameters(**values)


# CLASS-AB LAW

@pytest.mark.parametrize("depth", [0.2, 0.5, 1.0])
def test_third_harmonic_of_classab_law(depth):
    """sinh(a sin t) = 2 (I1(a) sin t + I3(a) sin 3t + ...), so HD3 is I3(a)/I1(a)."""
    cell = linear(i0=0.25e-9, vslope=0.05)
    angle = 2 * math.pi * np.arange(64) / 64
    current = sampler.classab(cell, depth * cell.vslope * np.sin(angle))
    spectrum = np.abs(np.fft.rfft(current))
    assert spectrum[3] / spectrum[1] == pytest.approx(iv(3, depth) / iv(1, depth), rel=1e-6)


def test_classab_slope_at_zero():
    cell = linear(i0=0.25e-9, vslope=0.05, ibound=25e-9)
    assert sampler.classab_slope(cell, 0.0) == pytest.approx(2 * 0.25e-9 / 0.05, rel=1e-6)


def test_classab_fit_recovers_known_law():
    table = blocks.read_table(case("classab.dat"), 2)
    i0, vslope, bound, error = blocks.fit_classab(table[:, 0], table[:, 1])
    assert i0 == pytest.approx(0.3e-9, rel=1e-4)
    assert vslope == pytest.approx(0.08, rel=1e-4)
    assert bound == pytest.approx(20e-9, rel=1e-4)
    assert error < 1e-4


# LOOP

def test_linear_cell_holds_without_distortion():
    phases, held = sampler.record(linear(), 4 * NA)
    assert measure.thd_db(phases, held) < -90


def test_linear_cell_holds_the_inverted_input():
    """A factor of 2 or a swapped sign in the loop or the hold fails here."""
    cell = linear()
    summing, plate = sampler.track(cell, 0.0, 0.0, lambda time: 3 * NA, 0.0)
    held, _, _ = sampler.hold(cell, summing, plate)
    assert held == pytest.approx(-3 * NA, rel=1e-3)


def test_linear_cell_with_held_input_has_no_lag():
    phases, held = sampler.record(linear(), 4 * NA, held_input=True)
    assert held == pytest.approx(-4 * NA * np.sin(phases), abs=1e-3 * NA)


def test_closed_loop_is_unity_at_low_frequency():
    cell = linear()
    assert abs(sampler.closed_loop(cell, 30e-9, [1.0])[0]) == pytest.approx(1.0, rel=1e-6)


def test_loop_polynomial_terms():
    cell = linear()
    area, middle, last = sampler.loop_polynomial(cell, 30e-9)
    assert area == pytest.approx(0.5e-12 * 0.05e-12 + 0.3e-12 * 0.55e-12)
    assert middle == pytest.approx(0.3e-12 * (1.4e-6 - 30e-9))
    assert last == pytest.approx(1.4e-6 * 30e-9)


def test_hold_coupling_moves_held_current():
    """A summing node that moves by 1 mV in hold moves the plate by CH/(CH+Cx) of it."""
    cell = linear(table_current=np.array([-1e-6, 1e-6]), table_sum=np.array([1e-3, 1e-3]),
                  table_pin=np.array([1e-3, 1e-3]))
    held, node, plate = sampler.hold(cell, 0.0, 0.0)
    assert node == pytest.approx(1e-3)
    assert plate == pytest.approx(1e-3 * 0.3 / 0.35)
    assert held == pytest.approx(sampler.classab_slope(cell, 0.0) * plate, rel=1e-4)


def test_swapped_first_stage_is_refused():
    drive = np.linspace(-0.1, 0.1, 51)
    with pytest.raises(ModelError, match="invert"):
        blocks.fit_first_stage(drive, 1.4e-6 * drive)


def test_first_stage_fit():
    drive = np.linspace(-0.2, 0.2, 101)
    gm1, limit = blocks.fit_first_stage(drive, -30e-9 * np.tanh(1.4e-6 * drive / 30e-9))
    assert gm1 == pytest.approx(1.4e-6, rel=1e-4)
    assert limit == pytest.approx(30e-9, rel=1e-4)


# NOISE

def test_doubled_ch_halves_ktc_power():
    cell = linear(cx=0.0, cs=1.0)
    assert sampler.sampled_noise_power(cell.replace(ch=0.6e-12)) == pytest.approx(
        sampler.sampled_noise_power(cell) / 2, rel=1e-9)


def test_ktc_power_with_plate_and_summing_node():
    cell = linear()
    doubled = cell.replace(ch=2 * cell.ch)
    ratio = sampler.sampled_noise_power(doubled) / sampler.sampled_noise_power(cell)
    parallel = cell.ch * cell.cs / (cell.ch + cell.cs)
    parallel_doubled = 2 * cell.ch * cell.cs / (2 * cell.ch + cell.cs)
    assert ratio == pytest.approx((cell.cx + parallel) / (cell.cx + parallel_doubled), rel=1e-12)


def test_ktc_power_value():
    cell = linear(cx=0.0, cs=1.0, temperature=300.0)
    assert sampler.sampled_noise_power(cell) == pytest.approx(sampler.BOLTZMANN * 300.0 / 0.3e-12, rel=1e-6)


def test_gm1_share_of_white_noise():
    """White input noise through one pole: 2 k^2 S (pi/2) fc, for two cells."""
    cell = linear()
    frequency = np.logspace(0, 11, 20001)
    power = sampler.gm1_share_power(cell, frequency, np.full_like(frequency, 1e-14))
    corner = cell.gm1 / (2 * math.pi * sampler.plate_capacitance(cell))
    share = cell.ch / (cell.ch + cell.cx)
    assert power == pytest.approx(2 * share ** 2 * 1e-14 * math.pi / 2 * corner, rel=1e-3)


def test_noise_log_contributions():
    totals = blocks.noise_contributions(case("noise.log").read_text())
    assert totals[""] == pytest.approx(9e-4)
    assert blocks.device_power(totals, ".xgm1.") == pytest.approx(3e-4 ** 2 + 4e-4 ** 2)
    assert blocks.device_power(totals, ".xbias.xr1.") == pytest.approx(1e-8 ** 2)


def test_noise_log_without_total_fails():
    with pytest.raises(ModelError):
        blocks.noise_contributions("onoise_total.m.xcore.xgm1.xmi_p.msky130_fd_pr__nfet_01v8 = 3.0e-04\n")


# BLOCK-RUN FILES

def test_missing_block_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        blocks.read_table(tmp_path / "gm2_transfer.dat", 2)


@pytest.mark.parametrize("name", ["garbled_nan.dat", "garbled_columns.dat", "garbled_falling.dat",
                                  "garbled_single_row.dat", "garbled_text.dat", "garbled_empty.dat"])
def test_garbled_block_file_fails(name):
    with pytest.raises(ModelError):
        blocks.read_table(case(name), 2)


@pytest.mark.parametrize("name", ["charge_step_cut.log", "charge_step_text.log"])
def test_garbled_charge_step_fails(name):
    with pytest.raises(ModelError):
        blocks.read_lines(case(name).read_text(), "charge_step", 5)


def test_failed_charge_measure_fails():
    rows = blocks.read_lines(case("charge_step_failed.log").read_text(), "charge_step", 5)
    with pytest.raises(ModelError, match="measure failed"):
        blocks.charge_polynomial(rows)


def test_missing_log_line_fails():
    with pytest.raises(ModelError, match="no 'bias ='"):
        blocks.read_lines("corner = tt\n", "bias", 6)


# THD CROSSING

def test_crossing_interpolates_in_db():
    amplitudes = np.array([1, 2, 4, 8]) * NA
    thd = np.array([-50.0, -44.0, -38.0, -32.0])
    assert sampler.crossing(amplitudes, thd, -34.0) == pytest.approx(4 * NA * 10 ** ((4 / 6) * 20 * math.log10(2) / 20))


def test_crossing_never_reached_fails():
    with pytest.raises(ModelError, match="stays below"):
        sampler.crossing(np.array([1, 2]) * NA, np.array([-50.0, -40.0]), -34.0)


def test_crossing_reached_at_first_point_fails():
    with pytest.raises(ModelError, match="already"):
        sampler.crossing(np.array([1, 2]) * NA, np.array([-30.0, -20.0]), -34.0)
