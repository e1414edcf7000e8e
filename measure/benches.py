import os

from . import amplifier, figures
from . import raw

TARGET = 1.2


def _path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise figures.FigureError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)


def _transient(name):
    plot = raw.read_one(_path(name))
    if not plot.name.lower().startswith("transient"):
        raise figures.FigureError(f"{name} holds '{plot.name}', not a transient")
    return plot


def _regulating(level, where):
    """A figure taken against a level that never regulated would judge nothing."""
    if abs(level - TARGET) > 0.1:
        raise figures.FigureError(f"vout is {level:.3f} V {where}, so the output is not regulating")
    return level


# FUNCTION
# plateaus end at 150, 300 and 450 us (function.sp), each judged on its last 10 us
FUNCTION_PLATEAUS = (150e-6, 300e-6, 450e-6)
FUNCTION_WINDOW = 10e-6
REFBUF_DESIGN_TAIL = {"full": 9e-6, "eco": 0.4e-6}


def function(plot):
    time = plot["time"]
    errors = []
    results = {}
    for mode in ("full", "eco"):
        vout = plot[f"v(vout{mode})"]
        for end in FUNCTION_PLATEAUS:
            level = figures.average(time, vout, end - FUNCTION_WINDOW, end)
            errors.append(abs(level - TARGET))
        idle = figures.average(time, plot[f"i(vsense{mode})"],
                               FUNCTION_PLATEAUS[0] - FUNCTION_WINDOW, FUNCTION_PLATEAUS[0])
        results[f"refbuf_idle_na_{mode}"] = idle * 1e9
        results[f"refbuf_idle_pct_{mode}"] = 100.0 * abs(idle) / REFBUF_DESIGN_TAIL[mode]
    results["error_mv"] = figures.worst_high(errors) * 1e3
    return results


# LOADSTEP
# step at 100 us, release at 200 us, 1 us edges, run ends at 300 us (loadstep.sp)
LOADSTEP_EDGES = (100e-6, 200e-6)
LOADSTEP_END = 300e-6
RIPPLE_WINDOW = 10e-6


def loadstep(plot):
    time, vout = plot["time"], plot["v(vout)"]
    vrb = plot["v(xdut.vrb)"]
    step, release = LOADSTEP_EDGES
    before = _regulating(figures.average(time, vout, step - 10e-6, step), "before the step")
    loaded = _regulating(figures.average(time, vout, release - 10e-6, release), "before the release")
    reference_before = figures.average(time, vrb, step - 10e-6, step)

    # rise above the level before each edge, up to the next edge
    rises = [figures.overshoot(time, vout, before, step, release),
             figures.overshoot(time, vout, loaded, release, LOADSTEP_END)]

    # peak to peak in the last 10 us before each next edge and before the end
    ripples = [figures.peak_to_peak(time, vout, end - RIPPLE_WINDOW, end)
               for end in (step, release, LOADSTEP_END)]
    return {
        "undershoot_mv": figures.undershoot(time, vout, before, step, release) * 1e3,
        "rise_mv": figures.worst_high(rises) * 1e3,
        "ripple_mv": figures.worst_high(ripples) * 1e3,
        "vrb_sag_mv": figures.undershoot(time, vrb, reference_before, step, release) * 1e3,
    }


# PLATEAU
# load held from 61 to 101 us, released by 102 us, run ends at 132 us (plateau.sp)
PLATEAU_STEP = 60e-6
PLATEAU_ENDS = {"loaded": 101e-6, "released": 132e-6}
PLATEAU_WINDOW = 20e-6


def plateau(plot):
    time, vout = plot["time"], plot["v(vout)"]
    _regulating(figures.average(time, vout, PLATEAU_STEP - 10e-6, PLATEAU_STEP), "before the step")
    results = {}
    ripples, means = [], []
    for name, end in PLATEAU_ENDS.items():
        ripple = figures.peak_to_peak(time, vout, end - PLATEAU_WINDOW, end)
        mean = figures.average(time, vout, end - PLATEAU_WINDOW, end) - TARGET
        results[f"{name}_ripple_mv"] = ripple * 1e3
        results[f"{name}_mean_mv"] = mean * 1e3
        ripples.append(ripple)
        means.append(mean)
    results["ripple_mv"] = figures.worst_high(ripples) * 1e3
    results["mean_mv"] = figures.farthest_from_zero(means) * 1e3
    return results


# QUIESCENT
def quiescent(plot):
    time = plot["time"]
    results = {}
    for mode in ("full", "eco"):
        # the supply source delivers negative current
        current = -figures.average(time, plot[f"i(vsupply{mode})"], 250e-6, 300e-6)
        results[f"{mode}_ua"] = current * 1e6
    return results


# LOWLINE
# 30 mA from 51 us; 2.0 V judged at 140 to 150 us, 1.5 V at 290 to 300 us (lowline.sp)
def lowline(plot):
    time, vout = plot["time"], plot["v(vout)"]
    high = _regulating(figures.average(time, vout, 140e-6, 150e-6), "at 2.0 V input")
    low = figures.average(time, vout, 290e-6, 300e-6)
    return {"shift_pct": figures.shift_pct(low, high), "vout_high_v": high, "vout_low_v": low}


