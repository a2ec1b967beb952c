"""Linear network with a stepped switch"""

import math

import numpy as np
from scipy.linalg import expm

from model.classe import ModelError

SAMPLES_PER_SEGMENT = 256
GROUND = "0"
KINDS = ("R", "L", "C", "V", "S")


class Network:
    def __init__(self, elements):
        """elements: (kind, name, node_a, node_b, value); kind S is the switch, value unused."""
        self.elements = []
        names = set()
        for kind, name, node_a, node_b, value in elements:
            if kind not in KINDS:
                raise ModelError(f"element {name}: unknown kind {kind}")
            if name in names:
                raise ModelError(f"element {name} appears twice")
            if kind in "RLC" and not (value > 0 and math.isfinite(value)):
                raise ModelError(f"element {name}: value {value} must be positive and finite")
            names.add(name)
            self.elements.append((kind, name, node_a, node_b, value))
        switches = [e for e in self.elements if e[0] == "S"]
        if len(switches) != 1:
            raise ModelError(f"the network needs exactly one switch, not {len(switches)}")
        nodes = sorted({n for e in self.elements for n in e[2:4]} - {GROUND})
        self.node = {n: i for i, n in enumerate(nodes)}
        self.states = [e for e in self.elements if e[0] in "LC"]
        self.sources = [e for e in self.elements if e[0] in "CV"]
        self.count = len(self.states)

    def element(self, name):
        for e in self.elements:
            if e[1] == name:
                return e
        raise ModelError(f"no element {name}")

    def _stamp(self, matrix, a, b, admittance):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x != GROUND and y != GROUND:
                matrix[self.node[x], self.node[y]] += sign * admittance

    # resistive solve with the states as sources
    def _solve(self, g_switch):
        """Node voltages and source currents for each state set to one and for the DC sources."""
        nodes, sources = len(self.node), len(self.sources)
        size = nodes + sources
        matrix = np.zeros((size, size))
        columns = self.count + 1
        rhs = np.zeros((size, columns))

        for kind, name, a, b, value in self.elements:
            if kind == "R":
                self._stamp(matrix, a, b, 1.0 / value)
            elif kind == "S":
                self._stamp(matrix, a, b, g_switch)
        for index, (kind, name, a, b, value) in enumerate(self.sources):
            row = nodes + index
            for node, sign in ((a, 1.0), (b, -1.0)):
                if node != GROUND:
                    matrix[self.node[node], row] += sign
                    matrix[row, self.node[node]] += sign
            if kind == "C":
                rhs[row, self.states.index(self.sources[index])] = 1.0
            else:
                rhs[row, self.count] = value
        for index, (kind, name, a, b, value) in enumerate(self.states):
            if kind == "L":
                # the inductor's current leaves node a and enters node b
                if a != GROUND:
                    rhs[self.node[a], index] -= 1.0
                if b != GROUND:
                    rhs[self.node[b], index] += 1.0
        if np.linalg.cond(matrix) > 1e14:
            raise ModelError("the resistive network is singular (a capacitor loop or an inductor cut set)")
        return np.linalg.solve(matrix, rhs)

    def _voltage(self, solution, node):
        return np.zeros(solution.shape[1]) if node == GROUND else solution[self.node[node]]

    def probes(self, g_switch):
        """Rows that map [states, 1] to each element's voltage (a to b) and current (a to b)."""
        solution = self._solve(g_switch)
        nodes = len(self.node)
        voltage, current = {}, {}
        for kind, name, a, b, value in self.elements:
            voltage[name] = self._voltage(solution, a) - self._voltage(solution, b)
            if kind == "R":
                current[name] = voltage[name] / value
            elif kind == "S":
                current[name] = voltage[name] * g_switch
            elif kind == "L":
                row = np.zeros(self.count + 1)
                row[self.states.index((kind, name, a, b, value))] = 1.0
                current[name] = row
            else:
                # the MNA current of a source flows from a to b through it
                current[name] = solution[nodes + self.sources.index((kind, name, a, b, value))]
        return voltage, current

    def ac_power(self, frequency, inject, load, g_switch):
        """Power in resistor load for 1 A amplitude injected into node inject, DC sources at AC ground."""
        omega = 2 * math.pi * frequency
        size = len(self.node)
        matrix = np.zeros((size, size), dtype=complex)
        for kind, name, a, b, value in self.elements:
            if kind == "R":
                y = 1 / value
            elif kind == "S":
                y = g_switch
            elif kind == "L":
                y = 1 / (1j * omega * value)
            elif kind == "C":
                y = 1j * omega * value
            else:
                continue
            self._stamp(matrix, a, b, y)

        # source terminals held at AC ground
        for kind, name, a, b, value in self.elements:
            if kind == "V":
                for node in (a, b):
                    if node != GROUND:
                        matrix[self.node[node]] = 0
                        matrix[self.node[node], self.node[node]] = 1
        rhs = np.zeros(size, dtype=complex)
        rhs[self.node[inject]] = 1.0
        voltages = np.linalg.solve(matrix, rhs)
        kind, name, a, b, value = self.element(load)
        across = (voltages[self.node[a]] if a != GROUND else 0) - (voltages[self.node[b]] if b != GROUND else 0)
        return abs(across) ** 2 / (2 * value)

    def state_matrix(self, probes):
        """Augmented state matrix of d[x, 1]/dt = M [x, 1] from a segment's probe rows."""
        voltage, current = probes
        augmented = np.zeros((self.count + 1, self.count + 1))
        for index, (kind, name, a, b, value) in enumerate(self.states):
            augmented[index] = (current[name] if kind == "C" else voltage[name]) / value
        return augmented


