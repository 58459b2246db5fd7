# Own layout rules on generated cells
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rules.py"

ACTIV, PSD, NWELL, METAL1, METAL2, METAL3, TOPMETAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (134, 0)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def clean_cell():
    """N+ beside a substrate tie, a PMOS diffusion in a well, and metal at legal spaces."""
    cell = gdstk.Cell("top")
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, ACTIV, 0, 3, 30, 3.6)
    box(cell, PSD, -0.1, 2.9, 30.1, 3.7)
    box(cell, NWELL, 40, 0, 45, 5)
    box(cell, ACTIV, 41, 1, 43, 2)
    box(cell, METAL1, 0, 10, 5, 10.5)
    box(cell, METAL1, 0, 10.75, 5, 10.91)
    box(cell, METAL2, 0, 20, 5, 20.5)
    box(cell, METAL2, 0, 20.76, 5, 20.96)
    box(cell, METAL3, 0, 30, 12, 42)
    box(cell, METAL3, 0, 42.7, 12, 43)
    return cell


def write(tmp_path, cell, name):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_clean_layout_passes(tmp_path):
    result = run(write(tmp_path, clean_cell(), "clean.gds"))
    assert result.returncode == 0
    assert "PASS" in result.stdout


def test_short_run_beside_wide_metal1_passes(tmp_path):
    cell = clean_cell()
    box(cell, METAL1, 10, 10, 15, 10.5)
    box(cell, METAL1, 10, 10.7, 10.9, 10.86)
    assert run(write(tmp_path, cell, "short_run.gds")).returncode == 0


@pytest.mark.parametrize("case, shapes, rule", [
    ("far_n_plus", [(ACTIV, 0, -30, 2, -29)], "LU.b"),
    ("metal1_wide", [(METAL1, 10, 10, 15, 10.5), (METAL1, 10, 10.7, 15, 10.86)], "M1.e"),
    ("metal2_wide", [(METAL2, 10, 20, 15, 20.5), (METAL2, 10, 20.72, 15, 20.92)], "M2.e"),
    ("metal1_ten_micron", [(METAL1, 20, 60, 32, 72), (METAL1, 20, 72.4, 32, 72.7)], "M1.f"),
    ("metal3_ten_micron", [(METAL3, 20, 30, 32, 42), (METAL3, 20, 42.4, 32, 42.7)], "M3.f"),
    ("topmetal2_wide", [(TOPMETAL2, 0, 50, 6, 110), (TOPMETAL2, 9, 50, 11, 110)], "TM2.bR"),
])
def test_violation_fails(tmp_path, case, shapes, rule):
    cell = clean_cell()
    for layer, x0, y0, x1, y1 in shapes:
        box(cell, layer, x0, y0, x1, y1)
    result = run(write(tmp_path, cell, f"{case}.gds"))
    assert result.returncode != 0
    assert f"{rule} at" in result.stdout


def test_cell_without_substrate_tie_fails(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, ACTIV, 0, 0, 2, 1)
    box(cell, METAL1, 0, 0, 2, 0.2)
    result = run(write(tmp_path, cell, "no_tie.gds"))
    assert result.returncode != 0
    assert "no substrate tie" in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_layer_fails(tmp_path):
    cell = gdstk.Cell("top")
    box(cell, METAL1, 0, 0, 5, 0.2)
    result = run(write(tmp_path, cell, "no_activ.gds"))
    assert result.returncode != 0
    assert "Activ" in result.stderr
