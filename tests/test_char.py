#------------------------------------------------------------------------------
# test_char.py  Characteriser, Liberty and specify writers
#------------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT, run_tcl

CHAR = ROOT / "char"
LIMITS = ROOT / "signoff" / "fevrin.limits.toml"
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "combined", "sky130.lib.spice")


def tcl(body, *sources):
    text = "".join(f"source {{{CHAR / name}}}\n" for name in sources) + body
    return run_tcl(text)


#------------------------------------------------------------------------------
# Functions and arcs
#------------------------------------------------------------------------------

def arcs(inputs, output, function):
    result = tcl(f"""
foreach arc [fev::char::arcs {{{inputs}}} {output} {{{function}}}] {{
    puts "[dict get $arc related] [dict get $arc sense] [llength [dict get $arc states]]"
}}
""", "logic.tcl")
    assert result.returncode == 0, result.stderr
    return result.stdout.split("\n")[:-1]


def test_nand_arcs():
    assert arcs("A EN", "Y", "!(A&EN)") == ["A negative_unate 1", "EN negative_unate 1"]


def test_mux_select_is_non_unate():
    assert arcs("IT IB C", "OT", "!((IT&!C)|(IB&C))") == [
        "IT negative_unate 2", "IB negative_unate 2", "C non_unate 2"]


@pytest.mark.parametrize("function,text", [("!(A&B", "cannot evaluate"), ("A+B", "garbled"),
                                           ("A&Z", "not an input")])
def test_bad_function_refused(function, text):
    result = tcl(f"fev::char::arcs {{A B}} Y {{{function}}}\n", "logic.tcl")
    assert result.returncode != 0 and text in result.stderr


#------------------------------------------------------------------------------
# Corners and models
#------------------------------------------------------------------------------

def test_corners_from_limits():
    result = tcl(f"puts [fev::char::read_corners {{{LIMITS}}}]\n", "corners.tcl")
    assert result.returncode == 0, result.stderr
    assert "tt_025C_3v30 {name tt_025C_3v30 process tt vdd 3.3 temp 25}" in result.stdout
    assert "ss_100C_3v00 {name ss_100C_3v00 process ss vdd 3.0 temp 100}" in result.stdout


@pytest.mark.parametrize("text,message", [
    ('[[corner]]\nname = "a"\nprocess = "tt"\ntemp = 25\n', "has no vdd"),
    ('[[corner]]\nname = "a"\nprocess = "tt"\nvdd = high\ntemp = 25\n', "vdd 'high'"),
    ('[[corner]]\nname = "a"\nthis is not toml\n', "unreadable line"),
    ('[[spec]]\nname = "a"\n', "no corner"),
])
def test_bad_corner_refused(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    result = tcl(f"fev::char::read_corners {{{path}}}\n", "corners.tcl")
    assert result.returncode != 0 and message in result.stderr


def test_missing_limits_refused(tmp_path):
    result = tcl(f"fev::char::read_corners {{{tmp_path / 'none.toml'}}}\n", "corners.tcl")
    assert result.returncode != 0 and "no limits file" in result.stderr


def test_model_lines_keep_continuous_fets_only():
    result = tcl(f"puts [join [fev::char::model_lines {{{COMBINED}}} ss] \\n]\n", "corners.tcl")
    assert result.returncode == 0, result.stderr
    includes = [line for line in result.stdout.splitlines() if line.startswith(".include")]
    assert [os.path.basename(line) for line in includes] == [
        "parameters_fet_ss.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice",
        "models_global.spice", "models_fet.spice"]


def test_unknown_section_refused():
    result = tcl(f"fev::char::model_lines {{{COMBINED}}} nokit\n", "corners.tcl")
    assert result.returncode != 0 and "no section 'nokit'" in result.stderr


def delay_with(model_lines, tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* trimmed against whole library", *model_lines,
        f".include {ROOT / 'cells' / 'fev_inv_2.spice'}",
        "vdd vpwr 0 3.3", "vin a 0 pwl(0 0 0.1n 0 0.2n 3.3)",
        "x1 a y 0 vpwr fev_inv_2", "x2 y z 0 vpwr fev_inv_2", "x3 y w 0 vpwr fev_inv_2",
        ".control", "set num_threads=1", "tran 2p 2n",
        "meas tran d trig v(a) val=1.65 rise=1 targ v(y) val=1.65 fall=1",
        'echo "DELAY $&d"', ".endc", ".end"]))
    output = subprocess.run(["ngspice", "-b", str(deck)], text=True, capture_output=True,
                            timeout=300).stdout
    match = re.search(r"^DELAY (\S+)", output, re.M)
    assert match, output[-2000:]
    return float(match.group(1))


