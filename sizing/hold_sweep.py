#!/usr/bin/env python3
import argparse
import csv
import math
import pathlib
import sys

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
TEMPERATURE_C = 27.0  # tt

HOLD_CAPS = (0.05e-12, 0.075e-12, 0.1e-12, 0.125e-12, 0.15e-12, 0.2e-12, 0.25e-12, 0.3e-12)
QUIESCENT_CURRENTS = (0.125e-9, 0.25e-9, 0.375e-9, 0.5e-9, 0.75e-9, 1.0e-9)
SUM_CAP = 0.45e-12  # source 0.2 pF, gm1 gates, switches, wiring
PLATE_CAP = 50e-15
HELD_CURRENT = 2e-9  # per side at 4 nA differential
SIGNAL_DEVICES = 6  # class-AB devices that carry signal current
TARGET_ZETA = 0.6
SETTLE_ERROR = 0.005
REFERENCE_POINT = (0.15e-12, 0.25e-9)

# MARK LIMITS
MAX_COUPLING = 25.0  # pA/mV at idle
MAX_GM1 = 900.0  # nS
MAX_SETTLE = 30.0  # us
MAX_NOISE = 12.0  # pA rms

KAPPA_DEVICE, KAPPA_CORNER, KAPPA_LENGTH, KAPPA_VDS = "nfet_01v8", "tt", 4.0, 0.8
KAPPA_POINTS = 3  # lowest currents of the curve
GMID_COLUMNS = ("device", "corner", "L", "vds", "id_per_w", "gm_id")

COLUMNS = (
    "ch_pf", "i0_na", "gm2_idle_ns", "coupling_idle_pa_mv", "coupling_held_pa_mv",
    "gm1_ns", "zeta", "settle_us", "unity_khz", "noise_frozen_est_pa",
    "noise_hold_est_pa", "noise_total_est_pa", "ok_coupling", "ok_gm1", "ok_settle",
    "ok_noise", "ok_all",
)


def thermal_voltage(temp_c=TEMPERATURE_C):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def load_kappa(path, temp_c=TEMPERATURE_C):
    """kappa = (gm/ID)*UT at the lowest currents of nfet_01v8 L=4, tt."""
    path = pathlib.Path(path)
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not set(GMID_COLUMNS) <= set(reader.fieldnames):
        raise ValueError(f"{path}: missing gm/ID columns")

    points = []
    for row in reader:
        try:
            if (row["device"], row["corner"]) != (KAPPA_DEVICE, KAPPA_CORNER):
                continue
            if float(row["L"]) != KAPPA_LENGTH or float(row["vds"]) != KAPPA_VDS:
                continue
            points.append((float(row["id_per_w"]), float(row["gm_id"])))
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: unreadable row {row}") from error
    if len(points) < KAPPA_POINTS:
        raise ValueError(f"{path}: no {KAPPA_DEVICE} {KAPPA_CORNER} L={KAPPA_LENGTH:g} curve")

    points.sort()
    lowest = [gm_id for _, gm_id in points[:KAPPA_POINTS]]
    kappa = sum(lowest) / len(lowest) * thermal_voltage(temp_c)
    if not 0.3 < kappa < 1.0:
        raise ValueError(f"{path}: kappa {kappa:.3f} is not physical")
    return kappa


def gm2(current, quiescent, kappa, ut):
    return (2.0 * kappa / ut) * math.sqrt(current**2 + 4.0 * quiescent**2)


def cap_product(hold_cap):
    return SUM_CAP * PLATE_CAP + hold_cap * (SUM_CAP + PLATE_CAP)


def predecessor_conductance(quiescent, kappa, ut, hold_cap):
    return -gm2(HELD_CURRENT, quiescent, kappa, ut) * hold_cap / (hold_cap + PLATE_CAP)


def damping_term(gm1, gm2_cell, load, hold_cap):
    return hold_cap * (gm1 - gm2_cell) + load * (hold_cap + PLATE_CAP)


def zeta(gm1, gm2_cell, load, hold_cap):
    return damping_term(gm1, gm2_cell, load, hold_cap) / (
        2.0 * math.sqrt(cap_product(hold_cap) * gm1 * gm2_cell)
    )


def solve_gm1(gm2_cell, load, hold_cap, target=TARGET_ZETA):
    # Zeta rises monotonically with gm1 above the point where the damping term is zero.
    low = gm2_cell - load * (hold_cap + PLATE_CAP) / hold_cap
    high = 2.0 * low
    for _ in range(200):
        if zeta(high, gm2_cell, load, hold_cap) > target:
            break
        high *= 2.0
    else:
        raise RuntimeError("no gm1 reaches the target damping")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if zeta(middle, gm2_cell, load, hold_cap) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settle_time(gm1, gm2_cell, load, hold_cap):
    damping = zeta(gm1, gm2_cell, load, hold_cap)
    sigma = damping_term(gm1, gm2_cell, load, hold_cap) / (2.0 * cap_product(hold_cap))
    return math.log(1.0 / (SETTLE_ERROR * math.sqrt(1.0 - damping**2))) / sigma


