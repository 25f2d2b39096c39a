import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

BEGIN = datasheet.BEGIN
END = datasheet.END


def case(name):
    """Path of a case file, which must exist: a missing case is a failed test, never a skipped one."""
    path = CASES / name
    assert path.is_file(), f"{path} is missing; run tests/cases/datasheet/generate.py"
    return str(path)


@pytest.fixture
def pages(tmp_path):
    paths = []
    for name in ("datasheet.md", "README.md"):
        path = tmp_path / name
        shutil.copy(case("page.md"), path)
        paths.append(path)
    return paths


def run(pages, *values, run_text="the known run of 2026-12-23"):
    arguments = []
    for config, name in values:
        arguments += ["--values", f"signoff/{config}", case(f"values/{name}")]
    return datasheet.main(arguments + ["--run", run_text, "--root", str(CASES),
                                       "--datasheet", str(pages[0]), "--readme", str(pages[1])])


def block(path):
    text = path.read_text()
    return text[text.index(BEGIN):text.index(END) + len(END)] + "\n"


def row(path, name):
    lines = [line for line in path.read_text().splitlines() if line.startswith(f"| {name} |")]
    assert len(lines) == 1, f"row {name} appears {len(lines)} times"
    return [field.strip() for field in lines[0].strip("|").split("|")]


KNOWN = [("vouris.toml", "known.csv"), ("vouris.toml", "model.csv"), ("vouris_gm2.toml", "gm2.csv")]
SOURCE = "transistors, vouris_gm2 extracted, other blocks schematic"


# KNOWN TABLE

def test_known_table(pages):
    assert run(pages, *KNOWN) == 0
    expected = pathlib.Path(case("known_table.md")).read_text()
    for page in pages:
        assert block(page) == expected


def test_text_around_the_markers_is_kept(pages):
    assert run(pages, *KNOWN) == 0
    text = pages[1].read_text()
    assert text.startswith("# Page\n\nText above the table.\n\n" + BEGIN)
    assert text.endswith(END + "\n\nText below the table.\n")
    assert "old table" not in text


def test_second_run_gives_the_same_pages(pages):
    assert run(pages, *KNOWN) == 0
    first = [page.read_text() for page in pages]
    assert run(pages, *KNOWN) == 0
    assert [page.read_text() for page in pages] == first


# WORST OF THE SAMPLES

@pytest.mark.parametrize("name", ["offset_rising.csv", "offset_falling.csv"])
def test_worst_sample_of_a_maximum(pages, name):
    assert run(pages, ("vouris.toml", name), *KNOWN[1:]) == 0
    assert row(pages[0], "offset")[3] == "90.1"


@pytest.mark.parametrize("name", ["margin_rising.csv", "margin_falling.csv"])
def test_worst_value_of_a_minimum(pages, name):
    assert run(pages, ("vouris.toml", name), *KNOWN[1:]) == 0
    assert row(pages[0], "loaded_phase_margin (own)")[3] == "46.2"


def test_worst_direct():
    maximum, minimum = {"max": 2}, {"min": 45}
    for values in ([0.5, 1.9, 1.2], [1.9, 1.2, 0.5]):
        assert datasheet.worst(maximum, values) == 1.9
    for values in ([60.0, 46.0, 52.0], [46.0, 52.0, 60.0]):
        assert datasheet.worst(minimum, values) == 46.0


# LATER RUNS

def test_later_run_replaces_a_row(pages):
    assert run(pages, *KNOWN, ("vouris.toml", "later_function.csv")) == 0
    assert row(pages[0], "function")[3:] == ["0.91", "1.67", "0.8", SOURCE, "met, listed in pending"]
    assert row(pages[0], "offset")[3] == "90.1"


def test_later_run_keeps_no_corner_of_the_earlier(pages):
    # loaded_phase_margin is not pending, and the later run has it at tt only.
    before = [page.read_text() for page in pages]
    assert run(pages, *KNOWN, ("vouris.toml", "later_loaded_tt.csv")) == 1
    assert [page.read_text() for page in pages] == before


def test_corners_that_a_row_does_not_name(pages):
    assert run(pages, ("vouris.toml", "typical_row_at_three.csv"), *KNOWN[1:]) == 0
    assert row(pages[0], "quiescent_current")[3:] == ["177.9", "", "", SOURCE, "met"]


# STATUS

def test_pending_row_with_a_missing_corner(pages):
    assert run(pages, ("vouris.toml", "pending_missing_corner.csv"), *KNOWN[1:]) == 0
    fields = row(pages[0], "function")
    assert fields[5] == ""
    assert fields[7] == "missed at slow_cold, not measured at fast_hot, pending"


def test_rows_without_figures(pages):
    # dynamic_range stands in the pending list, and its stretch row gates nothing.
    assert run(pages, KNOWN[0], KNOWN[2]) == 0
    assert row(pages[0], "dynamic_range")[3:] == ["", "", "", "model", "not measured, pending"]
    assert row(pages[0], "dynamic_range_stretch")[3:] == ["", "", "", "model", "stretch, not measured"]


# FAILING INPUT
# Every failure leaves both pages as they were.

@pytest.mark.parametrize("name", [
    "empty.csv",
    "no_header.csv",
    "short_line.csv",
    "not_a_number.csv",
    "nan.csv",
    "unknown_row.csv",
    "unknown_corner.csv",
    "bad_place.csv",
    "wrong_unit.csv",
    "wrong_netlist.csv",
    "duplicate.csv",
    "missing_corner.csv",
    "missing_row.csv",
    "header_only.csv",
])
def test_bad_values_write_nothing(pages, name):
    before = [page.read_text() for page in pages]
    assert run(pages, ("vouris.toml", name), *KNOWN[1:]) == 1
    assert [page.read_text() for page in pages] == before


def test_missing_values_file(pages, tmp_path):
    before = [page.read_text() for page in pages]
    arguments = ["--values", "signoff/vouris.toml", str(tmp_path / "values.csv"), "--run", "a run",
                 "--root", str(CASES), "--datasheet", str(pages[0]), "--readme", str(pages[1])]
    assert datasheet.main(arguments) == 1
    assert [page.read_text() for page in pages] == before


def test_values_of_one_configuration_under_another(pages):
    before = [page.read_text() for page in pages]
    assert run(pages, ("vouris_gm2.toml", "known.csv"), *KNOWN[1:]) == 1
    assert [page.read_text() for page in pages] == before


@pytest.mark.parametrize("config", ["statistic.toml", "tightened.toml"])
def test_configuration_that_the_table_cannot_follow(pages, config):
    before = [page.read_text() for page in pages]
    assert run(pages, (config, "known.csv")) == 1
    assert [page.read_text() for page in pages] == before


def test_page_without_markers(pages):
    shutil.copy(case("page_no_markers.md"), pages[1])
    before = [page.read_text() for page in pages]
    assert run(pages, *KNOWN) == 1
    assert [page.read_text() for page in pages] == before


def test_empty_run_description(pages):
    before = [page.read_text() for page in pages]
    assert run(pages, *KNOWN, run_text=" ") == 1
    assert [page.read_text() for page in pages] == before
