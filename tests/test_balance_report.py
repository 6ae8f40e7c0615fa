#------------------------------------------------------------------------------
# test_balance_report.py  Balance, skew and bias report on synthetic runs
#------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import ROOT

SCRIPT = ROOT / "checks" / "balance_report.tcl"
LIMITS = ROOT / "signoff" / "fevrin.limits.toml"
CASES = ROOT / "tests" / "cases" / "balance_report"
TT = "tt_025C_3v30"
SS = "ss_100C_3v00"
BENCHES = ("balance", "skew", "arbiter", "tap", "fill", "xcbit")

with open(LIMITS, "rb") as handle:
    SPEC = {row["name"]: row for row in tomllib.load(handle)["spec"]}
BAND = SPEC["balance_fev_nand2_1"]["max"]
SKEW = SPEC["skew_fev_pufsw_1"]["max"]
BIAS = SPEC["bias_fev_arb_1"]["max"]

# Row, bench and printed figure that signoff records as spec.ROW
RECORDED = [(f"balance_{cell}", "balance", f"{cell}_imbalance")
            for cell in ("fev_inv_1", "fev_inv_2", "fev_buf_4", "fev_nand2_1", "fev_pufsw_1",
                         "fev_dfrtp_1")]
RECORDED += [("skew_fev_pufsw_1", "skew", "fev_pufsw_1_skew_abs_ps"),
             ("bias_fev_arb_1", "arbiter", "fev_arb_1_bias_abs_ps")]


#------------------------------------------------------------------------------
# Synthetic run folders
#------------------------------------------------------------------------------

def log(run, bench, corner):
    return run / "spec" / bench / corner / "run.log"


def set_figure(run, bench, corner, name, value):
    path = log(run, bench, corner)
    text = path.read_text()
    line = f"{name} = {value}"
    text, count = re.subn(rf"^{name} = .*$", line, text, flags=re.M)
    if not count:
        text += line + "\n"
    path.write_text(text)


def drop_figure(run, bench, corner, name):
    path = log(run, bench, corner)
    text, count = re.subn(rf"^{name} = .*\n", "", path.read_text(), flags=re.M)
    assert count == 1, name
    path.write_text(text)


def set_arc(run, corner, cell, arc, rise, fall):
    set_figure(run, "balance", corner, f"{cell}_{arc}_rise_ps", rise)
    set_figure(run, "balance", corner, f"{cell}_{arc}_fall_ps", fall)


def edit_report(run, change):
    path = run / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report, indent=2))


def finish(run):
    """Record each row's worst printed value in report.json, as signoff does."""
    def record(report):
        for row, bench, name in RECORDED:
            values = []
            for corner in (TT, SS):
                path = log(run, bench, corner)
                if path.is_file():
                    values += [float(value) for value in
                               re.findall(rf"^{name} = (\S+)$", path.read_text(), flags=re.M)]
            report["figures"].pop(f"spec.{row}", None)
            if values:
                report["figures"][f"spec.{row}"] = max(values)
    edit_report(run, record)


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "fevrin"
    folder.mkdir()
    shutil.copy(CASES / "report.json", folder / "report.json")
    for bench in BENCHES:
        for corner in (TT, SS):
            log(folder, bench, corner).parent.mkdir(parents=True)
            shutil.copy(CASES / f"{bench}_{corner}.txt", log(folder, bench, corner))
    return folder


def report(run, limits=LIMITS, env=None):
    output = run.parent / "reports" / "balance.md"
    result = subprocess.run(["tclsh", str(SCRIPT), str(run), str(limits), str(output)],
                            text=True, capture_output=True, cwd=ROOT, env=env, timeout=60)
    result.text = output.read_text() if output.is_file() else None
    return result


def written(run, **options):
    result = report(run, **options)
    assert result.returncode == 0, result.stderr
    assert result.text is not None
    return result


