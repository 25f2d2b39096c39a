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


def law_cell(**changes):
    return linear(i0=0.3e-9, vslope=0.08, ibound=20e-9, **changes)


@pytest.mark.parametrize("changes, expected", [
    # ideal = 0.6 nA sinh(0.3/0.08) = 12.7493 nA, a ratio of 0.63746 to the 20 nA bound
    ({}, 10.7507e-9),                              # over sqrt(1 + 0.40636)
    ({"knee": 4.0}, 12.2713e-9),                   # over (1 + 0.16513)^(1/4)
    ({"knee": 4.0, "creep": 0.5}, 12.4649e-9),     # bound 23 nA at 0.3 V
])
def test_classab_knee_law_by_hand(changes, expected):
    cell = law_cell(**changes)
    assert sampler.classab(cell, 0.3) == pytest.approx(expected, rel=1e-5)
    assert sampler.classab(cell, np.array([-0.3, 0.3])) == pytest.approx([-expected, expected], rel=1e-5)


def test_classab_knee_two_is_the_square_root_law():
    plate = np.linspace(-0.6, 0.6, 121)
    ideal = 2 * 0.3e-9 * np.sinh(plate / 0.08)
    assert sampler.classab(law_cell(), plate) == pytest.approx(ideal / np.sqrt(1 + (ideal / 20e-9) ** 2), rel=1e-12)


def test_classab_law_survives_a_railed_plate():
    for knee in (0.5, 2.0, 30.0):
        cell = law_cell(knee=knee, creep=0.1)
        assert sampler.classab(cell, 5.0) == pytest.approx(20e-9 * 1.5, rel=1e-6)
        assert sampler.classab(cell, np.array([-5.0]))[0] == pytest.approx(-20e-9 * 1.5, rel=1e-6)


CLASSAB_LAW = {"i0": 0.3e-9, "vslope": 0.08, "ibound": 20e-9}


@pytest.mark.parametrize("name, knee, creep, tolerance", [
    ("classab.dat", 2.0, None, 0.015),
    ("classab_knee.dat", 4.0, 0.2, 0.005),
])
def test_classab_fit_recovers_a_known_law(name, knee, creep, tolerance):
    table = blocks.read_table(case(name), 2)
    law, errors = blocks.fit_classab(table[:, 0], table[:, 1])
    for key, value in CLASSAB_LAW.items():
        assert law[key] == pytest.approx(value, rel=tolerance)
    assert law["knee"] == pytest.approx(knee, rel=max(tolerance, 0.01))
    if creep is None:
        # The square-root case's sweep ends at 0.4 V, short of where a creep would show.
        assert law["creep"] * 0.4 < 0.02
        assert errors["worst"] < 0.01
    else:
        assert law["creep"] == pytest.approx(creep, rel=0.01)
        assert max(errors.values()) < 0.01


def test_classab_fit_refuses_a_falling_transfer():
    table = blocks.read_table(case("classab_dip.dat"), 2)
    with pytest.raises(ModelError, match="does not rise"):
        blocks.fit_classab(table[:, 0], table[:, 1])


def test_knee_points_lie_in_the_band():
    table = blocks.read_table(case("classab_knee.dat"), 2)
    inside = blocks.knee_points(table[:, 0], table[:, 1])
    share = table[inside, 1] / table[-1, 1]
    assert np.all(table[inside, 0] > 0)
    assert share.min() >= 0.5 and share.max() <= 0.95
    assert np.count_nonzero(inside) > 10


# CLASS-AB TABLE

def knee_table():
    table = blocks.read_table(case("classab_knee.dat"), 2)
    return table[:, 0], table[:, 1]


def test_table_is_exact_at_its_points():
    plate, push = knee_table()
    transfer = sampler.Transfer(plate, push)
    assert transfer(plate) == pytest.approx(push, rel=1e-12, abs=1e-21)
    assert [transfer(float(value)) for value in plate[::37]] == pytest.approx(push[::37], rel=1e-12, abs=1e-21)


def test_table_is_monotonic_between_its_points():
    """A step in the table, which a plain cubic spline would overshoot, stays monotonic."""
    plate = np.linspace(-0.35, 0.35, 15)
    push = np.where(plate < 0.1, plate * 1e-9, 10e-9 + plate * 1e-9)
    transfer = sampler.Transfer(plate, push)
    dense = np.linspace(-0.35, 0.35, 7001)
    values = transfer(dense)
    assert np.all(np.diff(values) >= 0)
    assert values.min() >= push.min() and values.max() <= push.max()
    assert np.all(transfer.slope(dense) >= 0)


