import json
import math
import os

import numpy

from . import blocks, loop, spice, transistor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FULL_LOAD = {0: 30e-3, 1: 3e-3}
CLOAD = 100e-12
FREQUENCIES = numpy.logspace(1, 7, 61)
PASS_GATES = 12
# Below about 100 MHz the amplifier's vfb pin looks like a lagging conductance (a negative capacitance),
# which the DC table and the lag already carry, so its pin capacitances are read above that.
AMPLIFIER_CAP_FREQUENCY = 300e6


def regulator(corner, eco, device, bleed, wires, cload=CLOAD):
    """The loop's parts at this corner and mode, with capacitances and lag read at the idle point."""
    amplifier = blocks.ErrorAmplifier(corner, eco)
    buffer = blocks.ReferenceBuffer(corner, eco)
    model = loop.Regulator(amplifier, device, bleed, buffer, cload, wires)
    gate, output, reserve = model.operating_point(0.0)
    ea = amplifier.small_signal(reserve - output, gate)
    model.amplifier_gate_cap = ea.capacitance("gate", "gate", AMPLIFIER_CAP_FREQUENCY)
    model.amplifier_feedback_cap = ea.capacitance("vfb", "vfb", AMPLIFIER_CAP_FREQUENCY)
    model.bleed_cap = bleed.small_signal(output).capacitance("vout", "vout")
    model.reserve_cap = (buffer.small_signal(reserve).capacitance("vrb", "vrb")
                         + ea.capacitance("vrb", "vrb", AMPLIFIER_CAP_FREQUENCY)
                         + wires.get("vrb", 0.0) + wires.get("vrb_ea", 0.0) + wires.get("fb_ref", 0.0))
    model.lag = tuple(amplifier.lag(gate))
    return model


def undershoot(model, eco, pass_caps):
    load = loop.Load(FULL_LOAD[eco], 1e-6, 1e-6)
    time, states = model.step(load, pass_caps=pass_caps)
    before = states[1][0]
    return (before - states[1].min()) * 1e3, time, states


def main():
    corner = spice.Corner()
    wires = loop.wire_loads(os.path.join(ROOT, "spice", "tumra.spice"))
    device = blocks.PassDevice(corner)
    bleed = blocks.Bleed(corner)
    results = {}
    saved = {}

    # FULL MODE
    full = regulator(corner, 0, device, bleed, wires)
    idle = full.operating_point(0.0)
    loaded = full.operating_point(FULL_LOAD[0])
    gates = numpy.linspace(0.0, corner.vdd, PASS_GATES)
    pass_caps = (gates, device.capacitances(gates, 1.2))
    model_mv, time, states = undershoot(full, 0, pass_caps)
    saved["model_step"] = {"time": time.tolist(), "vout": states[1].tolist(), "gate": states[0].tolist(), "vrb": states[2].tolist()}

    # TRANSISTORS
    step = transistor.load_step(corner, eco=0, cload=CLOAD)
    saved["transistor_step"] = step["waveform"]
    results["undershoot_model_mv"] = model_mv
    results["undershoot_transistor_mv"] = step["undershoot_mv"]
    results["undershoot_error_pct"] = loop.error_pct(model_mv, step["undershoot_mv"])

    # SMALL SIGNAL AT FULL LOAD
    gate, output, reserve = loaded
    parts = {"amplifier": full.amplifier.small_signal(reserve - output, gate),
             "device": device.small_signal(gate, output),
             "bleed": bleed.small_signal(output),
             "buffer": full.buffer.small_signal(reserve)}
    rejection = full.supply_rejection(FREQUENCIES, parts)
    psrr = -20 * numpy.log10(numpy.abs(rejection))
    results["psrr_10k_db"] = float(numpy.interp(4.0, numpy.log10(FREQUENCIES), psrr))
    results["psrr_100_db"] = float(numpy.interp(2.0, numpy.log10(FREQUENCIES), psrr))
    results["psrr_1meg_db"] = float(numpy.interp(6.0, numpy.log10(FREQUENCIES), psrr))
    margin, crossover = loop.phase_margin(FREQUENCIES, full.loop_gain(FREQUENCIES, parts))
    results["phase_margin_deg"] = margin
    results["crossover_mhz"] = crossover / 1e6
    saved["psrr"] = {"frequency": FREQUENCIES.tolist(), "psrr_db": psrr.tolist()}

    # STATIC
    results["offset_mv"] = (idle[1] - blocks.VRB) * 1e3
    results["load_regulation_mv"] = (loaded[1] - idle[1]) * 1e3
    results["line_regulation_mv_per_v"] = abs(rejection[0]) * 1e3

    # NOISE AT FULL LOAD
    noise = noise_density(full, parts, device, bleed, loaded)
    frequency, density = noise["frequency"], noise["density"]
    results["noise_uvrms"] = loop.integrated(frequency, density, 10.0, 1e7) * 1e6
    results["noise_10k_nv"] = float(numpy.interp(4.0, numpy.log10(frequency), density)) * 1e9
    results["bleed_noise_ratio"] = noise["bleed_ratio"]
    saved["noise"] = {"frequency": frequency.tolist(), "density": density.tolist()}

    # ECO MODE
    eco = regulator(corner, 1, device, bleed, wires)
    eco_mv, time, states = undershoot(eco, 1, pass_caps)
    results["undershoot_eco_model_mv"] = eco_mv
    saved["model_step_eco"] = {"time": time.tolist(), "vout": states[1].tolist()}

    with open(os.path.join(corner.folder, "model.json"), "w") as handle:
        json.dump({"corner": corner.name, "results": results, "curves": saved}, handle)
    for name, value in results.items():
        if not math.isfinite(value):
            raise loop.ModelError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def noise_density(model, parts, device, bleed, point):
    gate, output, reserve = point
    sources = []
    amplifier = model.amplifier.noise(reserve - output, gate)
    sources += [(0, amplifier["gate"]), (1, amplifier["vfb"]), (2, amplifier["vrb"])]
    sources.append((2, model.buffer.noise(reserve)))
    sources.append((1, device.noise(gate, output)))
    bleed_noise = bleed.noise(output)
    sources.append((1, bleed_noise))
    frequency = sources[0][1][0]
    total = numpy.zeros(len(frequency))
    for index, f in enumerate(frequency):
        impedance = model.transimpedance(f, parts)
        for node, (_, density) in sources:
            total[index] += abs(impedance[node]) ** 2 * density[index] ** 2
    # rhigh must make its thermal noise, 4kT/R, at the bleed
    resistance = output / abs(bleed.current(output))
    thermal = math.sqrt(4 * loop.BOLTZMANN * (model.amplifier.corner.temp + 273.15) / resistance)
    return {"frequency": frequency, "density": numpy.sqrt(total),
            "bleed_ratio": float(numpy.interp(6.0, numpy.log10(frequency), bleed_noise[1])) / thermal}


if __name__ == "__main__":
    loop.command(main, "model")
