#!/usr/bin/env python3
"""Fits the constants of the trim rule in trim/procedure.py to the recorded code sweeps."""

import csv
import math
import sys

import numpy as np

SETTLE_AIM = 35.0     # us
MARGIN_LEAST = 45.0   # degrees, the specification's phase-margin rows
GUARD = 0.3           # of a code, added before rounding up
READ_CODE = 4


def load(path):
    with open(path) as handle:
        rows = [row for row in csv.DictReader(line for line in handle if not line.startswith("#"))]
    if len(rows) != 8 or any(row["status"] != "ok" for row in rows):
        raise ValueError(f"{path}: needs eight codes, each with status ok")
    return {int(row["code"]): {name: float(value) for name, value in row.items() if name not in ("code", "status")}
            for row in rows}


def threshold(sweeps):
    """Reading at which settling reaches the aim: midway between the largest reading of any corner and
    code that settled within it and the smallest that did not."""
    points = [(row["reading_pct"], row["settle_us"]) for sweep in sweeps.values() for row in sweep.values()]
    passing = max(reading for reading, settle in points if settle <= SETTLE_AIM)
    failing = min(reading for reading, settle in points if settle > SETTLE_AIM)
    if passing >= failing:
        raise ValueError(f"the sweeps overlap: {passing:.3f} % settles within {SETTLE_AIM:g} us and {failing:.3f} % does not")
    return passing, failing, math.sqrt(passing * failing)


def needed_code(sweep, target):
    """Code, as a real number, at which the corner's reading crosses the target, from the logarithm of
    the readings of the two codes beside it."""
    readings = [sweep[code]["reading_pct"] for code in range(8)]
    if readings[7] > target:
        return 7.0 + math.log(readings[7] / target) / math.log(readings[6] / readings[7])
    if readings[0] <= target:
        return 0.0
    upper = next(code for code in range(8) if readings[code] <= target)
    low, high = math.log(readings[upper - 1]), math.log(readings[upper])
    return upper - 1 + (low - math.log(target)) / (low - high)


def main(paths):
    sweeps = {path: load(path) for path in paths}
    passing, failing, target = threshold(sweeps)
    print(f"threshold: {passing:.3f} % settles within {SETTLE_AIM:g} us, {failing:.3f} % does not, target {target:.3f} %")
    code_four, needed = [], []
    for path, sweep in sweeps.items():
        margins = min(min(row["pm_idle_deg"], row["pm_held_deg"]) for row in sweep.values())
        lowest = next((code for code in range(8) if sweep[code]["settle_us"] <= SETTLE_AIM), None)
        code_four.append(sweep[READ_CODE]["reading_pct"])
        needed.append(needed_code(sweep, target))
        print(f"{path}: reading {code_four[-1]:.3f} % at code {READ_CODE}, needs code {needed[-1]:.2f}, lowest code "
              f"within {SETTLE_AIM:g} us {lowest}, lowest phase margin of any code {margins:.1f} degrees")
        if margins < MARGIN_LEAST:
            print(f"{path}: a code misses a phase margin, which the rule does not take into account")
    slope, intercept = np.polyfit(code_four, needed, 1)
    per_code = 1 / slope
    crossing = (READ_CODE - intercept) / slope
    print(f"fit: needed code = {READ_CODE} + (reading - {crossing:.3f}) / {per_code:.3f}")
    print(f"TARGET_PCT = {crossing - GUARD * per_code:.3f}, PER_CODE_PCT = {per_code:.3f} (guard {GUARD} of a code)")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: fit.py SWEEP_CSV SWEEP_CSV [...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
