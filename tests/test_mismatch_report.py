#------------------------------------------------------------------------------
# test_mismatch_report.py  Reader, model and report of the mismatch study
#------------------------------------------------------------------------------

import importlib.util
import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, sourced

REPORT = ROOT / "checks" / "mismatch_report.tcl"
CASES = ROOT / "tests" / "cases" / "mismatch"
PS = 1e-12

spec = importlib.util.spec_from_file_location("results", CASES / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)




tcl, ok, fails = sourced(REPORT)


def challenges():
    return [int(value) for value in ok("puts [fev::mismatch::challenges]").split()]


def statistics(folder, seeds, stages=16):
    """Per-seed uniformity, spread and ones, and the mean distance, from the report's reader."""
    output = ok(f"""
set instances [fev::mismatch::population {{{folder}}} {{{' '.join(map(str, seeds))}}} {stages}]
set statistics [fev::mismatch::statistics $instances [fev::mismatch::challenges]]
foreach row [dict get $statistics rows] {{
    puts "seed [dict get $row seed] [dict get $row uniformity] [dict get $row spread] [dict get $row ones]"
}}
puts "uniformity [dict get $statistics uniformity]"
if {{[dict exists $statistics distance]}} {{
    puts "distance [dict get $statistics distance]"
    foreach entry [dict get $statistics distances] {{
        puts "pair $entry"
    }}
}}
""")
    figures = {"seeds": {}, "pairs": {}}
    for line in output.splitlines():
        words = line.split()
        if words[0] == "seed":
            figures["seeds"][int(words[1])] = (float(words[2]), float(words[3]), int(words[4]))
        elif words[0] == "pair":
            figures["pairs"][frozenset((int(words[1]), int(words[2])))] = float(words[3])
        else:
            figures[words[0]] = float(words[1])
    return figures


def margin(values, challenge):
    """The additive model written again, in ps: t(T) - t(B) at the last stage less the offset."""
    straight, crossed, split, offset = values
    difference = split
    for index, (s, x) in enumerate(zip(straight, crossed)):
        difference = -difference - x if (challenge >> index) & 1 else difference + s
    return difference - offset


# Three unequal instances, in ps
INSTANCES = {
    1: ([1.0, -2.0, 0.5, 3.0, -1.5, 2.5, -0.5, 1.0, -3.0, 2.0, 0.5, -1.0, 1.5, -2.5, 0.5, 1.0],
        [-0.5, 1.5, -2.0, 1.0, 2.0, -1.0, 0.5, -2.5, 1.0, 0.5, -1.5, 2.0, -0.5, 1.0, -2.0, 0.5], 0.1, 0.3),
    2: ([-2.0, 1.0, 1.5, -0.5, 2.5, -3.0, 1.0, 0.5, 2.0, -1.0, -2.5, 1.5, 0.5, 1.0, -1.5, 3.0],
        [1.0, -2.5, 0.5, 2.0, -1.0, 1.5, -3.0, 1.0, -0.5, 2.5, 1.0, -1.5, 2.0, -0.5, 1.5, -1.0], -0.2, -1.1),
    3: ([0.5, 0.5, -1.0, 2.0, 1.0, -0.5, -2.0, 3.0, -1.0, 1.5, 2.0, -2.5, 1.0, 0.5, 2.5, -1.5],
        [2.0, 1.0, -1.5, -0.5, 0.5, 2.5, 1.0, -2.0, 1.5, -1.0, 0.5, 1.0, -2.5, 2.0, -1.0, 1.5], 0.0, 0.8),
}


def write(folder, seed, values, as_seed=None):
    straight, crossed, split, offset = values
    return results.write_instance(folder, as_seed or seed, [value * PS for value in straight],
                                  [value * PS for value in crossed], split * PS, offset * PS)


@pytest.fixture
def population(tmp_path):
    for seed, values in INSTANCES.items():
        write(tmp_path, seed, values)
    return tmp_path


#------------------------------------------------------------------------------
# Challenges and the normal distribution
#------------------------------------------------------------------------------

def test_challenge_set_is_fixed_and_distinct():
    values = challenges()
    assert len(values) == 1024 and len(set(values)) == 1024
    assert values[:3] == [0xffff, 0x0000, 0x8000]
    assert all(0 <= value < 65536 for value in values)
    assert challenges() == values


