#------------------------------------------------------------------------------
# test_confirm_shape.py  Planted-shape probe of the layout faults
#------------------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "tests" / "faults" / "confirm_shape.py"


def write_gds(path, shapes):
    """shapes: (layer, datatype, x1, y1, x2, y2) in nm."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("probe")
    for layer, datatype, *box in shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def confirm(shape, path):
    return subprocess.run([sys.executable, str(SCRIPT), shape, str(path)],
                          text=True, capture_output=True)


def transistor(overhang=130, contact_gap=60, diff_height=650):
    """An nfet: diffusion, a 0.5 um gate and one source contact."""
    return [
        (65, 20, 0, 0, 1080, diff_height),
        (66, 20, 290, -overhang, 790, diff_height + overhang),
        (66, 44, 290 - contact_gap - 170, 200, 290 - contact_gap, 370),
    ]


@pytest.mark.parametrize("shape,planted,legal", [
    ("diff_width", transistor(diff_height=280), transistor(diff_height=290)),
    ("poly_overhang", transistor(overhang=120), transistor(overhang=130)),
    ("contact_gate", transistor(contact_gap=50), transistor(contact_gap=55)),
])
def test_planted_found_and_legal_not(tmp_path, shape, planted, legal):
    assert confirm(shape, write_gds(tmp_path / "bad.gds", planted)).returncode == 0
    result = confirm(shape, write_gds(tmp_path / "good.gds", legal))
    assert result.returncode == 1, result.stdout


def test_only_the_planted_value_counts(tmp_path):
    """A 0.25 um piece is narrow too, but it is not the 0.28 um neck."""
    result = confirm("diff_width", write_gds(tmp_path / "other.gds", transistor(diff_height=250)))
    assert result.returncode == 1
    assert "0.250" in result.stderr


def test_missing_file_fails(tmp_path):
    assert confirm("diff_width", tmp_path / "none.gds").returncode == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbage")
    assert confirm("diff_width", path).returncode == 2


def test_layout_without_devices_fails(tmp_path):
    path = write_gds(tmp_path / "empty.gds", [(68, 20, 0, 0, 500, 500)])
    assert confirm("poly_overhang", path).returncode == 2


def cell_with_wires(wires, labels=()):
    """A 7.2 um cell with met1 wires across its centre and li1 labels."""
    shapes = [(235, 4, 0, 0, 7200, 4070), (68, 20, 0, -240, 7200, 240)]
    shapes += [(68, 20, 1000, y, 6000, y + 230) for y in wires]
    return shapes, labels


def write_cell(path, wires, labels=()):
    shapes, labels = cell_with_wires(wires, labels)
    write_gds(path, shapes)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for text, x in labels:
        cell.shapes(layout.layer(67, 5)).insert(db.Text(text, db.Trans(x, 2000)))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("wires,code", [([2660], 0), ([2660, 3030], 1), ([], 1)])
def test_centre_wire_count(tmp_path, wires, code):
    assert confirm("centre_wire_cut", write_cell(tmp_path / "cell.gds", wires)).returncode == code


def test_rail_is_not_a_wire(tmp_path):
    """The VGND rail crosses the centre too, but must not count."""
    path = write_cell(tmp_path / "cell.gds", [2660])
    assert confirm("centre_wire_cut", path).returncode == 0


@pytest.mark.parametrize("labels,code", [([("C", 3600), ("IT", 240)], 1), ([("IT", 3600), ("C", 240)], 0)])
def test_centre_label(tmp_path, labels, code):
    path = write_cell(tmp_path / "cell.gds", [], labels)
    result = subprocess.run([sys.executable, str(SCRIPT), "centre_label", str(path), "IT"],
                            text=True, capture_output=True)
    assert result.returncode == code, result.stderr


def test_cell_without_boundary_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", [(68, 20, 1000, 2000, 6000, 2230)])
    assert confirm("centre_wire_cut", path).returncode == 2
