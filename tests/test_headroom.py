import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "headroom"
sys.path.insert(0, str(ROOT / "tools"))

import headroom  # noqa: E402
from headroom import HeadroomError  # noqa: E402

VDS = "@m.xdut.xcore.xgm1.xmt1.msky130_fd_pr__nfet_01v8[vds]"
VDSAT = "@m.xdut.xcore.xgm1.xmt1.msky130_fd_pr__nfet_01v8[vdsat]"


def case(name):
    """Path of a case file, which must exist: a missing case is a failed test, never a skipped one."""
    path = CASES / name
    assert path.is_file(), f"{path} is missing; run tests/cases/headroom/generate.py"
    return path


# KNOWN ANSWERS

def test_thermal_voltage():
    # k/q = 86.173 uV/K
    assert headroom.thermal_voltage(0) == pytest.approx(23.5382e-3, abs=1e-7)
    assert headroom.thermal_voltage(70) == pytest.approx(29.5704e-3, abs=1e-7)


def test_floor_wins_in_weak_inversion():
    # 0 C: 4 UT is 94.15 mV, above a Vdsat of 40 mV
    assert headroom.required(0.040, 0) == pytest.approx(0.144153, abs=1e-6)
    assert headroom.margin(0.300, 0.040, 0) == pytest.approx(0.155847, abs=1e-6)


def test_vdsat_wins_in_strong_inversion():
    assert headroom.required(0.200, 27) == pytest.approx(0.250, abs=1e-9)
    assert headroom.margin(0.400, 0.200, 27) == pytest.approx(0.150, abs=1e-9)


def test_pfet_takes_magnitudes():
    assert headroom.margin(-0.300, -0.040, 0) == headroom.margin(0.300, 0.040, 0)


def test_short_device_has_negative_margin():
    # 70 C: 4 UT + 50 mV is 168.28 mV
    assert headroom.margin(0.129, 0.052, 70) == pytest.approx(-0.039282, abs=1e-6)


# WORST INSTANT

@pytest.mark.parametrize("order", [1, -1])
def test_worst_instant_in_either_order(order):
    samples = [("track 0 nA", 0.300, 0.040), ("hold 0 nA", 0.200, 0.040)][::order]
    assert headroom.worst(samples, 0)[0] == "hold 0 nA"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_instant_is_by_margin_not_by_vds(order):
    samples = [("track +4 nA", 0.300, 0.280), ("hold +4 nA", 0.200, 0.040)][::order]
    assert headroom.worst(samples, 0)[0] == "track +4 nA"


def test_no_instant_fails():
    with pytest.raises(HeadroomError):
        headroom.worst([], 0)


# READERS

def test_record_values_at_an_instant():
    time, record = headroom.read_record(case("record.dat"), [VDS, VDSAT])
    assert headroom.at(time, record[VDS], 0.5e-6) == pytest.approx(0.250)
    assert headroom.at(time, record[VDSAT], 1.5e-6) == pytest.approx(0.0425)


def test_instant_outside_record_fails():
    time, record = headroom.read_record(case("record.dat"), [VDS, VDSAT])
    with pytest.raises(HeadroomError):
        headroom.at(time, record[VDS], 3e-6)


@pytest.mark.parametrize("name", [
    "record_missing_vector.dat",
    "record_garbled.dat",
    "record_short_row.dat",
    "record_nan.dat",
    "record_time_backwards.dat",
    "record_header_only.dat",
])
def test_bad_record_fails(name):
    with pytest.raises(HeadroomError):
        headroom.read_record(case(name), [VDS, VDSAT])


def test_missing_record_fails(tmp_path):
    with pytest.raises(HeadroomError):
        headroom.read_record(tmp_path / "headroom.dat", [VDS, VDSAT])


def test_temperature():
    assert headroom.read_temperature(case("run.log")) == 70


@pytest.mark.parametrize("name", [
    "run_no_temperature.log",
    "run_two_temperatures.log",
    "run_garbled_temperature.log",
])
def test_bad_log_fails(name):
    with pytest.raises(HeadroomError):
        headroom.read_temperature(case(name))


# NO TABLE ON FAILURE

def test_failed_run_writes_no_table(tmp_path, monkeypatch):
    def failed_run():
        raise HeadroomError("signoff sim exited 1")

    monkeypatch.setattr(headroom, "ROOT", tmp_path)
    monkeypatch.setattr(headroom, "run", failed_run)
    assert headroom.main() == 1
    assert not (tmp_path / headroom.TABLE).exists()
    assert not (tmp_path / headroom.NOTE).exists()


def test_empty_run_folder_writes_no_table(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "ROOT", tmp_path)
    monkeypatch.setattr(headroom, "run", lambda: None)
    (tmp_path / "doc" / "results").mkdir(parents=True)
    assert headroom.main() == 1
    assert not (tmp_path / headroom.TABLE).exists()
    assert not (tmp_path / headroom.NOTE).exists()
