import pytest

from measure import amplifier, benches, figures, raw
from test_measure import run_folder, simulate  # noqa: F401


# KNOWN CASE

def _known(run_folder):
    simulate("ea_step_known.sp", run_folder)
    return raw.read_one(str(run_folder / "ea_step.raw"))


def _flipped(run_folder, vector, scale):
    plot = _known(run_folder)
    index = plot.names.index(vector)
    plot.columns[index] = [scale * value for value in plot.columns[index]]
    return plot


# KNOWN ANSWERS
# error crosses 100 mV at 0.667 ns into a 150 mV step and at 3.333 ns into a ramp
# the gate moves at most 150 mV, on the 400 mV pull-down


def test_known_currents(run_folder):
    simulate("ea_step_known.sp", run_folder)
    results = benches.measure("ea_step")
    assert results["i100_down_ua"] == pytest.approx(10.0, abs=0.05)
    assert results["i150_down_ua"] == pytest.approx(30.0, abs=0.05)
    assert results["cap_down_ua"] == pytest.approx(42.0, abs=0.05)
    assert results["i100_up_ua"] == pytest.approx(8.0, abs=0.05)
    assert results["i150_up_ua"] == pytest.approx(25.0, abs=0.05)
    assert results["cap_up_ua"] == pytest.approx(40.0, abs=0.05)
    assert results["i100_down_pct"] == pytest.approx(100 * 10 / 42, abs=0.2)
    assert results["i150_up_pct"] == pytest.approx(100 * 25 / 40, abs=0.2)


def test_known_lags(run_folder):
    simulate("ea_step_known.sp", run_folder)
    results = benches.measure("ea_step")
    assert results["lag_down_ns"] == pytest.approx(3.15 - 0.6667, abs=0.05)
    assert results["lag_up_ns"] == pytest.approx(1.26 - 0.6667, abs=0.05)
    assert results["ramp_lag_down_ns"] == pytest.approx(8.3 - 3.3333, abs=0.05)
    assert results["ramp_lag_up_ns"] == pytest.approx(6.15 - 3.3333, abs=0.05)


def test_known_gate_travel(run_folder):
    simulate("ea_step_known.sp", run_folder)
    results = benches.measure("ea_step")
    assert results["gate_travel_mv"] == pytest.approx(150.0, abs=0.5)


def test_gate_travel_worst_when_later(run_folder):
    # the pull-up events' travel raised by half, so the 120 mV one becomes the largest
    plot = _known(run_folder)
    gate = plot.columns[plot.names.index("v(gate)")]
    for index, moment in enumerate(plot["time"]):
        if moment > 55e-6:
            gate[index] = 1.2 + 1.5 * (gate[index] - 1.2)
    assert amplifier.ea_step(plot)["gate_travel_mv"] == pytest.approx(180.0, abs=0.5)


def test_gate_travel_reaches_the_window_end():
    # the only point inside the window is at its start, so the end must be interpolated
    time = [-100e-9, -50e-9, -5e-9, 0.0, 30e-9]
    gate = [1.2, 1.2, 1.2, 1.2, 1.5]
    assert amplifier.gate_travel(time, gate, 0.0) == pytest.approx(0.25, abs=1e-6)


# WRONG RESPONSES

def test_current_of_wrong_sign_fails(run_folder):
    plot = _flipped(run_folder, "i(vsense)", -1.0)
    with pytest.raises(figures.FigureError, match="wrong way"):
        amplifier.ea_step(plot)


def test_error_not_held_fails(run_folder):
    plot = _flipped(run_folder, "v(vfb)", 0.9)
    with pytest.raises(figures.FigureError, match="not"):
        amplifier.ea_step(plot)


def _short_of_held(run_folder, shortfall, start=40e-6):
    """The pull-down step at start held shortfall volts short of its level."""
    plot = _known(run_folder)
    feedback = plot.columns[plot.names.index("v(vfb)")]
    for index, moment in enumerate(plot["time"]):
        if start + 5e-9 <= moment <= start + 31e-9:
            feedback[index] += shortfall
    return plot


def test_error_six_percent_short_leaves_its_figures_out(run_folder, capsys):
    plot = _short_of_held(run_folder, 0.006)
    results = amplifier.ea_step(plot)
    assert "i100_down_ua" not in results
    assert "i100_down_pct" not in results
    assert results["cap_down_ua"] == pytest.approx(42.0, abs=0.05)
    assert results["i150_down_pct"] == pytest.approx(100 * 30 / 42, abs=0.2)
    assert "i100_down not measured: the error at 4e-05 s holds 94.0 mV, not 100 mV" in capsys.readouterr().err


def test_cap_error_short_fails(run_folder):
    plot = _short_of_held(run_folder, 0.03, start=48e-6)
    with pytest.raises(figures.FigureError, match="holds 370.0 mV, not 400 mV"):
        amplifier.ea_step(plot)


def test_error_four_percent_short_passes(run_folder):
    plot = _short_of_held(run_folder, 0.004)
    assert amplifier.ea_step(plot)["i100_down_ua"] == pytest.approx(10.0, abs=0.05)


def test_lag_needs_a_response():
    time = [0.0, 1e-9, 2e-9, 3e-9]
    with pytest.raises(figures.FigureError, match="no rise"):
        amplifier._crossing(time, [0.0, 0.1, 0.2, 0.3], 1.0, 0.0, 3e-9)


# MISSING OR GARBLED INPUT

def test_missing_raw_fails(run_folder):
    with pytest.raises(raw.RawError, match="cannot read"):
        benches.measure("ea_step")


def test_truncated_raw_fails(run_folder):
    simulate("ea_step_known.sp", run_folder)
    path = run_folder / "ea_step.raw"
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(raw.RawError, match="truncated"):
        benches.measure("ea_step")


def test_missing_gate_fails(run_folder):
    plot = _known(run_folder)
    plot.names[plot.names.index("v(gate)")] = "v(other)"
    with pytest.raises(raw.RawError, match="no vector v\\(gate\\)"):
        amplifier.ea_step(plot)


def test_garbled_raw_fails(run_folder):
    simulate("ea_step_known.sp", run_folder)
    path = run_folder / "ea_step.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Variables:", b"No. Vars:"))
    with pytest.raises(raw.RawError):
        benches.measure("ea_step")
