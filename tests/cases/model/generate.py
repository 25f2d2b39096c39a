#!/usr/bin/env python3
"""Writes the known-answer and garbled inputs of tests/test_model.py into tests/cases/model."""

import pathlib

import numpy as np

CASES = pathlib.Path(__file__).resolve().parent

I0 = 0.3e-9
VSLOPE = 0.08
BOUND = 20e-9
KNEE = 4.0
CREEP = 0.2
LAG = 0.4e-6


def table(name, header, rows):
    lines = [" " + "  ".join(header)]
    lines += [" " + "  ".join(f"{value: .10e}" if isinstance(value, float) else str(value) for value in row) for row in rows]
    (CASES / name).write_text("\n".join(lines) + "\n")


def main():
    plate = np.round(np.arange(-0.4, 0.4001, 0.01), 6)
    ideal = 2 * I0 * np.sinh(plate / VSLOPE)
    push = ideal / np.sqrt(1 + (ideal / BOUND) ** 2)
    table("classab.dat", ["v-sweep", "ipush"], [(float(v), float(i)) for v, i in zip(plate, push)])

    # A sharper knee and a creeping bound, swept from rail to rail in 5 mV steps as the block run is
    wide = np.round(np.arange(-1.2, 1.2001, 0.005), 6)
    ideal = 2 * I0 * np.sinh(wide / VSLOPE)
    bound = BOUND * (1 + CREEP * np.abs(wide))
    ratio = np.abs(ideal) / bound
    knee = ideal / (1 + ratio ** KNEE) ** (1 / KNEE)
    table("classab_knee.dat", ["v-sweep", "ipush"], [(float(v), float(i)) for v, i in zip(wide, knee)])
    table("classab_short.dat", ["v-sweep", "ipush"], [(float(v), float(i)) for v, i in zip(wide[::70], knee[::70])])
    dip = knee.copy()
    dip[300] = dip[298]
    table("classab_dip.dat", ["v-sweep", "ipush"], [(float(v), float(i)) for v, i in zip(wide, dip)])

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
        "onoise_total_r.xcore.xbias.xr1.x0.rend1_thermal = 1.0e-08\n"
        "onoise_total_r.xcore.xrz_p.x0.rend1 = 3.0e-07\n"
        "onoise_total_r.xcore.xrz_p.x0.rend2 = 3.0e-07\n"
        "onoise_total_r.xcore.xrz_n.x0.rend1 = 4.0e-07\n"
        "onoise_total_r.xcore.xrz_n.x0.rend2 = 4.0e-07\n"
        "onoise_total_r.xcore.xrz_n.x0.rend2_thermal = 4.0e-07\n")
    (CASES / "noise_silent_heads.log").write_text(
        "onoise_total = 9.0e-04\n"
        "onoise_total_r.xcore.xrz_p.x0.rend1 = 0.0e+00\n"
        "onoise_total_r.xcore.xrz_n.x0.rend1 = 0.0e+00\n")

    # PLATE RESISTOR AND LAG
    (CASES / "plate_resistor_negative.log").write_text("plate_resistor = -3.0E+06 27000\n")
    (CASES / "plate_resistor_cut.log").write_text("plate_resistor = 3.0E+06\n")
    (CASES / "lag_one_row.log").write_text("lag_current = 0 1e-18 1e-18\n")
    top = ("XRZ_p x_p xc_p vss sky130_fd_pr__res_xhigh_po_0p35 l=411 ; 3 Mohm\n"
           "XRZ_n x_n xc_n vss sky130_fd_pr__res_xhigh_po_0p35 l=411\n")
    (CASES / "top_resistors.spice").write_text(".subckt vouris_open a b\n" + top + ".ends\n")
    (CASES / "top_one_resistor.spice").write_text(top.splitlines()[0] + "\n")
    (CASES / "top_no_length.spice").write_text(top.replace("l=411", "w=0.35"))
    (CASES / "top_unequal_resistors.spice").write_text(top.replace("l=411\n", "l=300\n"))
    frequency = 10e3 * 10 ** (np.arange(21) / 10)
    response = 40e-9 / (1 + 2j * np.pi * frequency * LAG)
    rows = [(float(f), float(r.real), float(r.imag), float(r.real), float(r.imag)) for f, r in zip(frequency, response)]
    table("gm2_lag_0.dat", ["frequency", "ilag", "ilag", "ilag_next", "ilag_next"], rows)
    table("gm2_lag_0.05.dat", ["frequency", "ilag", "ilag"], [row[:3] for row in rows])
    faster = 60e-9 / (1 + 2j * np.pi * frequency * LAG / 2)
    slower = 30e-9 / (1 + 2j * np.pi * frequency * LAG * 2)
    table("gm2_lag_0.025.dat", ["frequency", "ilag", "ilag", "ilag_next", "ilag_next"],
          [(float(f), float(a.real), float(a.imag), float(b.real), float(b.imag))
           for f, a, b in zip(frequency, faster, slower)])


if __name__ == "__main__":
    main()
