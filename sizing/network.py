import math
from dataclasses import dataclass, field

import numpy as np


class NetworkError(ValueError):
    pass


@dataclass
class Network:
    """Linear small-signal network of conductances, capacitances and transconductances."""

    nodes: dict = field(default_factory=dict)
    conductances: list = field(default_factory=list)
    capacitances: list = field(default_factory=list)
    transconductances: list = field(default_factory=list)

    def node(self, name):
        if name == "0":
            return None
        if name not in self.nodes:
            self.nodes[name] = len(self.nodes)
        return self.nodes[name]

    def conductance(self, a, b, value):
        self._check(value)
        self.conductances.append((self.node(a), self.node(b), value))

    def capacitance(self, a, b, value):
        self._check(value)
        self.capacitances.append((self.node(a), self.node(b), value))

    def transconductance(self, out, back, plus, minus, value):
        """Current value * (v(plus) - v(minus)) leaving node out and entering node back."""
        self._check(value)
        self.transconductances.append(
            (self.node(out), self.node(back), self.node(plus), self.node(minus), value))

    def mos(self, drain, gate, source, bulk, small):
        """Small-signal MOSFET. Drain current gm vgs + gds vds + gmb vbs, for either polarity."""
        self.transconductance(drain, source, gate, source, small.gm)
        self.transconductance(drain, source, bulk, source, small.gmb)
        self.conductance(drain, source, small.gds)
        self.capacitance(gate, source, small.cgs)
        self.capacitance(gate, drain, small.cgd)
        self.capacitance(drain, bulk, small.cdb)
        self.capacitance(source, bulk, small.csb)

    @staticmethod
    def _check(value):
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise NetworkError(f"element value {value!r}")

    def matrices(self):
        size = len(self.nodes)
        if size == 0:
            raise NetworkError("empty network")
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for matrix, elements in ((g, self.conductances), (c, self.capacitances)):
            for a, b, value in elements:
                for i, j, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
                    if i is not None and j is not None:
                        matrix[i, j] += sign * value
        for out, back, plus, minus, value in self.transconductances:
            for row, row_sign in ((out, 1), (back, -1)):
                if row is None:
                    continue
                for column, column_sign in ((plus, 1), (minus, -1)):
                    if column is not None:
                        g[row, column] += row_sign * column_sign * value
        return g, c

    def capacitance_at(self, name):
        """Every capacitance that touches a node, to any other node."""
        index = self.nodes[name]
        return sum(value for a, b, value in self.capacitances if index in (a, b) and a != b)

    def solve(self, frequencies, drive, probe):
        """Node voltage at probe for 1 V forced at node drive, at each frequency in Hz."""
        g, c = self.matrices()
        if drive not in self.nodes or probe not in self.nodes:
            raise NetworkError(f"no node {drive} or {probe}")
        forced = self.nodes[drive]
        keep = [index for index in range(len(self.nodes)) if index != forced]
        result = []
        for frequency in np.atleast_1d(frequencies):
            y = g + 2j * math.pi * frequency * c
            right = -y[np.ix_(keep, [forced])][:, 0]
            voltages = np.linalg.solve(y[np.ix_(keep, keep)], right)
            full = np.zeros(len(self.nodes), dtype=complex)
            full[keep] = voltages
            full[forced] = 1.0
            result.append(full[self.nodes[probe]])
        return np.array(result)


def log_grid(start, stop, per_decade):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return np.logspace(math.log10(start), math.log10(stop), count)


def sweep(solve, frequencies, passes=2, points=16):
    """Frequencies and the response that solve gives at them, with points added about every local
    peak of the magnitude. A resonance narrower than the grid would otherwise be read at the height
    of the grid points beside it, and a peak above 1 could pass unseen between two of them."""
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(solve(frequencies))
    for _ in range(passes):
        magnitude = np.abs(response)
        peaks = np.nonzero((magnitude[1:-1] > magnitude[:-2]) & (magnitude[1:-1] >= magnitude[2:]))[0] + 1
        if len(peaks) == 0:
            break
        extra = np.unique(np.concatenate([np.geomspace(frequencies[k - 1], frequencies[k + 1], points + 2)[1:-1]
                                          for k in peaks]))
        extra = extra[~np.isin(extra, frequencies)]
        frequencies = np.concatenate([frequencies, extra])
        response = np.concatenate([response, np.asarray(solve(extra))])
        order = np.argsort(frequencies, kind="stable")
        frequencies, response = frequencies[order], response[order]
    return frequencies, response


