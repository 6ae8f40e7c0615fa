#------------------------------------------------------------------------------
# test_mismatch_run.py  Decks, draws and runs of the mismatch study
#------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, sourced

from test_chain_netlist import built, case  # noqa: F401  (case is a fixture)

RUNNER = ROOT / "checks" / "mismatch_run.tcl"
CELLS = ROOT / "cells"

tcl, ok, fails = sourced(RUNNER)


@pytest.fixture
def netlist(case):
    """The skew study's test chain, its cells given the hand netlists' devices."""
    built(case)
    for cell in ("fev_arb_1", "fev_dfrtp_1"):
        shutil.copy(CELLS / f"{cell}.spice", case / "cells" / f"{cell}.spice")
    return case


def read_map(netlist):
    return f"set map [fev::chain::read_map {{{netlist / 'out' / 'chain.map'}}}]"


#------------------------------------------------------------------------------
# Devices and decks
#------------------------------------------------------------------------------

def test_devices_cover_the_arbiter_and_both_capture_flops(netlist):
    output = ok(f"{read_map(netlist)}\nforeach entry [fev::mismatch::devices $map] {{puts $entry}}")
    devices = [line.split() for line in output.splitlines()]
    flop = sum(1 for line in (CELLS / "fev_dfrtp_1.spice").read_text().splitlines()
               if line.upper().startswith("X"))
    assert len(devices) == 20 + 2 * flop
    assert devices[0] == ["draw_chain_arbiter_xn0", "m.xchain_arbiter.xn0.msky130_fd_pr__nfet_g5v0d10v5"]
    assert ["draw_chain_arbiter_xp9", "m.xchain_arbiter.xp9.msky130_fd_pr__pfet_g5v0d10v5"] in devices
    assert sum(1 for name, _ in devices if name.startswith("draw_chain_capture_qn_")) == flop


def test_device_of_another_kind_fails(netlist):
    path = netlist / "cells" / "fev_arb_1.spice"
    path.write_text(path.read_text().replace("XN4 m2a n1 VGND VGND sky130_fd_pr__nfet_g5v0d10v5",
                                             "XN4 m2a n1 VGND VGND sky130_fd_pr__nfet_01v8"))
    result = tcl(f"{read_map(netlist)}\nfev::mismatch::devices $map")
    assert result.returncode == 1 and "XN4 is a sky130_fd_pr__nfet_01v8" in result.stderr


def test_chain_deck_sets_each_pattern_and_the_seed(netlist):
    output = ok(f"""{read_map(netlist)}
puts [fev::mismatch::chain_deck [fev::mismatch::corner tt_025C_3v30] $map {{{netlist / 'out' / 'chain.spice'}}} \\
    /run 20 7 {{straight 0 crossed 3 c0002 2}}]""")
    assert output.startswith("* fev_shuttle switch chain with mismatch seed 7, tt_025C_3v30, written by "
                             "checks/mismatch_run.tcl\n")
    assert ".param MC_MM_SWITCH=1" in output and ".option seed=7" in output
    alters = re.findall(r"(?m)^alter vchallenge_(\d) dc = (\S+)$", output)
    assert alters == [("0", "0"), ("1", "0"), ("0", "3.3"), ("1", "3.3"), ("0", "0"), ("1", "3.3")]
    assert output.count("tran 20p 8.2e-09") == 3
    assert output.count("print arrival_") == 3 * (2 * 4 + 2)
    flop = sum(1 for line in (CELLS / "fev_dfrtp_1.spice").read_text().splitlines() if line.upper().startswith("X"))
    assert re.search(r"(?m)^let records = (\d+)$", output).group(1) == str(3 * 14 + 20 + 2 * flop + 2)


def test_bias_deck_gives_the_cut_the_chain_draws(netlist):
    draws = {f"draw_chain_arbiter_x{kind}{index}": 1e-3 * (index + 1) for kind in "np" for index in range(10)}
    flop = [line.split()[0].lower() for line in (CELLS / "fev_dfrtp_1.spice").read_text().splitlines()
            if line.upper().startswith("X")]
    for capture in ("q", "qn"):
        draws.update({f"draw_chain_capture_{capture}_{device}": -2e-3 for device in flop})
    values = " ".join(f"{name} {value}" for name, value in draws.items())
    output = ok(f"""{read_map(netlist)}
puts [fev::mismatch::bias_deck [fev::mismatch::corner tt_025C_3v30] $map {{{netlist / 'out' / 'cut.spice'}}} \\
    /run 10 3 160e-12 {{{values}}}]""")
    lines = output.splitlines()
    assert lines[0] == "* fev_shuttle arbiter offset of mismatch seed 3, tt_025C_3v30, written by " \
                       "checks/mismatch_run.tcl"
    assert lines.index(".option seed=3") < lines.index(".control")
    first = lines.index("option noinit") + 1
    assert lines[first] == "alter @m.xchain_arbiter.xn0.msky130_fd_pr__nfet_g5v0d10v5[delvto] = 0.001"
    assert sum(line.startswith("alter @m.") for line in lines) == len(draws)
    assert lines.index("save chain_arbiter_q chain_arbiter_qn") > first
    end = lines.index(".endc")
    assert lines[end - 1] == "print records >> /run/draws.txt" and lines[end - 3].startswith("print draw_")
    assert lines[end - 2] == f"let records = {len(draws) + 1}"


