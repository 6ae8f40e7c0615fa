#------------------------------------------------------------------------------
# test_chain_netlist.py  Routed chain netlist and map of the skew study
#------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, run_tcl

BUILDER = ROOT / "checks" / "chain_netlist.tcl"
CASES = ROOT / "tests" / "cases" / "skew"


@pytest.fixture
def case(tmp_path):
    shutil.copy(CASES / "chain_spef.txt", tmp_path / "chain.spef")
    shutil.copytree(CASES / "cells", tmp_path / "cells")
    return tmp_path


def build(case):
    return subprocess.run(["tclsh", str(BUILDER), str(case / "chain.spef"), str(case / "cells"),
                           str(case / "out")], cwd=ROOT, text=True, capture_output=True, timeout=60)


def built(case):
    result = build(case)
    assert result.returncode == 0, result.stderr
    out = case / "out"
    return (out / "chain.spice").read_text(), (out / "cut.spice").read_text(), (out / "chain.map").read_text()


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def records(text, kind):
    return [line for line in text.splitlines() if line.startswith(kind + " ")]


#------------------------------------------------------------------------------
# Netlist
#------------------------------------------------------------------------------

def test_stages_follow_the_chain_not_the_file(case):
    # The SPEF lists chain[1] before chain[0], and stage 0 is the one that
    # the launch buffer drives.
    netlist, cut, chain_map = built(case)
    stages = records(chain_map, "stage")
    assert [line.split()[2] for line in stages] == ["{chain[0].switch}", "{chain[1].switch}"]
    assert "{top[1]} {bottom[1]}" in stages[0] and "{top[2]} {bottom[2]}" in stages[1]
    assert records(chain_map, "launch") == ["launch chain_launch_flop_q launch_q chain_launch {bottom[0]}"]
    assert records(chain_map, "challenge") == ["challenge 0 cross_driver_0_y {stage_cross[0]}",
                                               "challenge 1 cross_driver_1_y {stage_cross[1]}"]


def test_resistors_are_kept_on_escaped_nets(case):
    netlist, cut, chain_map = built(case)
    section = netlist.split("* bottom[0]\n")[1].split("\n\n")[0]
    assert re.findall(r"(?m)^r\d+ (\S+) (\S+) (\S+)$", section) == [
        ("chain_launch_x", "bottom_0_4", "9"),
        ("bottom_0_4", "chain_0_switch_it", "26"),
        ("bottom_0_4", "chain_0_switch_ib", "26"),
    ]
    assert re.search(r"(?m)^r\d+ chain_0_switch_ot chain_1_switch_it 33$", netlist)


def test_pins_meet_the_ports_in_the_cells_order(case):
    netlist, cut, chain_map = built(case)
    assert ("xchain_0_switch chain_0_switch_it chain_0_switch_ib chain_0_switch_c chain_0_switch_ot"
            " chain_0_switch_ob vgnd vpwr fev_pufsw_1") in netlist
    assert "xchain_capture_q vgnd chain_capture_q_d vpwr chain_capture_q_q vgnd vpwr fev_dfrtp_1" in netlist


def test_port_order_is_read_from_the_extracted_cell(case):
    edit(case / "cells" / "fev_pufsw_1.spice", "IT IB C OT OB VGND VPWR", "VPWR VGND OB OT C IB IT")
    netlist, cut, chain_map = built(case)
    assert ("xchain_1_switch vpwr vgnd chain_1_switch_ob chain_1_switch_ot chain_1_switch_c"
            " chain_1_switch_ib chain_1_switch_it fev_pufsw_1") in netlist


def test_race_coupling_is_kept_once(case):
    # top[1] and bottom[1] both list their 50 aF coupling
    netlist, cut, chain_map = built(case)
    assert len(re.findall(r"(?m)^c\d+ chain_1_switch_i[tb] chain_1_switch_i[tb] 5e-17$", netlist)) == 1
    assert records(chain_map, "kept") == ["kept chain 1 5e-17", "kept cut 0 0"]


def test_static_and_other_couplings_go_to_ground_and_are_named(case):
    netlist, cut, chain_map = built(case)
    grounded = records(chain_map, "grounded")
    assert "grounded chain race ring_tap other 9e-17 {{bottom[0]} {top[2]}}" in grounded
    assert "grounded chain race {stage_cross[0]} challenge 2e-17 {{top[1]}}" in grounded
    assert "grounded chain race reset_b reset 1e-17 arbiter_q" in grounded
    assert "grounded cut race ring_tap other 6e-17 {{top[2]}}" in grounded
    assert re.search(r"(?m)^c\d+ chain_1_switch_it vgnd 2e-17$", netlist)
    assert re.search(r"(?m)^c\d+ chain_arbiter_t vgnd 6e-17$", netlist)
    assert "ring" not in netlist.split("\nx", 1)[0].replace("* ", "")


def test_cut_holds_the_arbiter_and_capture_only(case):
    netlist, cut, chain_map = built(case)
    assert re.findall(r"(?m)^x(\S+)", cut) == ["chain_arbiter", "chain_capture_q", "chain_capture_qn"]
    assert records(chain_map, "cut")[0].startswith("cut {T chain_1_switch_ot B chain_1_switch_ob}")


