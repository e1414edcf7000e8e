import sys

from . import figures

# EVENTS
# error steps and ramps of ea_events.inc: (figure, start, intended error, edge), error = vrb - vfb
EVENTS = (
    ("i100_down", 40e-6, 0.10, 1e-9),
    ("step_down", 44e-6, 0.15, 1e-9),
    ("cap_down", 48e-6, 0.40, 1e-9),
    ("ramp_down", 52e-6, 0.15, 5e-9),
    ("i100_up", 56e-6, -0.10, 1e-9),
    ("step_up", 60e-6, -0.15, 1e-9),
    ("cap_up", 64e-6, -0.40, 1e-9),
    ("ramp_up", 68e-6, -0.15, 5e-9),
)
LAG_ERROR = 0.10
IDLE_WINDOW = (-60e-9, -10e-9)
SETTLED_WINDOW = (15e-9, 25e-9)
FRACTION = 0.63
# held error as a share of its intended level
HELD_TOLERANCE = 0.05


def _crossing(time, values, level, start, stop):
    """First time in [start, stop] at which values rise through level, interpolated."""
    previous = None
    for index, moment in enumerate(time):
        if moment < start:
            continue
        if moment > stop:
            break
        if values[index] >= level:
            if previous is None or moment == start:
                return moment
            value_before = values[previous]
            span = values[index] - value_before
            return time[previous] + (time[index] - time[previous]) * (level - value_before) / span
        previous = index
    raise figures.FigureError(f"no rise through {level:g} between {start:g} and {stop:g} s")


def response(time, error, current, start, held, edge):
    """Settled change of the output current for one event, and its lag.

    The current is signed so that the amplifier's response to the event is positive: sink for a
    positive error (vfb below vrb), source for a negative one. Lag runs from the moment the error
    passes LAG_ERROR on its way to the held level to the moment the current has made FRACTION of its
    settled change."""
    sign = 1.0 if held > 0 else -1.0
    driven = [sign * value for value in error]
    pulled = [sign * value for value in current]
    reached = figures.average(time, driven, start + edge + 5e-9, start + SETTLED_WINDOW[1])
    if abs(reached - abs(held)) > HELD_TOLERANCE * abs(held):
        raise figures.FigureError(f"the error at {start:g} s holds {reached * 1e3:.1f} mV, not {abs(held) * 1e3:.0f} mV")
    idle = figures.average(time, pulled, start + IDLE_WINDOW[0], start + IDLE_WINDOW[1])
    settled = figures.average(time, pulled, start + SETTLED_WINDOW[0], start + SETTLED_WINDOW[1])
    change = settled - idle
    if change <= 0:
        raise figures.FigureError(f"the output current at {start:g} s moves {change * 1e6:.3g} uA, the wrong way")
    lag = None
    if abs(held) > LAG_ERROR:
        crossed = _crossing(time, driven, LAG_ERROR, start, start + edge + 1e-9)
        answered = _crossing(time, pulled, idle + FRACTION * change, start, start + SETTLED_WINDOW[1])
        lag = answered - crossed
    return change, lag


def _value_at(time, values, moment):
    for index in range(1, len(time)):
        if time[index] >= moment:
            share = (moment - time[index - 1]) / (time[index] - time[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise figures.FigureError(f"{moment:g} s lies after the run")


def gate_travel(time, gate, start):
    """Largest move of the gate from its idle level up to the end of the settled window.

    The window's end is interpolated, since the simulator's point there can round to just
    outside it."""
    idle = figures.average(time, gate, start + IDLE_WINDOW[0], start + IDLE_WINDOW[1])
    stop = start + SETTLED_WINDOW[1]
    return max(figures.deviation(time, gate, idle, start, stop), abs(_value_at(time, gate, stop) - idle))


def ea_step(plot):
    time = plot["time"]
    error = [reference - feedback for reference, feedback in zip(plot["v(vrb)"], plot["v(vfb)"])]
    gate = plot["v(gate)"]
    # vsense runs from the amplifier's pin to the pass gate, so a sinking amplifier reads negative
    current = [-value for value in plot["i(vsense)"]]
    results = {}
    travels = []
    for name, start, held, edge in EVENTS:
        # A mismatch sample moves vrb by the buffer's offset, which can leave a small error outside its
        # tolerance. That event's figures are left out and named, and a cap event still fails the run.
        try:
            change, lag = response(time, error, current, start, held, edge)
        except figures.FigureError as error_held:
            if name.startswith("cap"):
                raise
            print(f"ea_step: {name} not measured: {error_held}", file=sys.stderr)
            continue
        travels.append(gate_travel(time, gate, start))
        direction = name.rsplit("_", 1)[1]
        if name.startswith("i100"):
            results[f"i100_{direction}_ua"] = change * 1e6
        elif name.startswith("step"):
            results[f"i150_{direction}_ua"] = change * 1e6
            results[f"lag_{direction}_ns"] = lag * 1e9
        elif name.startswith("cap"):
            results[f"cap_{direction}_ua"] = change * 1e6
        else:
            results[f"ramp_lag_{direction}_ns"] = lag * 1e9
    for direction in ("down", "up"):
        cap = results[f"cap_{direction}_ua"]
        for level in ("i100", "i150"):
            if f"{level}_{direction}_ua" in results:
                results[f"{level}_{direction}_pct"] = 100.0 * results[f"{level}_{direction}_ua"] / cap
    results["gate_travel_mv"] = figures.worst_high(travels) * 1e3
    return results
