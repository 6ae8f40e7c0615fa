#------------------------------------------------------------------------------
# test_timing_report.py  Slack report on synthetic STA output
#------------------------------------------------------------------------------

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

REPORT = ROOT / "checks" / "timing_report.tcl"
CASES = ROOT / "tests" / "cases" / "block_timing"

PULSE_ROW = "chain_launch_flop/CLK (high)            0.3000    9.9976    9.6976 (MET)"


@pytest.fixture
def case(tmp_path):
    for name in ("figures.txt", "setup_path.txt", "pulse_width.txt", "race_chain_capture_q.txt",
                 "race_chain_capture_qn.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def report(case):
    output = case / "timing.md"
    result = subprocess.run(["tclsh", str(REPORT), str(case), "ss_100C_3v00", str(output)],
                            text=True, capture_output=True, cwd=ROOT, timeout=60)
    result.text = output.read_text() if output.is_file() else None
    return result


def rows(text):
    lines = [line for line in text.splitlines() if line.startswith("|")][2:]
    return {cells[0]: cells[1:] for cells in
            ([cell.strip() for cell in line.strip("|").split("|")] for line in lines)}


def failed(case, phrase):
    result = report(case)
    assert result.returncode == 1, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("timing_report: "), result.stderr
    assert "internal error" not in lines[0], lines[0]
    assert phrase in lines[0], lines[0]
    return result


def set_setup(case, slack):
    """Move the worst setup path and the worst setup figure to a new slack."""
    old = 9.4906
    edit(case / "figures.txt", "setup 9.490604126765712", f"setup {slack}")
    edit(case / "setup_path.txt", "  -4.0000   16.0000   output external delay",
         f"{-4.0 - (old - slack):9.4f} {16.0 - (old - slack):9.4f}   output external delay")
    path = case / "setup_path.txt"
    text = path.read_text()
    text = text.replace("            16.0000   data required time",
                        f"{16.0 - (old - slack):19.4f}   data required time")
    text = text.replace("             9.4906   slack (MET)",
                        f"{slack:19.4f}   slack ({'VIOLATED' if slack < 0 else 'MET'})")
    path.write_text(text)


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def test_met_block(case):
    result = report(case)
    assert result.returncode == 0, result.stderr
    table = rows(result.text)
    assert table["Setup and recovery"] == ["9.491", "ring_out", "met"]
    assert table["Hold and removal"][0] == "0.821"
    assert table["Pulse width"] == ["9.698", "chain_launch_flop/CLK (high)", "met"]
    assert table["Arbiter race before the next edge"] == ["7.420", "chain_capture_qn/D", "met"]
    assert "steps add up to 6.5095 ns" in result.text
    assert "required steps to 16.0000 ns" in result.text


def test_worst_setup_path_is_the_least_slack(case):
    """The two paths of the report in both orders give the same worst path."""
    path = case / "setup_path.txt"
    text = path.read_text()
    blocks = re.split(r"(?m)^(?=Startpoint:)", text)
    path.write_text(blocks[0] + blocks[2] + blocks[1])
    result = report(case)
    assert result.returncode == 0, result.stderr
    assert rows(result.text)["Setup and recovery"][1] == "ring_out"


@pytest.mark.parametrize("first,second,worst", [(9.5, 9.6, "9.500"), (9.6, 9.5, "9.500")])
def test_worst_pulse_width_in_both_orders(case, first, second, worst):
    def row(level, slack):
        return f"chain_launch_flop/CLK ({level})            0.3000 {slack + 0.3:9.4f} {slack:9.4f} (MET)"
    edit(case / "pulse_width.txt", PULSE_ROW, row("high", first) + "\n" + row("low", second))
    result = report(case)
    assert result.returncode == 0, result.stderr
    assert rows(result.text)["Pulse width"][0] == worst


def race(case, name, rise, fall):
    (case / f"race_{name}.txt").write_text(f"(clock ^) r 3.2:{rise} f 3.2:{fall}\n")


@pytest.mark.parametrize("q,qn,worst,pin", [(12.6, 12.5, "7.400", "chain_capture_q/D"),
                                            (12.5, 12.6, "7.400", "chain_capture_qn/D")])
def test_latest_race_arrival_in_both_orders(case, q, qn, worst, pin):
    race(case, "chain_capture_q", q, 1.0)
    race(case, "chain_capture_qn", 1.0, qn)
    result = report(case)
    assert result.returncode == 0, result.stderr
    assert rows(result.text)["Arbiter race before the next edge"][:2] == [worst, pin]


#------------------------------------------------------------------------------
# Limits
#------------------------------------------------------------------------------

def test_race_just_before_the_next_edge_is_met(case):
    race(case, "chain_capture_q", 19.999, 1.0)
    assert report(case).returncode == 0


def test_race_just_past_the_next_edge_fails(case):
    race(case, "chain_capture_qn", 20.001, 1.0)
    failed(case, "Arbiter race before the next edge slack -0.001 ns")

def test_zero_setup_slack_is_met(case):
    set_setup(case, 0.0)
    result = report(case)
    assert result.returncode == 0, result.stderr
    assert rows(result.text)["Setup and recovery"] == ["0.000", "ring_out", "met"]


def test_setup_slack_just_below_zero_fails(case):
    set_setup(case, -0.001)
    result = failed(case, "Setup and recovery slack -0.001 ns")
    assert rows(result.text)["Setup and recovery"][2] == "violated"


def test_hold_slack_just_below_zero_fails(case):
    edit(case / "figures.txt", "hold 0.821356894635058", "hold -0.001")
    failed(case, "Hold and removal slack -0.001 ns")


def test_violated_pulse_width_fails(case):
    edit(case / "pulse_width.txt", PULSE_ROW,
         "chain_launch_flop/CLK (high)            0.3000    0.2990   -0.0010 (VIOLATED)")
    failed(case, "Pulse width slack -0.001 ns")


#------------------------------------------------------------------------------
# Bad inputs
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name,phrase", [("figures.txt", "no STA figures"),
                                         ("setup_path.txt", "no setup path report"),
                                         ("pulse_width.txt", "no pulse-width report"),
                                         ("race_chain_capture_q.txt", "no race arrival report")])