def rescale(path, section, factor):
    """Scale the last field of every line in one kind of SPEF section."""
    lines = []
    inside = False
    for line in path.read_text().splitlines():
        if line.startswith("*"):
            inside = line == section
        elif inside and line:
            head, value = line.rsplit(" ", 1)
            line = f"{head} {float(value) * factor:.9g}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def test_units_are_followed(case):
    path = case / "chain.spef"
    edit(path, "*C_UNIT 1 PF", "*C_UNIT 1 FF")
    edit(path, "*R_UNIT 1 OHM", "*R_UNIT 1 KOHM")
    rescale(path, "*CAP", 1e3)
    rescale(path, "*RES", 1e-3)
    netlist, cut, chain_map = built(case)
    assert re.search(r"(?m)^r\d+ chain_0_switch_ot chain_1_switch_it 33$", netlist)
    assert re.search(r"(?m)^c\d+ chain_arbiter_t vgnd 2e-16$", netlist)


#------------------------------------------------------------------------------
# Faults
#------------------------------------------------------------------------------

@pytest.mark.parametrize("old, new, pattern", [
    ("*RES\n1 *21:OT *20:IT 33.0\n", "*RES\n1 *21:OT *20:IT\n", "garbled resistor"),
    ("3 *20:IB *20:IT 5e-05\n*RES\n1 *21:OB", "3 *20:IB *20:IT five\n*RES\n1 *21:OB", "garbled capacitor"),
    ("*I *22:B I *D fev_arb_1\n", "*I *22:B X *D fev_arb_1\n", "garbled connection"),
    ("2 *2:4 *21:IT 26.0\n", "2 *2:4 *21:IT 26.0\n2 *99:4 *21:IT 1.0\n", r"\*99, which is not in its \*NAME_MAP"),
    ("*C_UNIT 1 PF\n", "", r"before \*C_UNIT"),
    ("1 *30:Q *28:A 12.0\n*END\n", "1 *30:Q *28:A 12.0\n", r"\*D_NET inside the \*D_NET"),
])
def test_garbled_spef_fails(case, old, new, pattern):
    edit(case / "chain.spef", old, new)
    result = build(case)
    assert result.returncode == 1 and re.search(pattern, result.stderr), result.stderr
    assert "internal error" not in result.stderr


def test_truncated_spef_fails(case):
    text = (case / "chain.spef").read_text()
    (case / "chain.spef").write_text(text[:text.rindex("*END")])
    result = build(case)
    assert result.returncode == 1 and "ends inside the *D_NET of response_qn" in result.stderr


def test_missing_spef_fails(case):
    (case / "chain.spef").unlink()
    result = build(case)
    assert result.returncode == 1 and "no SPEF" in result.stderr


def test_missing_cell_netlist_fails(case):
    (case / "cells" / "fev_arb_1.spice").unlink()
    result = build(case)
    assert result.returncode == 1 and "no extracted netlist" in result.stderr


def test_output_net_that_reaches_two_inputs_fails(case):
    edit(case / "chain.spef", "*I *22:T I *D fev_arb_1\n", "*I *22:T I *D fev_arb_1\n*I *31:A I *D fev_inv_1\n")
    edit(case / "chain.spef", "*D_NET *14 0.0004\n*CONN\n*I *31:A I *D fev_inv_1\n", "*D_NET *14 0.0004\n*CONN\n")
    result = build(case)
    assert result.returncode == 1 and "reaches 2 inputs" in result.stderr


def test_switch_off_the_chain_fails(case):
    path = case / "chain.spef"
    edit(path, "*I *28:A I *D fev_inv_1\n",
         "*I *28:A I *D fev_inv_1\n*I *33:IT I *D fev_pufsw_1\n*I *33:IB I *D fev_pufsw_1\n"
         "*I *33:C I *D fev_pufsw_1\n")
    edit(path, "*32 reset_buffer\n", "*32 reset_buffer\n*33 loose_switch\n*40 loose_top\n*41 loose_bottom\n")
    path.write_text(path.read_text() + "\n*D_NET *40 0.0001\n*CONN\n*I *33:OT O *D fev_pufsw_1\n*END\n"
                    "\n*D_NET *41 0.0001\n*CONN\n*I *33:OB O *D fev_pufsw_1\n*END\n")
    result = build(case)
    assert result.returncode == 1 and "2 switches have an IT net that no switch drives" in result.stderr


def test_pin_on_no_net_fails(case):
    text = (case / "chain.spef").read_text()
    (case / "chain.spef").write_text(text[:text.index("*D_NET *15")])
    result = build(case)
    assert result.returncode == 1 and "input Q of chain_capture_q" in result.stderr


def test_challenge_net_missing_from_the_spef_is_driven_at_the_pin(case):
    # A challenge net drawn as special routing has no *D_NET
    path = case / "chain.spef"
    text = path.read_text()
    start = text.index("*D_NET *10 ")
    text = text[:start] + text[text.index("*END", start) + len("*END\n"):]
    text = text.replace("5 *9:3 *10:2 4e-05\n", "")
    path.write_text(text)
    netlist, cut, chain_map = built(case)
    assert "challenge 1 chain_1_switch_c {}" in records(chain_map, "challenge")
    assert ("xchain_1_switch chain_1_switch_it chain_1_switch_ib chain_1_switch_c chain_1_switch_ot"
            " chain_1_switch_ob vgnd vpwr fev_pufsw_1") in netlist
    assert "stage_cross_1" not in netlist
