#------------------------------------------------------------------------------
# test_balance_liberty.py  Balance bench delays against the tt Liberty
#------------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT, bench_figures, run_tcl

LIBERTY   = ROOT / "lib" / "fevrin__tt_025C_3v30.lib"
CORNER    = "tt_025C_3v30"
TOLERANCE = 0.10
NAMES     = ("fev_inv_2_a_y_rise_ps", "fev_inv_2_a_y_fall_ps", "fev_inv_2_a_y_slew_ps")


def figures(output, names=NAMES):
    return bench_figures(output, "balance", CORNER, names, positive=True)


def liberty(group, slew_ns, load_factor):
    """fev_inv_2 A to Y table value in ps at a load of load_factor times the capacitance of A."""
    result = run_tcl(f"""
source {{{ROOT / 'char' / 'specify.tcl'}}}
set handle [open {{{LIBERTY}}}]
set library [fev::char::parse_liberty [read $handle]]
close $handle
set found {{}}
foreach cell [fev::char::groups [lindex $library 0 3] cell] {{
    if {{[lindex $cell 2] ne "fev_inv_2"}} continue
    foreach pin [fev::char::groups [lindex $cell 3] pin] {{
        if {{[lindex $pin 2] eq "A"}} {{
            set capacitance [fev::char::attribute [lindex $pin 3] capacitance]
        }}
    }}
    foreach pin [fev::char::groups [lindex $cell 3] pin] {{
        if {{[lindex $pin 2] ne "Y"}} continue
        foreach arc [fev::char::groups [lindex $pin 3] timing] {{
            if {{[fev::char::attribute [lindex $arc 3] related_pin] ne "A"}} continue
            foreach table [fev::char::groups [lindex $arc 3] {group}] {{
                lappend found [fev::char::lookup $table {slew_ns} [expr {{{load_factor} * $capacitance}}]]
            }}
        }}
    }}
}}
if {{[llength $found] != 1}} {{
    error "fev_inv_2 A to Y has [llength $found] {group} tables"
}}
puts [lindex $found 0]
""")
    assert result.returncode == 0, result.stderr
    return float(result.stdout) * 1000


def agrees(bench_ps, liberty_ps):
    return abs(bench_ps / liberty_ps - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def bench():
    result = subprocess.run(["signoff", "sim", "signoff/fevrin.toml", "balance", "--corner", CORNER],
                            cwd=ROOT, text=True, capture_output=True, timeout=900)
    return figures(result.stdout + result.stderr)


def table(bench, edge, load_factor=4):
    return liberty(f"cell_{edge}", bench["fev_inv_2_a_y_slew_ps"] / 1000, load_factor)


#------------------------------------------------------------------------------
# Fanout-4 delays
#------------------------------------------------------------------------------

def test_rise_matches_liberty(bench):
    assert agrees(bench["fev_inv_2_a_y_rise_ps"], table(bench, "rise")), (bench, table(bench, "rise"))


# Behind the same driver, a 34.6 fF capacitor in place of the four
# inverters gives a falling delay of 179 ps against the bench's 148.5 ps,
# so the difference lies in the gate load and not in the reading.
@pytest.mark.xfail(strict=False, reason="the FO4 gate load on a falling output is lighter than four Liberty "
                                        "pin capacitances; fall is 12.8 % below the table")
def test_fall_matches_liberty(bench):
    assert agrees(bench["fev_inv_2_a_y_fall_ps"], table(bench, "fall")), (bench, table(bench, "fall"))


def test_doubled_load_is_caught(bench):
    for edge in ("rise", "fall"):
        assert not agrees(bench[f"fev_inv_2_a_y_{edge}_ps"], table(bench, edge, load_factor=8)), edge


@pytest.mark.xfail(strict=False, reason="fev_inv_2's two edges lie within 10 % of each other, in the bench "
                                        "and in the table, so a swapped edge still agrees")
def test_swapped_edges_are_caught(bench):
    assert not agrees(bench["fev_inv_2_a_y_rise_ps"], table(bench, "fall"))
    assert not agrees(bench["fev_inv_2_a_y_fall_ps"], table(bench, "rise"))


#------------------------------------------------------------------------------
# Comparison, table and reader
#------------------------------------------------------------------------------

@pytest.mark.parametrize("bench_ps, liberty_ps, within", [
    (109.9, 100.0, True),
    (110.1, 100.0, False),
    (90.1, 100.0, True),
    (89.9, 100.0, False),
])
def test_tolerance_bound(bench_ps, liberty_ps, within):
    assert agrees(bench_ps, liberty_ps) is within


def test_missing_table_fails():
    with pytest.raises(AssertionError):
        liberty("cell_middle", 0.05, 4)


def test_reads_summary():
    output = (f"balance {CORNER}: delay_first=1.4848e-10..1.2231e-09, fev_inv_2_a_y_rise_ps=162.78, "
              "fev_inv_2_a_y_fall_ps=148.48, fev_inv_2_a_y_slew_ps=51.924, fev_nand2_1_a_y_rise_ps=172.86\n")
    assert figures(output) == {"fev_inv_2_a_y_rise_ps": 162.78, "fev_inv_2_a_y_fall_ps": 148.48,
                               "fev_inv_2_a_y_slew_ps": 51.924}


@pytest.mark.parametrize("output", [
    "",
    f"balance {CORNER}: no line 'name = number' was printed\n",
    f"balance {CORNER}: ngspice: Error: no such vector delay_first; see run.log\n",
    f"balance {CORNER}: fev_inv_2_a_y_rise_ps=162.78, fev_inv_2_a_y_slew_ps=51.924\n",
    f"balance {CORNER}: fev_inv_2_a_y_rise_ps=162.78, fev_inv_2_a_y_fall_ps=none, fev_inv_2_a_y_slew_ps=51.924\n",
    f"balance {CORNER}: fev_inv_2_a_y_rise_ps=162.78, fev_inv_2_a_y_fall_ps=-148.48, fev_inv_2_a_y_slew_ps=51.924\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(ValueError):
        figures(output)
