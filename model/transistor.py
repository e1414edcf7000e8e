import os

import numpy

from measure import benches, figures
from . import spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "loadstep.sp")
# the step edge is at 100 us (measure/benches.py); the undershoot is over well before 104 us
STOP = 104e-6


def load_step(corner, eco, cload):
    """The load-step bench itself at this corner, stopped 10 us after the edge."""
    with open(DECK) as handle:
        text = handle.read()
    replacements = {
        ".include spice/tumra.spice": f".include {corner.header}\n.include {corner.netlist}\n"
                                      f".include {os.path.join(ROOT, 'spice', 'tumra.spice')}\n.param eco={eco}",
        ".param cload=100p": f".param cload={cload:g}",
        "tran 20n 300u": f"tran 20n {STOP:g}",
        "save v(vout) v(xdut.vrb)": "save v(vout) v(xdut.vrb) v(xdut.xcore.gate)",
        "write loadstep.raw v(vout) v(xdut.vrb)": "write transistor_step.raw v(vout) v(xdut.vrb) v(xdut.xcore.gate)",
    }
    for old, new in replacements.items():
        if text.count(old) != 1:
            raise spice.SimulationError(f"benches/loadstep.sp no longer holds '{old}' once")
        text = text.replace(old, new)
    name = f"transistor_step_{'eco' if eco else 'full'}_{cload * 1e12:g}p"
    path = os.path.join(corner.folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    plots = spice.run_file(corner, name, "transistor_step.raw")
    plot = plots[0]
    time, vout = plot["time"], plot["v(vout)"]
    step = benches.LOADSTEP_EDGES[0]
    before = figures.average(time, vout, step - 10e-6, step)
    low = figures.undershoot(time, vout, before, step, STOP)
    keep = [index for index, moment in enumerate(time) if moment >= step - 2e-6]
    return {
        "undershoot_mv": low * 1e3,
        "waveform": {"time": [time[index] - step + 1e-6 for index in keep],
                     "vout": [vout[index] for index in keep],
                     "gate": [plot["v(xdut.xcore.gate)"][index] for index in keep],
                     "vrb": [plot["v(xdut.vrb)"][index] for index in keep]},
    }
