import bisect
import dataclasses
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import PchipInterpolator

BOLTZMANN = 1.380649e-23
PERIOD = 100e-6           # 10 kS/s
TRACK = 50e-6             # clock high
HOLD = PERIOD - TRACK
READ_BEFORE_END = 0.5e-6  # as the thd testbench reads a held value
SOURCE_CAPACITANCE = 0.2e-12
SOURCE_RESISTANCE = 1e9
SHIFT_AT = 2.01e-3        # the thd testbench's 18 degree advance
SHIFT = math.pi / 10
TOLERANCE = dict(method="LSODA", rtol=1e-6, atol=1e-9)


class ModelError(Exception):
    pass


@dataclasses.dataclass
class Parameters:
    """Differential quantities: a capacitance is that of one side, a current is i_p - i_n."""

    cs: float                  # summing node, source included
    cx: float                  # plate (class-AB gates, S2, gm1's output) to ground
    ch: float                  # hold capacitor, top plate to summing node
    i0: float                  # class-AB quiescent current of one output device
    vslope: float              # plate voltage per unit of u, 2 n UT
    ibound: float              # current bound of the class-AB stage
    g2out: float               # push current per volt of summing node, at zero current
    g2out_slope: float         # its growth per ampere of push current
    gm1: float
    i1max: float               # gm1's output current limit (slew)
    r1: float                  # gm1's output resistance
    swing: float               # plate voltage beyond which gm1's output leaves saturation
    cxc: float = 0.0           # top plate to ground
    rz: float = 0.0            # plate resistor, plate to top plate; 0 joins the two
    lag_current: tuple = (0.0,)   # held currents of the lag table
    lag_time: tuple = (0.0,)      # gm2's first-order lag at each of them
    charge: tuple = (0.0,)     # S2 plate step, polynomial in the plate voltage, lowest power first
    rsource: float = SOURCE_RESISTANCE
    temperature: float = 300.15
    gamma_track: float = 1.0   # sampled noise of the track loop over kT/C_plate
    knee: float = 2.0          # order of the bound's knee
    creep: float = 0.0         # growth of the bound per volt of plate
    transfer: "Transfer" = None   # measured push current against plate; replaces the law when given
    successor: "Parameters" = None   # the next cell at its own trim code; None for a copy of this one

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def next_cell(self):
        return self if self.successor is None else self.successor


# CLASS-AB STAGE

class Transfer:
    """Push current against plate voltage from a measured table, as the monotonic cubic of Fritsch
    and Carlson through every point. Beyond the table the end slopes carry on."""

    SHORTEST = 8

    def __init__(self, plate, push):
        plate = np.asarray(plate, dtype=float)
        push = np.asarray(push, dtype=float)
        if plate.ndim != 1 or plate.shape != push.shape:
            raise ModelError(f"a class-AB table needs two columns of equal length, found {plate.shape} and {push.shape}")
        if plate.size < self.SHORTEST:
            raise ModelError(f"a class-AB table needs {self.SHORTEST} points or more, found {plate.size}")
        if not (np.all(np.isfinite(plate)) and np.all(np.isfinite(push))):
            raise ModelError("the class-AB table holds a value that is not finite")
        if np.any(np.diff(plate) <= 0):
            raise ModelError("the class-AB table's plate voltages do not rise")
        if np.any(np.diff(push) <= 0):
            raise ModelError("the class-AB table's push current does not rise with the plate voltage")
        self.plate = plate
        self.push = push
        self.slopes = PchipInterpolator(plate, push).derivative()(plate)
        # The integrators call the scalar path at every step, where lists beat numpy.
        self._plate, self._push, self._slopes = plate.tolist(), push.tolist(), self.slopes.tolist()

    def _scalar(self, plate, derivative):
        knots = self._plate
        if plate <= knots[0] or plate >= knots[-1]:
            end = 0 if plate <= knots[0] else -1
            if derivative:
                return self._slopes[end]
            return self._push[end] + self._slopes[end] * (plate - knots[end])
        index = bisect.bisect_right(knots, plate) - 1
        width = knots[index + 1] - knots[index]
        t = (plate - knots[index]) / width
        low, high = self._push[index], self._push[index + 1]
        start, stop = self._slopes[index] * width, self._slopes[index + 1] * width
        if derivative:
            return (6 * (t * t - t) * (low - high) + (3 * t * t - 4 * t + 1) * start
                    + (3 * t * t - 2 * t) * stop) / width
        return ((2 * t ** 3 - 3 * t * t + 1) * low + (t ** 3 - 2 * t * t + t) * start
                + (3 * t * t - 2 * t ** 3) * high + (t ** 3 - t * t) * stop)

    def _evaluate(self, plate, derivative):
        if isinstance(plate, float):
            return self._scalar(plate, derivative)
        values = [self._scalar(float(value), derivative) for value in np.ravel(plate)]
        return np.array(values).reshape(np.shape(plate))

    def __call__(self, plate):
        return self._evaluate(plate, False)

    def slope(self, plate):
        return self._evaluate(plate, True)


