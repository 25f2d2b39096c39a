import importlib.util
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path.insert(0, str(ROOT / "trim"))

import procedure  # noqa: E402
from procedure import MeasureError  # noqa: E402

# The model has a bench.py of its own, so the trim testbench is loaded under a name of its own.
_spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "trim" / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def case(name):
    """Path of a case file, which must exist: a missing case is a failed test, never a skipped one."""
    path = CASES / name
    assert path.is_file(), f"{path} is missing; run tests/cases/trim/generate.py"
    return str(path)


# KNOWN ANSWERS
# The corner records carry the readings of the recorded sweeps at code 4, and their codes are the lowest
# that settled within 35 us there. A reading off by a factor of 2 either way, or of the wrong sign,
# gives another code.

@pytest.mark.parametrize("name, reading, code", [
    ("reading_slow_cold.dat", 8.137, 7),
    ("reading_tt.dat", 4.454, 5),
    ("reading_fast_hot.dat", 1.885, 3),
])
def test_corner_records(name, reading, code):
    assert procedure.trim(case(name)) == (pytest.approx(reading, abs=1e-4), code)


@pytest.mark.parametrize("reading, code, factors", [
    (8.137, 7, (0.5, -1)),  # twice the reading is clipped to 7 as well
    (4.454, 5, (2, 0.5, -1)),
    (1.885, 3, (2, 0.5, -1)),
])
def test_corner_readings_scaled_or_negated(reading, code, factors):
    for factor in factors:
        assert procedure.choose_code(factor * reading) != code


def test_bench_record():
    # reading.dat of the trim testbench at slow_cold, code 4, cut to the rows that the procedure reads
    assert procedure.trim(case("reading_bench_slow_cold.dat")) == (pytest.approx(8.137, abs=1e-3), 7)


# BETWEEN CODES

def test_between_two_codes():
    assert procedure.trim(case("reading_between.dat")) == (pytest.approx(5.0), 6)


def test_between_two_codes_reversed():
    # the same record with input and held values of opposite sign
    assert procedure.trim(case("reading_between_reversed.dat")) == (pytest.approx(5.0), 6)


def test_on_a_threshold():
    assert procedure.trim(case("reading_at_threshold.dat")) == (pytest.approx(4.474), 5)


def test_codes_rise_with_the_reading():
    readings = [step / 10 for step in range(-20, 150)]
    codes = [procedure.choose_code(reading) for reading in readings]
    assert codes == sorted(codes)
    assert set(codes) == set(range(8))


# ENDS OF THE RANGE

@pytest.mark.parametrize("name, reading, code", [
    ("reading_very_slow.dat", 20.0, 7),
    ("reading_overshoot.dat", -2.0, 0),
])
def test_clipped(name, reading, code):
    assert procedure.trim(case(name)) == (pytest.approx(reading), code)


def test_settled_reading_still_trims():
    # A step that settled within the test track needs code 1 by the line, and the guard raises it to 2.
    assert procedure.trim(case("reading_settled.dat")) == (pytest.approx(0.02), 2)


def test_not_a_number():
    with pytest.raises(MeasureError):
        procedure.choose_code(float("nan"))


# REFUSED RECORDS

@pytest.mark.parametrize("name, words", [
    ("reading_held_doubled.dat", "not the inverted input"),
    ("reading_held_halved.dat", "not the inverted input"),
    ("reading_not_inverted.dat", "not the inverted input"),
    ("reading_preset_at_2na.dat", "not 4 nA"),
    ("reading_test_25us.dat", "not 20 us"),
    ("reading_no_reference.dat", "four tracks"),
    ("reading_reference_last.dat", "not 20 us"),
    ("reading_reference_offset.dat", "for 0 nA in"),
    ("reading_stuck.dat", "not a settling falling step"),
])
def test_refused(name, words):
    with pytest.raises(MeasureError, match=words):
        procedure.trim(case(name))


@pytest.mark.parametrize("name", [
    "reading_empty.dat",
    "reading_garbled_nan.dat",
    "reading_garbled_cut_row.dat",
    "reading_garbled_text.dat",
    "reading_two_vectors.dat",
])
def test_garbled(name):
    with pytest.raises(MeasureError):
        procedure.trim(case(name))


def test_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        procedure.trim(str(tmp_path / "reading.dat"))


# COMMAND LINE

def test_main_prints_reading_and_code(capsys):
    assert procedure.main([case("reading_slow_cold.dat")]) == 0
    assert capsys.readouterr().out.split("\n")[:2] == ["reading_pct = 8.137", "code = 7"]


def test_main_reading_only(capsys):
    assert procedure.main([case("reading_tt.dat"), "--reading-only"]) == 0
    assert capsys.readouterr().out == "reading_pct = 4.454\n"


@pytest.mark.parametrize("name", ["reading_empty.dat", "reading_not_inverted.dat", "no_such_record.dat"])
def test_main_failure(name, capsys):
    assert procedure.main([str(CASES / name)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("trim: ")


# TESTBENCH DECKS

def test_deck_sets_code_and_includes():
    text = bench.deck(bench.TRIM_DECK, 6, "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[0].startswith("Vouris trim")
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".param code=6 delta=0 ihold=0" in lines
    assert f".include {ROOT / 'design' / 'vouris.spice'}" in lines
    assert not any(line.startswith(".include benches/") for line in lines)


def test_reading_deck_at_code_4():
    text = bench.deck(bench.READING_DECK, procedure.READ_CODE, "/run/header.spice", "/run/cells.spice")
    assert ".param code=4 delta=0 ihold=0" in text.splitlines()
    assert f".include {ROOT / 'trim' / 'reading_schedule.spice'}" in text.splitlines()


def test_deck_without_code(tmp_path):
    source = tmp_path / "deck.spice"
    source.write_text("title\n.param delta=0\n.end\n")
    with pytest.raises(bench.BenchError, match="no trim code"):
        bench.deck(str(source), 4, "/run/header.spice", "/run/cells.spice")