def section(text, title):
    """The text of the numbered section whose title contains TITLE."""
    parts = re.split(r"^## ", text, flags=re.M)
    found = [part for part in parts if title in part.split("\n")[0]]
    assert len(found) == 1, title
    return found[0]


def tables(text):
    """Rows of every markdown table in TEXT, as lists of cells, headers first."""
    result = []
    for block in re.findall(r"((?:^\|.*\|\n)+)", text, flags=re.M):
        rows = [[cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip())[1:-1]]
                for line in block.splitlines()]
        result.append([rows[0]] + rows[2:])
    return result


def row(table, first, second=None):
    header = table[0]
    found = [line for line in table[1:] if line[0] == first and (second is None or line[1] == second)]
    assert len(found) == 1, (first, second)
    return dict(zip(header, found[0]))


def cells(text, corner):
    return tables(section(text, f"Balance at {corner}"))[0]


def arcs(text, corner):
    return tables(section(text, f"Balance at {corner}"))[1]


def values(text):
    return tables(section(text, "Specification figures"))[1]


def value(text, cell, spec, corner):
    found = [line for line in values(text)[1:] if line[:3] == [cell, spec, corner]]
    assert len(found) == 1, (cell, spec, corner)
    return dict(zip(values(text)[0], found[0]))


def misses(stdout):
    lines = stdout.splitlines()
    if lines[0] == "Balance report misses: none":
        return []
    assert lines[0] == "Balance report misses:"
    return [line.split()[0] for line in lines[1:] if line.startswith("  ")]


#------------------------------------------------------------------------------
# Normal run
#------------------------------------------------------------------------------

def test_template_run(run):
    result = written(run)
    first = result.text.splitlines()[0]
    assert first.startswith("Generated by checks/balance_report.tcl from "
                            "`signoff run signoff/fevrin.toml` (SIGNOFF OPEN) at commit ")
    assert misses(result.stdout) == []
    assert "Balance report not measured: balance_fev_inv_1 balance_fev_buf_4 balance_fev_dfrtp_1" \
        in result.stdout
    for corner in (TT, SS):
        assert row(cells(result.text, corner), "fev_inv_1")["Verdict"] == "not measured"
        assert row(cells(result.text, corner), "fev_pufsw_1")["Verdict"] == "met"
        assert len([line for line in arcs(result.text, corner)[1:] if line[0] == "fev_pufsw_1"]) == 12
    bias = row(tables(section(result.text, "Arbiter bias"))[0], TT)
    assert (bias["Bias (ps)"], bias["Magnitude (ps)"]) == ("-0.34", "0.34")


def test_commit_without_git(run, tmp_path):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    (bin_folder / "tclsh").symlink_to(shutil.which("tclsh"))
    result = written(run, env={**os.environ, "PATH": str(bin_folder)})
    assert "at an unknown commit (git is not available)" in result.text.splitlines()[0]


#------------------------------------------------------------------------------
# Worst values in both orders
#------------------------------------------------------------------------------

@pytest.mark.parametrize("rise,fall,slower", [(150.0, 120.0, "rise"), (120.0, 150.0, "fall")])
def test_rise_fall_in_both_orders(run, rise, fall, slower):
    set_arc(run, TT, "fev_inv_2", "a_y", rise, fall)
    set_figure(run, "balance", TT, "fev_inv_2_imbalance", 1.25)
    finish(run)
    result = written(run)
    arc = row(arcs(result.text, TT), "fev_inv_2", "a_y")
    assert arc["Ratio"] == "1.2500"
    assert arc["Slower edge"] == slower
    assert row(cells(result.text, TT), "fev_inv_2")["Imbalance"] == "1.25"