def bounded(ideal, bound, knee):
    """ideal / (1 + |ideal/bound|^knee)^(1/knee), written so that a large ratio cannot overflow."""
    ratio = abs(ideal) / bound
    if ratio > 1:
        return math.copysign(bound, ideal) / (1 + ratio ** -knee) ** (1 / knee)
    return ideal / (1 + ratio ** knee) ** (1 / knee)


def classab_law(plate, i0, vslope, ibound, knee=2.0, creep=0.0):
    """I0 (exp(u) - exp(-u)) with u = plate/vslope, limited by a bound that grows by `creep` per volt
    of plate, through a knee of order `knee`. With knee 2 and no creep this is
    ideal / sqrt(1 + (ideal/ibound)^2).

    u is clipped at 60, far beyond the bound, so that a railed plate cannot overflow."""
    if isinstance(plate, float):
        ideal = 2 * i0 * math.sinh(min(60.0, max(-60.0, plate / vslope)))
        return bounded(ideal, ibound * (1 + creep * abs(plate)), knee)
    plate = np.asarray(plate, dtype=float)
    ideal = 2 * i0 * np.sinh(np.clip(plate / vslope, -60.0, 60.0))
    bound = ibound * (1 + creep * np.abs(plate))
    ratio = np.abs(ideal) / bound
    large = np.maximum(ratio, 1.0)
    return np.where(ratio > 1, np.sign(ideal) * bound / (1 + large ** -knee) ** (1 / knee),
                    ideal / (1 + np.minimum(ratio, 1.0) ** knee) ** (1 / knee))


def classab(p, plate):
    """Push current of gm2 against its (lagged) plate voltage: the block run's table where the cell
    has one, else the fitted law. A single plate voltage takes the scalar path, which the integrators
    call at every step."""
    if p.transfer is not None:
        return p.transfer(plate)
    return classab_law(plate, p.i0, p.vslope, p.ibound, p.knee, p.creep)


def classab_slope(p, plate, step=1e-5):
    return (classab(p, plate + step) - classab(p, plate - step)) / (2 * step)


def output_conductance(p, push):
    return p.g2out + p.g2out_slope * abs(push)


def lag(p, push):
    if len(p.lag_time) == 1:
        return p.lag_time[0]
    return float(np.interp(abs(push), p.lag_current, p.lag_time))


def lags(p):
    return max(p.lag_time) > 0


def gate_rate(p, plate, gate):
    """Rate of the lagged gate voltage that drives gm2. A cell without lag leaves it unused."""
    return (plate - gate) / lag(p, classab(p, float(gate))) if lags(p) else 0.0


def push_current(p, plate, gate):
    return classab(p, float(gate if lags(p) else plate))


# FIRST STAGE

def first_stage(p, summing, plate):
    """Current of gm1 into the plates: inverting, saturating, with its output resistance and rails."""
    current = -p.i1max * math.tanh(p.gm1 * summing / p.i1max) - plate / p.r1
    beyond = abs(plate) - p.swing
    if beyond > 0:
        current -= math.copysign(10 * p.gm1 * beyond, plate)
    return current


