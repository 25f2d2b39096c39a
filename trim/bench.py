#!/usr/bin/env python3
"""Trim testbench: the trim reading at code 4, the production procedure's code, then the settling and
loop runs of benches/trim.spice at that code."""

import os
import re
import subprocess
import sys

import procedure
from procedure import ROOT, MeasureError
from measure import print_figures, trim_figures

READING_DECK = os.path.join(ROOT, "trim", "reading.spice")
TRIM_DECK = os.path.join(ROOT, "benches", "trim.spice")
SETTLE_SKIP = 2
TRIM_FILES = ["settle.dat", "plates.dat", "loop_idle.dat", "loop_held.dat", "csum.dat"]
FAILED = re.compile(r"^(\s*(error|fatal)\b.*|.*(timestep too small|simulation\(s\) aborted|no such vector|"
                    r"unable to open|undefined parameter).*)$", re.I | re.M)


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set, so this is not a run under signoff")
    return value


def deck(source, code, header, netlist, settings=None):
    """A deck to run in the run folder: the source's title, the corner's header and the cells, then the
    source's own lines with the trim code, and any other parameter in settings, set on the code's .param
    line, and its includes made absolute."""
    values = {"code": code, **(settings or {})}
    with open(source) as handle:
        title, *body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    found = set()
    for line in body:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {os.path.join(ROOT, include.group(1))}"
        elif re.match(r"^\.param\b.*\bcode=", line, re.I):
            for name, value in values.items():
                line, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", line)
                if count == 1:
                    found.add(name)
        lines.append(line)
    if "code" not in found:
        raise BenchError(f"{source} sets no trim code on a .param line")
    missing = sorted(set(values) - found)
    if missing:
        raise BenchError(f"{source} sets no {', '.join(missing)} on the .param line of its code")
    return "\n".join(lines) + "\n"


def simulate(name, text, folder, outputs):
    """Run one deck with ngspice in the folder; the outputs that it must write are removed first."""
    for output in outputs:
        path = os.path.join(folder, output)
        if os.path.exists(path):
            os.remove(path)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    failed = FAILED.search(text)
    if done.returncode != 0 or failed:
        cause = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on the {name} deck ({cause}); see {log}")
    missing = [output for output in outputs if not os.path.isfile(os.path.join(folder, output))]
    if missing:
        raise BenchError(f"the {name} deck wrote no {', '.join(missing)}; see {log}")


def main():
    folder = environment("SIGNOFF_DIR")
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = environment("SIGNOFF_CORNER")

    simulate("reading", deck(READING_DECK, procedure.READ_CODE, header, netlist), folder, ["reading.dat"])
    reading, code = procedure.trim(os.path.join(folder, "reading.dat"))
    print(f"trim at {corner}: reading {reading:.3f} % at code {procedure.READ_CODE}, code {code} chosen")

    simulate("trim", deck(TRIM_DECK, code, header, netlist), folder, TRIM_FILES)
    figures = {"code": code, "reading_pct": reading}
    figures.update(trim_figures(folder, SETTLE_SKIP))
    print_figures(figures)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
