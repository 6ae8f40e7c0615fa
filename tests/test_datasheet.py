#------------------------------------------------------------------------------
# test_datasheet.py  Datasheet writer on hand-made and committed views
#------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ElementTree

import pytest

from conftest import ROOT, run_tcl

WRITER = ROOT / "char" / "datasheet.tcl"
CASES = ROOT / "tests" / "cases" / "datasheet"
PAGES = ROOT / "doc" / "datasheets"
TT = "tt_025C_3v30"
SS = "ss_100C_3v00"
RAIL = ["fev_tap_1", "fev_fill_1", "fev_fill_2"]


def write(tmp_path, cells, rail=(), **options):
    """Run the writer into tmp_path/pages on the hand-made Liberty and report."""
    settings = {"tt": CASES / "inv_tt.lib", "ss": CASES / "inv_ss.lib", "balance": CASES / "balance.md"}
    settings.update(options)
    command = ["tclsh", str(WRITER), str(tmp_path / "pages"), " ".join(cells), " ".join(rail)]
    for key, value in settings.items():
        command += [f"-{key}", str(value)]
    result = subprocess.run(command, text=True, capture_output=True, cwd=ROOT, timeout=60)
    result.pages = tmp_path / "pages"
    return result


def written(tmp_path, cells, rail=(), **options):
    result = write(tmp_path, cells, rail, **options)
    assert result.returncode == 0, result.stderr
    return result


def failed(tmp_path, cells, rail=(), **options):
    result = write(tmp_path, cells, rail, **options)
    assert result.returncode == 1, result.stdout
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stderr.startswith("datasheet: ") and "internal error" not in result.stderr, result.stderr
    assert not result.pages.exists()
    return result.stderr


def edited(tmp_path, name, old, new, count=1):
    text = (CASES / name).read_text()
    assert text.count(old) >= count, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, count))
    return path


def section(text, title):
    parts = re.split(r"^## \d+\. ", text, flags=re.M)
    found = [part for part in parts if part.split("\n")[0] == title]
    assert len(found) == 1, title
    return found[0]


