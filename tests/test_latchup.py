# ==============================================================================
# test_latchup.py               Substrate-tie distance on small layouts
# ==============================================================================

import importlib.util
import os

import klayout.db as db
import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
spec = importlib.util.spec_from_file_location("latchup", os.path.join(ROOT, "layout", "latchup.py"))
latchup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(latchup)


def write(path, shapes):
    """GDS of one cell from (layer, x0, y0, x1, y1) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("top")
    for layer, x0, y0, x1, y1 in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(latchup.ACTIV, x, y, x + 1, y + 1), (latchup.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def diffusion(x0, y0, x1, y1):
    return [(latchup.ACTIV, x0, y0, x1, y1)]


# ------------------------------------------------------------------------------
# Distances
# ------------------------------------------------------------------------------

def test_near_diffusion_passes(tmp_path):
    path = write(tmp_path / "near.gds", tie(0, 0) + diffusion(10, 0, 15, 4))
    assert latchup.uncovered(path)[2] == []


def test_far_end_of_long_diffusion_fails(tmp_path):
    # 5 um from the tie at one end and 35 um at the other
    path = write(tmp_path / "long.gds", tie(0, 0) + diffusion(6, 0, 36, 1))
    left, far = latchup.uncovered(path)[2:]
    assert len(left) == 1
    assert left[0].left == pytest.approx(21.0, abs=0.05)
    assert far == pytest.approx(35.0, abs=0.06)


def test_diagonal_corner_beyond_reach_fails(tmp_path):
    # 15 um across and 15 um up from the tie's corner is 21.2 um
    path = write(tmp_path / "corner.gds", tie(0, 0) + diffusion(16, 16, 17, 17))
    assert len(latchup.uncovered(path)[2]) == 1


def test_diffusion_in_nwell_is_not_counted(tmp_path):
    shapes = tie(0, 0) + diffusion(40, 0, 45, 4) + [(latchup.NWELL, 39, -1, 46, 5)]
    path = write(tmp_path / "well.gds", shapes)
    assert latchup.uncovered(path)[2] == []


def test_no_tie_fails(tmp_path):
    path = write(tmp_path / "bare.gds", diffusion(0, 0, 2, 2))
    left, far = latchup.uncovered(path)[2:]
    assert len(left) == 1
    assert far is None


# ------------------------------------------------------------------------------
# Exit status
# ------------------------------------------------------------------------------

def test_exit_status(tmp_path, capsys):
    good = write(tmp_path / "good.gds", tie(0, 0) + diffusion(10, 0, 15, 4))
    bad = write(tmp_path / "bad.gds", tie(0, 0) + diffusion(6, 0, 36, 1))
    assert latchup.main([good]) == 0
    assert latchup.main([good, bad]) == 1
    assert "LU.b" in capsys.readouterr().out


def test_missing_layout_fails(tmp_path):
    assert latchup.main([str(tmp_path / "none.gds")]) == 2
    assert latchup.main([]) == 2
