#------------------------------------------------------------------------------
# test_bits_report.py  Reader and report of the bit array study
#------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tests" / "cases" / "bits"))
import runs  # noqa: E402

REPORT = ROOT / "checks" / "bits_report.tcl"


def normal(x):
    return 0.5 * math.erfc(-x / math.sqrt(2.0))


def report(root):
    return subprocess.run(["tclsh", str(REPORT), str(root), "1-4", "1-2", "1", str(root / "bits.md"),
                           str(root / "time.txt")], cwd=ROOT, text=True, capture_output=True, timeout=120)


def reported(root):
    result = report(root)
    assert result.returncode == 0, result.stderr
    return (root / "bits.md").read_text()


def flip_rows(text):
    section = text.split("## Flip probability and min-entropy")[1]
    rows = {}
    for line in section.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 10 and cells[0].isdigit():
            rows[(int(cells[0]), int(cells[1]))] = cells
    return rows


def figure(text, label):
    """The value cell of the two-column table row that starts with label."""
    found = re.search(rf"(?m)^\| {re.escape(label)} +\| (.*?) +\|$", text)
    assert found, label
    return found.group(1)


def replace_line(path, pattern, new):
    lines = path.read_text().splitlines()
    matches = [index for index, line in enumerate(lines) if re.match(pattern, line)]
    assert matches, pattern
    if new is None:
        del lines[matches[0]]
        lines = [f"end {int(line.split()[1]) - 1}" if line.startswith("end ") else line for line in lines]
    else:
        lines[matches[0]] = new
    path.write_text("\n".join(lines) + "\n")


@pytest.fixture
def case():
    return runs.spec()


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def test_planted_bit_gets_its_predicted_flip_probability(tmp_path, case):
    # Two calibration points at -0.1 and +0.1 uA with 3 and 17 of 20 A-high
    # releases fit exactly: mu = 0 and sigma = 0.1 uA / Phi^-1(0.85). The
    # planted bit sits 0.15 uA from metastability.
    text = reported(runs.write_runs(tmp_path, case))
    sigma = 0.1e-6 / 1.0364333894937898
    assert "mu = 0.000 uA and sigma = 0.096 uA" in text
    row = flip_rows(text)[(2, 0)]
    predicted = normal(-0.15e-6 / sigma)
    assert row[2:8] == ["0.150", f"{0.15e-6 / sigma:.2f}", "1", "19 of 20", "0.050", f"{predicted:.4f}"]
    assert row[7] == "0.0600"
    assert row[8] == f"{-math.log2(19 / 20):.3f}" and row[9] == f"{-math.log2(1 - predicted):.3f}"


def test_bits_that_never_and_always_flip(tmp_path, case):
    case["ones"][1] = [0, 0]
    text = reported(runs.write_runs(tmp_path, case))
    rows = flip_rows(text)
    never, always = rows[(1, 0)], rows[(1, 1)]
    assert never[4:7] == ["0", "0 of 20", "0.000"] and never[8] == "0.000"
    assert always[4:7] == ["1", "0 of 20", "1.000"] and always[8] == "0.000"
    assert figure(text, "Flips, measured") == "21 of 80 releases"


def test_unequal_bits_in_both_orders(tmp_path, case):
    first = runs.spec()
    first["offsets"][2] = [-0.05e-6, 0.05e-6]
    first["ones"][2] = [6, 14]
    second = runs.spec()
    second["offsets"][2] = [0.05e-6, -0.05e-6]
    second["ones"][2] = [14, 6]
    one = flip_rows(reported(runs.write_runs(tmp_path / "one", first)))
    other = flip_rows(reported(runs.write_runs(tmp_path / "other", second)))
    assert one[(2, 0)][5:9] == ["6 of 20", "0.300", one[(2, 0)][7], f"{-math.log2(0.7):.3f}"]
    assert one[(2, 1)][5:9] == ["14 of 20", "0.300", one[(2, 1)][7], f"{-math.log2(0.7):.3f}"]
    assert other[(2, 0)][2:] == one[(2, 1)][2:] and other[(2, 1)][2:] == one[(2, 0)][2:]


def summary(text):
    values = re.search(r"mean uniformity over the 4 instances is (\S+) % against the ideal 50 %, ranging from"
                       r" (\S+) % to (\S+) %\. The mean inter-instance Hamming distance of the 2-bit words over"
                       r" the 6 pairs is (\S+) % against the ideal 50 %, from (\S+) % to (\S+) %", text)
    assert values, text
    return values.groups()


def test_uniformity_and_distance_with_instances_in_both_orders(tmp_path, case):
    # Words 10, 01, 11 and 10 (bit 1 first): uniformities 50, 50, 100 and
    # 50 %, and distances 1, 1/2, 0, 1/2, 1 and 1/2 over the six pairs.
    expected = ("62.5", "50.0", "100.0", "58.3", "0.0", "100.0")
    assert summary(reported(runs.write_runs(tmp_path / "one", case))) == expected
    reverse = runs.spec()
    reverse["offsets"] = dict(zip([1, 2, 3, 4], [case["offsets"][seed] for seed in (4, 3, 2, 1)]))
    assert summary(reported(runs.write_runs(tmp_path / "other", reverse))) == expected


def test_summary_counts_bits_near_metastability(tmp_path, case):
    # Within 3 sigma (0.289 uA): only the planted bit at 0.15 uA.
    text = reported(runs.write_runs(tmp_path, case))
    assert figure(text, "Bits within 3 sigma of metastability") == "1 of 4"
    assert figure(text, "Bits that flipped at least once, measured") == "1 of 4"


