#------------------------------------------------------------------------------
# test_skew_report.py  Arrival reader, checks and report of the skew study
#------------------------------------------------------------------------------

import importlib.util
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, sourced

REPORT = ROOT / "checks" / "skew_report.tcl"
CASES = ROOT / "tests" / "cases" / "skew"
LIMITS = ROOT / "signoff" / "fevrin.limits.toml"
LAUNCHES = ("straight_rise", "straight_fall", "crossed_rise", "crossed_fall")

spec = importlib.util.spec_from_file_location("arrivals", CASES / "arrivals.py")
case_arrivals = importlib.util.module_from_spec(spec)
spec.loader.exec_module(case_arrivals)

BENCH_LOG = ("skew ss_100C_3v00: fev_pufsw_1_skew_c0_rise_ps=0.055, fev_pufsw_1_skew_c0_fall_ps=0.0463, "
             "fev_pufsw_1_skew_c1_rise_ps=-0.0585, fev_pufsw_1_skew_c1_fall_ps=-0.0618, "
             "fev_pufsw_1_skew_abs_ps=0.0618, fev_pufsw_1_skew_sensitivity_ps_per_af=0.017555, "
             "fev_pufsw_1_skew_extra_af=5, fev_pufsw_1_skew_step_ps=0.5\n"
             "row skew_fev_pufsw_1, met: 0.0618 ps (at most 0.5) at ss_100C_3v00\n")


tcl, ok, fails = sourced(REPORT)


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def set_arrival(path, name, seconds):
    text, count = re.subn(rf"(?m)^{name} = \S+$", f"{name} = {seconds:.15e}", path.read_text())
    assert count == 1, name
    path.write_text(text)


def get_arrival(path, name):
    return float(re.search(rf"(?m)^{name} = (\S+)$", path.read_text()).group(1))


@pytest.fixture
def arrivals(tmp_path):
    path = tmp_path / "arrivals.txt"
    path.write_text(case_arrivals.text())
    return path


def stage_skews(path, limit=0.5):
    """Each stage's skews in ps and its figure, from the report's own procedures."""
    output = ok(f"""
set map [fev::chain::read_map {{{CASES / 'map.txt'}}}]
set arrivals [fev::skew::read_arrivals {{{path}}} 2]
lassign [fev::skew::figures $map $arrivals {limit}e-12] rows misses
foreach row $rows {{
    puts "stage [dict get $row index] [dict get $row figure] [dict get $row where]\\
        [dict get $row skews]"
}}
puts "misses [llength $misses] [lmap miss $misses {{lindex $miss 0}}]"
""")
    result = {}
    for line in output.splitlines():
        words = line.split()
        if words[0] == "stage":
            pairs = dict(zip(words[4::2], (float(value) * 1e12 for value in words[5::2])))
            result[int(words[1])] = (float(words[2]) * 1e12, words[3], pairs)
        else:
            result["misses"] = [int(word) for word in words[2:]]
    return result


#------------------------------------------------------------------------------
# Reader and figures
#------------------------------------------------------------------------------

def test_case_gives_its_skews(arrivals):
    result = stage_skews(arrivals)
    for stage, expected in case_arrivals.skews().items():
        figure, where, skews = result[stage]
        for launch in LAUNCHES:
            assert skews[launch] == pytest.approx(expected[launch], abs=1e-6), (stage, launch)
    assert result[0][:2] == (pytest.approx(0.30, abs=1e-6), "crossed_rise")
    assert result[1][:2] == (pytest.approx(0.45, abs=1e-6), "straight_rise")
    assert result["misses"] == []


def test_crossed_stage_is_read_through_its_crossing(arrivals):
    # At C = 1 the IT path ends at OB. Stage 0's crossed rise has OB 0.30 ps
    # later after IT than OT after IB, a positive skew, which the straight
    # formula would give as -0.30 ps.
    it = get_arrival(arrivals, "arrival_crossed_rise_s00_it")
    ob = get_arrival(arrivals, "arrival_crossed_rise_s00_ob")
    ot = get_arrival(arrivals, "arrival_crossed_rise_s00_ot")
    ib = get_arrival(arrivals, "arrival_crossed_rise_s00_ib")
    assert ((ob - it) - (ot - ib)) * 1e12 == pytest.approx(0.30)
    assert stage_skews(arrivals)[0][2]["crossed_rise"] == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("lead", [-3e-12, 3e-12])
