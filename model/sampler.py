import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
PERIOD = 100e-6           # 10 kS/s
TRACK = 50e-6             # clock high
SOURCE_CAPACITANCE = 0.2e-12
SOURCE_RESISTANCE = 1e9
SHIFT_AT = 2.01e-3        # the thd testbench's 18 degree advance
SHIFT = math.pi / 10


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Differential quantities: a capacitance is that of one side, a current is i_p - i_n."""

    cs: float                  # summing node, source included
    cx: float                  # plate to ground
    ch: float                  # hold capacitor, plate to summing node
    i0: float                  # class-AB quiescent current of one output device
    vslope: float              # plate voltage per unit of u, 2 n UT
    ibound: float              # current bound of the class-AB stage
    g2out: float               # push current per volt of summing node, at zero current
    g2out_slope: float         # its growth per ampere of push current
    gm1: float
    i1max: float               # gm1's output current limit (slew)
    r1: float                  # gm1's output resistance
    swing: float               # plate voltage beyond which gm1's output leaves saturation
    charge: tuple = (0.0,)     # S2 plate step, polynomial in the plate voltage, lowest power first
    table_current: np.ndarray = None   # input current of a tracking cell
    table_sum: np.ndarray = None       # its summing-node voltage
    table_pin: np.ndarray = None       # its input pin voltage
    rsource: float = SOURCE_RESISTANCE
    temperature: float = 300.15
    gamma_track: float = 1.0   # sampled noise of the track loop over kT/C_plate

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


# CLASS-AB STAGE

def classab(p, plate):
    """Push current of gm2: I0 (exp(u) - exp(-u)) with u = plate/vslope, limited by the bound.

    u is clipped at 60, far beyond the bound, so that a railed plate cannot overflow."""
    ideal = 2 * p.i0 * np.sinh(np.clip(np.asarray(plate) / p.vslope, -60.0, 60.0))
    return ideal / np.sqrt(1 + (ideal / p.ibound) ** 2)


def classab_slope(p, plate, step=1e-5):
    return (classab(p, plate + step) - classab(p, plate - step)) / (2 * step)


def output_conductance(p, push):
    return p.g2out + p.g2out_slope * abs(push)


# FIRST STAGE

def first_stage(p, summing, plate):
    """Current of gm1 into the plates: inverting, saturating, with its output resistance and rails."""
    current = -p.i1max * math.tanh(p.gm1 * summing / p.i1max) - plate / p.r1
    beyond = abs(plate) - p.swing
    if beyond > 0:
        current -= math.copysign(10 * p.gm1 * beyond, plate)
    return current


# TRACK

def loop_matrix(p):
    return np.array([[p.cs + p.ch, -p.ch], [-p.ch, p.cx + p.ch]])


def track(p, summing, plate, source, start):
    """Both loop nodes through one track; source(t) is the input current."""
    inverse = np.linalg.inv(loop_matrix(p))

    def derivatives(time, state):
        vs, vx = state
        push = float(classab(p, vx)) + output_conductance(p, 0.0) * vs
        into_sum = source(time) - vs / p.rsource + push
        into_plate = first_stage(p, vs, vx)
        return inverse @ np.array([into_sum, into_plate])

    solution = solve_ivp(derivatives, (start, start + TRACK), [summing, plate], method="LSODA",
                         rtol=1e-6, atol=[1e-9, 1e-9])
    if not solution.success:
        raise ModelError(f"track from {start * 1e6:.0f} us: {solution.message}")
    return solution.y[0, -1], solution.y[1, -1]


# HOLD

def charge_step(p, plate):
    return float(np.polynomial.polynomial.polyval(plate, p.charge))


def tracking_node(p, current, table):
    if p.table_current is None:
        return 0.0
    return float(np.interp(current, p.table_current, table))


def switch_resistance(p, current):
    """Resistance of four S1 gates from a tracking cell's pin and summing node; S3 is alike."""
    if p.table_current is None or abs(current) < 1e-12:
        return 0.0
    drop = tracking_node(p, current, p.table_pin) - tracking_node(p, current, p.table_sum)
    return drop / current


def hold(p, summing, plate):
    """Held current, and the summing-node and plate voltages through the hold.

    S2 drops its charge on the plates. The summing node then joins the next cell's, which tracks
    the held current, through this cell's S3 and the next cell's S1, and the plate follows it by
    CH/(CH+Cx)."""
    plate = plate + charge_step(p, plate)
    share = p.ch / (p.ch + p.cx)
    push = float(classab(p, plate))
    for _ in range(4):
        node = tracking_node(p, push, p.table_pin) + push * switch_resistance(p, push)
        held_plate = plate + share * (node - summing)
        push = float(classab(p, held_plate)) + output_conductance(p, push) * node
    return push, node, held_plate