@pytest.mark.parametrize("x, expected", [(0, 0.5), (1, 0.841344746), (-2, 0.022750132), (3.5, 0.999767371)])
def test_normal_distribution_matches_tables(x, expected):
    assert float(ok(f"puts [fev::mismatch::normal {x}]")) == pytest.approx(expected, abs=2e-7)


#------------------------------------------------------------------------------
# Reader and statistics
#------------------------------------------------------------------------------

def test_unequal_instances_agree_with_the_model_in_both_orders(population):
    forward = statistics(population, [1, 2, 3])
    backward = statistics(population, [3, 2, 1])
    assert forward["seeds"] == backward["seeds"]
    assert forward["distance"] == pytest.approx(backward["distance"])
    assert forward["pairs"] == pytest.approx(backward["pairs"])

    values = challenges()
    responses = {seed: [int(margin(INSTANCES[seed], challenge) < 0) for challenge in values]
                 for seed in INSTANCES}
    for seed, row in forward["seeds"].items():
        assert row[2] == sum(responses[seed])
        assert row[0] == pytest.approx(sum(responses[seed]) / 1024)
    for pair, distance in forward["pairs"].items():
        first, second = sorted(pair)
        differ = sum(a != b for a, b in zip(responses[first], responses[second]))
        assert distance == pytest.approx(differ / 1024)
    assert len(set(row[0] for row in forward["seeds"].values())) == 3


def test_instance_with_all_ones(tmp_path):
    straight, crossed, split, _ = INSTANCES[1]
    write(tmp_path, 1, (straight, crossed, split, 1000.0))
    figures = statistics(tmp_path, [1])
    assert figures["seeds"][1][0] == 1.0 and figures["seeds"][1][2] == 1024
    assert figures["uniformity"] == 1.0


def test_identical_instances_are_distance_zero(tmp_path):
    write(tmp_path, 4, INSTANCES[2])
    write(tmp_path, 5, INSTANCES[2])
    figures = statistics(tmp_path, [4, 5])
    assert figures["distance"] == 0.0
    assert figures["seeds"][4] == figures["seeds"][5]


def test_missing_seed_fails(population):
    fails(f"fev::mismatch::population {{{population}}} {{1 2 7}} 16", r"seed 7 has no run folder")


def test_no_seed_fails(population):
    fails(f"fev::mismatch::population {{{population}}} {{}} 16", r"no seed is given")


@pytest.mark.parametrize("old, new, pattern", [
    ("arrival_straight_s03_it = ", "arrival_straight_s03_it = x", r"garbled"),
    ("arrival_crossed_s07_ib = ", "arrival_crossed_s07_ib_ = ", r"has no arrival_crossed_s07_ib"),
    ("level_straight_q = ", "level straight q = ", r"garbled"),
])
def test_garbled_result_file_fails(population, old, new, pattern):
    path = population / "seed_2" / "chain" / "chain.txt"
    text = path.read_text()
    assert text.count(old) == 1
    path.write_text(text.replace(old, new))
    fails(f"fev::mismatch::population {{{population}}} {{1 2 3}} 16", pattern)


def test_truncated_result_file_fails(population):
    path = population / "seed_3" / "chain" / "chain.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-5]) + "\n")
    fails(f"fev::mismatch::population {{{population}}} {{1 2 3}} 16", r"truncated")


def test_miscounted_result_file_fails(population):
    path = population / "seed_3" / "chain" / "chain.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("slew_crossed_t")]
    path.write_text("\n".join(lines) + "\n")
    fails(f"fev::mismatch::population {{{population}}} {{1 2 3}} 16", r"closes with a count")


def test_missing_crossing_fails(population):
    path = population / "seed_1" / "chain" / "chain.txt"
    path.write_text(re.sub(r"(?m)^(arrival_crossed_s05_ob) = \S+$", r"\1 = -1", path.read_text()))
    fails(f"fev::mismatch::population {{{population}}} {{1}} 16", r"s05_ob has no rising crossing")


def test_bias_run_with_other_draws_fails(population):
    path = population / "seed_2" / "bias" / "draws.txt"
    name = results.DEVICES[4]
    path.write_text(re.sub(rf"(?m)^{name} = \S+$", f"{name} = 1.5e-02", path.read_text()))
    fails(f"fev::mismatch::population {{{population}}} {{1 2 3}} 16", r"did not carry its chain run's draws")


