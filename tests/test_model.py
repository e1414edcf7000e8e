import math
import os
import re
import subprocess

import klayout.db as db
import numpy
import pytest

from model import blocks, loop, spice

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# LINEAR LOOP
# A transconductor G into Cg and a pass device gp into Co, with vrb held: a load step I rings at
# w0 = sqrt(G gp / (Cg Co)) and the output falls at most I / (Co w0).
G, GP, CG, CO, STEP = 80e-6, 0.05, 4e-12, 100e-12, 1e-3


class Corner:
    vdd = 1.8


class Amplifier:
    corner = Corner()

    def output(self, error, gate):
        return -G * error

    def feedback(self, error, gate):
        return 0.0

    def reserve(self, error, gate):
        return 0.0


class Device:
    def current(self, gate, output):
        return GP * (1.0 - gate)


class Bleed:
    def current(self, output):
        return 0.0


class Buffer:
    def current(self, level):
        return 1e-3 * (1.2 - level)


def linear_loop(transconductance=G):
    amplifier = Amplifier()
    amplifier.output = lambda error, gate: -transconductance * error
    model = loop.Regulator(amplifier, Device(), Bleed(), Buffer(), CO, {})
    model.amplifier_gate_cap, model.amplifier_feedback_cap, model.bleed_cap = CG, 0.0, 0.0
    model.reserve_cap = 1e-6
    model.lag = (1e-12, 1e-12)
    return model


NO_PASS_CAPS = (numpy.array([0.0, 1.8]), numpy.zeros((2, 3)))


def droop(model, edge):
    load = loop.Load(STEP, 1e-6, edge)
    # first swing only, since the loop has no damping
    time, states = model.step(load, stop=1.1e-6, pass_caps=NO_PASS_CAPS)
    return states[1][0] - states[1].min()


def test_linear_loop_droop_matches_closed_form():
    omega = math.sqrt(G * GP / (CG * CO))
    assert droop(linear_loop(), 1e-12) == pytest.approx(STEP / (CO * omega), rel=0.02)


def test_linear_loop_droop_scales_with_transconductance():
    # four times G halves the droop
    assert droop(linear_loop(4 * G), 1e-12) == pytest.approx(droop(linear_loop(), 1e-12) / 2, rel=0.02)


def test_linear_loop_operating_point():
    gate, output, reserve = linear_loop().operating_point(0.0)
    assert gate == pytest.approx(1.0, abs=1e-6)
    assert output == pytest.approx(1.2, abs=1e-6)
    assert reserve == pytest.approx(1.2, abs=1e-6)


# AGREEMENT
def test_error_pct_is_a_magnitude():
    assert loop.error_pct(100.0, 200.0) == pytest.approx(50.0)
    assert loop.error_pct(300.0, 200.0) == pytest.approx(50.0)


def test_error_pct_needs_a_transistor_figure():
    with pytest.raises(loop.ModelError):
        loop.error_pct(100.0, 0.0)


# SMALL SIGNAL
def test_phase_margin_of_known_loop():
    # two poles, at 1 kHz and at the unity crossing: 45 degrees there, less the first pole's 90
    frequencies = numpy.logspace(1, 8, 701)
    crossing = 1e6
    gain = 1e3 * math.sqrt(2)
    gains = gain / ((1 + 1j * frequencies / 1e3) * (1 + 1j * frequencies / crossing))
    margin, frequency = loop.phase_margin(frequencies, gains)
    assert margin == pytest.approx(45.0, abs=0.5)
    assert frequency == pytest.approx(crossing, rel=0.02)


def test_integrated_white_noise():
    frequencies = numpy.logspace(1, 7, 601)
    density = numpy.full(len(frequencies), 100e-9)
    assert loop.integrated(frequencies, density, 10.0, 1e7) == pytest.approx(100e-9 * math.sqrt(1e7 - 10), rel=1e-3)


def test_wire_loads_read_from_top_netlist():
    loads = loop.wire_loads(os.path.join(ROOT, "spice", "tumra.spice"))
    assert loads["gate"] == pytest.approx(60e-15)
    assert loads["vfb"] == pytest.approx(30e-15)


# SIMULATION
def test_failed_simulation_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* empty\n")
    (tmp_path / "cells.spice").write_text("* empty\n")
    corner = spice.Corner({"SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27",
                           "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                           "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)})
    # the bleed's cell is missing from the netlist
    with pytest.raises(spice.SimulationError):
        spice.run(corner, "bleed.sp", "bleed_dc", ["dc voutput 0 1.8 0.1"], vout="1.2")


def test_missing_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.Corner({"SIGNOFF_CORNER": "typical"})


# AREA OF THE DRAWN CELLS
@pytest.mark.parametrize("cell", ["tumra_bias", "tumra_ea"])
def test_reported_area_is_the_drawn_outline(cell, tmp_path):
    path = str(tmp_path / f"{cell}.gds")
    done = subprocess.run([os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"), os.path.join(ROOT, "layout", f"{cell}.py"), path],
                          capture_output=True, text=True, timeout=300,
                          env={**os.environ, "PYTHONPYCACHEPREFIX": str(tmp_path / "pycache")})
    assert done.returncode == 0, done.stdout + done.stderr
    width, height = map(float, re.search(r"([0-9.]+) um x ([0-9.]+) um", done.stdout).groups())
    layout = db.Layout()
    layout.read(path)
    outline = layout.top_cell().dbbox()
    assert width == pytest.approx(outline.width(), abs=0.01)
    assert height == pytest.approx(outline.height(), abs=0.01)
    assert width * height > 1000


# TABLES AND SPECTRA
class Plot:
    def __init__(self, name, vectors):
        self.name, self.vectors = name, vectors

    def __getitem__(self, key):
        return self.vectors[key]


def test_table_interpolates_between_points():
    table = blocks.Table([0.0, 1.0], [0.0, 2.0], [[0.0, 2.0], [10.0, 12.0]])
    assert table(0.5, 1.0) == pytest.approx(6.0)
    # clamped at the edges
    assert table(2.0, 0.0) == pytest.approx(10.0)


def test_table_with_a_gap_fails():
    with pytest.raises(spice.SimulationError):
        blocks.Table([0.0, 1.0], [0.0, 1.0], [[0.0, float("nan")], [1.0, 1.0]])


def test_silent_or_negative_noise_fails():
    for density in ([1e-9, 0.0], [1e-9, -1e-9], [1e-9, float("nan")]):
        plot = Plot("Noise Spectral Density Curves", {"frequency": [10.0, 100.0], "onoise_spectrum": density})
        with pytest.raises(spice.SimulationError):
            blocks._noise([plot], "case")


def test_noise_spectrum_is_read():
    plot = Plot("Noise Spectral Density Curves", {"frequency": [10.0, 100.0], "onoise_spectrum": [2e-9, 1e-9]})
    frequency, density = blocks._noise([plot], "case")
    assert list(density) == [2e-9, 1e-9]
