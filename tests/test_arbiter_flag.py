#------------------------------------------------------------------------------
# test_arbiter_flag.py  Sense of the response-valid flag at fev_arb_1
#------------------------------------------------------------------------------

"""A response is valid when the captured Q and QN differ. At idle both NAND
nodes are high, so Q = QN = 0, and a resolved race leaves Q and QN apart."""

import os
import re
import subprocess

import pytest

from conftest import ROOT

NETLIST = ROOT / "build" / "extracted" / "fev_arb_1.spice"
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "combined", "sky130.lib.spice")
VDD = 3.3

# Arrival times (ns) of T and B, none for no launch, and the Q, QN expected.
CASES = {
    "T first":   ({"t": 1.0, "b": 1.1}, (1, 0)),
    "B first":   ({"t": 1.1, "b": 1.0}, (0, 1)),
    "no launch": ({}, (0, 0)),
}


def source(name, arrival):
    if arrival is None:
        return f"v{name} {name} 0 0"
    return f"v{name} {name} 0 pwl(0 0 {arrival}n 0 {arrival + 0.1}n {VDD})"


@pytest.fixture(scope="module")
def captured(tmp_path_factory):
    """All three cases side by side in one deck, so the models load once."""
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make first")
    lines = [f"* fev_arb_1 flag cases", f".lib {COMBINED} tt", f".include {NETLIST}", ".temp 25",
             f"vpwr vpwr 0 {VDD}", "vgnd vgnd 0 0"]
    control = [".control", "set num_threads=1", "tran 5p 4n"]
    for index, (arrivals, _) in enumerate(CASES.values()):
        lines += [source(f"t{index}", arrivals.get("t")), source(f"b{index}", arrivals.get("b")),
                  f"x{index} t{index} b{index} q{index} qn{index} vgnd vpwr fev_arb_1",
                  f"cq{index} q{index} 0 5f", f"cqn{index} qn{index} 0 5f"]
        control += [f"meas tran vq{index} find v(q{index}) at=3.5n",
                    f"meas tran vqn{index} find v(qn{index}) at=3.5n",
                    f'echo "LEVEL {index} $&vq{index} $&vqn{index}"']
    deck = tmp_path_factory.mktemp("flag") / "flag.sp"
    deck.write_text("\n".join(lines + control + [".endc", ".end"]))
    output = subprocess.run(["ngspice", "-b", str(deck)], text=True, capture_output=True,
                            timeout=300).stdout
    levels = {int(index): (float(q), float(qn))
              for index, q, qn in re.findall(r"^LEVEL (\d) (\S+) (\S+)$", output, re.M)}
    assert sorted(levels) == [0, 1, 2], output[-2000:]
    return {case: levels[index] for index, case in enumerate(CASES)}


@pytest.mark.parametrize("case", CASES)
def test_outputs_settle_to_the_expected_levels(captured, case):
    levels = tuple(int(value > VDD / 2) for value in captured[case])
    assert levels == CASES[case][1]
    assert all(value < 0.1 * VDD or value > 0.9 * VDD for value in captured[case])


@pytest.mark.parametrize("case,valid", [("T first", True), ("B first", True), ("no launch", False)])
def test_valid_when_outputs_differ(captured, case, valid):
    q, qn = (value > VDD / 2 for value in captured[case])
    assert (q != qn) == valid
