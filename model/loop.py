import math
import re
import sys

import numpy
from scipy import integrate, optimize

from measure import raw
from . import blocks, spice

BOLTZMANN = 1.380649e-23


class ModelError(Exception):
    pass


def wire_loads(path):
    """Wire capacitances of the top netlist, by net: x... NET vss cparasitic c=VALUE."""
    loads = {}
    scale = {"f": 1e-15, "p": 1e-12}
    with open(path) as handle:
        for line in handle:
            found = re.match(r"^x\w+\s+(\w+)\s+vss\s+cparasitic\s+c=([\d.]+)([fp])\s*$", line.strip(), re.I)
            if found:
                loads[found.group(1)] = loads.get(found.group(1), 0.0) + float(found.group(2)) * scale[found.group(3)]
    if not loads:
        raise ModelError(f"no wire load in {path}")
    return loads


class Load:
    """The bench's load: a ramp from zero to full and back, drawing nothing at 0 V."""

    def __init__(self, full, start, edge):
        self.full, self.start, self.edge = full, start, edge

    def __call__(self, time, output):
        level = self.full * min(max((time - self.start) / self.edge, 0.0), 1.0)
        return level * math.tanh(output / 0.1)


class Regulator:
    """Gate, output and reference-input nodes of the loop, with the amplifier's lag.

    Cg dVg/dt + Cgd d(Vg - Vo)/dt = Iea
    tau dIea/dt = Iea,dc(Vrb - Vo, Vg) - Iea, with tau of the pull-down or the pull-up
    Co dVo/dt + Cgd d(Vo - Vg)/dt = Ipass(Vg, Vo) - Iload - Ibleed(Vo) - Ivfb(Vrb - Vo, Vg)
    Crb dVrb/dt = Ibuf(Vrb) - Ivrb(Vrb - Vo, Vg)
    """

    def __init__(self, amplifier, device, bleed, buffer, cload, wires):
        self.amplifier, self.device, self.bleed, self.buffer = amplifier, device, bleed, buffer
        self.cload = cload
        self.wires = wires
        self.lag = (0.0, 0.0)

    # DC
    def currents(self, gate, output, reserve, load):
        error = reserve - output
        gate_node = self.amplifier.output(error, gate)
        output_node = (self.device.current(gate, output) + self.bleed.current(output)
                       + self.amplifier.feedback(error, gate) - load)
        reserve_node = self.buffer.current(reserve) + self.amplifier.reserve(error, gate)
        return numpy.array([gate_node, output_node, reserve_node])

    def operating_point(self, load):
        """The DC solution; the gate is found by bisection on the output current balance."""
        scale = numpy.array([1e-6, 1e-3, 1e-6])

        def balance(point):
            return self.currents(*point, load) / scale

        best = None
        for gate in numpy.linspace(0.2, self.amplifier.corner.vdd - 0.2, 9):
            solved = optimize.root(balance, [gate, 1.2, blocks.VRB], method="hybr")
            residual = numpy.max(numpy.abs(balance(solved.x)))
            if solved.success and residual < 1e-3 and 0.8 < solved.x[1] < 1.6:
                if best is None or residual < best[1]:
                    best = (solved.x, residual)
        if best is None:
            raise ModelError(f"no operating point at {load * 1e3:g} mA")
        return best[0]

    # LARGE SIGNAL
    def capacitances(self, cgg, cgd, cdd):
        gate = self.amplifier_gate_cap + cgg - cgd + self.wires.get("gate", 0.0)
        output = (self.cload + cdd - cgd + self.bleed_cap + self.amplifier_feedback_cap
                  + self.wires.get("vout", 0.0) + self.wires.get("vfb", 0.0))
        return gate, cgd, output

    def step(self, load, start=1e-6, stop=12e-6, pass_caps=None):
        """Output, gate and vrb against time for one load edge from the DC point at no load."""
        point = self.operating_point(0.0)
        gates, table = pass_caps

        def caps(gate):
            cgg, cgd, cdd = (numpy.interp(gate, gates, table[:, index]) for index in range(3))
            return self.capacitances(cgg, cgd, cdd)

        reserve_cap = self.reserve_cap

        def slope(time, state):
            gate, output, reserve, drive = state
            error = reserve - output
            cg, cgd, co = caps(gate)
            into_output = (self.device.current(gate, output) + self.bleed.current(output)
                           + self.amplifier.feedback(error, gate) - load(time, output))
            matrix = numpy.array([[cg + cgd, -cgd], [-cgd, co + cgd]])
            dgate, doutput = numpy.linalg.solve(matrix, [drive, into_output])
            dreserve = (self.buffer.current(reserve) + self.amplifier.reserve(error, gate)) / reserve_cap
            target = self.amplifier.output(error, gate)
            ddrive = (target - drive) / (self.lag[0] if target < drive else self.lag[1])
            return [dgate, doutput, dreserve, ddrive]

        initial = [point[0], point[1], point[2], self.amplifier.output(point[2] - point[1], point[0])]
        if min(self.lag) <= 0:
            raise ModelError("the amplifier lag is not set")
        solution = integrate.solve_ivp(slope, (0.0, stop), initial, method="LSODA", max_step=2e-9,
                                       rtol=1e-6, atol=[1e-7, 1e-7, 1e-7, 1e-10])
        if not solution.success:
            raise ModelError(f"load step did not integrate: {solution.message}")
        return solution.t, solution.y

    # SMALL SIGNAL
    def network(self, frequency, parts):
        """Node admittance of gate, vout and vrb, and the column driven by vin, at one frequency."""
        omega = 2 * math.pi * frequency
        nodes = ["gate", "vout", "vrb"]
        matrix = numpy.zeros((3, 3), dtype=complex)
        supply = numpy.zeros(3, dtype=complex)
        pin_node = {"amplifier": {"gate": "gate", "vfb": "vout", "vrb": "vrb", "vin": "vin"},
                    "device": {"gate": "gate", "vout": "vout", "vin": "vin"},
                    "bleed": {"vout": "vout"},
                    "buffer": {"vrb": "vrb", "vin": "vin"}}
        for name, admittance in parts.items():
            block = admittance.at(frequency)
            for row, pin in enumerate(admittance.pins):
                node = pin_node[name][pin]
                if node == "vin":
                    continue
                for col, other in enumerate(admittance.pins):
                    target = pin_node[name][other]
                    if target == "vin":
                        supply[nodes.index(node)] += block[row, col]
                    else:
                        matrix[nodes.index(node), nodes.index(target)] += block[row, col]
        caps = {"gate": self.wires.get("gate", 0.0),
                "vout": self.cload + self.wires.get("vout", 0.0) + self.wires.get("vfb", 0.0),
                "vrb": self.wires.get("vrb", 0.0) + self.wires.get("vrb_ea", 0.0) + self.wires.get("fb_ref", 0.0)}
        for index, node in enumerate(nodes):
            matrix[index, index] += 1j * omega * caps[node]
        return matrix, supply

    def supply_rejection(self, frequencies, parts):
        """vout over vin, as a ratio, at each frequency."""
        gains = []
        for frequency in frequencies:
            matrix, supply = self.network(frequency, parts)
            gains.append(numpy.linalg.solve(matrix, -supply)[1])
        return numpy.array(gains)

    def loop_gain(self, frequencies, parts):
        """Return ratio of the amplifier's vfb input: its transfer columns driven by a test voltage."""
        gains = []
        amplifier = parts["amplifier"]
        feedback = amplifier.pins.index("vfb")
        for frequency in frequencies:
            block = amplifier.at(frequency)
            drive = numpy.zeros(3, dtype=complex)
            # currents into gate and vrb pins per volt at vfb, taken out of the loop
            drive[0] = block[amplifier.pins.index("gate"), feedback]
            drive[2] = block[amplifier.pins.index("vrb"), feedback]
            matrix, _ = self.network(frequency, parts)
            matrix[0, 1] -= drive[0]
            matrix[2, 1] -= drive[2]
            response = numpy.linalg.solve(matrix, -drive)
            gains.append(-response[1])
        return numpy.array(gains)

    def transimpedance(self, frequency, parts):
        """vout per ampere injected at gate, vout and vrb."""
        matrix, _ = self.network(frequency, parts)
        return numpy.linalg.solve(matrix.T, numpy.array([0, 1, 0], dtype=complex))


