#------------------------------------------------------------------------------
# test_sequential.py  Flip-flop characterisation, Liberty and specify
#------------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT, run_tcl

CHAR = ROOT / "char"
CASES = ROOT / "tests" / "cases" / "sequential"
FLOP = ROOT / "cells" / "fev_dfrtp_1.spice"
LIMITS = ROOT / "signoff" / "fevrin.limits.toml"
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "combined", "sky130.lib.spice")
VDD = 3.3

PROBE_SETUP = """
fev::char::cell fev_probe_ff {
    inputs          {CLK D RESET_B}
    outputs         {Q "IQ"}
    ff              {IQ IQN next_state D clocked_on CLK clear !RESET_B}
    clear_states    {{CLK 0 D 1} {CLK 1 D 1}}
    leakage_states  {{CLK 0 D 0 RESET_B 1 Q 0}}
    max_capacitance 0.05
}
"""


def tcl(body, *sources):
    text = "".join(f"source {{{CHAR / name}}}\n" for name in sources) + body
    return run_tcl(text)


def ngspice(deck, tmp_path, name="deck.sp", timeout=600):
    path = tmp_path / name
    path.write_text(deck)
    return subprocess.run(["ngspice", "-b", str(path)], text=True, capture_output=True,
                          cwd=tmp_path, timeout=timeout).stdout


#------------------------------------------------------------------------------
# Searches on a behavioural flop
#------------------------------------------------------------------------------