def test_unequal_input_arrivals_in_both_orders(arrivals, lead):
    # Stage 1's inputs arrive 3 ps apart, either way; its own skew must not
    # take in the difference, so every pin of the IB side moves with IB.
    for pin in ("ib", "ob"):
        name = f"arrival_straight_rise_s01_{pin}"
        set_arrival(arrivals, name, get_arrival(arrivals, name) + lead)
    assert stage_skews(arrivals)[1][2]["straight_rise"] == pytest.approx(-0.45, abs=1e-6)


@pytest.mark.parametrize("values, expected", [
    ({"a": 0.3, "b": -0.4}, (0.4, "b")),
    ({"a": -0.4, "b": 0.3}, (0.4, "a")),
    ({"a": 0.4, "b": -0.3}, (0.4, "a")),
    ({"a": -0.3, "b": 0.4}, (0.4, "b")),
])
def test_worst_takes_the_largest_magnitude_in_either_order(values, expected):
    pairs = " ".join(f"{key} {value}" for key, value in values.items())
    largest, where = ok(f"puts [fev::skew::worst {{{pairs}}}]").split()
    assert (float(largest), where) == (pytest.approx(expected[0]), expected[1])


@pytest.mark.parametrize("skew, over", [(0.501, True), (0.499, False), (-0.501, True), (-0.499, False)])
def test_switch_just_over_and_under_the_limit(arrivals, skew, over):
    # Stage 0's straight fall: OT moves so that the IT path is skew longer
    name = "arrival_straight_fall_s00_ot"
    set_arrival(arrivals, name, get_arrival(arrivals, name) + (skew - 0.10) * 1e-12)
    result = stage_skews(arrivals)
    assert result[0][0] == pytest.approx(abs(skew), abs=1e-6)
    assert result["misses"] == ([0] if over else [])


def test_missing_crossing_fails(arrivals):
    set_arrival(arrivals, "arrival_crossed_fall_s01_ob", -1.0)
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"OB of stage 1 has no crossing in the crossed fall")


def test_missing_pin_line_fails(arrivals):
    edit(arrivals, f"arrival_straight_rise_s01_it = {get_arrival(arrivals, 'arrival_straight_rise_s01_it'):.15e}\n", "")
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"closes with 40 arrivals but holds 39")


def test_crossing_before_its_launch_fails(arrivals):
    set_arrival(arrivals, "arrival_crossed_rise_s00_it", 1e-9)
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"IT of stage 0 crosses before the crossed rise")


def test_too_few_stages_in_the_file_fails(arrivals):
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 3", r"has no arrival_straight_rise_s02_it")


def test_stage_the_chain_lacks_fails(arrivals):
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 1", r"s01_\w+, which belongs to no launch")


@pytest.mark.parametrize("old, new", [
    ("arrival_straight_fall_s00_ib = ", "arrival_straight_fall_s00_ib = x"),
    ("arrival_straight_fall_s00_ib = ", "arrival_straight_fall_s00_ib "),
    ("supply = ", "supply == "),
])
def test_garbled_vector_file_fails(arrivals, old, new):
    edit(arrivals, old, new)
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"is garbled")


@pytest.mark.parametrize("keep", [0.5, 0.98])
def test_truncated_vector_file_fails(arrivals, keep):
    lines = arrivals.read_text().splitlines(keepends=True)
    arrivals.write_text("".join(lines[:int(len(lines) * keep)]))
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"truncated")


def test_repeated_vector_fails(arrivals):
    arrivals.write_text("supply = 3.3\n" + arrivals.read_text())
    fails(f"fev::skew::read_arrivals {{{arrivals}}} 2", r"supply appears a second time")


def test_missing_vector_file_fails(tmp_path):
    fails(f"fev::skew::read_arrivals {{{tmp_path / 'absent.txt'}}} 2", r"no vector file")


def test_decisions_are_read(arrivals):
    output = ok(f"puts [dict get [fev::skew::read_arrivals {{{arrivals}}} 2] decisions]")
    assert output.split() == ["straight", "Q", "crossed", "QN"]


#------------------------------------------------------------------------------
# Bias
#------------------------------------------------------------------------------

def test_bias_is_the_bracket_middle(tmp_path):
    shutil.copy(CASES / "bias.txt", tmp_path / "bias.txt")
    output = ok(f"puts [dict get [fev::skew::read_bias {{{tmp_path / 'bias.txt'}}}] bias]")
    assert float(output) * 1e12 == pytest.approx(-0.0152587890625)


