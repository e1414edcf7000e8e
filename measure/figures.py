import cmath
import math


class FigureError(Exception):
    pass


def _window(time, values, start, stop):
    if not time:
        raise FigureError("empty waveform")
    slack = 1e-9 * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack or stop <= start:
        raise FigureError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    picked = [value for moment, value in zip(time, values) if start <= moment <= stop]
    if not picked:
        raise FigureError(f"no sample between {start:g} and {stop:g} s")
    return picked


def average(time, values, start, stop):
    """Time-weighted mean between start and stop (trapezoids on the simulator's own steps)."""
    _window(time, values, start, stop)
    area = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        value_left = values[index - 1] + (values[index] - values[index - 1]) * (left - time[index - 1]) / span
        value_right = values[index - 1] + (values[index] - values[index - 1]) * (right - time[index - 1]) / span
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def lowest(time, values, start, stop):
    return min(_window(time, values, start, stop))


def highest(time, values, start, stop):
    return max(_window(time, values, start, stop))


def undershoot(time, values, settled, start, stop):
    """Largest fall below the settled level between start and stop, never negative."""
    return max(0.0, settled - lowest(time, values, start, stop))


def overshoot(time, values, settled, start, stop):
    """Largest rise above the settled level between start and stop, never negative."""
    return max(0.0, highest(time, values, start, stop) - settled)


def peak_to_peak(time, values, start, stop):
    picked = _window(time, values, start, stop)
    return max(picked) - min(picked)


def deviation(time, values, settled, start, stop):
    """Largest distance from the settled level either way."""
    picked = _window(time, values, start, stop)
    return max(abs(value - settled) for value in picked)


def settle_time(time, values, target, tolerance, start):
    """Time from start until values stay within tolerance of target to the end of the run.

    A run that ends outside the band gives its whole length after start, which is then a
    lower bound and fails any limit below it."""
    if not time or start < time[0] or start >= time[-1]:
        raise FigureError(f"start {start:g} s outside the run")
    last_outside = None
    for moment, value in zip(time, values):
        if moment >= start and abs(value - target) > tolerance:
            last_outside = moment
    if last_outside is None:
        return 0.0
    index = time.index(last_outside)
    if index + 1 >= len(time):
        return time[-1] - start
    return time[index + 1] - start


def shift_pct(value, reference):
    """Size of the relative difference, so that a fall counts like a rise."""
    if reference == 0:
        raise FigureError("reference is zero")
    return 100.0 * abs(value - reference) / abs(reference)


def worst_high(values):
    if not values:
        raise FigureError("nothing to pick from")
    return max(values)


def worst_low(values):
    if not values:
        raise FigureError("nothing to pick from")
    return min(values)


def farthest_from_zero(values):
    """The value of largest magnitude, with its sign."""
    if not values:
        raise FigureError("nothing to pick from")
    return max(values, key=abs)


def injection_runs(plots):
    """Triples of an operating point and its voltage and current injections, in run order."""
    if not plots or len(plots) % 3:
        raise FigureError(f"{len(plots)} plots, expected an operating point and two injections each")
    runs = []
    for start in range(0, len(plots), 3):
        operating, voltage_plot, current_plot = plots[start:start + 3]
        if not operating.name.lower().startswith("operating point"):
            raise FigureError(f"plot {start} is '{operating.name}', not an operating point")
        runs.append((operating, voltage_plot, current_plot))
    return runs


def loop_gain(voltage_run, current_run):
    """Return ratio from a double injection at one break (Middlebrook).

    voltage_run and current_run are lists of (v_driver, v_amplifier, i_driver, i_amplifier).
    The voltage source sits in series with v_amplifier = v_driver + injection, and the current
    source injects into the joined node, i_driver and i_amplifier flowing away from it."""
    if len(voltage_run) != len(current_run):
        raise FigureError("the two injections have different frequency grids")
    gains = []
    for (v_driver, v_amplifier, _, _), (_, _, i_driver, i_amplifier) in zip(voltage_run, current_run):
        if v_amplifier == 0 or i_amplifier == 0:
            raise FigureError("zero response at the break")
        voltage_ratio = -v_driver / v_amplifier
        current_ratio = i_driver / i_amplifier
        denominator = voltage_ratio + current_ratio + 2
        if denominator == 0:
            raise FigureError("singular double injection")
        gains.append((voltage_ratio * current_ratio - 1) / denominator)
    return gains


def phase_margin(frequency, gains):
    """Smallest 180 + phase at any fall of |T| through one, in degrees.

    The phase is unwrapped from the lowest frequency, where a stable negative-feedback loop
    starts near 0 degrees."""
    if len(frequency) != len(gains) or len(gains) < 2:
        raise FigureError("too few points for a phase margin")
    phases = []
    previous = None
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if previous is not None:
            while phase - previous > 180:
                phase -= 360
            while phase - previous < -180:
                phase += 360
        phases.append(phase)
        previous = phase
    margins = []
    for index in range(1, len(gains)):
        above, below = abs(gains[index - 1]), abs(gains[index])
        if above >= 1.0 > below:
            fraction = math.log(above) / (math.log(above) - math.log(below))
            phase = phases[index - 1] + fraction * (phases[index] - phases[index - 1])
            margins.append(180.0 + phase)
    if not margins:
        raise FigureError("the loop gain never falls through one")
    if abs(gains[0]) < 1.0:
        raise FigureError("the loop gain starts below one")
    return min(margins)