def held_noise(gm2_idle, quiescent, hold_cap, temp_c=TEMPERATURE_C):
    """Estimate of the held noise (frozen, hold, total) in A rms."""
    kelvin = temp_c + 273.15
    frozen = gm2_idle * math.sqrt(2.0 * BOLTZMANN * kelvin / hold_cap)
    bandwidth = (math.pi / 2.0) * gm2_idle / (2.0 * math.pi * hold_cap)
    hold = math.sqrt(2.0 * CHARGE * SIGNAL_DEVICES * quiescent * bandwidth)
    return frozen, hold, math.hypot(frozen, hold)


def evaluate(hold_cap, quiescent, kappa, ut):
    gm2_idle = gm2(0.0, quiescent, kappa, ut)
    gm2_held = gm2(HELD_CURRENT, quiescent, kappa, ut)
    load = predecessor_conductance(quiescent, kappa, ut, hold_cap)
    share = hold_cap / (hold_cap + PLATE_CAP)

    gm1 = solve_gm1(gm2_held, load, hold_cap)
    frozen, hold, total = held_noise(gm2_idle, quiescent, hold_cap)
    point = {
        "ch_pf": hold_cap * 1e12,
        "i0_na": quiescent * 1e9,
        "gm2_idle_ns": gm2_idle * 1e9,
        "coupling_idle_pa_mv": gm2_idle * share * 1e9,  # 1 nS = 1 pA/mV
        "coupling_held_pa_mv": gm2_held * share * 1e9,
        "gm1_ns": gm1 * 1e9,
        "zeta": zeta(gm1, gm2_held, load, hold_cap),
        "settle_us": settle_time(gm1, gm2_held, load, hold_cap) * 1e6,
        "unity_khz": gm2_idle / (2.0 * math.pi * hold_cap) * 1e-3,
        "noise_frozen_est_pa": frozen * 1e12,
        "noise_hold_est_pa": hold * 1e12,
        "noise_total_est_pa": total * 1e12,
    }
    point["ok_coupling"] = point["coupling_idle_pa_mv"] <= MAX_COUPLING
    point["ok_gm1"] = point["gm1_ns"] <= MAX_GM1
    point["ok_settle"] = point["settle_us"] <= MAX_SETTLE
    point["ok_noise"] = point["noise_total_est_pa"] <= MAX_NOISE
    point["ok_all"] = all(point[key] for key in ("ok_coupling", "ok_gm1", "ok_settle", "ok_noise"))
    return point


def format_cell(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    return f"{value:.4g}"


def describe(point):
    return (
        f"CH {point['ch_pf']:.3g} pF, I0 {point['i0_na']:.3g} nA: "
        f"coupling {point['coupling_idle_pa_mv']:.1f} pA/mV idle, "
        f"{point['coupling_held_pa_mv']:.1f} pA/mV at 4 nA, gm1 {point['gm1_ns']:.0f} nS, "
        f"settling {point['settle_us']:.1f} us, unity gain {point['unity_khz']:.1f} kHz, "
        f"held noise estimate {point['noise_frozen_est_pa']:.2f} frozen + "
        f"{point['noise_hold_est_pa']:.2f} hold = {point['noise_total_est_pa']:.2f} pA rms"
    )


def main():
    here = pathlib.Path(__file__).resolve().parent
    parser = argparse.ArgumentParser(description="closed-form sweep of hold capacitor against class-AB quiescent current")
    parser.add_argument("--gmid", type=pathlib.Path, default=here / "gmid.csv")
    parser.add_argument("--output", type=pathlib.Path, default=here / "hold_sweep.csv")
    args = parser.parse_args()

    ut = thermal_voltage()
    kappa = load_kappa(args.gmid)
    points = [
        evaluate(hold_cap, quiescent, kappa, ut)
        for hold_cap in HOLD_CAPS
        for quiescent in QUIESCENT_CURRENTS
    ]

    # WRITE TABLE
    with open(args.output, "w") as handle:
        handle.write(
            f"# generated by sizing/{pathlib.Path(__file__).name}, kappa {kappa:.4f} and "
            f"UT {ut * 1e3:.2f} mV ({KAPPA_DEVICE} {KAPPA_CORNER} L={KAPPA_LENGTH:g} from {args.gmid.name})\n"
        )
        handle.write(",".join(COLUMNS) + "\n")
        for point in points:
            handle.write(",".join(format_cell(point[key]) for key in COLUMNS) + "\n")

    print(f"kappa {kappa:.4f}, UT {ut * 1e3:.2f} mV")
    reference = evaluate(*REFERENCE_POINT, kappa, ut)
    print("reference " + describe(reference))
    passing = sorted((point for point in points if point["ok_all"]), key=lambda point: point["noise_total_est_pa"])
    print(f"{len(passing)} of {len(points)} points meet every mark")
    for point in passing:
        print("  " + describe(point))
    print(f"written to {args.output}")


if __name__ == "__main__":
    sys.exit(main())
