#------------------------------------------------------------------------------
# test_column_pins.py  Stage-net access check of the switch column
#------------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT

CHECK = ROOT / "checks" / "column_pins.tcl"
CASES = ROOT / "tests" / "cases" / "column_pins"


def run(switch, arbiter):
    return subprocess.run(["tclsh", str(CHECK), str(switch), str(arbiter)],
                          text=True, capture_output=True, timeout=60)


def edited(tmp_path, name, *changes):
    text = (CASES / name).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / name
    path.write_text(text)
    return path


def obstruction(bottom):
    """A full-width met1 obstruction from bottom up, above the OT pads."""
    return ("        RECT 0.000 3.500 2.400 3.600 ;",
            f"        RECT 0.000 3.500 2.400 3.600 ;\n        RECT 0.000 {bottom:.3f} 2.400 1.300 ;")


#------------------------------------------------------------------------------
# Library
#------------------------------------------------------------------------------

def test_library_column():
    result = run(ROOT / "lef" / "fev_pufsw_1.lef", ROOT / "lef" / "fev_arb_1.lef")
    assert result.returncode == 0, result.stderr
    assert "alternate between" in result.stdout


#------------------------------------------------------------------------------
# Cases
#------------------------------------------------------------------------------

def test_case_passes():
    result = run(CASES / "switch.lef", CASES / "arbiter.lef")
    assert result.returncode == 0, result.stderr
    assert "x = 0.24 and 0.72" in result.stdout


def test_output_at_the_input_x_fails(tmp_path):
    switch = edited(tmp_path, "switch.lef",
                    ("RECT 0.155 0.840 0.805 1.010", "RECT 0.635 0.840 0.805 1.010"),
                    ("RECT 1.595 0.840 2.245 1.010", "RECT 1.595 0.840 1.765 1.010"))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "share no pair" in result.stderr


def test_other_met1_at_spacing_is_clear(tmp_path):
    # The OT pads reach y = 1.055; met1 spacing is 0.14 um.
    switch = edited(tmp_path, "switch.lef", obstruction(1.195))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 0, result.stderr


def test_other_met1_just_inside_spacing_blocks(tmp_path):
    switch = edited(tmp_path, "switch.lef", obstruction(1.190))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "share no pair" in result.stderr


def test_other_met2_on_the_track_blocks(tmp_path):
    switch = edited(tmp_path, "switch.lef",
                    ("      LAYER met1 ;\n        RECT 0.000 3.500",
                     "      LAYER met2 ;\n        RECT 0.000 3.600 2.400 3.700 ;\n"
                     "      LAYER met1 ;\n        RECT 0.000 3.500"))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1


def test_arbiter_of_other_parity_fails(tmp_path):
    arbiter = edited(tmp_path, "arbiter.lef", ("SIZE 3.360", "SIZE 2.880"),
                     ("RECT 2.075 2.320 2.725", "RECT 1.595 2.320 2.245"))
    result = run(CASES / "switch.lef", arbiter)
    assert result.returncode == 1
    assert "centre lines cannot meet" in result.stderr


def test_arbiter_input_off_the_pair_fails(tmp_path):
    arbiter = edited(tmp_path, "arbiter.lef",
                     ("RECT 0.635 2.320 1.285", "RECT 1.115 2.320 1.765"),
                     ("RECT 2.075 2.320 2.725", "RECT 1.595 2.320 2.245"))
    result = run(CASES / "switch.lef", arbiter)
    assert result.returncode == 1
    assert "reaches none" in result.stderr


def test_unmirrored_input_fails(tmp_path):
    switch = edited(tmp_path, "switch.lef",
                    ("RECT 1.595 2.320 2.245 2.490", "RECT 2.075 2.320 2.245 2.490"))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "not the mirror" in result.stderr


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "none.lef", CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "no LEF file" in result.stderr


@pytest.mark.parametrize("old, new", [
    ("RECT 0.155 2.320 0.805 2.490 ;", "RECT 0.155 2.320 0.8o5 2.490 ;"),
    ("RECT 0.155 2.320 0.805 2.490 ;", "RECT 0.155 2.320 0.805 ;"),
    ("SIZE 2.400 BY 4.070 ;", "SIZE 2.4x BY 4.070 ;"),
])
def test_garbled_lef_fails(tmp_path, old, new):
    switch = edited(tmp_path, "switch.lef", (old, new))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "garbled" in result.stderr


def test_missing_pin_fails(tmp_path):
    switch = edited(tmp_path, "switch.lef", ("PIN OB", "PIN OX"), ("END OB", "END OX"))
    result = run(switch, CASES / "arbiter.lef")
    assert result.returncode == 1
    assert "no pin OB" in result.stderr