@pytest.mark.parametrize("worst,other", [("a_y", "en_y"), ("en_y", "a_y")])
def test_worst_arc_first_and_last(run, worst, other):
    set_arc(run, TT, "fev_nand2_1", worst, 150.0, 130.0)
    set_arc(run, TT, "fev_nand2_1", other, 140.0, 133.0)
    set_figure(run, "balance", TT, "fev_nand2_1_imbalance", 1.15385)
    finish(run)
    result = written(run)
    line = row(cells(result.text, TT), "fev_nand2_1")
    assert (line["Worst arc"], line["Rise (ps)"], line["Fall (ps)"]) == (worst, "150.0", "130.0")


@pytest.mark.parametrize("sign", [1, -1])
def test_skew_sign(run, sign):
    set_figure(run, "skew", TT, "fev_pufsw_1_skew_c1_fall_ps", sign * 0.3)
    set_figure(run, "skew", TT, "fev_pufsw_1_skew_abs_ps", 0.3)
    finish(run)
    result = written(run)
    line = row(tables(section(result.text, "Switch skew"))[0], TT)
    assert (line["Largest"], line["Largest at"]) == ("0.3", "C = 1, fall")
    assert line["C = 1 fall"] == f"{sign * 0.3:g}"


@pytest.mark.parametrize("sensitivity", ["0.0153", "-0.0153"])
def test_wire_budget(run, sensitivity):
    set_figure(run, "skew", TT, "fev_pufsw_1_skew_sensitivity_ps_per_af", sensitivity)
    result = written(run)
    line = row(tables(section(result.text, "Switch skew"))[1], TT)
    assert line["Wire budget (aF)"] == f"{SKEW / 0.0153:.1f}"


#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

def past_imbalance(run, factor):
    value = BAND * factor
    set_arc(run, SS, "fev_nand2_1", "en_y", round(200.0 * value, 4), 200.0)
    set_figure(run, "balance", SS, "fev_nand2_1_imbalance", f"{value:.6g}")
    return "fev_nand2_1", lambda text: row(cells(text, SS), "fev_nand2_1")


def past_skew(run, factor):
    value = f"{SKEW * factor:.6g}"
    set_figure(run, "skew", SS, "fev_pufsw_1_skew_c0_fall_ps", f"-{value}")
    set_figure(run, "skew", SS, "fev_pufsw_1_skew_abs_ps", value)
    return "fev_pufsw_1", lambda text: row(tables(section(text, "Switch skew"))[0], SS)


def past_bias(run, factor):
    value = f"{BIAS * factor:.6g}"
    set_figure(run, "arbiter", SS, "fev_arb_1_bias_ps", f"-{value}")
    set_figure(run, "arbiter", SS, "fev_arb_1_bias_abs_ps", value)
    return "fev_arb_1", lambda text: row(tables(section(text, "Arbiter bias"))[0], SS)


@pytest.mark.parametrize("limit", [past_imbalance, past_skew, past_bias])
@pytest.mark.parametrize("factor,missed", [(1.0005, True), (0.9995, False)])
def test_just_past_and_inside_limit(run, limit, factor, missed):
    cell, line = limit(run, factor)
    finish(run)
    result = written(run)
    assert misses(result.stdout) == ([cell] if missed else [])
    assert line(result.text)["Verdict"] == ("missed" if missed else "met")
    misses_section = section(result.text, "Misses")
    assert (SS in misses_section) == missed


#------------------------------------------------------------------------------
# Not measured
#------------------------------------------------------------------------------

def test_cell_without_figures_is_not_measured(run):
    for corner in (TT, SS):
        path = log(run, "balance", corner)
        path.write_text(re.sub(r"^fev_nand2_1_.*\n", "", path.read_text(), flags=re.M))
    finish(run)
    result = written(run)
    for corner in (TT, SS):
        assert row(cells(result.text, corner), "fev_nand2_1")["Verdict"] == "not measured"
    assert "balance_fev_nand2_1" in result.stdout.splitlines()[-1]


