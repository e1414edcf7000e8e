import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots.py")
LIMIT_BYTES = 200 * 1024


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def model_data():
    time = [index * 1e-7 for index in range(120)]
    step = [1.2 - 0.2 * math.exp(-(moment - 1.5e-6) ** 2 / 1e-13) for moment in time]
    frequency = [10 ** (1 + index / 10) for index in range(61)]
    return {
        "corner": "typical",
        "results": {"undershoot_model_mv": 200.0},
        "curves": {
            "model_step": {"time": time, "vout": step, "gate": [0.6] * 120, "vrb": [1.2] * 120},
            "transistor_step": {"time": time, "vout": step, "gate": [0.5] * 120, "vrb": [1.2] * 120},
            "psrr": {"frequency": frequency, "psrr_db": [60 - 10 * math.log10(f / 10) for f in frequency]},
            "noise": {"frequency": frequency, "density": [1e-7 / math.sqrt(f) for f in frequency]},
            "model_step_eco": {"time": time, "vout": step},
        },
    }


def write_model(root, data):
    folder = root / "tumra.sim.model" / "spec" / "model" / "typical"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text(json.dumps(data))


def families_data():
    steps = [{"mode": mode, "cload": cload, "load": load, "edge": edge, "undershoot_mv": 2e4 * load * edge ** -0.1}
             for mode in ("full", "eco") for cload in (1e-11, 1e-10) for load in (3e-3, 3e-2)
             for edge in (1e-7, 1e-6, 1e-5)]
    time = [index * 1e-7 for index in range(50)]
    wave = {"time": time, "vout": [1.2 - 0.001 * index for index in range(50)]}
    compare = [{"mode": mode, "cload": cload, "model": wave, "transistor": wave}
               for mode in ("full", "eco") for cload in (1e-11, 1e-10)]
    return {"corner": "typical", "steps": steps, "compare": compare}


# FAILURES

def test_missing_input_fails(tmp_path):
    result = run(tmp_path / "runs", tmp_path, "--only", "psrr")
    assert result.returncode != 0
    reasons = [line for line in result.stderr.splitlines() if line.startswith("plots:")]
    assert len(reasons) == 1
    assert "missing input" in reasons[0] and "model.json" in reasons[0]
    assert not list(tmp_path.glob("*.png"))


def test_missing_stability_run_fails(tmp_path):
    result = run(tmp_path / "runs", tmp_path, "--only", "phase_margin")
    assert result.returncode != 0
    assert "stability.raw" in result.stderr


def test_json_without_a_key_fails(tmp_path):
    data = model_data()
    del data["curves"]["psrr"]["psrr_db"]
    write_model(tmp_path / "runs", data)
    result = run(tmp_path / "runs", tmp_path, "--only", "psrr")
    assert result.returncode != 0
    assert "no curves.psrr.psrr_db" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_whole_run_stops_at_the_first_missing_input(tmp_path):
    write_model(tmp_path / "runs", model_data())
    result = run(tmp_path / "runs", tmp_path)
    assert result.returncode != 0
    assert "stability.raw" in result.stderr


# SYNTHETIC RUNS

def test_model_plots_are_small_pngs(tmp_path):
    write_model(tmp_path / "runs", model_data())
    for name in ("loadstep", "psrr", "noise"):
        result = run(tmp_path / "runs", tmp_path, "--only", name)
        assert result.returncode == 0, result.stderr
        picture = tmp_path / f"plot_{name}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 0 < picture.stat().st_size < LIMIT_BYTES


def test_families_plots_are_small_pngs(tmp_path):
    folder = tmp_path / "runs" / "datasheet.sim.model_families" / "spec" / "model_families" / "typical"
    folder.mkdir(parents=True)
    (folder / "families.json").write_text(json.dumps(families_data()))
    for name in ("families", "loadstep_compare"):
        result = run(tmp_path / "runs", tmp_path, "--only", name)
        assert result.returncode == 0, result.stderr
        assert 0 < (tmp_path / f"plot_{name}.png").stat().st_size < LIMIT_BYTES


def test_families_without_an_eco_panel_fails(tmp_path):
    data = families_data()
    data["compare"] = [entry for entry in data["compare"] if entry["mode"] == "full"]
    folder = tmp_path / "runs" / "datasheet.sim.model_families" / "spec" / "model_families" / "typical"
    folder.mkdir(parents=True)
    (folder / "families.json").write_text(json.dumps(data))
    result = run(tmp_path / "runs", tmp_path, "--only", "loadstep_compare")
    assert result.returncode != 0
    assert "no compare entry for eco mode" in result.stderr