#------------------------------------------------------------------------------
# Planted instance
#------------------------------------------------------------------------------

def test_one_sign_stages_give_the_predicted_uniformity(tmp_path):
    # With every difference a > 0 the last stage's difference is a times
    # the sum over k of P(k), the product of p(j) for j >= k, p = +1
    # straight and -1 crossed. An offset of a / 2 makes the response 1
    # exactly where that sum is at most zero.
    write(tmp_path, 1, ([1.0] * 16, [1.0] * 16, 0.0, 0.5))
    predicted = 0
    values = challenges()
    for challenge in values:
        total = 0
        product = 1
        for index in reversed(range(16)):
            product *= -1 if (challenge >> index) & 1 else 1
            total += product
        predicted += total <= 0
    figures = statistics(tmp_path, [1])
    assert figures["seeds"][1][2] == predicted
    assert predicted / 1024 == pytest.approx((1 + math.comb(16, 8) / 2 ** 16) / 2, abs=0.05)


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def model_check(simulated, modelled, decision, offset=0.0):
    """Verdict of the model check for an instance whose only stage gives the modelled difference."""
    output = ok(f"""
set instance [dict create split 0.0 straight {{{modelled * PS}}} crossed {{0.0}} offset {offset * PS}]
set check [fev::mismatch::model_check $instance 0 {simulated * PS} {decision}]
puts "[dict get $check pass] [dict get $check predicted] [dict get $check bound]"
""")
    passed, predicted, bound = output.split()
    return passed == "1", int(predicted), float(bound)


@pytest.mark.parametrize("simulated, modelled, expected", [
    (20.0, 21.9, True), (20.0, 22.1, False), (20.0, 18.1, True), (20.0, 17.9, False),
    (4.0, 4.99, True), (4.0, 5.01, False), (4.0, 3.01, True), (4.0, 2.99, False),
])
def test_model_check_just_past_each_bound(simulated, modelled, expected):
    passed, predicted, bound = model_check(simulated, modelled, 0)
    assert predicted == 0 and passed is expected
    assert bound == pytest.approx(max(0.1 * simulated, 1.0) * PS)


def test_model_check_fails_on_the_other_decision():
    assert model_check(5.0, 5.0, 1)[0] is False
    assert model_check(-5.0, -5.0, 1)[0] is True
    assert model_check(-5.0, -5.0, "none")[0] is False


def hand(spreads, sigma):
    rows = " ".join(f"{{seed {index} spread {spread * PS}}}" for index, spread in enumerate(spreads))
    output = ok(f"""
foreach row [fev::mismatch::hand_check [dict create rows [list {rows}]] {sigma * PS} 16] {{
    puts [dict get $row pass]
}}""")
    return [line == "1" for line in output.split()]


def test_hand_check_just_past_each_side():
    # sqrt(16) times 2.5 ps is 10 ps, so the band is 7 to 13 ps
    assert hand([7.05, 12.95, 6.95, 13.05, 10.0], 2.5) == [True, True, False, False, True]


def worst(margins):
    output = ok(f"""
puts [fev::mismatch::worst_challenge {{{' '.join(str(index) for index in range(len(margins)))}}} \\
    {{{' '.join(str(margin * PS) for margin in margins)}}} {2.0 * PS}]""")
    challenge, margin, expected = output.split()
    return int(challenge), float(margin) / PS, float(expected)


def test_worst_challenge_in_both_orders():
    assert worst([0.5, -3.0, 2.0])[0] == 1
    assert worst([2.0, -3.0, 0.5])[0] == 1
    assert worst([-0.5, 3.0, -2.0])[0] == 1
    challenge, margin, expected = worst([3.0, -0.5])
    assert challenge == 0 and expected == pytest.approx(0.0668072, abs=1e-6)


def test_worst_challenge_takes_the_first_of_equals():
    assert worst([1.0, -2.0, 2.0])[0] == 1


def test_spread_is_the_deviation_over_the_challenges(tmp_path):
    write(tmp_path, 3, INSTANCES[3])
    margins = [margin(INSTANCES[3], challenge) for challenge in challenges()]
    mean = sum(margins) / len(margins)
    spread = math.sqrt(sum((margin - mean) ** 2 for margin in margins) / len(margins))
    assert statistics(tmp_path, [3])["seeds"][3][1] == pytest.approx(spread * PS)