def table(text, first=0):
    """Rows of the FIRST markdown table in TEXT as dicts by header."""
    blocks = re.findall(r"((?:^\|.*\|\n)+)", text, flags=re.M)
    rows = [[cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
            for line in blocks[first].splitlines()]
    return [dict(zip(rows[0], row)) for row in rows[2:]]


def timing(text, corner):
    part = section(text, "Timing")
    part = part[part.index(f"At {corner},"):]
    return table(part)


#------------------------------------------------------------------------------
# Interpolation against a hand calculation
#------------------------------------------------------------------------------

# cell_rise of the hand-made fev_inv_1 at tt, on slews 0.05, 0.1, 0.2 ns and
# loads 0.005, 0.01, 0.05 pF
RISE = [[0.10, 0.12, 0.30], [0.11, 0.13, 0.31], [0.14, 0.16, 0.36]]


def lookup(slew, load):
    result = run_tcl(f"""
source {{{WRITER}}}
set fev::sheet::slew {slew}
set library [fev::sheet::read_library {{{CASES / 'inv_tt.lib'}}} {TT}]
set view [fev::sheet::cell_view $library fev_inv_1]
set arc [lindex [dict get $view arcs] 0]
puts [fev::sheet::table_value $library [dict get $arc tables cell_rise] probe {load}]
""")
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def test_lookup_on_a_table_point():
    assert lookup(0.1, 0.01) == pytest.approx(RISE[1][1], abs=1e-12)


def test_lookup_between_grid_lines():
    # Halfway in slew (0.1 to 0.2 ns) and in load (0.01 to 0.05 pF)
    expected = 0.25 * (RISE[1][1] + RISE[1][2] + RISE[2][1] + RISE[2][2])
    assert lookup(0.15, 0.03) == pytest.approx(expected, abs=1e-12)


def test_lookup_off_the_table_fails():
    result = run_tcl(f"""
source {{{WRITER}}}
set library [fev::sheet::read_library {{{CASES / 'inv_tt.lib'}}} {TT}]
set view [fev::sheet::cell_view $library fev_inv_1]
fev::sheet::table_value $library [dict get [lindex [dict get $view arcs] 0] tables cell_rise] probe 0.06
""")
    assert result.returncode != 0 and "lies outside the table" in result.stderr


def test_page_reads_the_hand_calculated_points(tmp_path):
    text = (written(tmp_path, ["fev_inv_1"]).pages / "fev_inv_1.md").read_text()
    fixed, loaded = timing(text, TT)
    # 10 fF is a table point; fanout 4 of 5 fF is 20 fF, a quarter of the
    # way from 10 to 50 fF at 0.1 ns
    assert (fixed["Load (fF)"], fixed["Rise delay (ps)"]) == ("10.00", "130.0")
    assert loaded["Load (fF)"] == "20.00 (fanout 4)"
    assert loaded["Rise delay (ps)"] == f"{1000 * (0.75 * 0.13 + 0.25 * 0.31):.1f}" == "175.0"
    assert loaded["Fall delay (ps)"] == f"{1000 * (0.75 * 0.12 + 0.25 * 0.28):.1f}"
    # The ss tables are those of tt times 1.5
    assert timing(text, SS)[0]["Rise delay (ps)"] == "195.0"


#------------------------------------------------------------------------------
# Least and greatest leakage in both orders
#------------------------------------------------------------------------------

@pytest.mark.parametrize("first,second", [("0.1", "0.3"), ("0.3", "0.1")])
def test_leakage_least_and_greatest(tmp_path, first, second):
    tt = edited(tmp_path, "inv_tt.lib", "value : 0.1 ;", "value : FIRST ;")
    text = tt.read_text().replace("value : 0.3 ;", "value : SECOND ;")
    tt.write_text(text.replace("FIRST", first).replace("SECOND", second))
    text = (written(tmp_path, ["fev_inv_1"], tt=tt).pages / "fev_inv_1.md").read_text()
    row = table(section(text, "Energy and leakage"), 1)[0]
    assert (row["Corner"], row["Least (nW)"], row["Greatest (nW)"], row["States"]) == (TT, "0.1", "0.3", "2")


#------------------------------------------------------------------------------
# Cells the Liberty must hold, and cells it never holds
#------------------------------------------------------------------------------

def test_missing_characterised_cell_fails(tmp_path):
    tt = edited(tmp_path, "inv_tt.lib", "cell (fev_inv_1)", "cell (fev_inv_9)")
    assert "has no cell fev_inv_1" in failed(tmp_path, ["fev_inv_1"], tt=tt)


def test_tap_and_fills_need_no_liberty_cell(tmp_path):
    result = written(tmp_path, ["fev_inv_1", "fev_tap_1"], ["fev_tap_1"])
    text = (result.pages / "fev_tap_1.md").read_text()
    assert "the cell is not in the Liberty files" in text
    assert "inv_tt.lib" not in text.splitlines()[0]
    rows = table(section(text, "Specification figures"))
    assert [(row["Row"], row["Corner"], row["Value"]) for row in rows] == \
        [("tap_rail_current", TT, "0"), ("tap_rail_current", SS, "2e-05")]
    assert "current from VPWR to VGND through \\|the tap\\|" in text
    context = table(section(text, "Nearest sky130_fd_sc_hd cell"))[0]
    assert context["Cell"] == "sky130_fd_sc_hd__tapvpwrvgnd_1" and context["Width (um)"] == "0.460"


def test_rail_cell_without_its_bench_row_fails(tmp_path):
    balance = edited(tmp_path, "balance.md", "| fev_tap_1 | tap_rail_current ", "| fev_tap_9 | tap_rail_current ", 2)
    message = failed(tmp_path, ["fev_tap_1"], ["fev_tap_1"], balance=balance)
    assert "gives no specification row of fev_tap_1" in message


def test_cell_with_signal_pins_cannot_be_a_rail_cell(tmp_path):
    assert "must be characterised" in failed(tmp_path, ["fev_inv_1"], ["fev_inv_1"])


#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

def test_missing_table_fails(tmp_path):
    text = (CASES / "inv_tt.lib").read_text()
    cut, count = re.subn(r"        cell_fall \(timing_3x3\) \{\n(?:.*\n)*?        \}\n", "", text)
    assert count == 1
    tt = tmp_path / "inv_tt.lib"
    tt.write_text(cut)
    assert "fev_inv_1 A to Y (combinational) has no cell_fall table" in failed(tmp_path, ["fev_inv_1"], tt=tt)


@pytest.mark.parametrize("old,new,message", [
    ("capacitance : 0.005 ;", "capacitance : 0.005", "line 44: attribute capacitance has no ';'"),
    ("    pin (A) {\n", "    pin (A) \n", "unexpected"),
    ('function : "!A" ;', 'function : "!A ;', "line 48: attribute function has no ';'"),
    ("  }\n}\n", "  }\n", "is never closed"),
])
def test_garbled_liberty_fails_with_its_line(tmp_path, old, new, message):
    tt = edited(tmp_path, "inv_tt.lib", old, new)
    result = failed(tmp_path, ["fev_inv_1"], tt=tt)
    assert "inv_tt.lib" in result and message in result


@pytest.mark.parametrize("old,new,message", [
    ('"0.11, 0.13, 0.31"', '"0.11, 0.1x3, 0.31"', "'0.1x3' is not a number"),
    ('"0.11, 0.13, 0.31"', '"0.11, 0.31"', "row has 2 values for 3 loads"),
    ("time_unit : \"1ns\"", "time_unit : \"1ps\"", "gives time_unit 1ps"),
    ("default_operating_conditions : tt_025C_3v30", "default_operating_conditions : ss_100C_3v00",
     "is at ss_100C_3v00, not at tt_025C_3v30"),
])
def test_unreadable_liberty_values_fail(tmp_path, old, new, message):
    tt = edited(tmp_path, "inv_tt.lib", old, new)
    assert message in failed(tmp_path, ["fev_inv_1"], tt=tt)


def test_missing_liberty_fails(tmp_path):
    assert "no Liberty" in failed(tmp_path, ["fev_inv_1"], tt=tmp_path / "none.lib")


def test_balance_report_without_its_section_fails(tmp_path):
    balance = edited(tmp_path, "balance.md", "## 3. Specification figures", "## 3. Other figures")
    assert "has no section 'Specification figures'" in failed(tmp_path, ["fev_inv_1"], balance=balance)


def test_verilog_that_disagrees_with_the_liberty_fails(tmp_path):
    folder = tmp_path / "cells"
    folder.mkdir()
    text = (ROOT / "cells" / "fev_inv_1.v").read_text()
    assert "not (Y, A);" in text
    (folder / "fev_inv_1.v").write_text(text.replace("not (Y, A);", "buf (Y, A);"))
    message = failed(tmp_path, ["fev_inv_1"], verilog=folder)
    assert "at A = 0 the Liberty functions give outputs 1 and" in message


def test_unknown_kit_root_fails(tmp_path):
    environment = dict(os.environ, PDK_ROOT="/opt/nokit")
    command = ["tclsh", str(WRITER), str(tmp_path / "pages"), "fev_inv_1", "",
               "-tt", str(CASES / "inv_tt.lib"), "-ss", str(CASES / "inv_ss.lib"),
               "-balance", str(CASES / "balance.md")]
    result = subprocess.run(command, text=True, capture_output=True, cwd=ROOT, env=environment, timeout=60)
    assert result.returncode == 1 and "no kit Liberty" in result.stderr, result.stderr


#------------------------------------------------------------------------------
# Committed pages
#------------------------------------------------------------------------------

def test_make_datasheets_rebuilds_the_committed_pages(tmp_path):
    build = tmp_path / "build"
    result = subprocess.run(["make", "-s", "JOBS=1", f"BUILD={build}", f"{build}/datasheets/fev_inv_1.md"],
                            text=True, capture_output=True, cwd=ROOT, timeout=120)
    assert result.returncode == 0, result.stderr
    built = sorted(path.name for path in (build / "datasheets").iterdir())
    committed = sorted(path.name for path in PAGES.iterdir())
    assert built == committed and len(built) == 24
    for name in built:
        assert (build / "datasheets" / name).read_bytes() == (PAGES / name).read_bytes(), name


@pytest.mark.parametrize("drawing", sorted(PAGES.glob("*.svg")), ids=lambda path: path.name)
def test_drawing_is_small_svg_with_every_pin(drawing):
    assert drawing.stat().st_size < 8000
    root = ElementTree.parse(drawing).getroot()
    labels = {element.text for element in root.iter("{http://www.w3.org/2000/svg}text")}
    lef = (ROOT / "lef" / drawing.with_suffix(".lef").name).read_text()
    assert set(re.findall(r"^  PIN (\S+)$", lef, flags=re.M)) <= labels