def test_time_file_names_the_runs(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    reported(root)
    assert (root / "time.txt").read_text() == ("8 ngspice runs of the bit array took 4 s from the first start"
                                               " to the last end, and 32 s of run time in all, on 2 cores\n")


#------------------------------------------------------------------------------
# Noise hand check
#------------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, passes", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_noise_check_just_inside_and_past_its_limit(tmp_path, case, ratio, passes):
    case["rms_ratio"] = ratio
    result = report(runs.write_runs(tmp_path, case))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "outside the +/- 30 % of the hand check" in result.stderr


def test_noise_check_row_gives_the_hand_value(tmp_path, case):
    text = reported(runs.write_runs(tmp_path, case))
    expected = math.sqrt(runs.BOLTZMANN * runs.KELVIN / runs.CAPACITANCE)
    assert figure(text, "sqrt(kT/C) at 298.15 K") == f"{expected * 1e3:.3f} mV"
    assert figure(text, "Simulated over sqrt(kT/C)") == "0.950 (limit 1 +/- 0.30)"
    assert "the extracted wires alone give 2.00 fF" in text


#------------------------------------------------------------------------------
# Inputs that must fail
#------------------------------------------------------------------------------

def test_a_missing_release_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    replace_line(root / "noise" / "seed_2" / "bits.txt", r"release 7 1 ", None)
    result = report(root)
    assert result.returncode == 1 and "has no release record for release 7, bit 1" in result.stderr


@pytest.mark.parametrize("folder, pattern, new", [
    ("noise/seed_2", r"release 3 0 ", "release 3 0 minus"),
    ("noise/seed_2", r"window 2 1 B ", "window 2 1 B 0.6 mV"),
    ("values/seed_3", r"value 1 ", "valu 1 2.5"),
    ("calibration", r"end ", "end 12"),
])
def test_a_garbled_file_fails(tmp_path, case, folder, pattern, new):
    root = runs.write_runs(tmp_path, case)
    replace_line(root / folder / "bits.txt", pattern, new)
    result = report(root)
    assert result.returncode == 1 and "bits.txt" in result.stderr, result.stderr
    assert not (root / "bits.md").exists()


def test_a_cut_file_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    path = root / "noise" / "seed_1" / "bits.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    result = report(root)
    assert result.returncode == 1 and "cut short" in result.stderr


def test_a_garbled_run_record_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    (root / "values" / "seed_4" / "run.txt").write_text("kind values corner {tt\n")
    result = report(root)
    assert result.returncode == 1 and "run.txt is garbled" in result.stderr


def test_a_missing_seed_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    shutil.rmtree(root / "values" / "seed_3")
    result = report(root)
    assert result.returncode == 1 and "no run record" in result.stderr


def test_a_shared_draw_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    path = root / "values" / "seed_3" / "bits.txt"
    value = re.search(r"(?m)^draw_xbits_0_cell_x0 = (\S+)$", path.read_text()).group(1)
    replace_line(path, r"draw_xbits_1_cell_x1 ", f"draw_xbits_1_cell_x1 = {value}")
    result = report(root)
    assert result.returncode == 1 and "seed 3 gives 12 devices only 11 different draws" in result.stderr


def test_a_draw_repeated_under_two_seeds_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    value = re.search(r"(?m)^draw_xbits_1_load_q_x0 = (\S+)$",
                      (root / "values" / "seed_1" / "bits.txt").read_text()).group(1)
    replace_line(root / "values" / "seed_4" / "bits.txt", r"draw_xbits_1_load_q_x0 ",
                 f"draw_xbits_1_load_q_x0 = {value}")
    result = report(root)
    assert result.returncode == 1
    assert "device xbits_1_load_q_x0 has the same draw under seeds 1 and 4" in result.stderr


def test_a_noise_run_that_does_not_repeat_its_draws_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    replace_line(root / "noise" / "seed_2" / "bits.txt", r"draw_xbits_0_cell_x1 ",
                 "draw_xbits_0_cell_x1 = 1.000000000000e-02")
    result = report(root)
    assert result.returncode == 1
    assert "the noise run of seed 2 did not repeat the draws of its values run" in result.stderr


def test_a_calibration_without_a_transition_fails(tmp_path, case):
    case["calibration"]["high"] = [0, 20]
    result = report(runs.write_runs(tmp_path, case))
    assert result.returncode == 1 and "do not resolve the noise" in result.stderr


@pytest.mark.parametrize("high, passes", [([15, 18], True), ([16, 18], False), ([3, 5], True), ([2, 4], False)])
def test_calibration_centre_just_inside_and_past_its_limit(tmp_path, case, high, passes):
    # Two points at -0.1 and +0.1 uA put the centre (a + b) / 2 sigma from
    # the offsets, a and b being the probits of the counts: 0.98 and 1.06.
    case["calibration"]["high"] = high
    result = report(runs.write_runs(tmp_path, case))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "more than the 1 that the check allows" in result.stderr


def test_a_value_against_its_offset_fails(tmp_path, case):
    root = runs.write_runs(tmp_path, case)
    replace_line(root / "values" / "seed_1" / "bits.txt", r"value 0 ", "value 0 -2.5")
    result = report(root)
    assert result.returncode == 1 and "bit 0 of seed 1 reads 1 without a nudge" in result.stderr
