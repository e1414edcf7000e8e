import cmath
import math
import os
import shutil
import subprocess

import pytest

from measure import figures, loops, netlist, raw

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
KNOWN = "inner_loop_known.sp"
SECOND_POLES = (1e6, 3e6)


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def simulate(folder, text=None):
    """Run the known loop in folder, with its deck text changed where a test asks, and read its plots."""
    deck = folder / KNOWN
    # the deck appends to its raw file
    if (folder / "loop.raw").exists():
        (folder / "loop.raw").unlink()
    if text is None:
        shutil.copy(os.path.join(CASES, KNOWN), deck)
    else:
        deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", KNOWN], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw.read(str(folder / "loop.raw"))


def changed(old, new):
    text = case(KNOWN)
    assert text.count(old) == 1
    return text.replace(old, new)


def expected_margin(second_pole):
    def loop(frequency):
        return 100 / (1 + 1j * frequency / 1e3) * 10 / (1 + 1j * frequency / second_pole)

    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(loop(low)))


def opened(text, name):
    return netlist.subcircuit(text, name)


# NETLIST SURGERY

def test_limit_input_gate_moves_to_break():
    text = netlist.break_gate(case("loops_found.spice"), "tumra_ea", "conv", "conv_mirror", "tumra_ea_open")
    copy = opened(text, "tumra_ea_open")
    assert copy.ports == ["vin", "vss", "vrb", "nb_ea", "gate", "conv", "conv_break"]
    moved = [line for line in copy.body if "conv_break" in line.split()]
    assert len(moved) == 1
    assert moved[0].split()[:5] == ["X2", "conv_mirror", "conv_break", "conv_tail", "vss"]
    # the source device, the Miller capacitor and the wire keep conv
    for name in ("X6", "X7", "X8", "Cw0"):
        line = next(line for line in copy.body if line.split()[0] == name)
        assert "conv" in line.split() and "conv_break" not in line.split()


def test_replica_fingers_move_together_and_the_triodes_stay():
    text = netlist.break_gate(case("loops_found.spice"), "tumra_ea", "rgate", "rep_top", "tumra_ea_open")
    copy = opened(text, "tumra_ea_open")
    gates = {line.split()[0]: line.split()[2] for line in copy.body if line.split()[0].startswith("X")}
    assert gates["X11"] == "rgate_break"
    assert gates["X12"] == "rgate_break"
    assert gates["X13"] == "rgate"
    assert gates["X14"] == "rgate"
    assert copy.ports[-2:] == ["rgate", "rgate_break"]


def test_original_cell_is_left_as_it_was():
    original = case("loops_found.spice")
    text = netlist.break_gate(original, "tumra_ea", "conv", "conv_mirror", "tumra_ea_open")
    assert ".subckt tumra_ea " not in text
    assert "conv_break" not in original


def test_core_copy_wires_the_break_out():
    text, core = loops.opened_cells(case("loops_found.spice"), case("loops_found.spice"), "conv", "conv_mirror",
                                    "limit")
    assert core == "tumra_core_limit_open"
    copy = opened(text, core)
    assert copy.ports == ["vin", "vss", "vrb", "gate", "conv", "conv_break"]
    amplifier = next(line for line in copy.body if line.startswith("xea"))
    assert amplifier.split() == ["xea", "vin", "vss", "vrb", "nb_ea", "gate", "conv", "conv_break",
                                 "tumra_ea_limit_open"]


def test_missing_device_fails():
    with pytest.raises(netlist.NetlistError, match="no MOS in tumra_ea has its gate on conv"):
        netlist.break_gate(case("loops_missing.spice"), "tumra_ea", "conv", "conv_mirror", "tumra_ea_open")


def test_ambiguous_device_fails():
    with pytest.raises(netlist.NetlistError, match="ambiguous"):
        netlist.break_gate(case("loops_ambiguous.spice"), "tumra_ea", "conv", "conv_mirror", "tumra_ea_open")


def test_missing_net_fails():
    with pytest.raises(netlist.NetlistError, match="has no net rep_top"):
        netlist.break_gate(case("loops_missing.spice"), "tumra_ea", "conv", "rep_top", "tumra_ea_open")


def test_missing_cell_fails():
    with pytest.raises(netlist.NetlistError, match="0 definitions of subcircuit tumra_ea"):
        netlist.break_gate(case("loops_found.spice").replace("tumra_ea", "tumra_other"), "tumra_ea", "conv",
                           "conv_mirror", "tumra_ea_open")


def test_unterminated_cell_fails():
    text = case("loops_found.spice").replace(".ends tumra_ea", "")
    with pytest.raises(netlist.NetlistError):
        netlist.break_gate(text, "tumra_ea", "conv", "conv_mirror", "tumra_ea_open")


def test_two_amplifiers_in_core_fail():
    with pytest.raises(netlist.NetlistError, match="2 instances of tumra_ea"):
        netlist.replace_instance(case("loops_ambiguous.spice"), "tumra_core", "tumra_ea", "copy", "open",
                                 ["conv", "conv_break"])