@pytest.mark.parametrize("name, reader, old, new, pattern", [
    ("bias.txt", "fev::skew::read_bias",
     "bias_above_ps = -1.22070312500000e-02", "bias_above_ps = -2.22070312500000e-02", "reversed"),
    ("bias.txt", "fev::skew::read_bias", "trials = 1.600000000000000e+01\n", "", "truncated"),
    ("bias.txt", "fev::skew::read_bias", "ramp_ps = 2.677050000000000e+02\n", "", "has no ramp_ps"),
    ("map.txt", "fev::chain::read_map",
     "stage 1 {chain[1].switch}", "stage 2 {chain[1].switch}", "lists stage 2 where stage 1 belongs"),
    ("map.txt", "fev::chain::read_map", "kept cut 0 0\n", "kept cut 0\n", "is garbled"),
    ("map.txt", "fev::chain::read_map", "kept chain 1 5e-17\nkept cut 0 0\n", "", "has no kept record"),
])
def test_broken_bias_or_map_file_fails(tmp_path, name, reader, old, new, pattern):
    path = tmp_path / name
    shutil.copy(CASES / name, path)
    edit(path, old, new)
    fails(f"{reader} {{{path}}}", pattern)


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def planted(arrivals, tmp_path, change, pin="OT", stage=0):
    """A copy of the arrivals in which the stage's skew moves by change[launch] ps."""
    copy = tmp_path / "planted.txt"
    shutil.copy(arrivals, copy)
    for launch in LAUNCHES:
        # The pin driven by the IT path carries the change
        side = "ot" if launch.startswith("straight") else "ob"
        name = f"arrival_{launch}_s{stage:02d}_{side}"
        set_arrival(copy, name, get_arrival(copy, name) + change[launch] * 1e-12)
    return copy


def cross_check(arrivals, copy, pin="OT", load=100, sensitivity=0.0176):
    output = ok(f"""
set plain [dict get [fev::skew::read_arrivals {{{arrivals}}} 2] arrivals]
set copy [dict get [fev::skew::read_arrivals {{{copy}}} 2] arrivals]
set result [fev::skew::cross_check $plain $copy 0 {pin} {load}e-18 {sensitivity}]
puts "[dict get $result pass] [dict get $result ratio] [dict get $result signs_hold]"
""")
    passed, ratio, signs = output.split()
    return passed == "1", float(ratio), signs == "1"


def signed(value):
    """Changes as a load on OT gives them: up when straight, down when crossed."""
    return {launch: value if launch.startswith("straight") else -value for launch in LAUNCHES}


@pytest.mark.parametrize("factor, passes", [
    (1.0, True), (1.29, True), (1.31, False), (0.71, True), (0.69, False), (2.0, False), (0.5, False),
])
def test_cross_check_bounds(arrivals, tmp_path, factor, passes):
    copy = planted(arrivals, tmp_path, signed(1.76 * factor))
    passed, ratio, signs = cross_check(arrivals, copy)
    assert ratio == pytest.approx(factor, rel=1e-4)
    assert passed is passes


def test_cross_check_fails_on_a_swapped_sense(arrivals, tmp_path):
    copy = planted(arrivals, tmp_path, signed(-1.76))
    passed, ratio, signs = cross_check(arrivals, copy)
    assert not passed and not signs and ratio == pytest.approx(-1.0, rel=1e-4)


def test_cross_check_on_ob_takes_the_other_sense(arrivals, tmp_path):
    copy = planted(arrivals, tmp_path, signed(-1.76))
    assert cross_check(arrivals, copy, pin="OB")[0]
    assert not cross_check(arrivals, planted(arrivals, tmp_path, signed(1.76)), pin="OB")[0]


def test_cross_check_fails_when_one_launch_moves_the_wrong_way(arrivals, tmp_path):
    change = signed(2.2)
    change["crossed_fall"] = 0.3
    passed, ratio, signs = cross_check(arrivals, planted(arrivals, tmp_path, change))
    assert ratio == pytest.approx((2.2 * 3 - 0.3) / 4 / 1.76, rel=1e-4)
    assert not signs and not passed


