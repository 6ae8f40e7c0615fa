#------------------------------------------------------------------------------
# test_skew_run.py  Decks and crossings of the skew study
#------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, run_tcl

from test_chain_netlist import built, case  # noqa: F401  (case is a fixture)

RUNNER = ROOT / "checks" / "skew_run.tcl"


@pytest.fixture
def netlist(case):
    built(case)
    return case


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def test_planted_load_sits_on_the_stage_pin(netlist):
    copy = netlist / "planted.spice"
    result = run_tcl(f"""
set argv0 test
source {{{RUNNER}}}
set map [fev::chain::read_map {{{netlist / 'out' / 'chain.map'}}}]
fev::deck::plant $map {{{netlist / 'out' / 'chain.spice'}}} 1 OT 100 {{{copy}}}
""")
    assert result.returncode == 0, result.stderr
    original = (netlist / "out" / "chain.spice").read_text()
    assert copy.read_text() == original + "\n* Planted load\ncplanted chain_1_switch_ot vgnd 100e-18\n"


@pytest.mark.parametrize("stage, pin", [(2, "OT"), (0, "C"), ("one", "OT")])
def test_plant_on_a_missing_stage_or_pin_fails(netlist, stage, pin):
    result = run_tcl(f"""
set argv0 test
source {{{RUNNER}}}
set map [fev::chain::read_map {{{netlist / 'out' / 'chain.map'}}}]
fev::deck::plant $map {{{netlist / 'out' / 'chain.spice'}}} {stage} {pin} 100 {{{netlist / 'copy.spice'}}}
""")
    assert result.returncode == 1 and not (netlist / "copy.spice").exists()


def test_chain_deck_launches_both_patterns(netlist):
    result = run_tcl(f"""
set argv0 test
source {{{RUNNER}}}
set map [fev::chain::read_map {{{netlist / 'out' / 'chain.map'}}}]
puts [fev::deck::chain_deck [fev::deck::corner tt_025C_3v30] $map {{{netlist / 'out' / 'chain.spice'}}} /run 4 1e-4]
""")
    assert result.returncode == 0, result.stderr
    deck = result.stdout
    assert deck.startswith("* fev_shuttle switch chain skew, tt_025C_3v30")
    launch = re.search(r"(?m)^vlaunch chain_launch_flop_q 0 pwl\((.*)\)$", deck).group(1).split()
    times = [float(value) for value in launch[0::2]]
    levels = [float(value) for value in launch[1::2]]
    assert times == sorted(times) and levels == [0, 0, 3.3, 3.3, 0, 0, 3.3, 3.3, 0]
    flips = re.findall(r"(?m)^vchallenge_(\d) cross_driver_\d_y 0 pwl\(0 0 (\S+) 0 \S+ 3.3\)$", deck)
    assert [index for index, _ in flips] == ["0", "1"]
    flip = float(flips[0][1])
    assert times[4] < flip < times[5]
    assert deck.count("print arrival_") == 4 * (2 * 4 + 2)
    assert "let arrivals = 40" in deck and deck.rstrip().endswith(".end")


#------------------------------------------------------------------------------
# Crossings in ngspice
#------------------------------------------------------------------------------

def test_interpolated_crossings_match_a_hand_calculation(tmp_path):
    # A 3 V pulse with straight edges crosses 1.5 V halfway through each
    # edge. The falling edge is looked for from before the rising one, as the
    # chain deck does for late stages, and the step does not divide the
    # edges, so a crossing that took a time point would be off by picoseconds.
    result = run_tcl(f"""
set argv0 test
source {{{RUNNER}}}
set lines [list "* crossing test" "v1 node 0 pwl(0 0 1n 0 1.1n 3 3n 3 3.2n 0)" ".control" \\
    "set numdgt=15" "tran 7p 5n"]
lappend lines {{*}}[fev::deck::crossing rise node 1.5 rise 0.5e-9 4e-9]
lappend lines "let start = (rise gt 0.5e-9) * rise + (rise le 0.5e-9) * 0.5e-9"
lappend lines {{*}}[fev::deck::crossing fall node 1.5 fall start 4e-9]
lappend lines {{*}}[fev::deck::crossing none node 4.0 rise 0.5e-9 4e-9]
lappend lines "print rise fall none" ".endc" ".end"
set handle [open {{{tmp_path / 'crossing.sp'}}} w]
puts $handle [join $lines \\n]
close $handle
""")
    assert result.returncode == 0, result.stderr
    run = subprocess.run(["ngspice", "-b", str(tmp_path / "crossing.sp")], text=True, capture_output=True,
                         timeout=60)
    values = dict(re.findall(r"(?m)^(rise|fall|none) = (\S+)$", run.stdout))
    assert float(values["rise"]) == pytest.approx(1.05e-9, abs=1e-16)
    assert float(values["fall"]) == pytest.approx(3.1e-9, abs=1e-16)
    assert float(values["none"]) == -1