def phase_margin(frequencies, gains):
    magnitude = numpy.abs(gains)
    below = numpy.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not len(below):
        raise ModelError("loop gain never crosses unity")
    index = below[0]
    share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
    phase = numpy.unwrap(numpy.angle(gains))
    crossing = phase[index] + share * (phase[index + 1] - phase[index])
    frequency = 10 ** (math.log10(frequencies[index]) + share * math.log10(frequencies[index + 1] / frequencies[index]))
    return 180.0 + math.degrees(crossing), frequency


def integrated(frequencies, density, low, high):
    """RMS of a density between two frequencies, trapezoids on a log grid."""
    keep = (frequencies >= low) & (frequencies <= high)
    if keep.sum() < 2:
        raise ModelError("too few points to integrate")
    return math.sqrt(numpy.trapezoid(density[keep] ** 2, frequencies[keep]))


def error_pct(model, transistor):
    """The model's distance from the transistors, as a share of the transistor figure, either way."""
    if not transistor > 0:
        raise ModelError(f"no transistor figure to compare with ({transistor})")
    return abs(model - transistor) / transistor * 100.0


def command(main, label):
    """Run a model command; a failed simulation or solution exits non-zero with one line."""
    try:
        main()
    except (spice.SimulationError, ModelError, raw.RawError) as error:
        print(f"{label}: {error}", file=sys.stderr)
        sys.exit(1)