def test_bias_deck_without_a_draw_fails(netlist):
    result = tcl(f"""{read_map(netlist)}
fev::mismatch::bias_deck [fev::mismatch::corner tt_025C_3v30] $map {{{netlist / 'out' / 'cut.spice'}}} \\
    /run 10 3 160e-12 {{draw_chain_arbiter_xn0 0.001}}""")
    assert result.returncode == 1 and "the draws hold no draw_chain_arbiter_xn1" in result.stderr


def test_splice_needs_its_marker_exactly_once():
    assert ok("puts [fev::mismatch::splice {a b c} b {x y}]").split() == ["a", "b", "x", "y", "c"]
    assert ok("puts [fev::mismatch::splice {a b c} b {x} before]").split() == ["a", "x", "b", "c"]
    for lines in ("{a c}", "{a b b}"):
        result = tcl(f"fev::mismatch::splice {lines} b {{x}}")
        assert result.returncode == 1 and "expected one" in result.stderr


def test_noise_deck_scales_trrandom_by_the_node_conductance(netlist):
    draws = " ".join(f"{line.split()[0]} 0" for line in ok(
        f"{read_map(netlist)}\nforeach entry [fev::mismatch::devices $map] {{puts $entry}}").splitlines())
    output = ok(f"""{read_map(netlist)}
puts [fev::mismatch::noise_deck [fev::mismatch::corner tt_025C_3v30] $map {{{netlist / 'out' / 'cut.spice'}}} \\
    /run 1 160e-12 {{{draws}}} -0.3e-12]""")
    for node in ("n1", "n2"):
        assert f"vnoise_{node} noise_{node} 0 trrandom(2 5p 0 1 0)" in output
        assert f"gnoise_{node} 0 xchain_arbiter.{node} noise_{node} 0 0" in output
        assert f"alter @gnoise_{node}[gain] = $&gain_{node}" in output
    assert "1.380649e-23 * 298.15" in output
    assert output.count("tran 5p 2.0025e-09") == 7 * 4
    assert "let t_start = 1.025e-10 + -5e-13" in output


#------------------------------------------------------------------------------
# Draws in ngspice
#------------------------------------------------------------------------------