def test_table_slope_and_extension():
    """A straight table gives its own slope everywhere, beyond its ends too."""
    plate = np.linspace(-0.2, 0.2, 9)
    transfer = sampler.Transfer(plate, 50e-9 * plate)
    assert transfer.slope(0.033) == pytest.approx(50e-9, rel=1e-9)
    assert transfer(0.033) == pytest.approx(50e-9 * 0.033, rel=1e-9)
    assert transfer(0.5) == pytest.approx(50e-9 * 0.5, rel=1e-9)
    assert transfer.slope(np.array([-0.5, 0.5])) == pytest.approx([50e-9, 50e-9], rel=1e-9)


def test_table_follows_a_smooth_law_between_its_points():
    plate, push = knee_table()
    transfer = sampler.Transfer(plate[::2], push[::2])
    cell = law_cell(knee=4.0, creep=0.2)
    between = plate[1::2][np.abs(plate[1::2]) < 1.1]
    assert transfer(between) == pytest.approx(sampler.classab(cell, between), rel=0.01, abs=0.01e-9)


def test_cell_with_a_table_uses_it():
    plate = np.linspace(-0.2, 0.2, 9)
    cell = law_cell(transfer=sampler.Transfer(plate, 50e-9 * plate))
    assert sampler.classab(cell, 0.1) == pytest.approx(5e-9, rel=1e-9)
    assert sampler.classab_slope(cell, 0.0) == pytest.approx(50e-9, rel=1e-6)


@pytest.mark.parametrize("plate, push, message", [
    (np.linspace(0, 1, 7), np.linspace(0, 1, 7) * 1e-9, "8 points or more"),
    (np.linspace(0, 1, 9), np.linspace(0, 1, 8) * 1e-9, "equal length"),
    (np.linspace(0, 1, 9)[::-1], np.linspace(0, 1, 9) * 1e-9, "plate voltages do not rise"),
    (np.linspace(0, 1, 9), np.r_[np.linspace(0, 1, 8), 0.5] * 1e-9, "does not rise"),
    (np.linspace(0, 1, 9), np.r_[np.linspace(0, 1, 8), np.nan] * 1e-9, "not finite"),
])
def test_garbled_table_fails(plate, push, message):
    with pytest.raises(ModelError, match=message):
        sampler.Transfer(plate, push)


@pytest.mark.parametrize("name, message", [("classab_short.dat", "8 points or more"),
                                           ("classab_dip.dat", "does not rise")])
def test_garbled_transfer_file_fails(name, message):
    table = blocks.read_table(case(name), 2)
    with pytest.raises(ModelError, match=message):
        sampler.Transfer(table[:, 0], table[:, 1])


# LOOP

def test_linear_cell_holds_without_distortion():
    phases, held = sampler.record(linear(), 4 * NA)
    assert measure.thd_db(phases, held) < -90


def test_linear_cell_holds_the_inverted_input():
    """A factor of 2 or a swapped sign in the loop or the hold fails here."""
    cell = linear(rz=3e6, cxc=10e-15)
    state = sampler.track(cell, np.zeros(4), lambda time: 3 * NA, 0.0)
    _, held, _ = sampler.hold(cell, sampler.start_hold(cell, state, np.zeros(3)), sampler.TRACK)
    assert held == pytest.approx(-3 * NA, rel=1e-3)


def test_linear_cell_with_held_input_has_no_lag():
    phases, held = sampler.record(linear(), 4 * NA, held_input=True)
    assert held == pytest.approx(-4 * NA * np.sin(phases), abs=1e-3 * NA)


def test_closed_loop_is_unity_at_low_frequency():
    cell = linear()
    assert abs(sampler.closed_loop(cell, 30e-9, [1.0])[0]) == pytest.approx(1.0, rel=1e-6)


def test_three_node_polynomial_terms():
    """s^3 RZ Cx B + s^2 A + s (CH (gm1 - gm2) + gm1 gm2 RZ (CH + Cxc)) + gm1 gm2, written out."""
    cell = linear(rz=3e6, cxc=10e-15)
    cs, cx, ch, cxc, gm1, gm2 = 0.5e-12, 0.05e-12, 0.3e-12, 10e-15, 1.4e-6, 30e-9
    expected = [3e6 * cx * ((cs + ch) * (ch + cxc) - ch ** 2),
                (cs + ch) * (ch + cxc + cx) - ch ** 2,
                ch * (gm1 - gm2) + gm1 * gm2 * 3e6 * (ch + cxc),
                gm1 * gm2]
    assert sampler.loop_polynomial(cell, gm2) == pytest.approx(expected, rel=1e-12)


