import math

import numpy

from . import spice

VRB = 1.2

# SWEEPS
ERROR_SPAN = 0.6
ERROR_STEP = 0.01
GATE_STEP = 0.3
PASS_GATE_STEP = 0.005
PASS_OUT_STEP = 0.05
AC_SWEEP = "ac dec 10 10 1g"
NOISE_SWEEP = "dec 10 10 10meg"
# capacitances are read where the blocks look capacitive
CAP_FREQUENCY = 1e6
# the large-signal lag is read from an error step of this size
LAG_STEP = 0.15


class Table:
    """I(x, y) on a regular grid, bilinear between points, clamped at the edges."""

    def __init__(self, x, y, values):
        self.x, self.y, self.values = numpy.asarray(x), numpy.asarray(y), numpy.asarray(values)
        if self.values.shape != (len(self.x), len(self.y)):
            raise spice.SimulationError(f"table of {self.values.shape} for {len(self.x)} by {len(self.y)} points")
        if not numpy.all(numpy.isfinite(self.values)):
            raise spice.SimulationError("table holds a value that is not finite")

    def __call__(self, x, y):
        x = min(max(x, self.x[0]), self.x[-1])
        y = min(max(y, self.y[0]), self.y[-1])
        i = min(int((x - self.x[0]) / (self.x[1] - self.x[0])), len(self.x) - 2)
        j = min(int((y - self.y[0]) / (self.y[1] - self.y[0])), len(self.y) - 2)
        u = (x - self.x[i]) / (self.x[i + 1] - self.x[i])
        v = (y - self.y[j]) / (self.y[j + 1] - self.y[j])
        a = self.values
        return ((1 - u) * (1 - v) * a[i, j] + u * (1 - v) * a[i + 1, j]
                + (1 - u) * v * a[i, j + 1] + u * v * a[i + 1, j + 1])


class Admittance:
    """Small-signal currents into a block's pins per volt at each pin, against frequency."""

    def __init__(self, pins, frequency, matrix):
        self.pins = pins
        self.frequency = numpy.asarray(frequency)
        self.matrix = numpy.asarray(matrix)

    def at(self, frequency):
        """The pin matrix at one frequency, interpolated on a log scale."""
        f = numpy.log10(self.frequency)
        x = math.log10(frequency)
        return numpy.array([[numpy.interp(x, f, self.matrix[:, row, col].real)
                             + 1j * numpy.interp(x, f, self.matrix[:, row, col].imag)
                             for col in range(len(self.pins))] for row in range(len(self.pins))])

    def capacitance(self, row, col, frequency=CAP_FREQUENCY):
        index = self.pins.index
        return self.at(frequency)[index(row), index(col)].imag / (2 * math.pi * frequency)


def _levels(start, stop, step):
    count = int(round((stop - start) / step))
    return start + step * numpy.arange(count + 1)


def _sweep(plot, outer_count):
    inner = numpy.array(plot["v(v-sweep)"])
    width = len(inner) // outer_count
    if width * outer_count != len(inner):
        raise spice.SimulationError(f"{plot.name}: {len(inner)} points for {outer_count} sweeps")
    return inner[:width]


def _admittance(plots, pins, sources):
    """One ac run per pin excited; currents into the pins are minus the holding sources' currents."""
    runs = [plot for plot in plots if plot.name.lower().startswith("ac")]
    if len(runs) != len(pins):
        raise spice.SimulationError(f"{len(runs)} ac runs for {len(pins)} pins")
    frequency = numpy.array(runs[0]["frequency"]).real
    matrix = numpy.zeros((len(frequency), len(pins), len(pins)), dtype=complex)
    for col, run in enumerate(runs):
        for row, source in enumerate(sources):
            matrix[:, row, col] = -numpy.array(run[f"i({source})"])
    return Admittance(pins, frequency, matrix)


def _excite(sources):
    """ac runs with one source at 1 V in turn."""
    lines = []
    for index, source in enumerate(sources):
        if index:
            lines.append(f"alter @{sources[index - 1]}[acmag] = 0")
        lines.append(f"alter @{source}[acmag] = 1")
        lines.append(AC_SWEEP)
    return lines


def _noise(plots, name):
    runs = [plot for plot in plots if plot.name.lower().startswith("noise spectral")]
    if not runs:
        raise spice.SimulationError(f"no noise spectrum for {name}")
    frequency = numpy.array(runs[0]["frequency"]).real
    density = numpy.real(numpy.array(runs[0]["onoise_spectrum"]))
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise spice.SimulationError(f"{name}: noise density is zero, negative or not finite")
    return frequency, density


