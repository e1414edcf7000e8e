import json
import os

import numpy

from . import blocks, loop, spice, transistor
from .__main__ import FULL_LOAD, PASS_GATES, ROOT, regulator

CLOADS = (10e-12, 30e-12, 100e-12)
LOADS = {"full": (3e-3, 10e-3, 30e-3), "eco": (3e-3,)}
EDGES = (0.1e-6, 0.3e-6, 1e-6, 3e-6, 10e-6)
COMPARED = ((0, 10e-12), (0, 100e-12), (1, 10e-12), (1, 100e-12))
START = 1e-6
AFTER = 5e-6


def undershoot(model, load, edge, pass_caps):
    time, states = model.step(loop.Load(load, START, edge), stop=START + edge + AFTER, pass_caps=pass_caps)
    return (states[1][0] - states[1].min()) * 1e3, time, states


def main():
    corner = spice.Corner()
    wires = loop.wire_loads(os.path.join(ROOT, "spice", "tumra.spice"))
    device = blocks.PassDevice(corner)
    bleed = blocks.Bleed(corner)
    gates = numpy.linspace(0.0, corner.vdd, PASS_GATES)
    pass_caps = (gates, device.capacitances(gates, 1.2))
    models = {"full": regulator(corner, 0, device, bleed, wires), "eco": regulator(corner, 1, device, bleed, wires)}

    # FAMILIES
    steps = []
    for mode, model in models.items():
        for cload in CLOADS:
            model.cload = cload
            for load in LOADS[mode]:
                for edge in EDGES:
                    figure, _, _ = undershoot(model, load, edge, pass_caps)
                    steps.append({"mode": mode, "cload": cload, "load": load, "edge": edge, "undershoot_mv": figure})
                    print(f"undershoot_{mode}_{cload * 1e12:g}p_{load * 1e3:g}ma_{edge * 1e9:.0f}ns_mv = {figure:.6g}")

    # MODEL AGAINST TRANSISTORS
    compare = []
    for eco, cload in COMPARED:
        mode = "eco" if eco else "full"
        model = models[mode]
        model.cload = cload
        figure, time, states = undershoot(model, FULL_LOAD[eco], 1e-6, pass_caps)
        step = transistor.load_step(corner, eco=eco, cload=cload)
        compare.append({"mode": mode, "cload": cload,
                        "model": {"time": time.tolist(), "vout": states[1].tolist()},
                        "transistor": {"time": step["waveform"]["time"], "vout": step["waveform"]["vout"]}})
        label = f"{mode}_{cload * 1e12:g}p"
        print(f"compare_{label}_model_mv = {figure:.6g}")
        print(f"compare_{label}_transistor_mv = {step['undershoot_mv']:.6g}")
        print(f"compare_{label}_error_pct = {loop.error_pct(figure, step['undershoot_mv']):.6g}")

    with open(os.path.join(corner.folder, "families.json"), "w") as handle:
        json.dump({"corner": corner.name, "steps": steps, "compare": compare}, handle)


if __name__ == "__main__":
    loop.command(main, "model families")