def test_break_net_that_clashes_fails():
    with pytest.raises(netlist.NetlistError, match="already has a net gate"):
        netlist.replace_instance(case("loops_found.spice"), "tumra_core", "tumra_ea", "copy", "open",
                                 ["gate", "conv_break"])


# KNOWN LOOP

def test_known_loop_margins(tmp_path):
    margins = loops.margins(simulate(tmp_path))
    assert 45 < expected_margin(SECOND_POLES[0]) < 60
    assert margins == pytest.approx([expected_margin(pole) for pole in SECOND_POLES], abs=1.0)


def test_worst_margin_both_orders(tmp_path):
    forward = loops.margins(simulate(tmp_path))
    backward = loops.margins(simulate(tmp_path, changed("values 15.9155p 5.30516p", "values 5.30516p 15.9155p")))
    assert forward == pytest.approx(backward[::-1], abs=0.01)
    assert figures.worst_low(forward) == pytest.approx(figures.worst_low(backward), abs=0.01)
    assert figures.worst_low(forward) == pytest.approx(expected_margin(SECOND_POLES[0]), abs=1.0)


# FAILURES

def test_gain_below_one_fails(tmp_path):
    plots = simulate(tmp_path, changed(".param gm1=1m", ".param gm1=1u"))
    with pytest.raises(figures.FigureError, match="one"):
        loops.margins(plots)


def test_sweep_above_first_pole_fails(tmp_path):
    text = case(KNOWN).replace("ac dec 20 1 1g", "ac dec 20 100k 1g")
    with pytest.raises(figures.FigureError, match="first pole"):
        loops.margins(simulate(tmp_path, text))


def test_output_not_regulating_fails(tmp_path):
    plots = simulate(tmp_path, changed("vreserve vrb 0 1.2", "vreserve vrb 0 0.3"))
    with pytest.raises(figures.FigureError, match="v\\(vrb\\) at 0.300 V"):
        loops.margins(plots)


def test_missing_injection_fails(tmp_path):
    plots = simulate(tmp_path)
    with pytest.raises(figures.FigureError, match="expected an operating point"):
        loops.margins(plots[:-1])


def test_truncated_raw_fails(tmp_path):
    simulate(tmp_path)
    path = tmp_path / "loop.raw"
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(raw.RawError, match="truncated"):
        raw.read(str(path))


def test_transient_fallback_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    loops.fallback(str(log))
    log.write_text("Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n")
    with pytest.raises(loops.spice.SimulationError, match="transient fallback"):
        loops.fallback(str(log))


def test_command_outside_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    for arguments, message in ((["limit"], "not run by signoff"), (["output"], "usage")):
        result = subprocess.run(["python3", "-m", "measure.loops"] + arguments, capture_output=True, text=True,
                                cwd=ROOT, env=environment)
        assert result.returncode == 1
        assert message in result.stderr


def test_command_without_mode_fails(tmp_path):
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text(case("loops_found.spice"))
    environment = dict(os.environ, SIGNOFF_CORNER="typical", SIGNOFF_VDD="1.8", SIGNOFF_TEMP="27",
                       SIGNOFF_HEADER=str(netlist_path), SIGNOFF_NETLIST=str(netlist_path), SIGNOFF_DIR=str(tmp_path))
    environment.pop("SIGNOFF_ECO", None)
    result = subprocess.run(["python3", "-m", "measure.loops", "limit"], capture_output=True, text=True, cwd=ROOT,
                            env=environment)
    assert result.returncode == 1
    assert "SIGNOFF_ECO" in result.stderr


# PARKED LIMITER REFERENCE

def parked_plots(folder, old=None, new=None):
    text = case("parked_known.sp")
    if old is not None:
        assert text.count(old) == 1
        text = text.replace(old, new)
    deck = folder / "parked_known.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return raw.read(str(folder / "loop.raw"))


def test_parked_drop_both_orders(tmp_path):
    assert loops.parked(parked_plots(tmp_path), "v(park)") == pytest.approx(50.0, abs=0.01)
    backward = tmp_path / "backward"
    backward.mkdir()
    plots = parked_plots(backward, "values 1.79 1.75", "values 1.75 1.79")
    assert loops.parked(plots, "v(park)") == pytest.approx(50.0, abs=0.01)


def test_parked_not_regulating_fails(tmp_path):
    plots = parked_plots(tmp_path, "vregulated vout 0 1.2", "vregulated vout 0 0.9")
    with pytest.raises(figures.FigureError, match="v\\(vout\\) at 0.900 V"):
        loops.parked(plots, "v(park)")


def test_parked_missing_node_fails(tmp_path):
    with pytest.raises(raw.RawError, match="no vector v\\(conv_gate\\)"):
        loops.parked(parked_plots(tmp_path), "v(conv_gate)")