# ERROR AMPLIFIER
class ErrorAmplifier:
    """Currents that the amplifier pushes into gate, vfb and vrb against error and gate level."""

    pins = ["vrb", "vfb", "gate", "vin"]
    sources = ["vreserve", "vfeedback", "vgate", "vsupply"]

    def __init__(self, corner, eco):
        self.corner, self.eco = corner, eco
        gates = _levels(0.0, corner.vdd, GATE_STEP)
        low, high = VRB - ERROR_SPAN, VRB + ERROR_SPAN
        plot = spice.run(corner, "ea.sp", f"ea_dc_{self.mode}",
                         [f"dc vfeedback {low:g} {high:g} {ERROR_STEP:g} vgate 0 {gates[-1]:g} {GATE_STEP:g}"],
                         **self._held(0.0, 1.0))[0]
        feedback = _sweep(plot, len(gates))
        error = VRB - feedback[::-1]
        shape = (len(gates), len(feedback))

        def table(vector):
            return Table(error, gates, numpy.array(plot[vector]).reshape(shape)[:, ::-1].T)

        self.output = table("i(vgate)")
        self.feedback = table("i(vfeedback)")
        self.reserve = table("i(vreserve)")
        self.supply = table("i(vsupply)")

    @property
    def mode(self):
        return "eco" if self.eco else "full"

    def _held(self, error, gate):
        return {"eco": self.eco, "eco_level": f"{self.eco * self.corner.vdd:g}", "vrb": f"{VRB:g}",
                "vfb": f"{VRB - error:.6g}", "vgate": f"{gate:.6g}"}

    def small_signal(self, error, gate):
        plots = spice.run(self.corner, "ea.sp", f"ea_ac_{self.mode}", _excite(self.sources), **self._held(error, gate))
        self.admittance = _admittance(plots, self.pins, self.sources)
        return self.admittance

    def lag(self, gate):
        """Time to 63 % of the settled output current after two 1 ns error steps: 0 to +LAG_STEP (pull-down),
        then +LAG_STEP to -LAG_STEP (pull-up, starting from the pull-down cap).

        The small-signal bandwidth at idle says little here, since the LCMFB speeds the amplifier up as its current grows.
        """
        low, high = VRB - LAG_STEP, VRB + LAG_STEP
        wave = f"pwl(0 {VRB:g} 40n {VRB:g} 41n {low:g} 140n {low:g} 141n {high:g} 240n {high:g})"
        held = self._held(0.0, gate)
        held["vfb"] = wave
        plot = [plot for plot in spice.run(self.corner, "ea.sp", f"ea_lag_{self.mode}", ["tran 0.1n 240n 0 0.2n"], **held)
                if plot.name.lower().startswith("transient")][0]
        time, current = numpy.array(plot["time"]), numpy.array(plot["i(vgate)"])
        lags = []
        for start, end in ((40.5e-9, 140e-9), (140.5e-9, 240e-9)):
            before = float(numpy.interp(start - 1e-9, time, current))
            settled = float(numpy.interp(end - 1e-9, time, current))
            mark = before + 0.632 * (settled - before)
            after = (time > start) & (time < end)
            crossed = numpy.nonzero((current[after] - mark) * (settled - before) >= 0)[0]
            if not len(crossed) or abs(settled - before) < 10e-9:
                raise spice.SimulationError(f"the amplifier's output did not follow a {LAG_STEP * 1e3:g} mV step")
            lags.append(time[after][crossed[0]] - start)
        return lags

    def noise(self, error, gate):
        """Short-circuit noise current densities at gate, vfb and vrb."""
        result = {}
        for pin, node in (("gate", "ngate"), ("vfb", "nfeedback"), ("vrb", "nreserve")):
            plots = spice.run(self.corner, "ea.sp", f"ea_noise_{pin}_{self.mode}",
                              ["save all", f"noise v({node}) vsupply {NOISE_SWEEP}"], **self._held(error, gate))
            result[pin] = _noise(plots, f"amplifier {pin}")
        return result


