#!/usr/bin/env python3
"""Writes the figure table of the datasheet and the README from the values that signoff leaves."""

import argparse
import csv
import fnmatch
import math
import os
import pathlib
import re
import sys
import tempfile
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
BEGIN = "<!-- figure table: begin, written by tools/datasheet.py -->"
END = "<!-- figure table: end -->"
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic", "layout"}
MODEL_BENCH = "model"
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: sample (?P<sample>[1-9][0-9]*)| (?P<at>[A-Za-z_]+=\S+(?: [A-Za-z_]+=\S+)*))?$")


class DatasheetError(Exception):
    pass


# CONFIGURATION

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from error


def load_config(root, name):
    """Rows, corners and blocks of a configuration, its include added in front as signoff adds it."""
    path = root / name
    own = load_toml(path)
    included = {}
    if "include" in own:
        included = load_toml(root / own["include"])
        if "include" in included:
            raise DatasheetError(f"{own['include']}: a nested include is not read")
    # A [limits] table can tighten a row's bar, and a statistic judges samples other than by their worst, so
    # the table would print a figure or a limit that signoff does not judge.
    if "limits" in own or "limits" in included:
        raise DatasheetError(f"{name}: a [limits] table is not read")
    corner_tables = included.get("corner", []) + own.get("corner", [])
    corners = [corner["name"] for corner in corner_tables]
    typical = [corner["name"] for corner in corner_tables if corner.get("process") == "tt"]
    if not corners:
        raise DatasheetError(f"{name}: no corners")
    locked = {spec["name"] for spec in included.get("spec", [])}
    specs = []
    for spec in included.get("spec", []) + own.get("spec", []):
        if "name" not in spec or "figure" not in spec or ("min" not in spec and "max" not in spec):
            raise DatasheetError(f"{name}: a row needs a name, a figure and a limit ({spec})")
        if "statistic" in spec:
            raise DatasheetError(f"{name}: row {spec['name']} is judged by a statistic, which is not read")
        specs.append(dict(spec, own=spec["name"] not in locked))
    names = [spec["name"] for spec in specs]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{name}: a row name is used twice")
    kind = included.get("kind", own.get("kind"))
    library = own.get("library", {})
    drawn = [cell["name"] for cell in own.get("cell", []) if "layout" in cell]
    if "layout" in library:
        drawn += library.get("cells", [])
    schematic = [cell for cell in library.get("cells", []) if cell not in drawn]
    return {
        "path": name,
        "names": {path.stem, own.get("name", path.stem)},
        "label": path.stem,
        "kind": kind,
        "corners": corners,
        "typical": typical,
        "specs": specs,
        "drawn": drawn,
        "schematic": schematic,
    }