def test_missing_input(case, name, phrase):
    (case / name).unlink()
    failed(case, phrase)


def test_garbled_figure(case):
    edit(case / "figures.txt", "hold 0.821356894635058", "hold fast")
    failed(case, "hold 'fast' is not a number")


def test_missing_figure(case):
    edit(case / "figures.txt", "hold 0.821356894635058\n", "")
    failed(case, "gives no hold")


def test_nothing_timed(case):
    edit(case / "figures.txt", "hold 0.821356894635058", "hold 1e+30")
    failed(case, "no path was timed")


def test_step_that_does_not_add_up(case):
    edit(case / "setup_path.txt", "   0.1332    4.1814 v rings[3].gate/Y (fev_nand2_1)",
         "   0.2664    4.1814 v rings[3].gate/Y (fev_nand2_1)")
    failed(case, "arrival steps of the path to ring_out add up to")


def test_swapped_required_and_arrival(case):
    path = case / "setup_path.txt"
    text = path.read_text()
    text = text.replace("             9.4906   slack (MET)", "            -9.4906   slack (VIOLATED)")
    path.write_text(text)
    edit(case / "figures.txt", "setup 9.490604126765712", "setup -9.4906")
    failed(case, "has slack -9.4906, but its steps give 9.490")


def test_half_period(case):
    edit(case / "figures.txt", "period 20.000000", "period 10.000000")
    failed(case, "not at the period 10.000000 ns")


def test_report_cut_inside_a_path(case):
    path = case / "setup_path.txt"
    text = path.read_text()
    path.write_text(text[:text.index("            16.0000   data required time")])
    failed(case, "ends inside the path from ring_enable[3]")


def test_empty_pulse_report(case):
    (case / "pulse_width.txt").write_text("")
    failed(case, "holds no pulse-width check")


def test_unreadable_pulse_row(case):
    edit(case / "pulse_width.txt", PULSE_ROW, "chain_launch_flop/CLK (high) 0.3000 wide")
    failed(case, "unreadable line")


def test_unreadable_race_arrival(case):
    (case / "race_chain_capture_qn.txt").write_text("(clock ^) r 3.2 f 3.2:12.0\n")
    failed(case, "unreadable line")


def test_empty_race_arrival(case):
    (case / "race_chain_capture_q.txt").write_text("\n")
    failed(case, "gives no arrival")