#------------------------------------------------------------------------------
# Noise
#------------------------------------------------------------------------------

def noise(tmp_path, trials):
    path = tmp_path / "noise.txt"
    path.write_text(results.noise_text(trials))
    return path


# Q set in every trial below an offset of -0.05 ps, none above 0.05 ps, and
# mixed in between
NOISY = [(offset, 3.3 if set_q else -3.3, 1.0) for offset, set_q in
         [(-0.2, 1)] * 4 + [(-0.1, 1)] * 3 + [(-0.1, 0)] + [(-0.05, 1)] * 3 + [(-0.05, 0)] +
         [(0.0, 1), (0.0, 0), (0.0, 1), (0.0, 0)] + [(0.05, 0)] * 3 + [(0.05, 1)] +
         [(0.1, 0)] * 4 + [(0.2, 0)] * 4]


def test_noise_fit_gives_a_spread_near_the_trials_width(tmp_path):
    output = ok(f"""
set noise [fev::mismatch::read_noise {{{noise(tmp_path, NOISY)}}}]
set fit [fev::mismatch::noise_fit [dict get $noise trials]]
puts "[dict get $fit spread] [dict get $fit centre]"
""")
    spread, centre = (float(value) / PS for value in output.split())
    assert 0.03 < spread < 0.15 and abs(centre) < 0.02


def test_noise_fit_of_separated_trials_fails(tmp_path):
    trials = [(offset, 3.3 if offset < 0 else -3.3, 1.0) for offset in (-0.2, -0.1, -0.05, 0.05, 0.1, 0.2)]
    fails(f"""
set noise [fev::mismatch::read_noise {{{noise(tmp_path, trials)}}}]
fev::mismatch::noise_fit [dict get $noise trials]""", r"do not resolve the arbiter's spread")


@pytest.mark.parametrize("trial, pattern", [((0.0, 1.2, 1.0), r"unresolved"), ((0.0, 3.3, 0.8), r"stopped")])
def test_unresolved_or_cut_noise_trial_fails(tmp_path, trial, pattern):
    fails(f"fev::mismatch::read_noise {{{noise(tmp_path, NOISY + [trial])}}}", pattern)


def test_flip_share_counts_margins_below_the_spread():
    output = ok(f"""
set statistics [dict create rows [list [dict create margins {{{-0.5 * PS} {0.2 * PS} {3 * PS} {-0.29 * PS}}}]]]
puts [fev::mismatch::flip_shares $statistics {0.3 * PS}]""")
    assert float(output) == 0.5


#------------------------------------------------------------------------------
# Fragment and the whole report
#------------------------------------------------------------------------------

def test_fragment_sections_are_numbered_on():
    output = ok(f"""
set fragment [fev::mismatch::fragment {{{CASES / 'bits.md'}}} 9]
puts [dict get $fragment generator]
puts [dict get $fragment count]
puts [join [dict get $fragment lines] \\n]""")
    lines = output.splitlines()
    assert lines[0] == "checks/bits_report.tcl" and lines[1] == "11"
    assert "## 10. Bit array" in lines and "## 11. Bit noise" in lines


@pytest.mark.parametrize("text, pattern", [
    ("Made by hand.\n\n## Bits\n", r"does not begin"),
    ("Generated by x.tcl from `x`.\n## Bits\n", r"blank line"),
    ("Generated by x.tcl from `x`.\n\n## 3. Bits\n", r"numbers its own section"),
    ("Generated by x.tcl from `x`.\n\nText first.\n\n## Bits\n", r"first section"),
    ("Generated by x.tcl from `x`.\n\n## Bits\n\n# Title\n", r"title line"),
])
def test_garbled_fragment_fails(tmp_path, text, pattern):
    path = tmp_path / "bits.md"
    path.write_text(text)
    fails(f"fev::mismatch::fragment {{{path}}} 9", pattern)


def test_missing_fragment_fails(tmp_path):
    fails(f"fev::mismatch::fragment {{{tmp_path / 'none.md'}}} 9", r"no report fragment")