# PASS DEVICE
class PassDevice:
    """Drain current into vout against gate and output, with vin at the corner's supply."""

    pins = ["gate", "vout", "vin"]
    sources = ["vgate", "voutput", "vsupply"]

    def __init__(self, corner):
        self.corner = corner
        outputs = _levels(0.0, corner.vdd, PASS_OUT_STEP)
        plot = spice.run(corner, "pass.sp", "pass_dc",
                         [f"dc vgate 0 {corner.vdd:g} {PASS_GATE_STEP:g} voutput 0 {outputs[-1]:g} {PASS_OUT_STEP:g}"],
                         vgate="1", vout="1.2")[0]
        gates = _sweep(plot, len(outputs))
        self.current = Table(gates, outputs, numpy.array(plot["i(voutput)"]).reshape(len(outputs), len(gates)).T)

    def small_signal(self, gate, output):
        plots = spice.run(self.corner, "pass.sp", "pass_ac", _excite(self.sources), vgate=f"{gate:.6g}", vout=f"{output:.6g}")
        return _admittance(plots, self.pins, self.sources)

    def capacitances(self, gates, output):
        """Cgg, Cgd and Cdd at each gate level, vout held."""
        lines = []
        for gate in gates:
            lines += [f"alter vgate dc = {gate:.6g}", "alter @voutput[acmag] = 0", "alter @vgate[acmag] = 1",
                      f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}",
                      "alter @vgate[acmag] = 0", "alter @voutput[acmag] = 1", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
        plots = [plot for plot in spice.run(self.corner, "pass.sp", "pass_cap", lines, vgate="1", vout=f"{output:.6g}")
                 if plot.name.lower().startswith("ac")]
        omega = 2 * math.pi * CAP_FREQUENCY
        table = []
        for index in range(len(gates)):
            by_gate, by_output = plots[2 * index], plots[2 * index + 1]
            # Cgd from the gate's charge against vout; the drain's charge against the gate is not reciprocal
            table.append((-by_gate["i(vgate)"][0].imag / omega, by_output["i(vgate)"][0].imag / omega,
                          -by_output["i(voutput)"][0].imag / omega))
        return numpy.array(table)

    def noise(self, gate, output):
        plots = spice.run(self.corner, "pass.sp", "pass_noise", ["save all", f"noise v(noutput) vsupply {NOISE_SWEEP}"],
                          vgate=f"{gate:.6g}", vout=f"{output:.6g}")
        return _noise(plots, "pass device")


# BLEED
class Bleed:
    pins = ["vout"]
    sources = ["voutput"]

    def __init__(self, corner):
        self.corner = corner
        plot = spice.run(corner, "bleed.sp", "bleed_dc", [f"dc voutput 0 {corner.vdd:g} 0.01"], vout="1.2")[0]
        self.voltage = numpy.array(plot["v(v-sweep)"])
        self.values = numpy.array(plot["i(voutput)"])

    def current(self, output):
        return float(numpy.interp(output, self.voltage, self.values))

    def small_signal(self, output):
        return _admittance(spice.run(self.corner, "bleed.sp", "bleed_ac", _excite(self.sources), vout=f"{output:.6g}"),
                           self.pins, self.sources)

    def noise(self, output):
        plots = spice.run(self.corner, "bleed.sp", "bleed_noise", ["save all", f"noise v(noutput) voutput {NOISE_SWEEP}"],
                          vout=f"{output:.6g}")
        return _noise(plots, "bleed")


# REFERENCE BUFFER
class ReferenceBuffer:
    """Current that the buffer pushes into vrb against vrb, its reservoir and its noise."""

    pins = ["vrb", "vin"]
    sources = ["vreserve", "vsupply"]

    def __init__(self, corner, eco):
        self.corner, self.eco = corner, eco
        plot = spice.run(corner, "refbuf.sp", f"refbuf_dc_{self.mode}", ["dc vreserve 0.8 1.6 0.002"], **self._held(VRB))[0]
        self.voltage = numpy.array(plot["v(v-sweep)"])
        self.values = numpy.array(plot["i(vreserve)"])

    @property
    def mode(self):
        return "eco" if self.eco else "full"

    def _held(self, level):
        return {"eco": self.eco, "eco_level": f"{self.eco * self.corner.vdd:g}", "vrb": f"{level:.6g}"}

    def current(self, level):
        return float(numpy.interp(level, self.voltage, self.values))

    def small_signal(self, level):
        plots = spice.run(self.corner, "refbuf.sp", f"refbuf_ac_{self.mode}", _excite(self.sources), **self._held(level))
        return _admittance(plots, self.pins, self.sources)

    def noise(self, level):
        plots = spice.run(self.corner, "refbuf.sp", f"refbuf_noise_{self.mode}", ["save all", f"noise v(nreserve) vsupply {NOISE_SWEEP}"],
                          **self._held(level))
        return _noise(plots, "reference buffer")