# LINESTEP
# steps at 150 us up and 250 us down, run ends at 350 us (linestep.sp)
def linestep(plot):
    time, vout = plot["time"], plot["v(vout)"]
    settled = _regulating(figures.average(time, vout, 140e-6, 150e-6), "before the line step")
    return {"deviation_mv": figures.deviation(time, vout, settled, 150e-6, 350e-6) * 1e3}


# STARTUP
def startup(plot):
    time, vout = plot["time"], plot["v(vout)"]
    return {
        "settle_us": figures.settle_time(time, vout, TARGET, 0.02 * TARGET, 0.0) * 1e6,
        "peak_v": figures.highest(time, vout, time[0], time[-1]),
    }


# BIAS STARTUP
def bias_startup(plot):
    time = plot["time"]
    current = plot["i(vsensebias)"]
    settled = figures.average(time, current, 70e-6, 80e-6)
    if settled <= 0:
        raise figures.FigureError("the bias draws no current at the end of the run")
    return {
        "settle_us": figures.settle_time(time, current, settled, 0.05 * settled, 0.0) * 1e6,
        "current_ua": settled * 1e6,
    }


# BIAS ALONE
# 10 us ramp from 0, settled level taken over 70 to 80 us (bias_alone.sp)
def bias_alone(plot):
    time = plot["time"]
    current = plot["i(vsenseea)"]
    settled = figures.average(time, current, 70e-6, 80e-6)
    if settled <= 0:
        raise figures.FigureError("the nb_ea sinks draw no current at the end of the run")
    return {
        "settle_us": figures.settle_time(time, current, settled, 0.05 * settled, 0.0) * 1e6,
        "sink_ua": settled * 1e6,
    }


# DCERROR
def dcerror(plot):
    vout = plot["v(vout)"]
    _regulating(vout[0], "at the operating point the sweep starts from")
    errors = [value - TARGET for value in vout]
    return {"high_mv": figures.worst_high(errors) * 1e3, "low_mv": figures.worst_low(errors) * 1e3}


# LOOPS
def _loop_margins(plots, driver):
    margins = []
    for operating, voltage_plot, current_plot in figures.injection_runs(plots):
        level = operating["v(vout)"][0]
        if abs(level - TARGET) > 0.1:
            raise figures.FigureError(f"operating point has vout at {level:.3f} V, not regulating")
        frequency = [value.real for value in voltage_plot["frequency"]]

        def rows(plot):
            return list(zip(plot[f"v({driver})"], plot["v(inject)"], plot["i(vinject)"], plot["i(vsense)"]))

        gains = figures.loop_gain(rows(voltage_plot), rows(current_plot))
        margins.append(figures.phase_margin(frequency, gains))
    return margins


def stability(plots):
    margins = _loop_margins(plots, "vout")
    return {"pm_deg": figures.worst_low(margins)}


def refbuf_loop(plots):
    margins = _loop_margins(plots, "vrb")
    return {"pm_deg": figures.worst_low(margins)}


# RESERVOIR SWITCH
# 10 uA into the switched plate (reservoir_switch.sp)
PROBE_CURRENT = 10e-6
PLATE = "v(xdut.xcore.xrefbuf.res_plate)"


def reservoir_switch(plot):
    plate = plot[PLATE][0]
    if plate <= 0:
        raise figures.FigureError(f"the switched plate is at {plate:.3g} V, so the probe current does not flow")
    return {"switch_kohm": plate / PROBE_CURRENT / 1e3}


TRANSIENT = {
    "function": ("function.raw", function),
    "loadstep": ("loadstep.raw", loadstep),
    "plateau": ("plateau.raw", plateau),
    "quiescent": ("quiescent.raw", quiescent),
    "lowline": ("lowline.raw", lowline),
    "linestep": ("linestep.raw", linestep),
    "startup": ("startup.raw", startup),
    "bias_startup": ("bias_startup.raw", bias_startup),
    "bias_alone": ("bias_alone.raw", bias_alone),
    "ea_step": ("ea_step.raw", amplifier.ea_step),
}
SWEEP = {
    "dcerror": ("dcerror.raw", dcerror),
}
LOOPS = {
    "stability": ("stability.raw", stability),
    "refbuf_loop": ("refbuf_loop.raw", refbuf_loop),
}
OPERATING = {
    "reservoir_switch": ("reservoir_switch.raw", reservoir_switch),
}
NAMES = sorted(list(TRANSIENT) + list(SWEEP) + list(LOOPS) + list(OPERATING))


def measure(bench):
    if bench in TRANSIENT:
        name, function_ = TRANSIENT[bench]
        return function_(_transient(name))
    if bench in SWEEP:
        name, function_ = SWEEP[bench]
        plot = raw.read_one(_path(name))
        if not plot.name.lower().startswith("dc"):
            raise figures.FigureError(f"{name} holds '{plot.name}', not a DC sweep")
        return function_(plot)
    if bench in LOOPS:
        name, function_ = LOOPS[bench]
        return function_(raw.read(_path(name)))
    if bench in OPERATING:
        name, function_ = OPERATING[bench]
        plot = raw.read_one(_path(name))
        if not plot.name.lower().startswith("operating point"):
            raise figures.FigureError(f"{name} holds '{plot.name}', not an operating point")
        return function_(plot)
    raise figures.FigureError(f"no bench {bench}; known: {', '.join(NAMES)}")