#------------------------------------------------------------------------------
# Bias deck and inputs
#------------------------------------------------------------------------------

def bias_deck(netlist, plant):
    return run_tcl(f"""
set argv0 test
source {{{RUNNER}}}
set map [fev::chain::read_map {{{netlist / 'out' / 'chain.map'}}}]
puts [fev::deck::bias_deck [fev::deck::corner ss_100C_3v00] $map {{{netlist / 'out' / 'cut.spice'}}} /run 1 1e-5 \\
    160e-12 {plant}]
""")


def test_bias_deck_drives_the_last_stage_outputs(netlist):
    result = bias_deck(netlist, 2)
    assert result.returncode == 0, result.stderr
    deck = result.stdout
    assert re.search(r"(?m)^vramp_b chain_1_switch_ob 0 pwl\(0 0 0.1n 0 3.66667e-10 3.0\)$", deck)
    assert re.search(r"(?m)^vramp_t chain_1_switch_ot 0 ", deck)
    assert ".param plant_ps = 2" in deck
    assert "let t_start = 0.1e-9 + d + plant_ps * 1e-12" in deck
    assert "save chain_arbiter_q chain_arbiter_qn" in deck


def slew(tmp_path, text):
    path = tmp_path / "arrivals.txt"
    path.write_text(text)
    return run_tcl(f"set argv0 test\nsource {{{RUNNER}}}\nputs [fev::deck::chain_slew {{{path}}}]\n")


def test_slew_is_the_mean_of_t_and_b(tmp_path):
    result = slew(tmp_path, "slew_straight_t = 1.6e-10\nslew_straight_b = 1.7e-10\nslew_crossed_t = 9e-10\n")
    assert result.returncode == 0 and float(result.stdout) == pytest.approx(1.65e-10)


@pytest.mark.parametrize("text", ["slew_straight_t = 1.6e-10\n", "slew_straight_t = -1\nslew_straight_b = 1e-10\n"])
def test_missing_or_negative_slew_fails(tmp_path, text):
    assert slew(tmp_path, text).returncode == 1


@pytest.mark.parametrize("arguments", [
    ["chain", "tt_025C_3v30"],
    ["bias", "tt_025C_3v30", "map", "cut", "out", "1"],
    ["mismatch", "tt_025C_3v30", "out"],
])
def test_wrong_arguments_print_the_usage(arguments):
    result = subprocess.run(["tclsh", str(RUNNER), *arguments], cwd=ROOT, text=True, capture_output=True,
                            timeout=60)
    assert result.returncode == 2 and result.stderr.startswith("usage:")


def test_unknown_corner_fails(netlist):
    result = subprocess.run(["tclsh", str(RUNNER), "chain", "hot_corner", str(netlist / "out" / "chain.map"),
                             str(netlist / "out" / "chain.spice"), str(netlist / "run"), "4"],
                            cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert result.returncode == 1 and "no corner 'hot_corner'" in result.stderr
    assert not (netlist / "run" / "run.txt").exists()


def test_missing_simulator_fails(netlist):
    result = subprocess.run([shutil.which("tclsh"), str(RUNNER), "chain", "tt_025C_3v30", str(netlist / "out" / "chain.map"),
                             str(netlist / "out" / "chain.spice"), str(netlist / "run"), "4"],
                            cwd=ROOT, text=True, capture_output=True, timeout=60,
                            env={"PATH": "/nowhere", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 "PDK": os.environ.get("PDK", "sky130A")})
    assert result.returncode == 1 and "chain run at tt_025C_3v30 failed" in result.stderr
    assert not (netlist / "run" / "run.txt").exists()