def read_pending(path):
    """Keys of the pending list, split at the colons."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    keys = []
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        keys.append(line.split()[0].split(":"))
    return keys


def is_pending(keys, config, row):
    for key in keys:
        if len(key) != 3 or key[1] != "spec":
            continue
        if any(fnmatch.fnmatchcase(name, key[0]) for name in config["names"]) and fnmatch.fnmatchcase(row, key[2]):
            return True
    return False


# VALUES

def read_values(path, config):
    """(row, corner) -> values of one values.csv; every line must parse and name a known row and corner."""
    rows = {spec["name"]: spec for spec in config["specs"]}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from error
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(HEADER)}")
    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: expected {len(HEADER)} fields, found {len(line)}")
        row, where, text, unit, netlist = line
        if row not in rows:
            raise DatasheetError(f"{path}:{number}: unknown row '{row}' for {config['path']}")
        match = WHERE.match(where)
        if not match or match.group("corner") not in config["corners"]:
            raise DatasheetError(f"{path}:{number}: unparsed place '{where}'")
        try:
            value = float(text)
        except ValueError as error:
            raise DatasheetError(f"{path}:{number}: '{text}' is not a number") from error
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: the value is not finite")
        if unit != rows[row].get("unit", unit):
            raise DatasheetError(f"{path}:{number}: unit '{unit}', the row's is '{rows[row]['unit']}'")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{number}: unknown netlist '{netlist}'")
        values.append((row, where, match.group("corner"), value))
    return values


def gather(pairs, root):
    """Values of every configuration, keyed by configuration file.

    A row takes all its figures from the last file that carries it, so a later run replaces a row
    whole and never mixes its corners with those of an earlier run."""
    configs, values = {}, {}
    for config_name, values_path in pairs:
        if config_name not in configs:
            configs[config_name] = load_config(root, config_name)
            values[config_name] = {}
        rows, seen = {}, set()
        for row, where, corner, value in read_values(values_path, configs[config_name]):
            if (row, where) in seen:
                raise DatasheetError(f"{values_path}: {row} at {where} appears twice")
            seen.add((row, where))
            rows.setdefault(row, {}).setdefault(corner, []).append(value)
        values[config_name].update(rows)
    return configs, values


# FIGURES

def worst(spec, values):
    """The value nearest to failing its limit, or furthest beyond it."""
    def margin(value):
        margins = []
        if "max" in spec:
            margins.append(spec["max"] - value)
        if "min" in spec:
            margins.append(value - spec["min"])
        return min(margins)
    return min(values, key=margin)


def meets(spec, value):
    return ("max" not in spec or value <= spec["max"]) and ("min" not in spec or value >= spec["min"])


def figure_text(value):
    if value == round(value) and abs(value) < 1e6:
        return f"{value:.0f}"
    magnitude = abs(value)
    if magnitude >= 10:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    parts = []
    if "min" in spec:
        parts.append(f"at least {figure_text(spec['min'])}{unit}")
    if "max" in spec:
        parts.append(f"at most {figure_text(spec['max'])}{unit}")
    return " and ".join(parts)


def source_text(config, spec):
    if spec["figure"].split(".")[0] == MODEL_BENCH:
        return "model"
    parts = ["transistors"]
    if config["drawn"]:
        parts.append(f"{', '.join(config['drawn'])} extracted")
    if config["schematic"]:
        parts.append("other blocks schematic")
    return ", ".join(parts)


def status_text(spec, figures, expected, pending):
    missing = [corner for corner in expected if corner not in figures]
    missed = [corner for corner in expected if corner in figures and not meets(spec, figures[corner])]
    if spec.get("stretch"):
        if not figures:
            return "stretch, not measured"
        return f"stretch, missed at {', '.join(missed)}" if missed else "stretch, met"
    if not figures:
        return "not measured, pending"
    parts = []
    if missed:
        parts.append(f"missed at {', '.join(missed)}")
    if missing:
        parts.append(f"not measured at {', '.join(missing)}")
    if not parts:
        return "met, listed in pending" if pending else "met"
    return ", ".join(parts) + (", pending" if pending else "")


def table_rows(configs, values, pending_keys):
    columns = []
    for config in configs.values():
        columns += [corner for corner in config["corners"] if corner not in columns]
    rows = []
    first = next(iter(configs))
    for config_name, config in configs.items():
        for spec in config["specs"]:
            # Mismatch samples run at the typical corner only, unless the row names its corners.
            expected = spec.get("corners", config["typical"] if "samples" in spec else config["corners"])
            if not expected:
                raise DatasheetError(f"{config_name}: row {spec['name']} names no corner of the configuration")
            # signoff sim runs a row at every corner that it is given, also those that the row does not name,
            # and those figures are left out.
            measured = values[config_name].get(spec["name"], {})
            figures = {corner: worst(spec, measured[corner]) for corner in expected if corner in measured}
            pending = is_pending(pending_keys, config, spec["name"])
            complete = all(corner in figures for corner in expected)
            if not complete and not pending and not spec.get("stretch"):
                absent = ", ".join(corner for corner in expected if corner not in figures)
                raise DatasheetError(f"{config_name}: row {spec['name']} has no figure at {absent} "
                                     "and no entry in the pending list")
            if config_name != first:
                name = f"{spec['name']} ({config['label']})"
            else:
                name = spec["name"] + (" (own)" if spec["own"] else "")
            rows.append([name, spec.get("about", ""), limit_text(spec)]
                        + [figure_text(figures[corner]) if corner in figures else "" for corner in columns]
                        + [source_text(config, spec), status_text(spec, figures, expected, pending)])
    return columns, rows


# OUTPUT

def cell(text):
    return str(text).replace("|", "\\|")


def render(configs, values, pending_keys, run):
    columns, rows = table_rows(configs, values, pending_keys)
    lines = [BEGIN, "", f"Figures from {run}.", ""]
    header = ["Row", "What it is", "Limit"] + columns + ["Source", "Status"]
    lines.append("| " + " | ".join(header) + " |")
    lines.append("|" + "---|" * len(header))
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    lines.append("")
    for config in configs.values():
        if config["kind"] == "models" and config["drawn"]:
            lines.append(
                f"signoff labels every row of {config['label']} \"schematic\", because its configuration is of kind models. "
                f"{' and '.join(config['drawn'])} {'is' if len(config['drawn']) == 1 else 'are'} simulated from the "
                "extraction all the same, as the netlists folder of the run shows, and the other blocks are schematics.")
            lines.append("")
    lines.append("A row with mismatch samples gives the worst of them, and a blank figure is a corner that the row "
                 "does not name or that was not measured. \"Pending\" marks a row that stands in signoff/pending.")
    lines.append("")
    lines.append(END)
    return "\n".join(lines) + "\n"


def replace_block(path, block):
    text = pathlib.Path(path).read_text()
    begin, end = text.count(BEGIN), text.count(END)
    if begin != 1 or end != 1:
        raise DatasheetError(f"{path}: needs exactly one pair of marker lines, found {begin} and {end}")
    start, stop = text.index(BEGIN), text.index(END) + len(END)
    if start > stop:
        raise DatasheetError(f"{path}: the end marker comes before the begin marker")
    if stop < len(text) and text[stop] == "\n":
        stop += 1
    return text[:start] + block + text[stop:]


def write_all(contents):
    """Writes every file only once all of them are ready, each through a temporary file."""
    temporary = []
    try:
        for path, text in contents.items():
            handle, name = tempfile.mkstemp(dir=os.path.dirname(os.path.abspath(path)), prefix=".datasheet.")
            with os.fdopen(handle, "w") as output:
                output.write(text)
            temporary.append((name, path))
        for name, path in temporary:
            os.replace(name, path)
    finally:
        for name, _ in temporary:
            if os.path.exists(name):
                os.remove(name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--values", nargs=2, action="append", required=True, metavar=("CONFIG", "VALUES_CSV"),
                        help="a configuration and a values.csv of its run; repeat for more, a later file "
                             "replacing the rows that it carries")
    parser.add_argument("--run", required=True, help="the run that made the figures, with its date")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--root", default=str(ROOT), help="the project's root, against which configurations are read")
    args = parser.parse_args(argv)
    root = pathlib.Path(args.root)
    try:
        if not args.run.strip():
            raise DatasheetError("the run's description is empty")
        configs, values = gather(args.values, root)
        block = render(configs, values, read_pending(root / args.pending), args.run.strip())
        contents = {path: replace_block(path, block) for path in (args.datasheet, args.readme)}
        write_all(contents)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in contents:
        print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