# RECORDS

def record(p, amplitude, frequency=1e3, periods=30, skip=10, shift_at=SHIFT_AT, held_input=False):
    """Held values of a sampled sine and their input phases, as the thd testbench takes them.

    The sine runs through every track and is advanced by 18 degrees at shift_at. With held_input
    each track sees the value at its end instead, as from a sampled source."""
    def phase(time):
        return 2 * math.pi * frequency * time + (SHIFT if time > shift_at else 0.0)

    def source(time):
        return amplitude * math.sin(phase(time))

    summing, plate = 0.0, 0.0
    phases, held = [], []
    for index in range(periods):
        start = PERIOD * index + TRACK
        if held_input:
            value = source(start + TRACK)
            summing, plate = track(p, summing, plate, lambda time: value, start)
        else:
            summing, plate = track(p, summing, plate, source, start)
        value, node, plate = hold(p, summing, plate)
        summing = node * (1 - SOURCE_CAPACITANCE / p.cs)
        if index >= skip:
            phases.append(phase(start + TRACK))
            held.append(value)
    return np.array(phases), np.array(held)


def long_record(p, amplitude, frequency=1e3, periods=20):
    """Last sine period before and after the advance of a record of `periods` periods."""
    samples = int(round(1 / (frequency * PERIOD)))
    half = periods // 2 * samples
    phases, held = record(p, amplitude, frequency, periods=2 * half, skip=0,
                          shift_at=(half + 0.5) * PERIOD)
    keep = np.r_[half - samples:half, 2 * half - samples:2 * half]
    return phases[keep], held[keep]


def crossing(amplitudes, thd, limit):
    """Lowest amplitude at which thd (dB) reaches limit, interpolated in dB of amplitude."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    thd = np.asarray(thd, dtype=float)
    if thd[0] >= limit:
        raise ModelError(f"THD is {thd[0]:.1f} dB already at {amplitudes[0] * 1e9:.2f} nA")
    above = np.flatnonzero(thd >= limit)
    if above.size == 0:
        raise ModelError(f"THD stays below {limit} dB up to {amplitudes[-1] * 1e9:.1f} nA")
    upper = above[0]
    lower = upper - 1
    low, high = 20 * np.log10(amplitudes[lower]), 20 * np.log10(amplitudes[upper])
    weight = (limit - thd[lower]) / (thd[upper] - thd[lower])
    return 10 ** ((low + weight * (high - low)) / 20)


# LINEAR LOOP

def loop_polynomial(p, gm2):
    """Denominator of the track loop, s^2 A + s CH (gm1 - gm2) + gm1 gm2, highest power first."""
    area = p.cs * p.cx + p.ch * (p.cs + p.cx)
    return np.array([area, p.ch * (p.gm1 - gm2), p.gm1 * gm2])


def closed_loop(p, gm2, frequency):
    """Held current over input current in track at each frequency."""
    s = 2j * math.pi * np.asarray(frequency)
    return p.gm1 * gm2 / np.polyval(loop_polynomial(p, gm2), s)


# NOISE ESTIMATE

def plate_capacitance(p):
    return p.cx + p.ch * p.cs / (p.ch + p.cs)


def sampled_noise_power(p):
    """kT/C of the plates with the track loop's own noise factor, in plate volts squared."""
    return p.gamma_track * BOLTZMANN * p.temperature / plate_capacitance(p)


def integrate(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)):
        raise ModelError("a noise spectrum needs rising frequencies and finite values")
    return float(np.trapezoid(density, frequency))


def gm1_share_power(p, frequency, input_density):
    """Difference of two cells' gm1 input noise over gm1/(Cx + CH||Cs), in plate volts squared.

    input_density is gm1's input-referred noise in V^2/Hz."""
    corner = p.gm1 / (2 * math.pi * plate_capacitance(p))
    shaped = np.asarray(input_density) / (1 + (np.asarray(frequency) / corner) ** 2)
    share = p.ch / (p.ch + p.cx)
    return 2 * share ** 2 * integrate(frequency, shaped)


def hold_noise_power(p, frequency, output_density):
    """Noise current of gm2 in hold, read by the next cell's track loop, in A^2."""
    gm2 = float(classab_slope(p, 0.0))
    gain = np.abs(closed_loop(p, gm2, frequency)) ** 2
    return integrate(frequency, np.asarray(output_density) * gain)
