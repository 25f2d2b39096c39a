#!/usr/bin/env python3
"""Writes the known-answer and garbled inputs of tests/test_model.py into tests/cases/model."""

import pathlib

import numpy as np

CASES = pathlib.Path(__file__).resolve().parent

I0 = 0.3e-9
VSLOPE = 0.08
BOUND = 20e-9


def table(name, header, rows):
    lines = [" " + "  ".join(header)]
    lines += [" " + "  ".join(f"{value: .10e}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    plate = np.round(np.arange(-0.4, 0.4001, 0.01), 6)
    ideal = 2 * I0 * np.sinh(plate / VSLOPE)
    push = ideal / np.sqrt(1 + (ideal / BOUND) ** 2)
    table("classab.dat", ["v-sweep", "ipush"], [(float(v), float(i)) for v, i in zip(plate, push)])

    # GARBLED
    rows = [(float(v), float(i)) for v, i in zip(plate[:5], push[:5])]
    table("garbled_nan.dat", ["v-sweep", "ipush"], rows[:2] + [(rows[2][0], "nan")] + rows[3:])
    table("garbled_columns.dat", ["v-sweep", "ipush", "extra"], [row + (0.0,) for row in rows])
    table("garbled_falling.dat", ["v-sweep", "ipush"], rows[::-1])
    table("garbled_single_row.dat", ["v-sweep", "ipush"], rows[:1])
    (CASES / "garbled_text.dat").write_text(" v-sweep  ipush\n 1.0e-02  4.1e-10\n 2.0e-02  8.3e-1O\n")
    (CASES / "garbled_empty.dat").write_text("")

    # LOGS
    (CASES / "charge_step_cut.log").write_text(
        "charge_step = -0.1 -0.09994 -0.100019 -7.53941E-09 -7.55347E-09\n"
        "charge_step = 0 1.16756E-10 2.6933E-06 7.14242E-18\n")
    (CASES / "charge_step_text.log").write_text(
        "charge_step = 0.1 0.09994 0.100025 7.53941E-09 seven\n")
    (CASES / "charge_step_failed.log").write_text("".join(
        f"charge_step = {plate} {plate} {plate + 1e-6} 1e-9 1.001e-9\n" for plate in (-0.2, -0.1, 0.1, 0.2))
        + "charge_step = 0 0 99 99 99\n")
    (CASES / "noise.log").write_text(
        "onoise_total = 9.0e-04\n"
        "onoise_total.m.xcore.xgm1.xmi_p.msky130_fd_pr__nfet_01v8 = 3.0e-04\n"
        "onoise_total.m.xcore.xgm1.xmi_p.msky130_fd_pr__nfet_01v8.id = 2.9e-04\n"
        "onoise_total.m.xcore.xgm1.xmi_n.msky130_fd_pr__nfet_01v8 = 4.0e-04\n"
        "onoise_total.m.xcore.xgm2.x10.msky130_fd_pr__nfet_01v8 = 5.0e-04\n"
        "onoise_total_r.xcore.xbias.xr1.x0.rend1 = 1.0e-08\n"
        "onoise_total_r.xcore.xbias.xr1.x0.rend1_thermal = 1.0e-08\n")


if __name__ == "__main__":
    main()