def test_benches_not_run(run):
    shutil.rmtree(run / "spec")

    def pending(report):
        for item in report["checks"]["spec"]["items"]:
            report["figures"].pop(f"spec.{item['name']}", None)
            if item["name"] in ("skew_fev_pufsw_1", "bias_fev_arb_1", "fill_rail_current"):
                item["pending"] = "the bench is not written yet"
    edit_report(run, pending)
    finish(run)
    result = written(run)
    assert "fev_pufsw_1 was not measured (pending: the bench is not written yet)" in result.text
    assert "fev_arb_1 was not measured (pending: the bench is not written yet)" in result.text
    assert "No arc was measured at tt_025C_3v30." in result.text
    assert result.stdout.splitlines()[-1].endswith("skew_fev_pufsw_1 bias_fev_arb_1")
    listed = values(result.text)
    assert row(listed, "fev_fill_2", "fill_rail_current")["Verdict"] == "not measured"
    assert row(listed, "fev_xcbit_1", "xcbit_resolve")["Corner"] == ""
    reasons = tables(section(result.text, "Misses"))[0]
    assert row(reasons, "fill_rail_current")["Reason"] == "pending: the bench is not written yet"


#------------------------------------------------------------------------------
# Every specification row
#------------------------------------------------------------------------------

def set_record(run, spec, value):
    def change(report):
        report["figures"][f"spec.{spec}"] = value
    edit_report(run, change)


def test_every_row_listed_by_cell_and_corner(run):
    result = written(run)
    rows = tables(section(result.text, "Specification figures"))[0]
    with open(ROOT / "signoff" / "fevrin.toml", "rb") as handle:
        configured = [entry["name"] for entry in tomllib.load(handle)["spec"]]
    assert [line[0] for line in rows[1:]] == list(SPEC) + configured
    assert row(rows, "xcbit_split_first")["Limit"] == "min 0.9"
    assert row(rows, "skew_fev_pufsw_1")["Definition"].startswith("largest |IT path - IB path|")
    for corner in (TT, SS):
        assert value(result.text, "fev_tap_1", "tap_rail_current", corner)["Verdict"] == "met"
        assert value(result.text, "fev_fill_1", "fill_rail_current", corner)["Value"] == "0"
        assert value(result.text, "fev_fill_2", "fill_rail_current", corner)["Value"] == "0"
        assert value(result.text, "fev_xcbit_1", "xcbit_equalised", corner)["Value"] == "1"
        assert value(result.text, "fev_pufsw_1", "balance_fev_pufsw_1", corner)["Verdict"] == "met"
    assert value(result.text, "fev_xcbit_1", "xcbit_resolve", TT)["Value"] == "0.678151"
    assert value(result.text, "fev_xcbit_1", "xcbit_resolve", SS)["Value"] == "0.884061"
    assert row(values(result.text), "fev_inv_1", "balance_fev_inv_1")["Verdict"] == "not measured"


@pytest.mark.parametrize("first,second", [("0.0002", "0.0005"), ("0.0005", "0.0002")])
def test_one_row_over_two_cells_in_deck_order(run, first, second):
    path = log(run, "fill", TT)
    text = path.read_text().replace("rail_current_na = 0\nrail_current_na = 0\n",
                                    f"rail_current_na = {first}\nrail_current_na = {second}\n")
    path.write_text(text)
    set_record(run, "fill_rail_current", 0.0005)
    result = written(run)
    assert value(result.text, "fev_fill_1", "fill_rail_current", TT)["Value"] == first
    assert value(result.text, "fev_fill_2", "fill_rail_current", TT)["Value"] == second


@pytest.mark.parametrize("tt,ss", [("0.95", "0.99"), ("0.99", "0.95")])
def test_least_margin_of_a_min_row_in_both_orders(run, tt, ss):
    set_figure(run, "xcbit", TT, "split_first_frac", tt)
    set_figure(run, "xcbit", SS, "split_first_frac", ss)
    set_record(run, "xcbit_split_first", 0.95)
    written(run)
    set_record(run, "xcbit_split_first", 0.99)
    result = report(run)
    assert result.returncode != 0
    assert "records spec.xcbit_split_first = 0.99 but the logs give 0.95" in result.stderr


