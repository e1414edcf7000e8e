import os
import re
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)


def write(tmp_path, boxes, name="case.gds"):
    """boxes: (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for number, x1, y1, x2, y2 in boxes:
        top.shapes(layout.layer(*number)).insert(db.DBox(x1, y1, x2, y2))
    path = str(tmp_path / name)
    layout.write(path)
    return path


def tie(x, y):
    """A contacted 1 um substrate tie with its lower left corner at (x, y)."""
    return [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            (CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58), (METAL1, x + 0.3, y + 0.3, x + 0.7, y + 0.7)]


def farthest(text):
    return float(re.search(r"farthest N\+ point ([0-9.]+) um", text).group(1))


def measure(path, rule, capsys):
    status = rules.main([path, "--rule", rule])
    return status, capsys.readouterr()


# LU.B

def test_tie_reach_within(tmp_path, capsys):
    # the far end of the N+ strip lies 19 um right of the tie's edge
    path = write(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, 20, 1)])
    status, output = measure(path, "lu_b", capsys)
    assert status == 0, output.out
    assert farthest(output.out) == pytest.approx(19.0, abs=0.01)


def test_tie_reach_beyond(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, 22, 1)])
    status, output = measure(path, "lu_b", capsys)
    assert status == 1
    assert farthest(output.out) == pytest.approx(21.0, abs=0.01)
    assert "FAIL" in output.out


def test_tie_reach_is_euclidean(tmp_path, capsys):
    # 15 um right of and above the tie's corner, which is 21.2 um away though under 20 um along either axis
    path = write(tmp_path, tie(0, 0) + [(ACTIV, 15.5, 15.5, 16, 16)])
    status, output = measure(path, "lu_b", capsys)
    assert status == 1
    assert farthest(output.out) == pytest.approx(15 * 2 ** 0.5, abs=0.01)


def test_tie_reach_ignores_wells_and_p_plus(tmp_path, capsys):
    far = [(ACTIV, 60, 0, 62, 2), (NWELL, 59, -1, 63, 3),       # N+ tie inside a well
           (ACTIV, 60, 10, 62, 12), (PSD, 59.9, 9.9, 62.1, 12.1)]  # P+ outside a well
    path = write(tmp_path, tie(0, 0) + [(ACTIV, 5, 0, 8, 1)] + far)
    status, output = measure(path, "lu_b", capsys)
    assert status == 0, output.out
    assert "1 N+ areas outside n-well" in output.out


def test_uncontacted_tie_does_not_count(tmp_path, capsys):
    bare = [box for box in tie(0, 0) if box[0] != CONT]
    path = write(tmp_path, bare + [(ACTIV, 5, 0, 6, 1)])
    status, output = measure(path, "lu_b", capsys)
    assert status == 1
    assert "0 substrate ties" in output.out


def test_no_active_layer_fails(tmp_path, capsys):
    path = write(tmp_path, [(METAL1, 0, 0, 1, 1)])
    status, output = measure(path, "lu_b", capsys)
    assert status == 2
    assert "no Activ" in output.err


# WIDE METAL

def lines(layer, width, space, run, other=0.16):
    """A wide line and a narrow one beside it, running together for run um."""
    return [(layer, 0, 0, run, width), (layer, 0, width + space, run, width + space + other)]


def test_metal1_wide_space_met(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 0.5, 0.25, 2.0))
    status, output = measure(path, "wide", capsys)
    assert status == 0, output.out
    assert "M1 wide" in output.out and "closest 0.250 um" in output.out


def test_metal1_wide_space_missed(tmp_path, capsys):
    # 0.20 um passes the plain 0.18 um space, not the wide-line space
    path = write(tmp_path, lines(METAL1, 0.5, 0.20, 2.0))
    status, output = measure(path, "wide", capsys)
    assert status == 1
    assert "FAIL, 1 spaces under 0.22 um" in output.out


def test_metal1_short_run_is_exempt(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 0.5, 0.20, 0.9))
    status, output = measure(path, "wide", capsys)
    assert status == 0, output.out


def test_metal1_narrow_lines_are_exempt(tmp_path, capsys):
    path = write(tmp_path, lines(METAL1, 0.28, 0.20, 2.0))
    status, output = measure(path, "wide", capsys)
    assert status == 0, output.out


def test_metal2_wide_space(tmp_path, capsys):
    status, output = measure(write(tmp_path, lines(METAL2, 0.4, 0.26, 2.0)), "wide", capsys)
    assert status == 0, output.out
    status, output = measure(write(tmp_path, lines(METAL2, 0.4, 0.22, 2.0), "missed.gds"), "wide", capsys)
    assert status == 1
    assert "Mn wide" in output.out and "spaces under 0.24 um" in output.out


def test_metal3_very_wide_space(tmp_path, capsys):
    status, output = measure(write(tmp_path, lines(METAL3, 12, 0.65, 12)), "wide", capsys)
    assert status == 0, output.out
    status, output = measure(write(tmp_path, lines(METAL3, 12, 0.5, 12), "missed.gds"), "wide", capsys)
    assert status == 1
    assert "Mn very wide" in output.out and "spaces under 0.6 um" in output.out


def test_topmetal2_wide_space(tmp_path, capsys):
    status, output = measure(write(tmp_path, lines(TOPMETAL2, 6, 5.5, 60, other=2)), "wide", capsys)
    assert status == 0, output.out
    status, output = measure(write(tmp_path, lines(TOPMETAL2, 6, 4.5, 60, other=2), "missed.gds"), "wide", capsys)
    assert status == 1
    assert "TM2 wide" in output.out and "spaces under 5 um" in output.out


def test_no_metal_fails(tmp_path, capsys):
    path = write(tmp_path, [box for box in tie(0, 0) if box[0] != METAL1])
    status, output = measure(path, "wide", capsys)
    assert status == 2
    assert "nothing to measure" in output.err


# INPUT

def test_missing_layout_fails(tmp_path, capsys):
    status, output = measure(str(tmp_path / "absent.gds"), "lu_b", capsys)
    assert status == 2
    assert "no such file" in output.err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    status, output = measure(str(path), "lu_b", capsys)
    assert status == 2
    assert "cannot read" in output.err