def test_plate_resistor_damps_a_loop_that_gm2_would_undamp():
    """With gm2 above gm1 the s term turns negative without RZ, and RZ above 1/gm1 turns it back."""
    assert sampler.loop_polynomial(linear(), 2e-6)[1] < 0
    assert sampler.loop_polynomial(linear(rz=3e6), 2e-6)[2] > 0


def test_three_node_loop_roots_are_those_of_its_integrator():
    """The eigenvalues of the track equations that solve_ivp integrates are the polynomial's roots."""
    cell = linear(rz=3e6, cxc=10e-15, lag_time=(0.4e-6,), rsource=1e30)
    rates = sampler.track_rates(cell, lambda time: 0.0)
    step = 1e-7
    jacobian = np.array([(rates(0.0, step * unit) - rates(0.0, -step * unit)) / (2 * step)
                         for unit in np.eye(4)]).T
    gm2 = float(sampler.classab_slope(cell, 0.0))
    roots = np.roots(sampler.loop_polynomial(cell, gm2, 0.4e-6))
    eigenvalues = np.linalg.eigvals(jacobian)
    assert np.sort_complex(eigenvalues) == pytest.approx(np.sort_complex(roots), rel=1e-4)


@pytest.mark.parametrize("frequency", [1e3, 30e3, 200e3])
def test_closed_loop_against_its_transfer(frequency):
    """Held over input current: -gm2 (gm1 + s (gm1 RZ (CH + Cxc) - CH)) / (P(s)) in track."""
    cell = linear(rz=3e6, cxc=10e-15)
    gm2, tau = 30e-9, 0.4e-6
    s = 2j * math.pi * frequency
    numerator = -gm2 * (cell.gm1 + s * (cell.gm1 * cell.rz * (cell.ch + cell.cxc) - cell.ch))
    expected = numerator / np.polyval(sampler.loop_polynomial(cell, gm2, tau), s)
    assert sampler.closed_loop(cell, gm2, [frequency], tau)[0] == pytest.approx(expected, rel=1e-9)


# CHARGE SHARING

def group_charge(cell, summing, plate, top):
    """Charge of a cell's plate and top plate, which nothing but S2 can change in hold."""
    return cell.cx * plate + (cell.ch + cell.cxc) * top - cell.ch * summing


def test_joining_the_next_cell_conserves_charge():
    cell = linear(rz=3e6, cxc=10e-15)
    held = np.array([2e-3, 0.11, 0.09, 0.1])
    following = np.array([-0.05, -0.05, -0.05])
    state = sampler.start_hold(cell, held, following)
    alone = cell.cs - sampler.SOURCE_CAPACITANCE
    before = (alone * held[0] - cell.ch * (held[2] - held[0])
              - cell.ch * following[1])
    after = (2 * alone * state[0] - cell.ch * (state[2] - state[0]) - cell.ch * (state[4] - state[0]))
    assert after == pytest.approx(before, rel=1e-9)
    assert state[1] == pytest.approx(held[1])
    assert group_charge(cell, state[0], state[1], state[2]) == pytest.approx(
        group_charge(cell, held[0], held[1], held[2]), rel=1e-9)


def test_plate_and_top_plate_share_their_charge_through_the_hold():
    """S2 opens with the plate and the top plate apart. RZ carries charge between them, none is
    lost, and both end at the group's charge over Cx + CH + Cxc plus the summing node's share."""
    cell = linear(rz=3e6, cxc=10e-15)
    start = sampler.start_hold(cell, np.array([1e-3, 0.12, 0.08, 0.1]), np.zeros(3))
    charge = group_charge(cell, start[0], start[1], start[2])
    final, _, _ = sampler.hold(cell, start, 0.0)
    assert group_charge(cell, final[0], final[1], final[2]) == pytest.approx(charge, rel=1e-6)
    assert final[1] == pytest.approx(final[2], abs=1e-9)
    settled = (charge + cell.ch * final[0]) / (cell.cx + cell.ch + cell.cxc)
    assert final[1] == pytest.approx(settled, rel=1e-6)


# HAND-OVER