def unity_crossing(frequencies, loop):
    """Frequency where |loop| falls through 1, and the phase margin there, in degrees.

    loop is the loop gain itself, positive at DC for negative feedback. A local loop may start
    below 1 and rise through it first. A loop that falls through 1 more than once has no single
    margin and is refused, as the benches refuse it."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if not (np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise NetworkError("loop gain is not finite")
    if not loop[0].real > 0:
        raise NetworkError(f"loop gain {loop[0]:.4g} at the first point is not negative feedback")
    falling = np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]
    if len(falling) == 0:
        raise NetworkError("loop gain never falls through 1 inside the sweep")
    if len(falling) > 1:
        crossings = ", ".join(f"{frequencies[k + 1] / 1e6:.4g}" for k in falling)
        raise NetworkError(f"loop gain falls through 1 more than once, near {crossings} MHz")
    if np.any(magnitude[falling[-1] + 1:] > 1):
        raise NetworkError("loop gain rises above 1 again after its last crossing")
    k = falling[-1] + 1
    x0, x1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
    y0, y1 = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    share = y0 / (y0 - y1)
    crossing = 10 ** (x0 + share * (x1 - x0))
    at = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return crossing, 180.0 + at


def bandwidth(frequencies, response):
    """First frequency where |response| falls 3 dB under its first point."""
    magnitude = np.abs(response)
    if not np.all(np.isfinite(magnitude)):
        raise NetworkError("response is not finite")
    target = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude <= target)[0]
    if len(below) == 0:
        raise NetworkError("response does not fall 3 dB inside the sweep")
    k = below[0]
    if k == 0:
        raise NetworkError("response starts below its own -3 dB point")
    x0, x1 = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
    share = (magnitude[k - 1] - target) / (magnitude[k - 1] - magnitude[k])
    return 10 ** (x0 + share * (x1 - x0))


def modes(network):
    """Natural frequencies of the network in rad/s, from C dv/dt + G v = 0."""
    g, c = network.matrices()
    return np.linalg.eigvals(-np.linalg.solve(c, g))


def fastest_growth(network):
    """Largest real part among the modes, against the tolerance of the eigenvalue solution."""
    values = modes(network)
    growth = float(values.real.max())
    return growth if growth > 1e-9 * np.abs(values).max() else 0.0


def step_response(network, charges, probe, times):
    """Voltage at probe after charge is placed on nodes at t = 0, by the network's modes."""
    g, c = network.matrices()
    q = np.zeros(len(network.nodes))
    for name, charge in charges.items():
        q[network.nodes[name]] = charge
    start = np.linalg.solve(c, q)
    system = -np.linalg.solve(c, g)
    values, vectors = np.linalg.eig(system)
    if np.any(values.real > 1e-9 * np.abs(values).max()):
        raise NetworkError("the network has a mode in the right half plane")
    if np.linalg.cond(vectors) > 1e10:
        # repeated modes leave no eigenvector basis, so the trapezoidal rule takes over
        return _stepped(system, start, network.nodes[probe], times)
    weights = np.linalg.solve(vectors, start)
    row = vectors[network.nodes[probe]] * weights
    return np.real(np.exp(np.outer(times, values)) @ row)


def _stepped(system, start, index, times, substeps=256):
    wave = [start[index]]
    state = start.copy()
    identity = np.eye(len(state))
    cache = {}
    for begin, end in zip(times[:-1], times[1:]):
        key = round((end - begin) / substeps, 30)
        if key not in cache:
            step = (end - begin) / substeps
            single = np.linalg.solve(identity - step / 2 * system, identity + step / 2 * system)
            cache[key] = np.linalg.matrix_power(single, substeps)
        state = cache[key] @ state
        wave.append(state[index])
    return np.array(wave)


def settling_time(times, wave, final, step, accuracy):
    """Last time at which the wave is outside accuracy * step of its final value."""
    if step == 0 or not (math.isfinite(step) and math.isfinite(final) and np.all(np.isfinite(wave))):
        raise NetworkError("no step to settle")
    outside = np.nonzero(np.abs(wave - final) > accuracy * abs(step))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise NetworkError("wave has not settled by the end of the time grid")
    return times[last + 1]