@pytest.mark.parametrize("bias, passes", [
    (-2.019, True), (-1.981, True), (-2.021, False), (-1.979, False), (2.0, False), (-4.0, False),
])
def test_bias_check_bounds(bias, passes):
    output = ok(f"""
set result [fev::skew::bias_check {{bias 0.0}} {{bias {bias}e-12 plant 2e-12}}]
puts [dict get $result pass]
""")
    assert (output.strip() == "1") is passes


def test_bias_check_needs_an_offset():
    assert ok("puts [dict get [fev::skew::bias_check {bias 0.0} {bias 0.0 plant 0.0}] pass]").strip() == "0"


def test_sensitivity_is_read_from_the_bench_summary(tmp_path):
    path = tmp_path / "skew.log"
    path.write_text(BENCH_LOG)
    assert float(ok(f"puts [fev::skew::read_sensitivity {{{path}}} ss_100C_3v00]")) == pytest.approx(0.017555)


@pytest.mark.parametrize("text, pattern", [
    ("", "0 summary lines"),
    ("skew ss_100C_3v00: fev_pufsw_1_skew_abs_ps=0.06\n", "no positive sensitivity"),
    ("skew ss_100C_3v00: fev_pufsw_1_skew_sensitivity_ps_per_af=none\n", "no positive sensitivity"),
    ("skew ss_100C_3v00: fev_pufsw_1_skew_sensitivity_ps_per_af=0.01\n" * 2, "2 summary lines"),
])
def test_broken_bench_log_fails(tmp_path, text, pattern):
    path = tmp_path / "skew.log"
    path.write_text(text)
    fails(f"fev::skew::read_sensitivity {{{path}}} ss_100C_3v00", pattern)


#------------------------------------------------------------------------------
# Whole report
#------------------------------------------------------------------------------

CORNERS = ("tt_025C_3v30", "ss_100C_3v00")