def corner_cell(**changes):
    """Parameters of the tt block runs of the plate-resistor circuit, at code 5 with a code-1 next cell."""
    values = dict(cs=523e-15, cx=46e-15, ch=300e-15, cxc=12e-15, rz=3.03e6, i0=0.71e-9, vslope=0.0353,
                  ibound=12.3e-9, g2out=-0.34e-9, g2out_slope=0.0, gm1=1.27e-6, i1max=32e-9, r1=0.51e9,
                  swing=0.7, lag_current=(0.0, 5e-9), lag_time=(0.55e-6, 0.36e-6), charge=(2.4e-6, 8e-4))
    values.update(changes)
    cell = Parameters(**values)
    following = cell.replace(i0=0.31e-9, lag_current=(0.0, 2.2e-9), lag_time=(1.04e-6, 0.84e-6))
    return cell.replace(successor=following)


def hold_swing(cell, current):
    """Held current at the read, and its swing over the last 10 us of a hold after tracking `current`."""
    state = sampler.track(cell, np.zeros(4), lambda time: current, 0.0)
    _, held, (times, trace) = sampler.hold(cell, sampler.start_hold(cell, state, np.zeros(3)),
                                           sampler.TRACK, points=201)
    tail = trace[times >= sampler.PERIOD - 10e-6]
    return held, tail.max() - tail.min()


def test_held_cell_rings_without_rz_and_with_a_weak_gm1():
    """The hand-over instability: the held cell's class-AB stage pushes what its floating plate
    follows from the shared summing node, which a weak next-cell loop cannot hold."""
    cell = corner_cell(rz=0.0, gm1=0.3e-6)
    cell = cell.replace(successor=cell.successor.replace(rz=0.0, gm1=0.3e-6))
    _, swing = hold_swing(cell, 8 * NA)
    assert swing > 1 * NA


def test_held_cell_is_still_with_the_circuit_as_built():
    held, swing = hold_swing(corner_cell(), 8 * NA)
    assert swing < 1e-3 * NA
    assert held == pytest.approx(-8 * NA, rel=0.02)


# CLASS-AB LAG

@pytest.mark.parametrize("tau", [0.2e-6, 0.4e-6, 1.0e-6])
def test_lag_fit_of_a_first_order_response(tau):
    frequency = 10e3 * 10 ** (np.arange(21) / 10)
    response = 40e-9 / (1 + 2j * math.pi * frequency * tau)
    assert blocks.fit_lag(frequency, response) == pytest.approx(tau, rel=1e-9)
    assert blocks.lag_at(frequency, response, 100e3) == pytest.approx(
        math.degrees(math.atan(2 * math.pi * 100e3 * tau)), abs=0.3)


def test_lag_fit_refuses_an_inverted_stage():
    frequency = 10e3 * 10 ** (np.arange(21) / 10)
    with pytest.raises(ModelError, match="does not rise"):
        blocks.fit_lag(frequency, -40e-9 / (1 + 2j * math.pi * frequency * 0.4e-6))


def test_lag_fit_refuses_a_lead():
    frequency = 10e3 * 10 ** (np.arange(21) / 10)
    with pytest.raises(ModelError, match="time constant"):
        blocks.fit_lag(frequency, 40e-9 * (1 + 2j * math.pi * frequency * 0.4e-6))


def test_lag_tables_sort_by_held_current():
    tables, _ = blocks.lag_tables(CASES, [(0.025, -3e-9, 1e-9), (0.0, 1e-18, 1e-18)])
    assert tables["cell"][0] == pytest.approx((1e-18, 3e-9))
    assert tables["cell"][1] == pytest.approx((0.4e-6, 0.2e-6), rel=1e-9)
    assert tables["next"][1] == pytest.approx((0.4e-6, 0.8e-6), rel=1e-9)


def test_lag_with_one_held_current_fails():
    rows = blocks.read_lines(case("lag_one_row.log").read_text(), "lag_current", 3)
    with pytest.raises(ModelError, match="two held currents"):
        blocks.lag_tables(CASES, rows)


def test_garbled_lag_file_fails():
    with pytest.raises(ModelError, match="columns"):
        blocks.lag_tables(CASES, [(0.0, 1e-18, 1e-18), (0.05, 2e-9, 1e-9)])


def test_missing_lag_file_fails():
    with pytest.raises(ModelError, match="no such file"):
        blocks.lag_tables(CASES, [(0.0, 1e-18, 1e-18), (0.1, 4e-9, 2e-9)])


def test_lag_between_held_currents():
    cell = linear(lag_current=(0.0, 4e-9), lag_time=(0.6e-6, 0.4e-6))
    assert sampler.lag(cell, -2e-9) == pytest.approx(0.5e-6)
    assert sampler.lag(cell, 9e-9) == pytest.approx(0.4e-6)


# PLATES