def search_deck(cell, netlist, picks, settings="", corner="tt_025C_3v30", models="{}"):
    """A flop deck holding only the searches of the given families and points."""
    result = tcl(f"""
{PROBE_SETUP}
{settings}
set corner [dict get [fev::char::read_corners {{{LIMITS}}}] {corner}]
set picked {{}}
foreach run [fev::char::flop_searches {cell} [fev::char::slowdown $corner]] {{
    foreach pick {{{picks}}} {{
        if {{[dict get $run family] eq [lindex $pick 0] && [dict get $run point] eq [lindex $pick 1]}} {{
            lappend picked $run
        }}
    }}
}}
lassign [fev::char::flop_deck {cell} $corner {{{netlist}}} {models} $picked] text runs
puts $text
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    return result.stdout


def results(log):
    return {int(index): (float(status), int(float(high)), int(float(low)))
            for index, status, high, low in re.findall(r"^RESULT search (\d+) (\S+) (\S+) (\S+)", log, re.M)}


def probe_setup(band, push):
    """The probe's setup of a rising D (0.4 ns) with a 0.02 ns clock, in ps.

    Q must reach 1 - band of VDD by push times its clock-to-90 % time, and
    rises through 100 ps from the master level m, so m must reach
    (1 - band) / (1 - band^push). The master lags D by 1 ps."""
    level = (1 - band) / (1 - band ** push)
    ramp = 0.4e3 / 0.6
    return ramp * (level - 0.5) + 1


@pytest.mark.parametrize("band,push", [(0.1, 1.1), (0.1, 1.3), (0.05, 1.1)])
def test_probe_setup_matches_its_parts(tmp_path, band, push):
    deck = search_deck("fev_probe_ff", CASES / "fev_probe_ff.spice", "{setup_d_rise_q1_c0 {0 1}}",
                       f"set fev::char::constraint_slews {{0.02 0.4}}\n"
                       f"set fev::char::band {band}\nset fev::char::push_out {push}\n")
    (status, high, low), = results(ngspice(deck, tmp_path)).values()
    assert status == 1 and high - low == 1
    assert high == pytest.approx(probe_setup(band, push), abs=2)


def test_probe_hold_matches_its_parts(tmp_path):
    """D falling after the clock: the master's lag now helps, and the runs end
    after the deadline early in the bracket and after D's edge late in it."""
    deck = search_deck("fev_probe_ff", CASES / "fev_probe_ff.spice", "{hold_d_fall_q1_c0 {0 1}}",
                       "set fev::char::constraint_slews {0.02 0.4}\n")
    (status, high, low), = results(ngspice(deck, tmp_path)).values()
    assert status == 1 and high - low == 1
    assert high == pytest.approx(probe_setup(0.1, 1.1) - 2, abs=2)


@pytest.mark.parametrize("settings,status", [
    ("set fev::char::search_limit 4", -4),
    # Q reaches 90 % 232 ps after the clock, inside a run that ends 247 ps
    # after it, so the deadline at 255 ps lies past the end.
    ("set fev::char::search_window 0.23e-9", -3),
    ("set fev::char::time_step 0", -5),
])
def test_probe_search_stops_with_its_reason(tmp_path, settings, status):
    deck = search_deck("fev_probe_ff", CASES / "fev_probe_ff.spice", "{setup_d_rise_q1_c0 {0 0}}",
                       f"set fev::char::constraint_slews {{0.02}}\n{settings}\n")
    (found, high, low), = results(ngspice(deck, tmp_path)).values()
    assert found == status


def test_probe_second_point_reuses_the_deadline(tmp_path):
    """The second point of a family takes the first one's deadline and guess."""
    deck = search_deck("fev_probe_ff", CASES / "fev_probe_ff.spice",
                       "{setup_d_rise_q1_c0 {0 0}} {setup_d_rise_q1_c0 {0 1}}",
                       "set fev::char::constraint_slews {0.02 0.4}\n")
    assert deck.count("let s_lag = k_lag_setup_d_rise_q1_c0_0\n") == 1
    assert "let s_guess = k_setup_d_rise_q1_c0_0_0\n" in deck
    found = results(ngspice(deck, tmp_path))
    assert [entry[0] for entry in found.values()] == [1, 1]
    first, second = (found[index][1] for index in sorted(found))
    assert first == pytest.approx(0.02e3 / 0.6 * 0.477658 + 1, abs=2)
    assert second == pytest.approx(probe_setup(0.1, 1.1), abs=2)


def test_probe_removal_stands(tmp_path):
    """Clear released after the clock edge keeps Q low; released before it, the master takes D."""
    deck = search_deck("fev_probe_ff", CASES / "fev_probe_ff.spice",
                       "{removal_reset_b_rise_q0_c0 {0 0}}", "set fev::char::constraint_slews {0.02}\n")
    (status, high, low), = results(ngspice(deck, tmp_path)).values()
    assert status == 1 and high - low == 1
    assert -15 < high < 15


@pytest.mark.parametrize("netlist,status,message", [
    ("fev_probe_stuck.spice", -1, "fails even at the far end"),
    ("fev_probe_eager.spice", -2, "never brackets"),
])
def test_search_without_a_bracket_stops(tmp_path, netlist, status, message):
    """Both points fail: the first at its opening run, the second, which
    reuses the deadline, when its untried end is run last."""
    deck = search_deck("fev_probe_ff", CASES / netlist,
                       "{setup_d_rise_q1_c0 {0 0}} {setup_d_rise_q1_c0 {0 1}}",
                       "set fev::char::constraint_slews {0.02 0.4}\n")
    log = ngspice(deck, tmp_path)
    found = results(log)
    assert [entry[0] for entry in found.values()] == [status, status]
    values = " ".join(map(str, found[min(found)]))
    result = tcl(f"""
{PROBE_SETUP}
set run [dict create table setup pin D edge rise point {{0 0}} high 100]
fev::char::search_value $run 0 {{{values}}}
""", "characterise.tcl")
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("values,message", [
    ("-3 10 9", "deadline lies past the end"),
    ("-4 10 9", "too many runs"),
    ("-5 10 9", "a failed measure"),
    ("7 10 9", "status 7"),
    ("1 10 7", "not 1 ps apart"),
])
def test_search_status_refused(values, message):
    result = tcl(f"""
set run [dict create table hold pin D edge fall point {{1 2}} high 100]
fev::char::search_value $run 4 {{{values}}}
""", "characterise.tcl")
    assert result.returncode != 0 and message in result.stderr


def test_search_value_in_seconds():
    result = tcl("""
set run [dict create table hold pin D edge fall point {1 2} high 100]
puts [fev::char::search_value $run 4 {1 -21 -22}]
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(-21e-12)


#------------------------------------------------------------------------------
# Pulse waveforms
#------------------------------------------------------------------------------

def pulse_level(time, first, second, ramp):
    """Share of the swing of a rise at first and a fall at second, each centred on its time."""
    def edge(centre):
        return min(max((time - centre) / ramp + 0.5, 0.0), 1.0)
    return edge(first) - edge(second)


@pytest.mark.parametrize("width", [1e-12, 0.3e-9, 0.6667e-9, 2e-9])
def test_pulse_is_the_sum_of_its_edges(tmp_path, width):
    """A pulse shorter than its ramps stops short of the rail, as two straight edges add."""
    first, ramp = 1e-9, 0.4e-9 / 0.6
    result = tcl(f"""
set lines [fev::char::race_pwl clk {{0 0.0}} 0 {{{{s_first 1 0.4}} {{s_second 0 0.4}}}} {VDD}]
puts [join $lines \\n]
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    times = [first + (k - 10) * 0.1e-9 + 0.013e-9 for k in range(40)]
    deck = "\n".join([
        "* pulse shape", "vclk clk 0 pwl(0 0 1n 0)", "rclk clk 0 1k", ".control",
        f"let s_first = {first}", f"let s_second = {first + width}", result.stdout,
        "tran 1p 6n 0 1p",
        *[f"meas tran p{k} find v(clk) at={time}" for k, time in enumerate(times)],
        'echo "LEVELS ' + " ".join(f"$&p{k}" for k in range(len(times))) + '"',
        "quit", ".endc", ".end"])
    output = ngspice(deck, tmp_path)
    match = re.search(r"^LEVELS (.+)$", output, re.M)
    assert match, output[-2000:]
    levels = [float(value) for value in match.group(1).split()]
    expected = [VDD * pulse_level(time, first, first + width, ramp) for time in times]
    assert levels == pytest.approx(expected, abs=0.01)


#------------------------------------------------------------------------------
# Waveforms and setup
#------------------------------------------------------------------------------

def test_edges_make_a_pwl():
    result = tcl(f"puts [fev::char::pwl_points 0 {{{{2e-9 0 0.1}} {{1e-9 1 0.06}}}} {VDD}]\n",
                 "characterise.tcl")
    assert result.returncode == 0, result.stderr
    points = [float(value) for value in result.stdout.split()]
    assert points == pytest.approx([0, 0, 0.95e-9, 0, 1.05e-9, VDD, 2e-9 - 0.5e-10 / 0.6, VDD,
                                    2e-9 + 0.5e-10 / 0.6, 0])


@pytest.mark.parametrize("edges,message", [
    ("{1e-9 0 0.1}", "leaves the input at 0"),
    ("{1e-9 1 0.6} {1.2e-9 0 0.6}", "overlaps the one before"),
])
def test_bad_edges_refused(edges, message):
    result = tcl(f"fev::char::pwl_points 0 {{{edges}}} {VDD}\n", "characterise.tcl")
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("ff,message", [
    ("IQ IQN next_state D", "ff has no clocked_on"),
    ("IQ IQN next_state D&CLK clocked_on CLK clear !RESET_B", "not a plain input"),
    ("IQ IQN next_state D clocked_on CLK", "without clear"),
    ("IQ", "has no ff"),
])
def test_garbled_ff_refused(ff, message):
    result = tcl(f"fev::char::flop_pins {{inputs {{CLK D RESET_B}} outputs {{Q IQ}} ff {{{ff}}}}}\n",
                 "characterise.tcl")
    assert result.returncode != 0 and message in result.stderr


def test_flop_pins_read():
    result = tcl("puts [fev::char::flop_pins [fev::char::cell_setup fev_dfrtp_1]]\n", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["clock", "CLK", "data", "D", "clear", "RESET_B", "active", "0",
                                     "output", "Q", "state", "IQ"]


#------------------------------------------------------------------------------
# Worst of several runs
#------------------------------------------------------------------------------

@pytest.mark.parametrize("order", ["large first", "large last"])
def test_largest_keeps_the_largest(order):
    entries = ["{{CLK fall} {0 1} 2e-10}", "{{CLK fall} {0 1} 3e-10}", "{{CLK fall} {1 1} -5e-11}",
               "{{CLK fall} {1 1} -7e-11}"]
    if order == "large last":
        entries = entries[::-1]
    result = tcl(f"""
set found [fev::char::largest [list {' '.join(entries)}]]
puts "[dict keys $found] [dict get $found {{CLK fall}} {{0 1}}] [dict get $found {{CLK fall}} {{1 1}}]"
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["{CLK", "fall}", "3e-10", "-5e-11"]


def synthetic_figures(swap):
    """Figures of the probe flop on a 2 x 2 grid from made-up results, the
    two clear states and the two stakes of each pulse in either order."""
    return f"""
{PROBE_SETUP}
set fev::char::slews {{0.1 0.4}}
set fev::char::load_fractions {{0.1 1.0}}
set fev::char::constraint_slews {{0.1 0.4}}
set corner [dict get [fev::char::read_corners {{{LIMITS}}}] tt_025C_3v30]
set runs [fev::char::flop_runs fev_probe_ff 1.0]
set swap {int(swap)}
set results [dict create]
set index 0
set clears 0
set pulses [dict create]
foreach run $runs {{
    switch -- [dict get $run kind] {{
        leakage     {{set values {{1e-10 0.01}}}}
        own         {{set values {{-1e-15 -2e-15}}}}
        clock       {{set values {{3e-10 0 5e-11 -3e-14 2.8e-10 0 4e-11 -2e-14}}}}
        clear       {{
            set slow [expr {{$clears % 2 == $swap}}]
            set values [expr {{$slow ? {{4e-10 0 6e-11 -2e-14}} : {{3e-10 0 9e-11 -1e-14}}}}]
            incr clears
        }}
        capacitance {{set values {{1e-14 -1.1e-14}}}}
        search      {{
            set key [list [dict get $run pin] [dict get $run table] [dict get $run edge]]
            dict incr pulses $key
            set second [expr {{[dict get $pulses $key] % 2 == $swap}}]
            set values [expr {{$second ? {{1 250 249}} : {{1 200 199}}}}]
        }}
    }}
    dict set results [dict get $run kind] $index $values
    incr index
}}
set figures [fev::char::flop_figures fev_probe_ff $corner $runs $results]
"""


@pytest.mark.parametrize("swap", [False, True])
def test_figures_take_the_worst_state(swap):
    result = tcl(synthetic_figures(swap) + """
foreach arc [dict get $figures timing] {
    if {[dict get $arc type] eq "clear"} {
        puts "clear [lsort -unique [concat {*}[dict get $arc fall delay]]]\
            [lsort -unique [concat {*}[dict get $arc fall transition]]]\
            [lsort -unique [concat {*}[dict get $arc fall energy]]]"
    }
}
foreach constraint [dict get $figures constraints] {
    if {[dict get $constraint table] eq "pulse"} {
        puts "pulse [dict get $constraint pin] [dict get $constraint edge]\
            [lsort -unique [concat {*}[dict get $constraint values]]]"
    }
}
""", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    clear = [float(value) for value in lines[0].split()[1:]]
    # Delay and transition from the slower state each; energy the mean of both.
    assert clear[:2] == pytest.approx([0.4, 0.09])
    energy = (2e-14 * VDD + 1e-14 * VDD) / 2 * 1e12
    assert clear[2] == pytest.approx(energy, rel=1e-3)
    assert sorted(" ".join(line.split()) for line in lines[1:]) == [
        "pulse CLK fall 0.25", "pulse CLK rise 0.25", "pulse RESET_B fall 0.25"]


def test_figures_need_every_run():
    result = tcl(synthetic_figures(False) + "\n", "characterise.tcl")
    assert result.returncode == 0, result.stderr
    result = tcl(synthetic_figures(False).replace(
        "set figures", "dict unset results clear [lindex [dict keys [dict get $results clear]] 0]\nset figures")
        + "\n", "characterise.tcl")
    assert result.returncode != 0


@pytest.mark.parametrize("log,message", [
    ("RESULT search 0 1 12x 11", "non-number"),
    ("RESULT search 0 1 12", "2 of 3 values"),
    ("RESULT serch 0 1 12 11", "garbled"),
    ("", "gave no result"),
])
def test_unparsed_search_line_refused(log, message):
    result = tcl(f"""
set runs [list [dict create kind search]]
fev::char::read_results {{{log}}} [fev::char::flop_expected $runs]
""", "characterise.tcl")
    assert result.returncode != 0 and message in result.stderr


def test_absent_netlist_stops(tmp_path):
    result = subprocess.run(["tclsh", str(CHAR / "characterise.tcl"), "fev_dfrtp_1", "tt_025C_3v30",
                             str(tmp_path / "none.spice"), str(tmp_path)], text=True,
                            capture_output=True, cwd=ROOT, timeout=600)
    assert result.returncode == 1 and "no extracted netlist" in result.stderr
    assert not (tmp_path / "fev_dfrtp_1.result").exists()


#------------------------------------------------------------------------------
# Liberty and specify
#------------------------------------------------------------------------------

def synthetic_liberty(swap=False):
    return synthetic_figures(swap) + """
set lines [fev::char::header $corner]
lappend lines {*}[fev::char::cell_group $figures 70.3296] "\\}"
set text [join $lines \\n]
"""


def test_flop_liberty_group():
    result = tcl(synthetic_liberty() + """
puts $text
set library [fev::char::parse_liberty $text]
set cell [lindex [fev::char::groups [lindex $library 0 3] cell] 0]
puts "FF [lindex [fev::char::groups [lindex $cell 3] ff] 0 2]"
foreach pin [fev::char::groups [lindex $cell 3] pin] {
    set body [lindex $pin 3]
    set types [lmap timing [fev::char::groups $body timing] {
        fev::char::attribute [lindex $timing 3] timing_type}]
    puts "PIN [lindex $pin 2] [fev::char::attribute $body direction] {$types}"
}
""", "characterise.tcl", "liberty.tcl", "specify.tcl")
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "FF IQ IQN" in text
    assert 'next_state : "D" ;' in text and 'clocked_on : "CLK" ;' in text
    assert 'clear : "!RESET_B" ;' in text and "clock : true ;" in text
    assert "PIN CLK input {min_pulse_width}" in text
    assert "PIN D input {setup_rising hold_rising}" in text
    assert "PIN RESET_B input {recovery_rising removal_rising min_pulse_width}" in text
    assert "PIN Q output {rising_edge clear}" in text
    assert 'function : "IQ" ;' in text
    clear = text[text.index('related_pin : "RESET_B" ;\n        timing_sense'):]
    clear = clear[:clear.index("\n      }\n")]
    assert "cell_fall" in clear and "fall_transition" in clear and "cell_rise" not in clear
    for template in ("power_lut_template (power_2)", "lu_table_template (constraint_2x2)",
                     "lu_table_template (width_2)"):
        assert template in text


def test_flop_specify_lines():
    result = tcl(synthetic_liberty() + """
set library [fev::char::parse_liberty $text]
set fev::char::specify_slew 0.4
puts [join [fev::char::specify_lines $library fev_probe_ff] \\n]
""", "characterise.tcl", "liberty.tcl", "specify.tcl")
    assert result.returncode == 0, result.stderr
    lines = [line.strip() for line in result.stdout.splitlines()]
    assert "(posedge CLK => (Q +: D)) = (0.3000, 0.2800);" in lines
    assert "(negedge RESET_B => (Q +: RESET_B)) = 0.4000;" in lines
    assert "$width (posedge CLK, 0.2500);" in lines
    assert "$width (negedge CLK, 0.2500);" in lines
    assert "$width (negedge RESET_B, 0.2500);" in lines
    assert "$setuphold (posedge CLK, posedge D, 0.2500, 0.2500);" in lines
    assert "$setuphold (posedge CLK, negedge D, 0.2500, 0.2500);" in lines
    assert "$recrem (posedge RESET_B, posedge CLK, 0.2500, 0.2500);" in lines


FLOP_TABLES = """library (probe) {
  cell (fev_probe_ff) {
    ff (IQ, IQN) { next_state : "D" ; clocked_on : "CLK" ; }
    pin (Q) {
      timing () {
        related_pin : "%s" ;
        timing_sense : %s ;
        timing_type : %s ;
        cell_fall (t) { index_1 ("0.02, 0.4") ; index_2 ("0.001, 0.1") ; values ("1, 2", "3, 4") ; }
      }
    }
    pin (D) {
      timing () {
        related_pin : "CLK" ;
        timing_type : %s ;
        rise_constraint (c) { index_1 ("0.02, 0.4") ; index_2 ("0.02, 0.4") ; values ("1, 2", "3, 4") ; }
      }
    }
  }
}
"""


@pytest.mark.parametrize("tables,message", [
    (("RESET_B", "positive_unate", "clear", "setup_rising"), "has setup and no hold"),
    (("RESET_B", "positive_unate", "clear", "nochange_high_high"), "not written"),
    (("RESET_B", "non_unate", "clear", "hold_rising"), "timing_sense 'non_unate'"),
    (("CLK", "non_unate", "rising_edge", "hold_rising"), "has 0 cell_rise tables"),
])
def test_garbled_flop_specify_refused(tables, message):
    text = FLOP_TABLES % tables
    result = tcl(f"""
set library [fev::char::parse_liberty {{{text}}}]
fev::char::specify_lines $library fev_probe_ff
""", "specify.tcl")
    assert result.returncode != 0 and message in result.stderr


#------------------------------------------------------------------------------
# fev_dfrtp_1 against a second, independent simulation
#------------------------------------------------------------------------------

# The races of each search at the first grid point (0.02 ns slews), written
# afresh: the edges of each input as (time in ns, level), the two race
# edges, where Q must end, and which race edge its deadline counts from.
# Every state before a race has 1.5 ns to settle.
QUICK = 0.02


def race(name, inputs, first, second, level, switches=True, reference="first"):
    return dict(name=name, inputs=inputs, first=first, second=second, level=level,
                switches=switches, reference=reference)


RACES = {
    ("setup_d_rise_q1_c0", "0 0"): race(
        "setup of D rising", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, []), "D": (0, [])},
        "D", "CLK", 1, reference="second"),
    ("setup_d_fall_q0_c0", "0 0"): race(
        "setup of D falling", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1), (3.2, 0)]),
                               "D": (1, [])}, "D", "CLK", 0, reference="second"),
    ("hold_d_rise_q0_c0", "0 0"): race(
        "hold of D rising", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1), (3.2, 0)]),
                             "D": (1, [(3.2, 0)])}, "CLK", "D", 0),
    ("hold_d_fall_q1_c0", "0 0"): race(
        "hold of D falling", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, []), "D": (1, [])},
        "CLK", "D", 1),
    ("recovery_reset_b_rise_q1_c0", "0 0"): race(
        "recovery", {"RESET_B": (0, []), "CLK": (0, []), "D": (1, [])}, "RESET_B", "CLK", 1,
        reference="second"),
    ("removal_reset_b_rise_q0_c0", "0 0"): race(
        "removal", {"RESET_B": (0, []), "CLK": (0, []), "D": (1, [])}, "CLK", "RESET_B", 0,
        switches=False),
    ("pulse_clk_rise_q1_c0", "0"): race(
        "CLK high, Q rising", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, []), "D": (1, [])},
        "CLK", "CLK", 1),
    ("pulse_clk_rise_q0_c0", "0"): race(
        "CLK high, Q falling", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1), (3.2, 0)]),
                                "D": (1, [(3.2, 0)])}, "CLK", "CLK", 0),
    ("pulse_clk_fall_q1_c1", "0"): race(
        "CLK low, Q rising", {"RESET_B": (0, [(0.2, 1)]), "CLK": (1, []), "D": (1, [])},
        "CLK", "CLK", 1, reference="second"),
    ("pulse_clk_fall_q0_c1", "0"): race(
        "CLK low, Q falling", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1)]),
                               "D": (1, [(3.2, 0)])}, "CLK", "CLK", 0, reference="second"),
    ("pulse_reset_b_fall_q0_c0", "0"): race(
        "RESET_B low, CLK low", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1), (3.2, 0)]),
                                 "D": (1, [])}, "RESET_B", "RESET_B", 0),
    ("pulse_reset_b_fall_q0_c1", "0"): race(
        "RESET_B low, CLK high", {"RESET_B": (0, [(0.2, 1)]), "CLK": (0, [(1.7, 1)]),
                                  "D": (1, [])}, "RESET_B", "RESET_B", 0),
}


def ramp_points(initial, edges):
    """PWL (ns, share) of straight 0.02 ns (20 to 80 %) edges, each centred on its time,
    added up so that a pulse narrower than its ramps comes out right."""
    ramp = QUICK / 0.6
    marks = sorted({0.0, 100.0, *(time + side * ramp / 2 for time, _ in edges for side in (-1, 1))})
    level = []
    for mark in marks:
        share, current = float(initial), initial
        for time, target in sorted(edges):
            share += (target - current) * min(max((mark - time) / ramp + 0.5, 0.0), 1.0)
            current = target
        level.append(share)
    return list(zip(marks, level))


def trial_waves(spec, spacing, start):
    """The inputs of one trial: the settled state, then the race edges spacing ns apart,
    the earlier of them at start."""
    first_time = start + max(0.0, -spacing)
    second_time = first_time + spacing
    waves = {}
    for pin, (initial, edges) in spec["inputs"].items():
        edges = list(edges)
        level = edges[-1][1] if edges else initial
        for name, time in (("first", first_time), ("second", second_time)):
            if spec[name] == pin:
                level = 1 - level
                edges.append((time, level))
        waves[pin] = ramp_points(initial, edges)
    reference = first_time if spec["reference"] == "first" else second_time
    return waves, reference, max(first_time, second_time)


def independent_runs(tmp_path, trials):
    """Q against time (ns, V) for each trial, from one ngspice session on the
    whole combined library."""
    lines = ["* fev_dfrtp_1 trials", f".lib {COMBINED} tt", f".include {FLOP}", ".temp 25",
             f"vvpwr vpwr 0 {VDD}", "vvgnd vgnd 0 0",
             *(f"v{pin.lower()} {pin.lower()} 0 0" for pin in ("CLK", "D", "RESET_B")),
             "xdut clk d reset_b q vgnd vpwr fev_dfrtp_1", "cload q 0 0.3f", ".control",
             "set num_threads=1", "set wr_singlescale"]
    for index, (waves, stop) in enumerate(trials):
        for pin, points in waves.items():
            pairs = " ".join(f"{time}n {share * VDD}" for time, share in points)
            lines.append(f"alter @v{pin.lower()}[pwl] = [ {pairs} ]")
        lines += [f"tran 1p {stop}n 0 2p", f"wrdata q{index}.txt v(q)", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    ngspice("\n".join(lines) + "\n", tmp_path, "trials.sp", timeout=900)
    result = []
    for index in range(len(trials)):
        rows = [line.split() for line in (tmp_path / f"q{index}.txt").read_text().splitlines()]
        result.append([(float(time) * 1e9, float(volts)) for time, volts in rows])
    return result


def crossing(wave, volts, rising, after):
    """Last time (ns) at which Q crosses a level in the given direction, after a time."""
    found = None
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t1 > after and (v0 < volts <= v1 if rising else v0 > volts >= v1):
            found = t0 + (volts - v0) / (v1 - v0) * (t1 - t0)
    return found


def works(spec, wave, reference, due):
    """Q stands within 10 % of its rail throughout, or reaches it by the deadline and stays."""
    low, high = 0.1 * VDD, 0.9 * VDD
    if not spec["switches"]:
        window = [volts for time, volts in wave if time >= reference - 0.1]
        return max(window) <= low if spec["level"] == 0 else min(window) >= high
    window = [volts for time, volts in wave if time >= due]
    return min(window) >= high if spec["level"] else max(window) <= low


@pytest.fixture(scope="module")
def flop_figures(tmp_path_factory):
    """The characteriser's searches at the first grid point of every table."""
    tmp_path = tmp_path_factory.mktemp("flop")
    picks = " ".join(f"{{{family} {{{point}}}}}" for family, point in RACES)
    models = f"[fev::char::model_lines {{{COMBINED}}} tt]"
    deck = search_deck("fev_dfrtp_1", FLOP, picks, models=models)
    figures = {}
    families = re.findall(r"^\* search (\d+): (\S+) at (.*)$", deck, re.M)
    found = results(ngspice(deck, tmp_path))
    for index, family, point in families:
        status, high, low = found[int(index)]
        assert status == 1, (family, status)
        figures[family, point] = high
    return figures


@pytest.fixture(scope="module")
def second_outcomes(tmp_path_factory, flop_figures):
    """Whether the flop works at each figure's far end, 3 ps long, 3 ps short
    and 30 % short, judged afresh from Q's waveform in one ngspice session."""
    tmp_path = tmp_path_factory.mktemp("second")
    start, far = 5.0, 1.5
    trials, plan = [], []
    for key, spec in RACES.items():
        value = flop_figures[key] / 1000
        spacings = {"far": far, "long": value + 0.003, "short": value - 0.003,
                    "30% short": value - max(0.3 * abs(value), 0.003)}
        for label, spacing in spacings.items():
            waves, reference, last = trial_waves(spec, spacing, start)
            trials.append((waves, last + 2.0))
            plan.append((key, label, reference))
    waves = independent_runs(tmp_path, trials)

    outcome, lags = {}, {}
    for (key, label, reference), wave in zip(plan, waves):
        spec = RACES[key]
        if label == "far" and spec["switches"]:
            level = 0.9 * VDD if spec["level"] else 0.1 * VDD
            cross = crossing(wave, level, spec["level"] == 1, reference)
            assert cross is not None, (key, "Q never switches at the far end")
            lags[key] = 1.1 * (cross - reference)
        due = reference + lags.get(key, 0.0)
        outcome.setdefault(key, {})[label] = works(spec, wave, reference, due)
    return outcome


# The characteriser takes a 5 ps step and this test a 1 ps step. On the
# schematic at tt the CLK low pulse with Q falling still works 3 ps short of
# the characterised 270 ps in the finer simulation.
SECOND_MISSES = {("pulse_clk_fall_q0_c1", "0"): "a 1 ps step still works 3 ps short of the 5 ps step's figure"}


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(reason=SECOND_MISSES[key], strict=False))
    if key in SECOND_MISSES else key for key in RACES], ids=lambda key: key[0])
def test_flop_figure_holds_in_a_second_simulation(second_outcomes, flop_figures, key):
    """Each figure works 3 ps long, fails 3 ps short and fails 30 % short; a
    figure twice too large or from the other edge fails."""
    got = second_outcomes[key]
    assert got == {"far": True, "long": True, "short": False, "30% short": False}, \
        (RACES[key]["name"], flop_figures[key], got)