@pytest.fixture
def study(tmp_path, population):
    """A whole study of three instances with the skew study's nominal runs beside it."""
    skew = tmp_path / "skew"
    (skew / "netlist").mkdir(parents=True)
    (skew / "netlist" / "chain.map").write_text(results.map_text(16, ROOT / "cells" / "fev_arb_1.spice"))
    straight = [0.1 * PS * ((index % 3) - 1) for index in range(16)]
    nominal = skew / "tt_025C_3v30"
    (nominal / "chain").mkdir(parents=True)
    (nominal / "chain" / "arrivals.txt").write_text(results.nominal_text(straight, straight))
    (nominal / "chain" / "run.txt").write_text(results.run_record("chain", 0))
    (nominal / "bias").mkdir()
    (nominal / "bias" / "bias.txt").write_text(
        "bias_below_ps = -0.02\nbias_above_ps = -0.01\nramp_ps = 268\nplant = 0\ntrials = 14\n")
    (nominal / "bias" / "run.txt").write_text(results.run_record("bias", 0))

    values = challenges()
    checked = [values[2], values[3]]
    results.write_check(population, 1, checked, [5 * PS, -7 * PS], [0, 1])
    folder = population / "seed_1" / "noise"
    folder.mkdir()
    (folder / "noise.txt").write_text(results.noise_text(NOISY))
    (folder / "run.txt").write_text(results.run_record("noise", 1))
    return population, skew


def report(study, *fragment):
    population, skew = study
    output = population / "mismatch.md"
    result = subprocess.run(["tclsh", str(REPORT), str(population), str(skew), "tt_025C_3v30", "1 2 3", "1:2,3",
                             "1", str(output), str(population / "time.txt"), *map(str, fragment)],
                            cwd=ROOT, text=True, capture_output=True, timeout=120)
    return result, output


def test_report_holds_every_section(study):
    result, output = report(study)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    headings = re.findall(r"(?m)^## (\d+)\. ", text)
    assert headings == [str(index) for index in range(1, 10)]
    assert text.startswith("Generated by checks/mismatch_report.tcl from `tclsh checks/mismatch_report.tcl ")
    assert "with sections" not in text.splitlines()[0]
    assert re.search(r"(?m)^\|\s+1 \| 8000\s+\|", text)
    assert (study[0] / "time.txt").read_text().startswith("make mismatch took 2 s on 2 cores")


def test_report_appends_the_fragment(study):
    result, output = report(study, CASES / "bits.md")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    banner = text.splitlines()[0]
    assert "with sections 10 to 11 from tests/cases/mismatch/bits.md, generated by checks/bits_report.tcl" in banner
    assert "`tclsh checks/bits_report.tcl build/mismatch/bits out.md`" in banner
    assert re.findall(r"(?m)^## (\d+)\. ", text) == [str(index) for index in range(1, 12)]
    assert text.index("## 9. Challenges") < text.index("## 10. Bit array") < text.index("## 11. Bit noise")


def test_report_with_a_missing_check_run_fails(study):
    shutil.rmtree(study[0] / "seed_1" / "check")
    result, output = report(study)
    assert result.returncode == 1 and "no run record" in result.stderr
    assert not output.exists()


def test_report_with_a_check_run_of_other_draws_fails(study):
    path = study[0] / "seed_1" / "check" / "chain.txt"
    path.write_text(re.sub(rf"(?m)^{results.DEVICES[0]} = \S+$", f"{results.DEVICES[0]} = 9e-3", path.read_text()))
    result, _ = report(study)
    assert result.returncode == 1 and "drew other values than its chain run" in result.stderr


def test_wrong_arguments_print_the_usage():
    result = subprocess.run(["tclsh", str(REPORT), "build/mismatch/chain"], cwd=ROOT, text=True,
                            capture_output=True, timeout=60)
    assert result.returncode == 2 and result.stderr.startswith("usage:")


def test_own_spread_matches_every_challenge_by_hand():
    values = INSTANCES[2]
    margins = [margin(values, challenge) for challenge in range(65536)]
    mean = sum(margins) / len(margins)
    expected = math.sqrt(sum((value - mean) ** 2 for value in margins) / len(margins))
    straight, crossed, split, offset = values
    output = ok(f"""
puts [fev::mismatch::own_spread [dict create split {split * PS} offset {offset * PS} \\
    straight {{{' '.join(str(value * PS) for value in straight)}}} \\
    crossed {{{' '.join(str(value * PS) for value in crossed)}}}]]""")
    assert float(output) == pytest.approx(expected * PS, rel=1e-9)