# NODES
# A cell has a plate x and a top plate c, and one or two cells share a summing node s. The node
# vector is (s, x1, c1, x2, c2).

def capacitances(summing, cells):
    size = 1 + 2 * len(cells)
    matrix = np.zeros((size, size))
    matrix[0, 0] = summing
    for index, p in enumerate(cells):
        plate, top = 1 + 2 * index, 2 + 2 * index
        matrix[plate, plate] += p.cx
        matrix[top, top] += p.ch + p.cxc
        matrix[0, 0] += p.ch
        matrix[0, top] -= p.ch
        matrix[top, 0] -= p.ch
    return matrix


def free_nodes(cells):
    """Columns that map the free node voltages onto the node vector. With RZ = 0 the top plate is
    the plate itself, and the two share one free voltage."""
    columns = [np.eye(1 + 2 * len(cells))[:, 0]]
    for index, p in enumerate(cells):
        plate, top = np.eye(1 + 2 * len(cells))[:, [1 + 2 * index, 2 + 2 * index]].T
        columns += [plate, top] if p.rz > 0 else [plate + top]
    return np.array(columns).T


def plate_resistor_current(p, plate, top):
    return (plate - top) / p.rz if p.rz > 0 else 0.0


def rate_matrix(cells, summing_capacitance):
    """Maps the currents into the nodes onto dv/dt of the node vector, and charges onto voltages."""
    columns = free_nodes(cells)
    reduced = columns.T @ capacitances(summing_capacitance, cells) @ columns
    return columns @ np.linalg.inv(reduced) @ columns.T


def share_charge(cells, before, after, voltages):
    """Node voltages once the summing-node capacitance has changed from `before` to `after` at
    constant charge on every node, as when a switch joins a node at zero voltage or leaves it."""
    return rate_matrix(cells, after) @ (capacitances(before, cells) @ voltages)


# TRACK
# The state is (s, x, c, w) with w the lagged gate voltage of gm2.

def track_rates(p, source):
    nodes = rate_matrix([p], p.cs)

    def rates(time, state):
        summing, plate, top, gate = state
        push = push_current(p, plate, gate)
        resistor = plate_resistor_current(p, plate, top)
        currents = np.array([
            source(time) - summing / p.rsource + push + output_conductance(p, push) * summing,
            first_stage(p, summing, plate) - resistor,
            resistor,
        ])
        return np.append(nodes @ currents, gate_rate(p, plate, gate))
    return rates


def track(p, state, source, start):
    solution = solve_ivp(track_rates(p, source), (start, start + TRACK), state, **TOLERANCE)
    if not solution.success:
        raise ModelError(f"track from {start * 1e6:.0f} us: {solution.message}")
    return solution.y[:, -1]


# HOLD
# The held cell's summing node joins the next cell's, which tracks. The state is
# (s, x, c, x_next, c_next, w, w_next): the held cell's plate floats behind S2 and follows s through
# CH and RZ, and both class-AB stages push into s.

def hold_summing_capacitance(p):
    """Both cells' summing nodes without the source, which S1 leaves behind."""
    return (p.cs - SOURCE_CAPACITANCE) + (p.next_cell().cs - SOURCE_CAPACITANCE)


def hold_rates(p):
    following = p.next_cell()
    nodes = rate_matrix([p, following], hold_summing_capacitance(p))

    def rates(time, state):
        summing, plate, top, next_plate, next_top, gate, next_gate = state
        push = push_current(p, plate, gate)
        next_push = push_current(following, next_plate, next_gate)
        resistor = plate_resistor_current(p, plate, top)
        next_resistor = plate_resistor_current(following, next_plate, next_top)
        currents = np.array([
            push + output_conductance(p, push) * summing
            + next_push + output_conductance(following, next_push) * summing,
            -resistor,
            resistor,
            first_stage(following, summing, next_plate) - next_resistor,
            next_resistor,
        ])
        return np.concatenate([nodes @ currents,
                               [gate_rate(p, plate, gate), gate_rate(following, next_plate, next_gate)]])
    return rates


