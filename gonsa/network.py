import math

import numpy as np

GROUND = "0"
ELECTRON = 1.602176634e-19


class NetworkError(Exception):
    pass


def stamp(matrix, rows, columns, value):
    """Add value between a pair of rows and a pair of columns, the second of each with the sign turned;
    ground, as None, takes no place."""
    for row, sign_row in zip(rows, (1, -1)):
        if row is None:
            continue
        for column, sign_column in zip(columns, (1, -1)):
            if column is not None:
                matrix[row, column] += sign_row * sign_column * value


class Network:
    """A linear small-signal network of conductances, capacitances and transconductances, solved by nodes."""

    def __init__(self):
        self.nodes = {}
        self.conductances = []
        self.capacitances = []
        self.sources = []

    def node(self, name):
        if name == GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def conductance(self, a, b, value):
        self.conductances.append((self.node(a), self.node(b), float(value)))

    def resistor(self, a, b, ohms):
        if not ohms > 0:
            raise NetworkError(f"a resistor between {a} and {b} must be positive, not {ohms:g} Ohm")
        self.conductance(a, b, 1.0 / ohms)

    def capacitance(self, a, b, value):
        self.capacitances.append((self.node(a), self.node(b), float(value)))

    def transconductance(self, out_from, out_to, control_plus, control_minus, value):
        """A current value * (v(control_plus) - v(control_minus)) flowing from out_from to out_to through the source."""
        self.sources.append((self.node(out_from), self.node(out_to), self.node(control_plus),
                             self.node(control_minus), float(value)))

    def transistor(self, drain, gate, source, body, point, units=1.0, gate_side=None):
        """The small-signal model of a device of the tables, its values scaled by the number of units.

        gate_side, where given, takes the gate's capacitances in place of the gate, for a loop broken there."""
        gm, gmb, gds = (units * point[name] for name in ("gm", "gmb", "gds"))
        self.transconductance(drain, source, gate, source, gm)
        self.transconductance(drain, source, body, source, gmb)
        self.conductance(drain, source, gds)
        gate = gate_side or gate
        self.capacitance(gate, source, units * point["cgs"])
        self.capacitance(gate, drain, units * point["cgd"])
        self.capacitance(gate, body, units * point["cgb"])
        self.capacitance(drain, body, units * max(point["cdd"] - point["cgd"], 0.0))
        self.capacitance(source, body, units * point["cbs"])

    def matrices(self):
        size = len(self.nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        for matrix, elements in ((conductance, self.conductances), (capacitance, self.capacitances)):
            for a, b, value in elements:
                stamp(matrix, (a, b), (a, b), value)
        for out_from, out_to, plus, minus, value in self.sources:
            stamp(conductance, (out_from, out_to), (plus, minus), value)
        return conductance, capacitance

    def solve(self, frequencies, drive=None, inject=None):
        """Node voltages over frequency, with nodes held at given voltages and currents injected into others."""
        drive = drive or {}
        inject = inject or {}
        unknown = [name for name in self.nodes if name not in drive]
        for name in list(drive) + list(inject):
            if name not in self.nodes:
                raise NetworkError(f"no node {name} in the network")
        conductance, capacitance = self.matrices()
        index = [self.nodes[name] for name in unknown]
        held = [self.nodes[name] for name in drive]
        held_values = np.array([drive[name] for name in drive], dtype=complex)
        frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
        omega = 2j * math.pi * frequencies[:, None, None]
        admittance = conductance[None, :, :] + omega * capacitance[None, :, :]
        right = np.zeros((len(frequencies), len(unknown)), dtype=complex)
        for name, current in inject.items():
            if name in unknown:
                right[:, unknown.index(name)] += current
        if held:
            right -= admittance[:, index][:, :, held] @ held_values
        reduced = admittance[:, index][:, :, index]
        try:
            solution = np.linalg.solve(reduced, right[:, :, None])[:, :, 0]
        except np.linalg.LinAlgError:
            raise NetworkError("the network is singular: a node has no path to ground") from None
        voltages = {name: solution[:, position] for position, name in enumerate(unknown)}
        for name, value in drive.items():
            voltages[name] = np.full(len(frequencies), value, dtype=complex)
        return voltages


def poles(network, held=()):
    """Every natural frequency of the network with the held nodes at AC ground, as (hertz, stable, modes),
    where modes gives each node's share of the pole's mode, the largest being one."""
    import scipy.linalg

    conductance, capacitance = network.matrices()
    names = [name for name in network.nodes if name not in held]
    keep = [network.nodes[name] for name in names]
    values, vectors = scipy.linalg.eig(conductance[np.ix_(keep, keep)], -capacitance[np.ix_(keep, keep)])
    found = []
    for index, value in enumerate(values):
        if not np.isfinite(value) or value == 0:
            continue
        amplitude = np.abs(vectors[:, index])
        modes = dict(zip(names, amplitude / amplitude.max()))
        found.append((abs(value) / (2 * math.pi), bool(value.real < 0), modes))
    return sorted(found, key=lambda item: item[0])


def frequency_grid(start=1e2, stop=1e11, per_decade=60):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def crossings(frequencies, loop_gain):
    """Every frequency where the loop gain passes 0 dB, with the phase margin there."""
    loop_gain = np.asarray(loop_gain)
    if loop_gain.size < 2 or not np.all(np.isfinite(loop_gain)):
        raise NetworkError("the loop gain is empty or not finite")
    if loop_gain[0].real <= 0:
        raise NetworkError(f"the loop gain at {frequencies[0]:.3g} Hz is {loop_gain[0]:.3g}, "
                           "not positive: the loop does not feed back negatively")
    magnitude = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    found = []
    for index in np.flatnonzero(np.sign(magnitude[1:]) != np.sign(magnitude[:-1])):
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        logf = math.log10(frequencies[index]) + fraction * (math.log10(frequencies[index + 1])
                                                             - math.log10(frequencies[index]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])

        # a phase that leads at the crossing lies as far from -180 degrees as its lead falls short of 180
        found.append((10 ** logf, 180.0 - abs(crossing_phase)))
    return found


def phase_margin(frequencies, loop_gain):
    """The least phase margin over the 0 dB crossings, and its frequency; a loop that never crosses fails."""
    found = crossings(frequencies, loop_gain)
    if not found:
        raise NetworkError(f"the loop gain never crosses 0 dB between {frequencies[0]:.3g} and "
                           f"{frequencies[-1]:.3g} Hz")
    frequency, margin = min(found, key=lambda item: item[1])
    return margin, frequency


def cr_rc(frequencies, peaking):
    """The ideal CR-RC shaper of one time constant, equal to its peaking time; its gain is one half at its
    centre frequency and its step response peaks at 1/e."""
    s = 2j * math.pi * np.asarray(frequencies) * peaking
    return s / (1 + s) ** 2


def shaped_peak(peaking, decay=math.inf, points=20001):
    """Peak of the CR-RC output for a unit step at its input that decays with the given time constant."""
    if not peaking > 0:
        raise NetworkError("the peaking time must be positive")
    if not decay > 0:
        raise NetworkError("the decay time must be positive")
    rate = 0.0 if decay == math.inf else 1 / decay
    shaper = 1 / peaking

    # the partial fractions of s / (peaking (s + rate) (s + shaper)^2) need distinct poles
    if abs(rate - shaper) < 1e-6 * shaper:
        rate = shaper * (1 - 1e-6)
    # the output peaks within a few peaking times, whatever the decay
    time = np.linspace(0, 20 * peaking, points)
    single = -rate / (shaper - rate) ** 2
    double = shaper / (shaper - rate)
    output = (single * (np.exp(-rate * time) - np.exp(-shaper * time))
              + double * time * np.exp(-shaper * time)) / peaking
    return float(output.max())


def integrate_log(frequencies, density):
    """The integral of a density over frequency on a logarithmic grid."""
    frequencies = np.asarray(frequencies)
    return float(np.trapezoid(np.asarray(density) * frequencies, np.log(frequencies)))


def enc_electrons(frequencies, output_density, charge_gain, peaking, decay=math.inf):
    """ENC in electrons from the output noise density (V^2/Hz, one-sided) before the shaper and the output
    step per coulomb of input charge, through a CR-RC shaper."""
    if not charge_gain > 0:
        raise NetworkError("the charge gain must be positive")
    density = np.asarray(output_density)
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise NetworkError("the noise density must be finite and not negative")
    shaped = integrate_log(frequencies, density * np.abs(cr_rc(frequencies, peaking)) ** 2)
    peak = charge_gain * shaped_peak(peaking, decay)
    return math.sqrt(shaped) / peak / ELECTRON