def run_record(folder, kind, corner, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.txt").write_text(f"kind {kind} corner {corner} step 4 start 1000 end 61000 cores 2 {extra}\n")


@pytest.fixture
def skew_dir(tmp_path, arrivals):
    root = tmp_path / "skew"
    (root / "netlist").mkdir(parents=True)
    shutil.copy(CASES / "map.txt", root / "netlist" / "chain.map")
    for corner in CORNERS:
        run_record(root / corner / "chain", "chain", corner)
        shutil.copy(arrivals, root / corner / "chain" / "arrivals.txt")
        run_record(root / corner / "bias", "bias", corner, "plant_ps 0")
        shutil.copy(CASES / "bias.txt", root / corner / "bias" / "bias.txt")
    run_record(root / "check" / "chain", "chain", "ss_100C_3v00", "plant_stage 0 plant_pin OT plant_af 100")
    copy = planted(arrivals, tmp_path, signed(1.70))
    shutil.copy(copy, root / "check" / "chain" / "arrivals.txt")
    run_record(root / "check" / "bench", "bench", "ss_100C_3v00")
    (root / "check" / "bench" / "skew.log").write_text(BENCH_LOG)
    run_record(root / "check" / "bias", "bias", "tt_025C_3v30", "plant_ps 2")
    bias = (CASES / "bias.txt").read_text()
    bias = bias.replace("-1.83105468750000e-02", "-2.01831054687500e+00")
    bias = bias.replace("-1.22070312500000e-02", "-2.01220703125000e+00")
    bias = bias.replace("plant = 0.000000000000000e+00", "plant = 2.000000000000000e+00")
    (root / "check" / "bias" / "bias.txt").write_text(bias)
    return root


def report(skew_dir):
    output = skew_dir.parent / "skew.md"
    misses = skew_dir.parent / "misses.txt"
    result = subprocess.run(["tclsh", str(REPORT), str(skew_dir), str(LIMITS), str(output), str(misses),
                             "ss_100C_3v00", "tt_025C_3v30"], cwd=ROOT, text=True, capture_output=True,
                            timeout=60)
    return result, output, misses


def test_report_of_a_clean_case(skew_dir):
    result, output, misses = report(skew_dir)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    for heading in ("## 1. Switch skew at tt_025C_3v30", "## 2. Switch skew at ss_100C_3v00",
                    "## 3. Switches over the limit", "## 4. Arbiter", "## 5. Checks of the figures",
                    "## 6. Grounded couplings", "## 7. Runs"):
        assert heading in text
    assert re.search(r"\| +1 \| chain\[1\]\.switch \| +-0\.450 \| +-0\.050 \| +-0\.200 \| +0\.150 \| +0\.450 \| within",
                     text)
    assert "The cross-check passes" in text and "The bias check passes" in text
    assert "| chain | ring_tap | other | bottom[0], top[2] | 90.0 |" in re.sub(r" +", " ", text)
    assert misses.read_text().splitlines()[1:] == ["  none"]
    assert "make skew took 60 s" in result.stdout


def test_report_lists_a_switch_over_the_limit(skew_dir):
    path = skew_dir / "ss_100C_3v00" / "chain" / "arrivals.txt"
    name = "arrival_crossed_rise_s01_ob"
    set_arrival(path, name, get_arrival(path, name) - 0.35e-12)
    result, output, misses = report(skew_dir)
    assert result.returncode == 0, result.stderr
    lines = misses.read_text().splitlines()
    assert len(lines) == 2 and re.match(r"  stage 1 +chain\[1\]\.switch +ss_100C_3v00 +0\.550 ps", lines[1])
    assert "| 1 | chain[1].switch | ss_100C_3v00 |" in re.sub(r" +", " ", output.read_text())


def test_report_fails_when_the_cross_check_misses(skew_dir, arrivals, tmp_path):
    copy = planted(arrivals, tmp_path, signed(3.52))
    shutil.copy(copy, skew_dir / "check" / "chain" / "arrivals.txt")
    result, output, misses = report(skew_dir)
    assert result.returncode != 0
    assert re.search(r"the cross-check \(ratio 2\.0\d\) failed", result.stderr)
    assert "The cross-check fails" in output.read_text()


def test_report_fails_when_the_bias_check_misses(skew_dir):
    # The planted offset moves the bias the wrong way
    path = skew_dir / "check" / "bias" / "bias.txt"
    path.write_text(path.read_text().replace("-2.01831054687500e+00", "1.98168945312500e+00")
                    .replace("-2.01220703125000e+00", "1.98779296875000e+00"))
    result, output, misses = report(skew_dir)
    assert result.returncode != 0 and "the bias check" in result.stderr


@pytest.mark.parametrize("remove", ["ss_100C_3v00/chain/arrivals.txt", "tt_025C_3v30/bias/run.txt",
                                    "check/bench/skew.log", "netlist/chain.map"])
def test_report_fails_on_a_missing_input(skew_dir, remove):
    (skew_dir / remove).unlink()
    result, output, misses = report(skew_dir)
    assert result.returncode != 0 and not output.exists()


#------------------------------------------------------------------------------
# Step comparison
#------------------------------------------------------------------------------

def compare(first, second):
    return subprocess.run(["tclsh", str(REPORT), "step", str(CASES / "map.txt"), str(first), str(second)],
                          cwd=ROOT, text=True, capture_output=True, timeout=60)


@pytest.mark.parametrize("order", ["plain first", "moved first"])
def test_step_comparison_finds_the_largest_change_in_either_order(arrivals, tmp_path, order):
    moved = tmp_path / "moved.txt"
    shutil.copy(arrivals, moved)
    for name, change in (("arrival_straight_fall_s01_ot", 0.004e-12), ("arrival_crossed_rise_s00_ob", -0.007e-12)):
        set_arrival(moved, name, get_arrival(moved, name) + change)
    first, second = (arrivals, moved) if order == "plain first" else (moved, arrivals)
    result = compare(first, second)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().endswith("0.0070 ps (stage 0, crossed, rise)")


def test_step_comparison_fails_on_a_cut_file(arrivals, tmp_path):
    cut = tmp_path / "cut.txt"
    cut.write_text("".join(arrivals.read_text().splitlines(keepends=True)[:30]))
    result = compare(arrivals, cut)
    assert result.returncode == 1 and "truncated" in result.stderr


def test_report_names_challenge_nets_missing_from_the_spef(skew_dir):
    path = skew_dir / "netlist" / "chain.map"
    edit(path, "challenge 1 cross_driver_1_y {stage_cross[1]}", "challenge 1 chain_1_switch_c {}")
    result, output, misses = report(skew_dir)
    assert result.returncode == 0, result.stderr
    assert "The SPEF holds no challenge net of stages 1, so the C pins" in output.read_text()
    assert "holds no challenge net" not in report_text_of_clean_case(skew_dir)


def report_text_of_clean_case(skew_dir):
    shutil.copy(CASES / "map.txt", skew_dir / "netlist" / "chain.map")
    result, output, misses = report(skew_dir)
    assert result.returncode == 0, result.stderr
    return output.read_text()