def held_current(p, state, rate):
    """The held cell's current into the next cell, as the thd testbench's ammeter reads it: its push
    current less what charges its own summing node and hold capacitor."""
    summing, plate, top, gate = state[0], state[1], state[2], state[5]
    push = push_current(p, plate, gate)
    charging = (p.cs - SOURCE_CAPACITANCE) * rate[0] + p.ch * (rate[0] - rate[2])
    return push + output_conductance(p, push) * summing - charging


def charge_step(p, plate):
    return float(np.polynomial.polynomial.polyval(plate, p.charge))


def start_hold(p, cell, next_cell):
    """Joins the held cell (s, x, c, w) to the next cell's plates (x, c, w) once S2 has dropped its
    charge on the plate and its top plate."""
    summing, plate, top, gate = cell
    step = charge_step(p, plate)
    following = p.next_cell()
    held = capacitances(p.cs - SOURCE_CAPACITANCE, [p]) @ [summing, plate + step, top + step]
    tracking = capacitances(following.cs - SOURCE_CAPACITANCE, [following]) @ [0.0, next_cell[0], next_cell[1]]
    charges = np.concatenate([[held[0] + tracking[0]], held[1:], tracking[1:]])
    nodes = rate_matrix([p, following], hold_summing_capacitance(p)) @ charges
    return np.concatenate([nodes, [gate, next_cell[2]]])


def hold(p, state, start=0.0, points=None):
    """Integrates one hold from its joined state. Returns the final state, the held current read
    0.5 us before the end, and, with `points`, times and held currents through the hold."""
    rates = hold_rates(p)
    read = start + HOLD - READ_BEFORE_END
    times = [read] if points is None else sorted(set(np.linspace(start, start + HOLD, points)) | {read})
    solution = solve_ivp(rates, (start, start + HOLD), state, t_eval=times, **TOLERANCE)
    if not solution.success:
        raise ModelError(f"hold from {start * 1e6:.0f} us: {solution.message}")
    currents = np.array([held_current(p, column, rates(time, column))
                         for time, column in zip(solution.t, solution.y.T)])
    value = float(currents[list(solution.t).index(read)])
    trace = (solution.t, currents) if points is not None else None
    return solution.y[:, -1], value, trace


def end_hold(p, state):
    """The held cell leaves the next cell and rejoins its source at zero. The next cell holds into
    the termination at zero, and its plate and top plate share their charge through its hold."""
    summing, plate, top, next_plate, next_top, gate, next_gate = state
    cell = share_charge([p], p.cs - SOURCE_CAPACITANCE, p.cs, np.array([summing, plate, top]))
    following = p.next_cell()
    step = charge_step(following, next_plate)
    settled = (following.cx * (next_plate + step) + (following.ch + following.cxc) * (next_top + step)
               - following.ch * summing) / (following.cx + following.ch + following.cxc)
    return np.append(cell, gate), np.array([settled, settled, settled])


# RECORDS

def record(p, amplitude, frequency=1e3, periods=30, skip=10, shift_at=SHIFT_AT, held_input=False):
    """Held values of a sampled sine and their input phases, as the thd testbench takes them.

    The sine runs through every track and is advanced by 18 degrees at shift_at. With held_input
    each track sees the value at its end instead, as from a sampled source."""
    def phase(time):
        return 2 * math.pi * frequency * time + (SHIFT if time > shift_at else 0.0)

    def source(time):
        return amplitude * math.sin(phase(time))

    cell = np.zeros(4)
    next_cell = np.zeros(3)
    phases, held = [], []
    for index in range(periods):
        start = PERIOD * index + TRACK
        if held_input:
            value = source(start + TRACK)
            cell = track(p, cell, lambda time: value, start)
        else:
            cell = track(p, cell, source, start)
        state, value, _ = hold(p, start_hold(p, cell, next_cell), start + TRACK)
        cell, next_cell = end_hold(p, state)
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


