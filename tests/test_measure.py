import cmath
import math
import os
import shutil
import subprocess

import pytest

from measure import benches, figures, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")


def simulate(case, folder):
    """Run a case deck in folder; the deck writes the raw file a bench would write."""
    shutil.copy(os.path.join(CASES, case), folder)
    result = subprocess.run(["ngspice", "-b", case], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# KNOWN ANSWERS

def test_loadstep_known_droop_and_rise(run_folder):
    simulate("loadstep_known.sp", run_folder)
    results = benches.measure("loadstep")
    assert results["undershoot_mv"] == pytest.approx(250.0, abs=1.0)
    assert results["rise_mv"] == pytest.approx(300.0, abs=1.0)
    assert results["ripple_mv"] == pytest.approx(0.0, abs=0.1)
    assert results["vrb_sag_mv"] == pytest.approx(20.0, abs=0.5)


def test_loadstep_rise_through_both_edges_and_ripple(run_folder):
    simulate("loadstep_ringing.sp", run_folder)
    results = benches.measure("loadstep")
    assert results["undershoot_mv"] == pytest.approx(200.0, abs=1.0)
    assert results["rise_mv"] == pytest.approx(60.0, abs=1.0)
    assert results["ripple_mv"] == pytest.approx(20.0, abs=0.5)


def test_lowline_dropout_counts_as_shift(run_folder):
    simulate("lowline_dropout.sp", run_folder)
    results = benches.measure("lowline")
    assert results["shift_pct"] == pytest.approx(100 * 0.1 / 1.2, rel=1e-3)


def test_lowline_collapsed_output_fails(run_folder):
    simulate("lowline_collapsed.sp", run_folder)
    with pytest.raises(figures.FigureError, match="not regulating"):
        benches.measure("lowline")


def test_startup_settle_and_peak(run_folder):
    simulate("startup_known.sp", run_folder)
    results = benches.measure("startup")
    assert results["peak_v"] == pytest.approx(1.3, abs=1e-3)
    # 1.224 V is the band's edge at 30 us; the ramp to 1.2 V stays inside from then on
    assert results["settle_us"] == pytest.approx(30.0, abs=0.2)


def test_function_picks_largest_plateau_error(run_folder):
    simulate("function_plateaus.sp", run_folder)
    results = benches.measure("function")
    assert results["error_mv"] == pytest.approx(30.0, abs=0.1)
    assert results["refbuf_idle_na_full"] == pytest.approx(2.0, abs=0.01)
    assert results["refbuf_idle_na_eco"] == pytest.approx(-1.0, abs=0.01)


def test_phase_margin_of_known_loop(run_folder):
    simulate("loop_known.sp", run_folder)

    def loop(frequency):
        return 100 / (1 + 1j * frequency / 1e3) * 10 / (1 + 1j * frequency / 1e6)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    expected = 180 + math.degrees(cmath.phase(loop(low)))
    assert 40 < expected < 70
    assert benches.measure("stability")["pm_deg"] == pytest.approx(expected, abs=1.0)


def test_reservoir_switch_known_resistance(run_folder):
    simulate("reservoir_switch_known.sp", run_folder)
    assert benches.measure("reservoir_switch")["switch_kohm"] == pytest.approx(0.5, rel=1e-3)


def test_settle_time_never_settled_is_whole_run():
    time = [0.0, 1.0, 2.0, 3.0]
    assert figures.settle_time(time, [0.0, 1.0, 1.0, 0.5], 1.0, 0.1, 0.0) == 3.0


# WORST PICKS, BOTH ORDERS

def test_worst_high_both_orders():
    assert figures.worst_high([-3.0, 7.0, 2.0]) == 7.0
    assert figures.worst_high([2.0, 7.0, -3.0]) == 7.0


def test_worst_low_both_orders():
    assert figures.worst_low([-3.0, 7.0, 2.0]) == -3.0
    assert figures.worst_low([2.0, 7.0, -3.0]) == -3.0


def test_dcerror_picks_both_ends(tmp_path, monkeypatch):
    class Sweep:
        name = "DC transfer characteristic"

        def __init__(self, values):
            self.values = values

        def __getitem__(self, key):
            assert key == "v(vout)"
            return self.values

    rising = benches.dcerror(Sweep([1.19, 1.2, 1.215]))
    falling = benches.dcerror(Sweep([1.215, 1.2, 1.19]))
    for results in (rising, falling):
        assert results["high_mv"] == pytest.approx(15.0)
        assert results["low_mv"] == pytest.approx(-10.0)


def test_dcerror_stalled_start_fails():
    class Sweep:
        name = "DC transfer characteristic"

        def __getitem__(self, key):
            return [0.0002, 1.2, 1.2]

    with pytest.raises(figures.FigureError, match="not regulating"):
        benches.dcerror(Sweep())


def test_phase_margin_takes_worst_crossing():
    frequency = [1.0, 2.0, 3.0, 4.0, 5.0]
    first = [cmath.rect(2, math.radians(-90)), cmath.rect(0.5, math.radians(-100)),
             cmath.rect(2, math.radians(-120)), cmath.rect(0.5, math.radians(-150)),
             cmath.rect(0.1, math.radians(-170))]
    margin = figures.phase_margin(frequency, first)
    assert margin == pytest.approx(180 - 135, abs=0.5)


def test_shift_pct_is_a_magnitude():
    assert figures.shift_pct(1.10, 1.20) == pytest.approx(8.3333, rel=1e-4)
    assert figures.shift_pct(1.30, 1.20) == pytest.approx(8.3333, rel=1e-4)


# MISSING OR GARBLED INPUT

def test_truncated_raw_fails(run_folder):
    simulate("loadstep_known.sp", run_folder)
    path = run_folder / "loadstep.raw"
    data = path.read_bytes()
    path.write_bytes(data[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        benches.measure("loadstep")


def test_garbled_header_fails(run_folder):
    simulate("loadstep_known.sp", run_folder)
    path = run_folder / "loadstep.raw"
    path.write_bytes(path.read_bytes().replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(raw.RawError):
        benches.measure("loadstep")


def test_missing_raw_fails(run_folder):
    with pytest.raises(raw.RawError, match="cannot read"):
        benches.measure("startup")


def test_missing_vector_fails(run_folder):
    simulate("startup_known.sp", run_folder)
    os.replace(run_folder / "startup.raw", run_folder / "loadstep.raw")
    with pytest.raises(raw.RawError, match="no vector"):
        benches.measure("loadstep")


def test_window_outside_run_fails():
    with pytest.raises(figures.FigureError):
        figures.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_command_exits_non_zero_on_failure(run_folder):
    result = subprocess.run(["python3", "-m", "measure", "startup"], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ))
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def test_not_regulating_operating_point_fails(run_folder):
    simulate("loop_known.sp", run_folder)
    plots = raw.read(str(run_folder / "stability.raw"))
    plots[0].columns[plots[0].names.index("v(vout)")] = [0.2]
    with pytest.raises(figures.FigureError, match="not regulating"):
        benches.stability(plots)


# BIAS ALONE

def test_bias_alone_settle_and_level(run_folder):
    simulate("bias_alone_known.sp", run_folder)
    results = benches.measure("bias_alone")
    assert results["sink_ua"] == pytest.approx(3.0, rel=1e-3)
    assert results["settle_us"] == pytest.approx(11.5, abs=0.05)


def test_bias_alone_dead_bias_fails(run_folder):
    simulate("bias_alone_dead.sp", run_folder)
    with pytest.raises(figures.FigureError, match="no current"):
        benches.measure("bias_alone")


# PLATEAU

def test_plateau_loaded_worse(run_folder):
    simulate("plateau_loaded_worse.sp", run_folder)
    results = benches.measure("plateau")
    assert results["loaded_ripple_mv"] == pytest.approx(300.0, abs=0.5)
    assert results["loaded_mean_mv"] == pytest.approx(-110.0, abs=0.5)
    assert results["released_ripple_mv"] == pytest.approx(10.0, abs=0.1)
    assert results["released_mean_mv"] == pytest.approx(15.0, abs=0.1)
    assert results["ripple_mv"] == pytest.approx(300.0, abs=0.5)
    assert results["mean_mv"] == pytest.approx(-110.0, abs=0.5)


def test_plateau_released_worse(run_folder):
    simulate("plateau_released_worse.sp", run_folder)
    results = benches.measure("plateau")
    assert results["loaded_ripple_mv"] == pytest.approx(8.0, abs=0.1)
    assert results["loaded_mean_mv"] == pytest.approx(-20.0, abs=0.1)
    assert results["released_ripple_mv"] == pytest.approx(40.0, abs=0.1)
    assert results["released_mean_mv"] == pytest.approx(50.0, abs=0.1)
    assert results["ripple_mv"] == pytest.approx(40.0, abs=0.1)
    assert results["mean_mv"] == pytest.approx(50.0, abs=0.1)


def test_farthest_from_zero_keeps_sign_both_orders():
    assert figures.farthest_from_zero([0.03, -0.07]) == -0.07
    assert figures.farthest_from_zero([-0.07, 0.03]) == -0.07
    assert figures.farthest_from_zero([-0.03, 0.07]) == 0.07
    assert figures.farthest_from_zero([0.07, -0.03]) == 0.07


def test_plateau_without_regulation_before_step_fails(run_folder):
    simulate("plateau_not_started.sp", run_folder)
    with pytest.raises(figures.FigureError, match="not regulating"):
        benches.measure("plateau")


def test_plateau_short_run_fails(run_folder):
    simulate("plateau_short_run.sp", run_folder)
    with pytest.raises(figures.FigureError, match="outside"):
        benches.measure("plateau")


def test_plateau_truncated_raw_fails(run_folder):
    simulate("plateau_loaded_worse.sp", run_folder)
    path = run_folder / "plateau.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        benches.measure("plateau")


def test_plateau_missing_raw_fails(run_folder):
    with pytest.raises(raw.RawError, match="cannot read"):
        benches.measure("plateau")
    result = subprocess.run(["python3", "-m", "measure", "plateau"], capture_output=True, text=True,
                            cwd=ROOT, env=dict(os.environ))
    assert result.returncode == 1