@pytest.mark.parametrize("split,missed", [("0.8995", True), ("0.9005", False)])
def test_min_row_just_past_and_inside(run, split, missed):
    set_figure(run, "xcbit", SS, "split_second_frac", split)
    set_record(run, "xcbit_split_second", float(split))
    result = written(run)
    assert value(result.text, "fev_xcbit_1", "xcbit_split_second", SS)["Verdict"] == ("missed" if missed else "met")
    listed = tables(section(result.text, "Misses"))
    assert bool(listed and any(line[0] == "xcbit_split_second" for line in listed[0][1:])) == missed


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

def no_report(run):
    (run / "report.json").unlink()
    return "no signoff report"


def no_folder(run):
    shutil.rmtree(run)
    return "no run folder"


def no_log(run):
    log(run, "skew", SS).unlink()
    return "no log"


def no_arc_edge(run):
    drop_figure(run, "balance", SS, "fev_pufsw_1_c_ob_it1_ib0_fall_ps")
    return "missing figure fev_pufsw_1_c_ob_it1_ib0_fall_ps"


def no_slew(run):
    drop_figure(run, "balance", TT, "fev_inv_2_a_y_slew_ps")
    return "missing figure fev_inv_2_a_y_slew_ps"


def no_imbalance(run):
    drop_figure(run, "balance", SS, "fev_inv_2_imbalance")
    return "missing figure fev_inv_2_imbalance"


def no_arc_at_one_corner(run):
    for edge in ("rise", "fall", "slew"):
        drop_figure(run, "balance", SS, f"fev_nand2_1_en_y_{edge}_ps")
    return "missing figure fev_nand2_1_en_y_rise_ps"


def no_skew_figure(run):
    drop_figure(run, "skew", TT, "fev_pufsw_1_skew_c1_fall_ps")
    return "missing figure fev_pufsw_1_skew_c1_fall_ps"


def no_bias_figure(run):
    drop_figure(run, "arbiter", SS, "fev_arb_1_bias_ps")
    return "missing figure fev_arb_1_bias_ps"


def nan_value(run):
    set_figure(run, "arbiter", TT, "fev_arb_1_bias_abs_ps", "nan")
    return "garbled value"


def word_value(run):
    set_figure(run, "balance", TT, "fev_nand2_1_en_y_fall_ps", "fall")
    return "garbled value"


def empty_value(run):
    set_figure(run, "skew", SS, "fev_pufsw_1_skew_sensitivity_ps_per_af", "")
    return "garbled value"


def meas_line(run):
    path = log(run, "skew", TT)
    path.write_text(path.read_text() + "fev_pufsw_1_skew_abs_ps    =  1.320000e-01 targ=  3.1e-09\n")
    return "garbled value"


def twice(run):
    path = log(run, "balance", TT)
    path.write_text(path.read_text() + "fev_inv_2_a_y_rise_ps = 142.6\n")
    return "prints fev_inv_2_a_y_rise_ps twice"


def negative_delay(run):
    set_figure(run, "balance", TT, "fev_inv_2_a_y_fall_ps", "-131.8")
    return "not a positive delay"


def imbalance_disagrees(run):
    set_figure(run, "balance", TT, "fev_inv_2_imbalance", "1.0840")
    return "differ by more than 0.1 %"


def skew_disagrees(run):
    set_figure(run, "skew", TT, "fev_pufsw_1_skew_abs_ps", "0.094")
    return "differ by more than 0.1 %"


def bias_disagrees(run):
    set_figure(run, "arbiter", TT, "fev_arb_1_bias_abs_ps", "0.43")
    return "differ by more than 0.1 %"


