import cmath
import math
import os
import string
import sys

from model import spice
from . import figures, netlist, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "inner_loops.sp")
REGULATING = os.path.join(ROOT, "benches", "regulating.inc")
TOP = os.path.join(ROOT, "spice", "tumra.spice")
TARGET = 1.2

# bench, loop node, the node that its moved gate drives
LOOPS = {
    "limit": ("conv", "conv_mirror"),
    "cap": ("ptat", "cref_out"),
    "replica": ("rgate", "rep_top"),
}
# In eco mode xswconv opens the flat reference's rppd, and xswconvpark and xswcrefpark hold conv_gate
# and cref_gate at vin, so neither reference has a loop there. Their eco figure is how far the gate
# sits below vin.
PARKED = {"limit": "v(xdut.xea.conv_gate)", "cap": "v(xdut.xea.cref_gate)"}
# The sweep must start on the flat part of the loop gain, since the phase is unwrapped from there.
START_HZ = 1e-3
FLAT_DEG = 30.0


def opened_cells(cells, top, gate, channel, label):
    """The amplifier with one inner loop broken, and a regulator core that brings the break out."""
    amplifier = f"tumra_ea_{label}_open"
    core = f"tumra_core_{label}_open"
    text = netlist.break_gate(cells, "tumra_ea", gate, channel, amplifier)
    text += netlist.replace_instance(top, "tumra_core", "tumra_ea", core, amplifier, [gate, f"{gate}_break"])
    return text, core


def regulating(operating):
    for node in ("v(vout)", "v(vrb)"):
        level = operating[node][0]
        if abs(level - TARGET) > 0.1:
            raise figures.FigureError(f"operating point has {node} at {level:.3f} V, not regulating")


def margins(plots):
    """Phase margin of each operating point in a run, each followed by its voltage and current injections."""
    results = []
    for operating, voltage_plot, current_plot in figures.injection_runs(plots):
        regulating(operating)
        frequency = [value.real for value in voltage_plot["frequency"]]
        if frequency != [value.real for value in current_plot["frequency"]]:
            raise figures.FigureError("the two injections have different frequency grids")

        def rows(plot):
            return list(zip(plot["v(loop_out)"], plot["v(inject)"], plot["i(vinject)"], plot["i(vsense)"]))

        gains = figures.loop_gain(rows(voltage_plot), rows(current_plot))
        phase = math.degrees(cmath.phase(gains[0]))
        if abs(phase) > FLAT_DEG:
            raise figures.FigureError(f"the loop gain has {phase:.1f} deg at {frequency[0]:g} Hz, so the sweep "
                                      "does not start below its first pole")
        results.append(figures.phase_margin(frequency, gains))
    return results


def parked(plots, node):
    """Largest drop from vin to a parked gate over the operating points of a run, in mV."""
    drops = []
    for operating, _, _ in figures.injection_runs(plots):
        regulating(operating)
        drops.append((operating["v(vin)"][0] - operating[node][0]) * 1e3)
    return figures.worst_high(drops)


def fallback(log):
    """Fail where ngspice fell back to its transient operating point, which can leave a half-started state."""
    with open(log, errors="replace") as handle:
        if "transient op" in handle.read().lower():
            raise spice.SimulationError(f"the operating point converged only through the transient fallback; see {log}")


def setup(arguments):
    if len(arguments) != 1 or arguments[0] not in LOOPS:
        raise spice.SimulationError(f"usage: python -m measure.loops LOOP (LOOP one of {', '.join(LOOPS)})")
    corner = spice.Corner()
    eco = os.environ.get("SIGNOFF_ECO", "")
    if eco not in ("0", "1"):
        raise spice.SimulationError(f"SIGNOFF_ECO is '{eco}', not 0 or 1")
    texts = []
    for path in (corner.netlist, TOP, DECK):
        with open(path) as handle:
            texts.append(handle.read())
    return arguments[0], corner, int(eco), texts


def run_loop(label, corner, eco, cells, top, deck):
    gate, channel = LOOPS[label]
    name = f"{label}_loop"
    text, core = opened_cells(cells, top, gate, channel, label)
    opened = os.path.join(corner.folder, f"{name}_cells.spice")
    with open(opened, "w") as handle:
        handle.write(text)
    deck = string.Template(deck).substitute(header=corner.header, netlist=corner.netlist, opened=opened, eco=eco,
                                            core=core, raw=f"{name}.raw", start=f"{START_HZ:g}",
                                            regulating=REGULATING)
    with open(os.path.join(corner.folder, f"{name}.sp"), "w") as handle:
        handle.write(deck)
    plots = spice.run_file(corner, name, f"{name}.raw")
    fallback(os.path.join(corner.folder, f"{name}.log"))
    if eco and label in PARKED:
        return {"park_mv": parked(plots, PARKED[label])}
    return {"pm_deg": figures.worst_low(margins(plots))}


def main(arguments):
    try:
        label, corner, eco, (cells, top, deck) = setup(arguments)
        results = run_loop(label, corner, eco, cells, top, deck)
    except (OSError, netlist.NetlistError, spice.SimulationError, figures.FigureError, raw.RawError) as error:
        print(f"measure.loops: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
