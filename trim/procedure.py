#!/usr/bin/env python3
"""Production trim of the class-AB bias: reads a trim reading record taken at code 4 and picks a code."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from measure import (FULL_SCALE, INPUT_LEAD, END_MARGIN, MeasureError, read_wrdata,  # noqa: E402
                     samples, track_length, value_at)

RECORD = ["clk", "held", "input"]
WARMUP_TRACKS = 2            # complete tracks before the reading, as in benches/trim_schedule.py
READ_CODE = 4                # the reading is taken untrimmed
LOWEST_CODE, HIGHEST_CODE = 0, 7

# READING LIMITS
TEST_TRACK = 20e-6           # the rule below holds for this track length only
TEST_TOLERANCE = 0.5e-6
REFERENCE_LEAST = 200e-6
LEVEL_TOLERANCE = 0.05       # of full scale, input levels
GAIN_TOLERANCE = 0.10        # of full scale, held value after a preset against the inverted input
ZERO_TOLERANCE = 0.05        # of full scale, held value after the reference
READING_RANGE = (-10.0, 50.0)  # percent, of a settling falling step

# RULE
# code = 4 + ceil((reading - TARGET_PCT) / PER_CODE_PCT), clipped to 0..7. trim/fit.py fitted both to the
# recorded code sweeps of 2026-12-23 on the circuit with the plate resistors and the wider trim range (make
# sweep-trim at tt, slow_cold and fast_hot, vouris_gm2 extracted, the other blocks as schematics), whose
# steps and tables are in the note Production trim, under Rule. The codes' steps of the bias are not uniform,
# and the rule takes them from the sweeps as they are.
TARGET_PCT = 3.357           # needs exactly code 4, less a guard of 0.3 of a code
PER_CODE_PCT = 1.117         # for each code needed


def reading_tracks(columns, skip=WARMUP_TRACKS):
    """The preset, reference, preset and test tracks of a reading record, each with its input level
    and the held value at the end of the hold after it."""
    time = columns["time"]
    entries = samples(columns, skip)
    if len(entries) != 4:
        raise MeasureError(f"a reading record holds four tracks after the warm-up, found {len(entries)}")
    tracks = []
    for entry in entries:
        tracks.append({
            "length": track_length(entry),
            "level": value_at(time, columns["input"], entry["track_end"] - INPUT_LEAD),
            "held": value_at(time, columns["held"], entry["hold_end"] - END_MARGIN),
        })
    return tracks


def reading_pct(columns, skip=WARMUP_TRACKS):
    """Part of a falling 4 nA step, in percent, that the held value still lacks after the short track,
    against the held value after the long one. Positive while the step is still on its way."""
    preset, reference, second_preset, test = reading_tracks(columns, skip)
    for name, track in (("first preset", preset), ("second preset", second_preset)):
        if abs(abs(track["level"]) - FULL_SCALE) > LEVEL_TOLERANCE * FULL_SCALE:
            raise MeasureError(f"the {name} track is at {track['level'] * 1e9:+.3f} nA, not 4 nA")
        # The cell inverts, so the held value after a preset is the negated input.
        if abs(track["held"] + track["level"]) > GAIN_TOLERANCE * FULL_SCALE:
            raise MeasureError(f"the {name} holds {track['held'] * 1e9:+.3f} nA for {track['level'] * 1e9:+.3f} nA "
                               "in, not the inverted input")
    if math.copysign(1, preset["level"]) != math.copysign(1, second_preset["level"]):
        raise MeasureError("the two presets are of opposite sign")
    for name, track in (("reference", reference), ("test", test)):
        if abs(track["level"]) > LEVEL_TOLERANCE * FULL_SCALE:
            raise MeasureError(f"the {name} track is at {track['level'] * 1e9:+.3f} nA, not 0 nA")
    if abs(test["length"] - TEST_TRACK) > TEST_TOLERANCE:
        raise MeasureError(f"the test track lasts {test['length'] * 1e6:.2f} us, not {TEST_TRACK * 1e6:.0f} us")
    if reference["length"] < REFERENCE_LEAST:
        raise MeasureError(f"the reference track lasts {reference['length'] * 1e6:.2f} us, less than "
                           f"{REFERENCE_LEAST * 1e6:.0f} us")
    if abs(reference["held"]) > ZERO_TOLERANCE * FULL_SCALE:
        raise MeasureError(f"the reference holds {reference['held'] * 1e9:+.3f} nA for 0 nA in")
    reading = (test["held"] - reference["held"]) / (second_preset["held"] - reference["held"]) * 100
    if not READING_RANGE[0] <= reading <= READING_RANGE[1]:
        raise MeasureError(f"the reading of {reading:.3f} % lies outside {READING_RANGE[0]:g} to "
                           f"{READING_RANGE[1]:g} %, so the record is not a settling falling step")
    return reading


def choose_code(reading):
    """Lowest code whose falling step is expected to settle within 35 us, from the reading at code 4."""
    if not math.isfinite(reading):
        raise MeasureError("the reading is not a number")
    # The small allowance keeps a reading that lies on a threshold from being rounded up by float error.
    steps = math.ceil((reading - TARGET_PCT) / PER_CODE_PCT - 1e-9)
    return min(HIGHEST_CODE, max(LOWEST_CODE, READ_CODE + steps))


def trim(path):
    """Reading in percent and chosen code of one reading record."""
    reading = reading_pct(read_wrdata(path, RECORD))
    return reading, choose_code(reading)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the trim reading (clk, held, input)")
    parser.add_argument("--reading-only", action="store_true", help="print the reading alone, for a record at another code")
    args = parser.parse_args(argv)
    try:
        reading, code = trim(args.record)
    except MeasureError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"reading_pct = {reading:.6g}")
    if not args.reading_only:
        print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