def test_trimmed_models_match_whole_library(tmp_path):
    result = tcl(f"puts [join [fev::char::model_lines {{{COMBINED}}} tt] \\n]\n", "corners.tcl")
    trimmed = delay_with(result.stdout.splitlines(), tmp_path)
    whole = delay_with([f".lib {COMBINED} tt"], tmp_path)
    assert trimmed == pytest.approx(whole, rel=1e-5)


#------------------------------------------------------------------------------
# Results
#------------------------------------------------------------------------------

EXPECTED = "dict create leakage {indices {0 1} width 1} timing {indices {0} width 2}"


def read_results(log):
    return tcl(f"puts [fev::char::read_results {{{log}}} [{EXPECTED}]]\n", "characterise.tcl")


def test_complete_results_read():
    result = read_results("RESULT leakage 0 1e-11\nRESULT leakage 1 2e-11\nRESULT timing 0 3e-11 4e-11\n")
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("log,message", [
    ("RESULT leakage 0 1e-11\nRESULT timing 0 3e-11 4e-11\n", "leakage run 1 gave no result"),
    ("RESULT leakage 0 1e-11\nRESULT leakage 1 2e-11\nRESULT timing 0 3e-11\n", "1 of 2 values"),
    ("RESULT leakage 0 1e-11\nRESULT leakage 1 oops\nRESULT timing 0 3e-11 4e-11\n", "non-number"),
    ("RESULT leakage 0 1e-11\nRESULT leakage 1 2e-11\nRESULT timing x 3e-11 4e-11\n", "garbled"),
    ("RESULT leakage 0 1e-11\nRESULT leakage 0 1e-11\nRESULT leakage 1 2e-11\n"
     "RESULT timing 0 3e-11 4e-11\n", "twice"),
])
def test_bad_results_refused(log, message):
    result = read_results(log)
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("order", ["slow first", "fast first"])
def test_table_takes_slowest_side_state(order):
    """Two side states at one point; the table must hold the slower delay."""
    slow, fast = "300e-12 0 100e-12 0 310e-12 0 120e-12 0", "200e-12 0 50e-12 0 210e-12 0 60e-12 0"
    first, second = (slow, fast) if order == "slow first" else (fast, slow)
    result = tcl(f"""
set fev::char::slews {{0.1}}
set fev::char::load_fractions {{1.0}}
set corner {{name tt_025C_3v30 process tt vdd 3.3 temp 25}}
set run {{kind timing related A pin Y edge fall slew 0.1 load 0.15 t2 5e-9 stop 1e-8}}
set runs [list [dict replace $run side {{B 0}}] [dict replace $run side {{B 1}}]]
set results [dict create timing [dict create 0 {{{first}}} 1 {{{second}}}]]
set arcs [fev::char::tables fev_inv_2 $corner $runs $results 0.0]
puts [dict get $arcs {{A Y}} fall delay {{0 0}}]
puts [dict get $arcs {{A Y}} fall transition {{0 0}}]
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == pytest.approx([300e-12, 100e-12])


def characterise(tmp_path, netlist):
    return subprocess.run(["tclsh", str(CHAR / "characterise.tcl"), "fev_inv_2", "tt_025C_3v30",
                           str(netlist), str(tmp_path)], text=True, capture_output=True,
                          cwd=ROOT, timeout=600)


def test_missing_netlist_stops(tmp_path):
    result = characterise(tmp_path, tmp_path / "none.spice")
    assert result.returncode == 1 and "no extracted netlist" in result.stderr


def test_failed_measure_stops(tmp_path):
    result = characterise(tmp_path, ROOT / "tests" / "cases" / "fev_inv_2_stuck.spice")
    assert result.returncode == 1 and "a failed measure" in result.stderr
    assert not (tmp_path / "fev_inv_2.result").exists()


#------------------------------------------------------------------------------
# Specify writer
#------------------------------------------------------------------------------

TABLE = """library (probe) {
  cell (fev_probe) {
    pin (Y) {
      timing () {
        related_pin : "A" ;
        cell_rise (timing_7x7) {
          index_1 ("0.02, 0.1, 1.5") ;
          index_2 ("0.001, 0.01, 0.15") ;
          values ("1, 2, 3", "4, 5, 6", "7, 8, 9") ;
        }
        cell_fall (timing_7x7) {
          index_1 ("0.02, 0.1, 1.5") ;
          index_2 ("0.001, 0.01, 0.15") ;
          values ("10, 20, 30", "40, 50, 60", "70, 80, 90") ;
        }
      }
    }
  }
}
"""


def lookup(slew, load, text=TABLE):
    return tcl(f"""
set library [fev::char::parse_liberty {{{text}}}]
set cell [lindex [fev::char::groups [lindex $library 0 3] cell] 0]
set pin [lindex [fev::char::groups [lindex $cell 3] pin] 0]
set timing [lindex [fev::char::groups [lindex $pin 3] timing] 0]
set table [lindex [fev::char::groups [lindex $timing 3] cell_rise] 0]
puts [fev::char::lookup $table {slew} {load}]
""", "specify.tcl")


@pytest.mark.parametrize("slew,load,value", [(0.1, 0.01, 5.0), (0.02, 0.15, 3.0), (1.5, 0.001, 7.0),
                                             (0.06, 0.01, 3.5)])
def test_lookup_on_grid(slew, load, value):
    result = lookup(slew, load)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(value)


@pytest.mark.parametrize("slew,load", [(0.0199, 0.01), (1.5001, 0.01), (0.1, 0.00099), (0.1, 0.1501)])
def test_lookup_outside_grid_refused(slew, load):
    result = lookup(slew, load)
    assert result.returncode != 0 and "outside the table" in result.stderr


def test_unbalanced_liberty_refused():
    result = lookup(0.1, 0.01, TABLE.rsplit("}", 1)[0].replace("cell_fall (timing_7x7) {", "cell_fall (t) "))
    assert result.returncode != 0


def test_specify_block_replaced_not_added(tmp_path):
    liberty = tmp_path / "probe.lib"
    liberty.write_text(TABLE)
    source = tmp_path / "fev_probe.v"
    source.write_text("module fev_probe (input A, output Y);\n    not (Y, A);\nendmodule\n")
    (tmp_path / "once").mkdir()
    (tmp_path / "twice").mkdir()
    once, twice = tmp_path / "once" / "fev_probe.v", tmp_path / "twice" / "fev_probe.v"
    for src, out in [(source, once), (once, twice)]:
        result = subprocess.run(["tclsh", str(CHAR / "specify.tcl"), str(liberty), str(src), str(out)],
                                text=True, capture_output=True)
        assert result.returncode == 0, result.stderr
    text = once.read_text()
    assert "(A => Y) = (5.0000, 50.0000);" in text
    assert text.count("endspecify") == 1 and twice.read_text() == text


def test_cell_missing_from_liberty_refused(tmp_path):
    liberty = tmp_path / "probe.lib"
    liberty.write_text(TABLE)
    source = tmp_path / "fev_other.v"
    source.write_text("module fev_other (input A, output Y);\n    not (Y, A);\nendmodule\n")
    result = subprocess.run(["tclsh", str(CHAR / "specify.tcl"), str(liberty), str(source),
                             str(tmp_path / "out.v")], text=True, capture_output=True)
    assert result.returncode == 1 and "no cell" in result.stderr


#------------------------------------------------------------------------------
# Listed arcs of latch cells
#------------------------------------------------------------------------------

def listed_arcs(arcs):
    return tcl(f"""
set setup [dict create inputs {{T B}} outputs {{Q "" QN ""}} arcs {{{arcs}}}]
foreach arc [fev::char::cell_arcs $setup] {{
    puts "[dict get $arc related] [dict get $arc pin] [dict get $arc sense]"
}}
""", "logic.tcl")


def test_listed_arcs_read():
    result = listed_arcs("{T Q {B 0} rise} {B Q {T 1} fall}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["T Q positive_unate", "B Q negative_unate"]


@pytest.mark.parametrize("arcs,message", [
    ("{T Q {B 0}}", "is not {related pin side edge}"),
    ("{T Z {B 0} rise}", "unknown pin"),
    ("{X Q {B 0} rise}", "unknown pin"),
    ("{T Q {B 0} up}", "not rise or fall"),
])
def test_garbled_listed_arc_refused(arcs, message):
    result = listed_arcs(arcs)
    assert result.returncode != 0 and message in result.stderr


#------------------------------------------------------------------------------
# Cells with no input
#------------------------------------------------------------------------------

TIE_SETUP = 'inputs {} outputs {HI "1" LO "0"}'


def tie_tcl(body, setup=TIE_SETUP):
    return tcl(f"fev::char::cell fev_probe_1 {{{setup}}}\n" + body, "characterise.tcl", "liberty.tcl")


def test_tie_deck_holds_one_operating_point():
    result = tie_tcl(f"""
set corner {{name tt_025C_3v30 process tt vdd 3.3 temp 25}}
lassign [fev::char::deck fev_conb_1 $corner {{{ROOT / 'cells' / 'fev_conb_1.spice'}}} {{}}] text runs
puts "runs [llength $runs]"
puts $text
""")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "runs 0"
    assert lines.count("op") == 1
    assert not any(line.startswith(("tran", "alter @v")) for line in lines)


def test_tie_liberty_has_functions_and_no_tables():
    result = tie_tcl("""
set figures [dict create cell fev_probe_1 corner tt_025C_3v30 slews $fev::char::slews loads {} \\
    timing {} capacitance {} leakage {{{} 0.04}}]
puts [join [fev::char::cell_group $figures 9.768] \\n]
""")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert 'pin (HI) {' in text and 'function : "1" ;' in text
    assert 'pin (LO) {' in text and 'function : "0" ;' in text
    assert "cell_leakage_power : 0.04 ;" in text
    for absent in ("max_capacitance", "when", "timing", "direction : input"):
        assert absent not in text, absent


def test_output_without_table_keeps_max_capacitance():
    result = tie_tcl("""
set figures [dict create cell fev_probe_1 corner tt_025C_3v30 slews $fev::char::slews \\
    loads {0.0003 0.0012 0.08} timing {} capacitance {} leakage {{{} 0.04}}]
puts [join [fev::char::cell_group $figures 9.768] \\n]
""", setup='inputs {} outputs {HI "1" LO "0"} max_capacitance 0.08')
    assert result.returncode == 0, result.stderr
    assert result.stdout.count("max_capacitance : 0.08 ;") == 2


def test_arcs_without_max_capacitance_refused():
    result = tie_tcl("fev::char::timing_runs fev_probe_1 1.0\n", setup='inputs {A} outputs {Y "!A"}')
    assert result.returncode != 0 and "fev_probe_1 has no max_capacitance" in result.stderr


def test_tie_function_naming_a_missing_input_refused():
    result = tie_tcl("fev::char::cell_arcs [fev::char::cell_setup fev_probe_1]\n",
                     setup='inputs {} outputs {HI "A" LO "0"}')
    assert result.returncode != 0 and "not an input" in result.stderr


def test_tie_cell_characterised(tmp_path):
    result = subprocess.run(["tclsh", str(CHAR / "characterise.tcl"), "fev_conb_1", "tt_025C_3v30",
                             str(ROOT / "cells" / "fev_conb_1.spice"), str(tmp_path)],
                            text=True, capture_output=True, cwd=ROOT, timeout=600)
    assert result.returncode == 0, result.stderr
    figures = tcl(f"""
set result [fev::char::read_text {{{tmp_path / 'fev_conb_1.result'}}} result]
puts [llength [dict get $result timing]]
puts [llength [dict get $result loads]]
lassign [dict get $result leakage] only
puts [llength [dict get $result leakage]]
puts [expr {{[lindex $only 0] eq ""}}]
puts [lindex $only 1]
""", "corners.tcl")
    assert figures.returncode == 0, figures.stderr
    timing, loads, states, unconditioned, nanowatts = figures.stdout.split()
    assert (timing, loads, states, unconditioned) == ("0", "0", "1", "1")
    assert 0 < float(nanowatts) < 1