def draw_run(tmp_path, name, netlist_lines, seed, alters=()):
    """Draws of the arbiter's devices in an ngspice run of the given netlist."""
    output = ok(f"""
set corner [fev::mismatch::corner tt_025C_3v30]
set devices {{}}
foreach entry [fev::mismatch::devices [dict create cell {{{{fev_arb_1 {CELLS / 'fev_arb_1.spice'}}}}} \\
        arbiter {{{{chain_arbiter {{}}}}}} capture {{}}]] {{
    lappend devices $entry
}}
set lines [list "* draws" {{*}}[fev::char::model_lines \\
    [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice] [dict get $corner process]]]
lappend lines ".include {CELLS / 'fev_arb_1.spice'}" ".include {CELLS / 'fev_inv_1.spice'}" ".option seed={seed}"
lappend lines {{*}}[split {{{chr(10).join(netlist_lines)}}} \\n]
lappend lines "vvpwr vpwr 0 3.3" "vvgnd vgnd 0 0" ".control" "op"
if {{[llength {{{' '.join(alters)}}}]}} {{
    lappend lines {{*}}[fev::mismatch::alter_lines $devices [dict create {' '.join(alters)}]]
}}
lappend lines {{*}}[fev::mismatch::draw_lines $devices {tmp_path / name}.txt] ".endc" ".end"
set handle [open {tmp_path / name}.sp w]
puts $handle [join $lines \\n]
close $handle
""")
    assert output == ""
    run = subprocess.run(["ngspice", "-b", str(tmp_path / f"{name}.sp")], cwd=tmp_path, text=True,
                         capture_output=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return dict(re.findall(r"(?m)^(draw_\w+) = (\S+)$", (tmp_path / f"{name}.txt").read_text()))


CHAIN = ["xbefore a y vgnd vpwr fev_inv_1", "xchain_arbiter a a q qn vgnd vpwr fev_arb_1", "va a 0 0"]
CUT = ["xchain_arbiter a a q qn vgnd vpwr fev_arb_1", "va a 0 0"]


def test_cut_takes_the_chain_runs_draws(tmp_path):
    # In the chain the arbiter's devices follow an inverter's, so the cut,
    # read alone with the same seed, draws other values until the chain's
    # are given to it.
    chain = draw_run(tmp_path, "chain", CHAIN, 5)
    assert len(chain) == 20 and len(set(chain.values())) == 20
    alone = draw_run(tmp_path, "alone", CUT, 5)
    assert alone.keys() == chain.keys() and all(alone[name] != chain[name] for name in chain)
    altered = draw_run(tmp_path, "altered", CUT, 5, [f"{name} {value}" for name, value in chain.items()])
    assert altered == chain


def test_seed_repeats_its_draws_and_another_differs(tmp_path):
    first = draw_run(tmp_path, "first", CHAIN, 5)
    assert draw_run(tmp_path, "again", CHAIN, 5) == first
    other = draw_run(tmp_path, "other", CHAIN, 6)
    assert all(other[name] != first[name] for name in first)


def test_draw_spread_follows_the_kit_sigma(tmp_path):
    # The kit gives a g5v0d10v5 nfet 8.2 mV / sqrt(W L) of threshold
    # mismatch; XN0 to XN7 are 0.65 um by 0.5 um, 14.4 mV.
    lines = [f"x{index} a a q{index} qn{index} vgnd vpwr fev_arb_1" for index in range(40)] + ["va a 0 0"]
    output = ok(f"""
set lines [list "* spread" {{*}}[fev::char::model_lines \\
    [file join $::env(PDK_ROOT) $::env(PDK) libs.tech combined sky130.lib.spice] tt_mm]]
lappend lines ".include {CELLS / 'fev_arb_1.spice'}" ".option seed=11" {{*}}[split {{{chr(10).join(lines)}}} \\n]
lappend lines "vvpwr vpwr 0 3.3" "vvgnd vgnd 0 0" ".control" "op"
for {{set index 0}} {{$index < 40}} {{incr index}} {{
    lappend lines "print @m.x$index.xn0.msky130_fd_pr__nfet_g5v0d10v5\\[delvto\\] >> {tmp_path / 'spread.txt'}"
}}
lappend lines ".endc" ".end"
set handle [open {tmp_path / 'spread.sp'} w]
puts $handle [join $lines \\n]
close $handle
""")
    assert output == ""
    run = subprocess.run(["ngspice", "-b", str(tmp_path / "spread.sp")], cwd=tmp_path, text=True,
                         capture_output=True, timeout=120)
    assert run.returncode == 0, run.stdout
    values = [float(value) for value in re.findall(r"(?m)= (\S+)$", (tmp_path / "spread.txt").read_text())]
    assert len(values) == 40
    mean = sum(values) / 40
    sigma = (sum((value - mean) ** 2 for value in values) / 39) ** 0.5
    assert 0.7 * 14.4e-3 < sigma < 1.3 * 14.4e-3


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["chain", "tt_025C_3v30", "map", "netlist", "out", "20"],
    ["check", "tt_025C_3v30", "map", "netlist", "out", "20", "1"],
    ["bias", "tt_025C_3v30", "map", "cut", "out", "10", "1"],
    ["noise", "tt_025C_3v30", "map", "cut", "out", "1", "chain.txt"],
    ["skew", "tt_025C_3v30", "out"],
])
def test_wrong_arguments_print_the_usage(arguments):
    result = subprocess.run(["tclsh", str(RUNNER), *arguments], cwd=ROOT, text=True, capture_output=True,
                            timeout=60)
    assert result.returncode == 2 and result.stderr.startswith("usage:")


@pytest.mark.parametrize("seed", ["0", "one", "-3"])
def test_seed_must_be_a_positive_integer(netlist, seed):
    result = subprocess.run(["tclsh", str(RUNNER), "chain", "tt_025C_3v30", str(netlist / "out" / "chain.map"),
                             str(netlist / "out" / "chain.spice"), str(netlist / "run"), "20", seed],
                            cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert result.returncode == 1 and f"the seed '{seed}' is not a positive integer" in result.stderr


def test_check_of_a_challenge_outside_the_set_fails(netlist):
    result = subprocess.run(["tclsh", str(RUNNER), "check", "tt_025C_3v30", str(netlist / "out" / "chain.map"),
                             str(netlist / "out" / "chain.spice"), str(netlist / "run"), "20", "1", "1024"],
                            cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert result.returncode == 1 and "no challenge 1024 in the fixed set of 1024" in result.stderr


def test_unknown_corner_fails(netlist):
    result = subprocess.run(["tclsh", str(RUNNER), "chain", "nokit_corner", str(netlist / "out" / "chain.map"),
                             str(netlist / "out" / "chain.spice"), str(netlist / "run"), "20", "1"],
                            cwd=ROOT, text=True, capture_output=True, timeout=60)
    assert result.returncode == 1 and "no corner 'nokit_corner'" in result.stderr


def test_missing_simulator_fails(netlist):
    result = subprocess.run([shutil.which("tclsh"), str(RUNNER), "chain", "tt_025C_3v30",
                             str(netlist / "out" / "chain.map"), str(netlist / "out" / "chain.spice"),
                             str(netlist / "run"), "20", "1"],
                            cwd=ROOT, text=True, capture_output=True, timeout=60,
                            env={"PATH": "/nowhere", "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
                                 "PDK": os.environ.get("PDK", "sky130A")})
    assert result.returncode == 1 and "chain run at tt_025C_3v30 failed" in result.stderr
    assert not (netlist / "run" / "run.txt").exists()