def limit_gap(thd, limit):
    """Distance of a THD from its limit in dB, a magnitude."""
    if not math.isfinite(thd):
        raise ModelError("the THD at the limit is not a number")
    return abs(thd - limit)


def refine_crossing(thd_at, amplitudes, thd, limit, steps):
    """Halves the bracket of the first crossing `steps` times, in dB of amplitude, and returns every
    amplitude and THD with the interpolated crossing."""
    amplitudes = list(np.asarray(amplitudes, dtype=float))
    thd = list(np.asarray(thd, dtype=float))
    crossing(amplitudes, thd, limit)
    for _ in range(steps):
        upper = next(index for index, value in enumerate(thd) if value >= limit)
        middle = math.sqrt(amplitudes[upper - 1] * amplitudes[upper])
        amplitudes.insert(upper, middle)
        thd.insert(upper, thd_at(middle))
    return np.array(amplitudes), np.array(thd), crossing(amplitudes, thd, limit)


# LINEAR LOOP
# Track loop with the input as the only source, gm1 and gm2 linear and gm2 lagging by 1/(1 + s tau).

def loop_polynomial(p, gm2, tau=0.0):
    """Characteristic polynomial of the track loop, highest power first:
    (1 + s tau)(s^3 RZ Cx B + s^2 A + s CH gm1) + s gm2 (gm1 RZ (CH + Cxc) - CH) + gm1 gm2, with
    A = Cs (Cx + CH + Cxc) + CH (Cx + Cxc) and B = Cs (CH + Cxc) + CH Cxc."""
    area = p.cs * (p.cx + p.ch + p.cxc) + p.ch * (p.cx + p.cxc)
    volume = p.cs * (p.ch + p.cxc) + p.ch * p.cxc
    loop = np.polymul([tau, 1.0], [p.rz * p.cx * volume, area, p.ch * p.gm1, 0.0])
    return np.trim_zeros(np.polyadd(loop, [gm2 * (p.gm1 * p.rz * (p.ch + p.cxc) - p.ch), p.gm1 * gm2]), "f")


def closed_loop(p, gm2, frequency, tau=0.0):
    """Held current over input current in track at each frequency, from the node equations
    s C v = J v + (i_in, 0, 0) with the plates joined where RZ = 0."""
    conductance = 1 / p.rz if p.rz > 0 else 0.0
    columns = free_nodes([p])
    capacitance = capacitances(p.cs, [p])
    result = []
    for value in np.atleast_1d(frequency):
        s = 2j * math.pi * value
        drive = gm2 / (1 + s * tau)
        jacobian = np.array([[0, drive, 0], [-p.gm1, -conductance, conductance], [0, conductance, -conductance]])
        reduced = columns.T @ (s * capacitance - jacobian) @ columns
        nodes = columns @ np.linalg.solve(reduced, columns.T @ np.array([1.0, 0.0, 0.0]))
        result.append(drive * nodes[1])
    return np.array(result)


# NOISE ESTIMATE

def plate_share(p):
    """Part of a summing-node move that the plate follows once S2 is open."""
    return p.ch / (p.ch + p.cx + p.cxc)


def plate_capacitance(p):
    return p.cx + p.cxc + p.ch * p.cs / (p.ch + p.cs)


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
    """Difference of two cells' gm1 input noise over gm1/(Cx + Cxc + CH||Cs), in plate volts squared.

    input_density is gm1's input-referred noise in V^2/Hz."""
    corner = p.gm1 / (2 * math.pi * plate_capacitance(p))
    shaped = np.asarray(input_density) / (1 + (np.asarray(frequency) / corner) ** 2)
    return 2 * plate_share(p) ** 2 * integrate(frequency, shaped)


def hold_noise_power(p, frequency, output_density):
    """Noise current of gm2 in hold, read by the next cell's track loop at zero current, in A^2."""
    following = p.next_cell()
    gm2 = float(classab_slope(following, 0.0))
    gain = np.abs(closed_loop(following, gm2, frequency, lag(following, 0.0))) ** 2
    return integrate(frequency, np.asarray(output_density) * gain)
