#------------------------------------------------------------------------------
# test_bits_netlist.py  Routed bit array netlist and map
#------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

from test_chain_netlist import edit, records

BUILDER = ROOT / "checks" / "bits_netlist.tcl"
CASES = ROOT / "tests" / "cases" / "bits"


@pytest.fixture
def case(tmp_path):
    shutil.copy(CASES / "array_spef.txt", tmp_path / "array.spef")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    shutil.copy(CASES / "cells.lib", tmp_path / "cells.lib")
    return tmp_path


def build(case):
    return subprocess.run(["tclsh", str(BUILDER), str(case / "array.spef"), str(case / "cells"),
                           str(case / "cells.lib"), str(case / "out")],
                          cwd=ROOT, text=True, capture_output=True, timeout=60)


def built(case):
    result = build(case)
    assert result.returncode == 0, result.stderr
    return (case / "out" / "array.spice").read_text(), (case / "out" / "bits.map").read_text()


#------------------------------------------------------------------------------
# Netlist and map
#------------------------------------------------------------------------------

def test_bits_follow_their_index_not_the_file(case):
    # The SPEF lists bits[1] first.
    netlist, bits_map = built(case)
    bits = records(bits_map, "bit")
    assert [line.split()[1] for line in bits] == ["0", "1"]
    assert bits[0] == ("bit 0 {bits[0].cell} {A xbits_0_cell.a B xbits_0_cell.b Q bits_0_cell_q"
                       " QN bits_0_cell_qn} {{xbits_0_load_q fev_inv_1} {xbits_0_load_qn fev_inv_1}}"
                       " {bits[0].q} {bits[0].qn}")
    assert records(bits_map, "equalise") == ["equalise bit_equalise bit_equalise"]


def test_loads_and_their_outputs_are_routed(case):
    netlist, bits_map = built(case)
    assert "xbits_1_load_qn bits_1_load_qn_a bits_1_load_qn_y vgnd vpwr fev_inv_1" in netlist
    assert re.search(r"(?m)^r\d+ bits_1_load_qn_y d2_en 30$", netlist)
    assert re.search(r"(?m)^r\d+ bit_equalise_5 bits_0_cell_eq 17$", netlist)
    # A coupling between two included nets stays a capacitor.
    assert re.search(r"(?m)^c\d+ bits_1_load_q_a d1_en 1e-16$", netlist)


def test_decoder_inputs_carry_their_liberty_capacitance(case):
    # The case's EN pin lists rise_capacitance before capacitance.
    netlist, bits_map = built(case)
    assert sorted(re.findall(r"(?m)^cdecoder\d+ (\S+) vgnd (\S+)$", netlist)) == [
        ("d0_en", "7.5e-15"), ("d1_en", "7.5e-15"), ("d2_en", "7.5e-15"), ("d3_en", "7.5e-15")]
    assert "xd0" not in netlist
    assert "decoder _d0_ EN fev_nand2_1 7.5e-15" in bits_map


def test_outside_couplings_go_to_ground_and_are_listed(case):
    netlist, bits_map = built(case)
    assert records(bits_map, "grounded") == ["grounded array race ring_tap other 2e-16 bit_equalise"]
    assert "ring_tap" not in netlist


def test_devices_of_each_cell_are_listed(case):
    netlist, bits_map = built(case)
    devices = dict((line.split()[1], line) for line in records(bits_map, "devices"))
    assert devices["fev_inv_1"] == ("devices fev_inv_1 {{X0 sky130_fd_pr__nfet_g5v0d10v5}"
                                    " {X1 sky130_fd_pr__pfet_g5v0d10v5}}")
    assert devices["fev_xcbit_1"].count("sky130_fd_pr__") == 12


#------------------------------------------------------------------------------
# Faults
#------------------------------------------------------------------------------

def test_a_bit_with_two_loads_on_q_fails(case):
    edit(case / "array.spef", "*I *11:A I *D fev_inv_1\n", "*I *11:A I *D fev_inv_1\n*I *17:A I *D fev_nand2_1\n")
    result = build(case)
    assert result.returncode == 1
    assert "Q net bits[1].q of bits[1].cell reaches 2 inputs, expected one" in result.stderr


def test_bits_on_two_equalise_nets_fail(case):
    edit(case / "array.spef", "*I *13:EQ I *D fev_xcbit_1\n", "")
    edit(case / "array.spef", "*I *16:A I *D fev_nand2_1\n", "*I *16:A I *D fev_nand2_1\n*I *13:EQ I *D fev_xcbit_1\n")
    result = build(case)
    assert result.returncode == 1 and "is equalised by" in result.stderr


def test_a_missing_liberty_pin_fails(case):
    edit(case / "cells.lib", "pin (EN)", "pin (B)")
    result = build(case)
    assert result.returncode == 1
    assert "gives no capacitance for pin EN of fev_nand2_1" in result.stderr
    assert not (case / "out" / "array.spice").exists()


def test_a_cell_without_the_pair_nodes_fails(case):
    text = (case / "cells" / "fev_xcbit_1.spice").read_text()
    (case / "cells" / "fev_xcbit_1.spice").write_text(re.sub(r"\bb\b", "bx", text))
    result = build(case)
    assert result.returncode == 1 and "has no node b" in result.stderr


def test_a_missing_cell_fails(case):
    (case / "cells" / "fev_inv_1.spice").unlink()
    result = build(case)
    assert result.returncode == 1 and "no extracted netlist" in result.stderr


@pytest.mark.parametrize("old, new", [("*END\n", ""), ("1 *10:Q *11:A 20", "1 *10:Q *11:A twenty")])
def test_a_garbled_spef_fails(case, old, new):
    text = (case / "array.spef").read_text()
    (case / "array.spef").write_text(text.replace(old, new, 1))
    result = build(case)
    assert result.returncode == 1 and not (case / "out").exists()
