#------------------------------------------------------------------------------
# test_mismatch_switch.py  Switch difference against its arriving difference
#------------------------------------------------------------------------------

"""The mismatch study's model check misses because a switch's difference
depends on the difference that arrives at it. These tests measure that
slope on the hand netlist of fev_pufsw_1 at tt, one switch driving another,
and again on a copy whose unselected branches have the select transistor on
the mux node, as the selected branches have."""

import os
import re
import subprocess

import pytest

from conftest import ROOT, run_tcl

CELL = ROOT / "cells" / "fev_pufsw_1.spice"
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                       "libs.tech", "combined", "sky130.lib.spice")

# Each pair swaps the data and select transistors of one unselected branch
REORDER = [("XN3 t_m IB t_n2 VGND", "XN3 t_n2 IB VGND VGND"), ("XN4 t_n2 C VGND VGND", "XN4 t_m C t_n2 VGND"),
           ("XP3 t_m IB t_p2 VPWR", "XP3 t_p2 IB VPWR VPWR"), ("XP4 t_p2 cb VPWR VPWR", "XP4 t_m cb t_p2 VPWR"),
           ("XN8 b_m IT b_n2 VGND", "XN8 b_n2 IT VGND VGND"), ("XN9 b_n2 C VGND VGND", "XN9 b_m C b_n2 VGND"),
           ("XP8 b_m IT b_p2 VPWR", "XP8 b_p2 IT VPWR VPWR"), ("XP9 b_p2 cb VPWR VPWR", "XP9 b_m cb b_p2 VPWR")]


def model_lines():
    result = run_tcl(f"source {{{ROOT / 'char' / 'corners.tcl'}}}\n"
                     f"puts [join [fev::char::model_lines {{{LIBRARY}}} tt] \\n]\n")
    assert result.returncode == 0, result.stderr
    return result.stdout


def difference(tmp_path, netlist, crossed, arriving):
    """The first switch's difference in ps, T path minus B path, with IT arriving earlier by the
    given ps."""
    shift = -arriving * 1e-3
    deck = tmp_path / "switch.sp"
    deck.write_text(f"""* switch difference
{model_lines()}
.include {netlist}
vvpwr vpwr 0 3.3
vvgnd vgnd 0 0
vc c 0 {3.3 if crossed else 0}
vt it 0 pwl(0 0 1n 0 1.15n 3.3)
vb ib 0 pwl(0 0 {1 + shift:.6f}n 0 {1.15 + shift:.6f}n 3.3)
xfirst it ib c ot ob vgnd vpwr fev_pufsw_1
xnext ot ob 0 next_t next_b vgnd vpwr fev_pufsw_1
.control
set numdgt=12
tran 0.5p 3n
meas tran t_it when v(it)=1.65 rise=1
meas tran t_ib when v(ib)=1.65 rise=1
meas tran t_ot when v(ot)=1.65 rise=1
meas tran t_ob when v(ob)=1.65 rise=1
.endc
.end
""")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, text=True, capture_output=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    times = {name: float(value) for name, value in re.findall(r"(?m)^(t_\w+)\s*=\s*(\S+)", run.stdout)}
    assert len(times) == 4, run.stdout
    if crossed:
        return ((times["t_ob"] - times["t_it"]) - (times["t_ot"] - times["t_ib"])) * 1e12
    return ((times["t_ot"] - times["t_it"]) - (times["t_ob"] - times["t_ib"])) * 1e12


def slope(tmp_path, netlist, crossed):
    """Change of the difference over the change of the arriving difference, from -10 to +10 ps."""
    return (difference(tmp_path, netlist, crossed, 10) - difference(tmp_path, netlist, crossed, -10)) / 20


@pytest.fixture
def reordered(tmp_path):
    text = CELL.read_text()
    for old, new in REORDER:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "reordered.spice"
    path.write_text(text)
    return path


def test_straight_switch_follows_its_arriving_difference(tmp_path):
    # The unselected branch of a straight half has its data transistor on
    # the mux node, so the earlier input moves the other half's mux node.
    assert slope(tmp_path, CELL, False) < -0.3
    assert -0.1 < slope(tmp_path, CELL, True) < 0


def test_select_transistor_on_the_mux_node_removes_the_dependence(tmp_path, reordered):
    for crossed in (False, True):
        assert abs(slope(tmp_path, reordered, crossed)) < 0.05