def periodic_state(network, propagators):
    """State at t = 0 that repeats after the segments' propagators, in order.

    Each segment is linear and time-invariant, so its matrix exponential is exact, and the
    product over the period maps the start state onto itself.
    """
    monodromy = np.eye(network.count + 1)
    for propagator in propagators:
        monodromy = propagator @ monodromy
    system = np.eye(network.count) - monodromy[:-1, :-1]
    if np.linalg.cond(system) > 1e13:
        raise ModelError("no unique periodic state (an undamped loop in the network)")
    start = np.linalg.solve(system, monodromy[:-1, -1])
    return np.append(start, 1.0)


def trajectory(step, state, samples):
    """The state after 0 to samples steps, doubling the run of known states with each matrix product."""
    grid = state[np.newaxis, :]
    power = step
    while len(grid) <= samples:
        grid = np.vstack([grid, grid @ power.T])
        power = power @ power
    return grid[:samples + 1]


def steady_state(network, segments, samples=SAMPLES_PER_SEGMENT):
    """Periodic waveforms over the segments (span, switch conductance): time, states and probe rows."""
    probes = [network.probes(g) for _, g in segments]
    steps = [expm(network.state_matrix(rows) * (span / samples)) for (span, _), rows in zip(segments, probes)]

    # a segment's propagator is its sample step to the power of the samples, which saves an expm
    state = periodic_state(network, [np.linalg.matrix_power(step, samples) for step in steps])
    times, states = [], []
    offset = 0.0
    for (span, _), step in zip(segments, steps):
        grid = trajectory(step, state, samples)
        times.append(offset + np.linspace(0.0, span, samples + 1))
        states.append(grid)
        state = grid[-1]
        offset += span
    return Waveforms(network, times, states, probes, offset)


class Waveforms:
    def __init__(self, network, times, states, probes, period):
        self.network = network
        self.times, self.states, self.probes, self.period = times, states, probes, period

    def voltage(self, name):
        return [s @ p[0][name] for s, p in zip(self.states, self.probes)]

    def current(self, name):
        return [s @ p[1][name] for s, p in zip(self.states, self.probes)]

    def mean(self, values):
        return sum(np.trapezoid(v, t) for t, v in zip(self.times, values)) / self.period

    def power(self, name):
        """Mean power absorbed by an element (delivered, for a source, with a minus sign)."""
        return self.mean([v * i for v, i in zip(self.voltage(name), self.current(name))])

    def fundamental(self, values):
        """Complex amplitude of the component at the switching frequency, 1 / period."""
        omega = 2 * math.pi / self.period
        return 2 * self.mean([v * np.exp(-1j * omega * t) for t, v in zip(self.times, values)])

    def fundamental_power(self, name):
        """Power of the fundamental in a resistor, as the benches count output power."""
        kind, _, _, _, value = self.network.element(name)
        if kind != "R":
            raise ModelError(f"{name} is no resistor, so it has no fundamental power")
        return abs(self.fundamental(self.voltage(name))) ** 2 / (2 * value)

    def joined(self, values):
        return np.concatenate([t[:-1] for t in self.times]), np.concatenate([v[:-1] for v in values])