def plate_run(ch, cx, cxc, rz, gm2):
    """Plate run of a known network: the plate at 1 V, the top plate behind RZ, gm2 from the plate."""
    frequency = 100e3 * 10 ** (np.arange(11) / 10)
    omega = 2 * math.pi * frequency
    top = (1 / rz) / (1 / rz + 1j * omega * (ch + cxc))
    response = gm2 / (1 + 1j * omega * 0.4e-6)
    drive = 1j * omega * cx + 1j * omega * (ch + cxc) * top
    summing = 1j * omega * ch * top + response
    columns = [frequency]
    for value in (drive, summing, np.ones_like(top), top):
        columns += [value.real, value.imag]
    return np.column_stack(columns), response


def test_plate_capacitances_of_a_known_network():
    table, response = plate_run(300e-15, 46e-15, 12e-15, 3e6, 40e-9)
    ch, cx, cxc = blocks.plate_capacitances(table, response)
    assert (ch, cx, cxc) == pytest.approx((300e-15, 46e-15, 12e-15), rel=1e-6)


def test_plate_capacitances_refuse_a_swapped_current():
    table, response = plate_run(300e-15, 46e-15, 12e-15, 3e6, 40e-9)
    table[:, 1:3] *= -1
    with pytest.raises(ModelError, match="plate capacitances"):
        blocks.plate_capacitances(table, response)


def test_plate_resistor_device_from_the_top():
    assert blocks.plate_resistor_device(case("top_resistors.spice")) == "sky130_fd_pr__res_xhigh_po_0p35 l=411"


@pytest.mark.parametrize("name", ["top_one_resistor.spice", "top_no_length.spice", "top_unequal_resistors.spice"])
def test_plate_resistor_device_garbled_fails(name):
    with pytest.raises(ModelError):
        blocks.plate_resistor_device(case(name))


def test_plate_resistor_device_missing_top_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        blocks.plate_resistor_device(tmp_path / "vouris.spice")


@pytest.mark.parametrize("name", ["plate_resistor_negative.log", "plate_resistor_cut.log"])
def test_garbled_plate_resistor_reading_fails(name):
    with pytest.raises(ModelError):
        blocks.plate_resistor(case(name).read_text())


def test_missing_plate_resistor_reading_fails():
    with pytest.raises(ModelError, match="no 'plate_resistor ='"):
        blocks.plate_resistor("corner = tt\n")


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


def test_plate_resistor_body_from_its_heads():
    """Four heads of 3e-7 and 4e-7 V rms, scaled by a body of 1000 heads, counted per resistor."""
    totals = blocks.noise_contributions(case("noise.log").read_text())
    heads = 2 * (3e-7) ** 2 + 2 * (4e-7) ** 2
    assert blocks.body_power(totals, [".xrz_p.", ".xrz_n."], 1000.0) == pytest.approx(heads / 2 * 1000.0)
    assert blocks.body_power(totals, [".xbias.xr1."], 1000.0) == pytest.approx((1e-8) ** 2 / 2 * 1000.0)


def test_silent_heads_fail():
    totals = blocks.noise_contributions(case("noise_silent_heads.log").read_text())
    with pytest.raises(ModelError, match="make no noise"):
        blocks.body_power(totals, [".xrz_p.", ".xrz_n."], 1000.0)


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


def test_refined_crossing_on_a_steep_knee():
    """THD rising as the square of the excess over 7 nA reaches -34 dB at 8.8 nA, which the coarse
    grid misses by more than the halvings do."""
    def thd(amplitude):
        return -40.0 + 6.0 * (max(amplitude - 7 * NA, 0.0) / (1.8 * NA)) ** 2

    grid = np.array([1, 2, 4, 6, 7, 8, 9, 10, 12]) * NA
    coarse = sampler.crossing(grid, [thd(value) for value in grid], -34.0)
    _, _, fine = sampler.refine_crossing(thd, grid, [thd(value) for value in grid], -34.0, 6)
    assert abs(coarse - 8.8 * NA) > 0.05 * NA
    assert fine == pytest.approx(8.8 * NA, abs=0.01 * NA)


@pytest.mark.parametrize("thd, gap", [(-31.5, 2.5), (-37.0, 3.0), (-34.0, 0.0)])
def test_limit_gap_is_a_magnitude(thd, gap):
    assert sampler.limit_gap(thd, -34.0) == pytest.approx(gap)


def test_limit_gap_of_nothing_fails():
    with pytest.raises(ModelError):
        sampler.limit_gap(float("nan"), -34.0)


def test_crossing_reached_at_first_point_fails():
    with pytest.raises(ModelError, match="already"):
        sampler.crossing(np.array([1, 2]) * NA, np.array([-30.0, -20.0]), -34.0)