def zero_sensitivity(run):
    set_figure(run, "skew", TT, "fev_pufsw_1_skew_sensitivity_ps_per_af", "0")
    return "gives no wire budget"


def signoff_disagrees(run):
    def change(report):
        report["figures"]["spec.balance_fev_nand2_1"] = 1.05
    edit_report(run, change)
    return "records spec.balance_fev_nand2_1 = 1.05 but the logs give 1.14207"


def signoff_without_figures(run):
    for corner in (TT, SS):
        path = log(run, "balance", corner)
        path.write_text(re.sub(r"^fev_inv_2_.*\n", "", path.read_text(), flags=re.M))
    return "records spec.balance_fev_inv_2 = 1.11454 but no log prints it"


def signoff_without_bench(run):
    shutil.rmtree(run / "spec" / "arbiter")
    return "no log"


def fill_three_values(run):
    path = log(run, "fill", SS)
    path.write_text(path.read_text() + "rail_current_na = 0\n")
    return "prints 3 values of rail_current_na for the cells fev_fill_1, fev_fill_2"


def no_xcbit_log(run):
    log(run, "xcbit", TT).unlink()
    return "no log"


def no_resolve_at_one_corner(run):
    drop_figure(run, "xcbit", SS, "resolve_ns")
    return "missing figure resolve_ns"


def garbled_rail_current(run):
    path = log(run, "tap", TT)
    path.write_text(path.read_text().replace("rail_current_na = 0", "rail_current_na = zero"))
    return "garbled value"


def tap_recorded_without_logs(run):
    shutil.rmtree(run / "spec" / "tap")
    return "no log"


def rail_recorded_but_not_printed(run):
    for corner in (TT, SS):
        path = log(run, "tap", corner)
        path.write_text(path.read_text().replace("rail_current_na = 0\n", ""))
    return "records spec.tap_rail_current = 0.0 but no log prints rail_current_na"


def no_configuration(run):
    def change(report):
        report["name"] = "nolibrary"
    edit_report(run, change)
    return "no signoff configuration"


@pytest.mark.parametrize("damage", [
    no_report, no_folder, no_log, no_arc_edge, no_slew, no_imbalance, no_arc_at_one_corner,
    no_skew_figure, no_bias_figure, nan_value, word_value, empty_value, meas_line, twice,
    negative_delay, imbalance_disagrees, skew_disagrees, bias_disagrees, zero_sensitivity,
    signoff_disagrees, signoff_without_figures, signoff_without_bench, fill_three_values, no_xcbit_log,
    no_resolve_at_one_corner, garbled_rail_current, tap_recorded_without_logs, rail_recorded_but_not_printed,
    no_configuration])
def test_bad_input_fails(run, damage):
    message = damage(run)
    result = report(run)
    assert result.returncode != 0
    assert result.text is None
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stderr.startswith("balance_report: ") and message in result.stderr, result.stderr


@pytest.mark.parametrize("row,message", [
    ("skew_fev_pufsw_1", "has no row skew_fev_pufsw_1"),
    ("bias_fev_arb_1", "has no row bias_fev_arb_1"),
    ("balance_fev_nand2_1", "prints fev_nand2_1_imbalance but the limits file has no row balance_fev_nand2_1")])
def test_limits_without_row_fail(run, tmp_path, row, message):
    text = LIMITS.read_text()
    pattern = rf'\[\[spec\]\]\nname   = "{row}"\n(?:[a-z]+ +=.*\n)+'
    cut, count = re.subn(pattern, "", text)
    assert count == 1
    limits = tmp_path / "limits.toml"
    limits.write_text(cut)
    result = report(run, limits=limits)
    assert result.returncode != 0 and result.text is None
    assert message in result.stderr, result.stderr


def test_usage():
    result = subprocess.run(["tclsh", str(SCRIPT)], text=True, capture_output=True, timeout=60)
    assert result.returncode != 0 and result.stderr.startswith("usage:")
