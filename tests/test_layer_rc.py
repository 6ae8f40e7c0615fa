#------------------------------------------------------------------------------
# test_layer_rc.py  Wire and via RC of the fevrin platform
#------------------------------------------------------------------------------

import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "layer_rc"
PLATFORM = ROOT / "platform" / "fevrin"
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")

spec = importlib.util.spec_from_file_location("layer_rc", PLATFORM / "layer_rc.py")
layer_rc = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layer_rc)


def test_committed_set_rc_is_the_kit_values(tmp_path):
    output = tmp_path / "setRC.tcl"
    subprocess.run([sys.executable, str(PLATFORM / "layer_rc.py"), TECH_LEF, str(output)],
                   check=True)
    assert output.read_text() == (PLATFORM / "setRC.tcl").read_text()


def test_round_values():
    wires, vias = layer_rc.layer_rc((CASES / "minimal.tlef").read_text())
    for name in layer_rc.ROUTING:
        resistance, capacitance = wires[name]
        assert resistance == pytest.approx(0.1 / 0.2 * 1e-3)
        assert capacitance == pytest.approx(1.0e-5 * 0.2 + 2 * 2.0e-5)
    assert all(value == pytest.approx(2.0e-3) for value in vias.values())


@pytest.mark.parametrize("case, message", [
    ("no_rpersq", "met3: no positive RESISTANCE RPERSQ"),
    ("garbled_width", "met2: no positive WIDTH"),
    ("no_via3", "via3: no LAYER block"),
])
def test_incomplete_tech_lef_fails(case, message):
    with pytest.raises(layer_rc.TechLefError, match=message):
        layer_rc.layer_rc((CASES / f"{case}.tlef").read_text())


def test_zero_width_fails():
    text = (CASES / "minimal.tlef").read_text()
    text = text.replace("LAYER met5\n  TYPE ROUTING ;\n  WIDTH 0.2 ;", "LAYER met5\n  TYPE ROUTING ;\n  WIDTH 0 ;")
    with pytest.raises(layer_rc.TechLefError, match="met5: no positive WIDTH"):
        layer_rc.layer_rc(text)


def test_missing_tech_lef_fails(tmp_path):
    result = subprocess.run([sys.executable, str(PLATFORM / "layer_rc.py"),
                             str(CASES / "absent.tlef"), str(tmp_path / "setRC.tcl")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "setRC.tcl").exists()
