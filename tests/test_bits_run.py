#------------------------------------------------------------------------------
# test_bits_run.py  Decks and runs of the bit array study
#------------------------------------------------------------------------------

import math
import re
import subprocess

import pytest

from conftest import ROOT, run_tcl

from test_bits_netlist import built, case  # noqa: F401  (case is a fixture)

RUNNER = ROOT / "checks" / "bits_run.tcl"


@pytest.fixture
def netlist(case):
    built(case)
    return case


def tcl(script):
    result = run_tcl(f"set argv0 test\nsource {{{RUNNER}}}\n{script}")
    assert result.returncode == 0, result.stderr
    return result.stdout


def read_map(netlist):
    return f"set map [fev::bitrun::read_map {{{netlist / 'out' / 'bits.map'}}}]\n"


#------------------------------------------------------------------------------
# Noise amplitude
#------------------------------------------------------------------------------

def test_noise_sigma_matches_a_hand_calculation():
    # 4kTg at 25 C and 295 uS, held for 5 ps: sigma^2 * 2 * 5 ps = 4kTg.
    value = float(tcl("puts [fev::bitrun::noise_sigma [fev::bitrun::mismatch_corner tt_025C_3v30] 295e-6]"))
    hand = math.sqrt(4 * 1.380649e-23 * 298.15 * 295e-6 / (2 * 5e-12))
    assert value == pytest.approx(hand, rel=1e-9)
    assert value == pytest.approx(0.697e-6, rel=1e-3)


def test_mismatch_corner_uses_the_mm_section():
    assert tcl("puts [dict get [fev::bitrun::mismatch_corner tt_025C_3v30] process]").strip() == "tt_mm"


def test_a_wrong_corner_fails():
    result = run_tcl(f"set argv0 test\nsource {{{RUNNER}}}\nfev::bitrun::mismatch_corner nokit_025C_3v30\n")
    assert result.returncode == 1 and "no corner 'nokit_025C_3v30'" in result.stderr


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

def noisy_deck(netlist, nudges="{}"):
    return tcl(read_map(netlist) + f"""
puts [fev::bitrun::noisy_deck [fev::bitrun::mismatch_corner tt_025C_3v30] $map \\
    {{{netlist / 'out' / 'array.spice'}}} /run 7 0.697e-6 {nudges}]
""")


def test_noisy_deck_puts_trrandom_on_both_nodes_of_every_bit(netlist):
    deck = noisy_deck(netlist)
    sources = re.findall(r"(?m)^inoise_(\d)_([ab]) 0 (\S+)\s+trrandom\(2 5p 0 6.97e-07 0\)$", deck)
    assert sources == [("0", "a", "xbits_0_cell.a"), ("0", "b", "xbits_0_cell.b"),
                       ("1", "a", "xbits_1_cell.a"), ("1", "b", "xbits_1_cell.b")]
    assert ".options seed=7" in deck
    assert "inudge" not in deck


def test_noisy_deck_releases_every_time_from_the_operating_point(netlist):
    deck = noisy_deck(netlist)
    assert deck.count("\ntran 5p 1.06e-09\n") == 20
    assert re.search(r"(?m)^veq bit_equalise 0 pwl\(0 3.3 0.2n 3.3 0.25n 0\)$", deck)
    assert len(re.findall(r"(?m)^echo \"release 19 1 \$&read_d\"", deck)) == 1
    assert "let mask = (time ge 0.08e-9) and (time le 0.2e-9)" in deck


def test_calibration_deck_nudges_node_a(netlist):
    deck = noisy_deck(netlist, "{0 -1e-7 1 2.5e-7}")
    assert re.findall(r"(?m)^inudge_(\d) 0 (\S+) dc (\S+)$", deck) == [
        ("0", "xbits_0_cell.a", "-1e-07"), ("1", "xbits_1_cell.a", "2.5e-07")]


def test_values_deck_bisects_every_bit_in_the_bracket(netlist):
    deck = tcl(read_map(netlist) + f"""
puts [fev::bitrun::values_deck [fev::bitrun::mismatch_corner tt_025C_3v30] $map \\
    {{{netlist / 'out' / 'array.spice'}}} /run 3 1]
""")
    # A 20 uA bracket closed to 0.01 uA takes 11 halvings after its two ends.
    assert "while (trial lt 13) and (bad eq 0)" in deck
    assert "let below_1 = -10e-6" in deck and "let above_1 = 10e-6" in deck
    assert "alter @inudge_0[dc] = $&nudge_0" in deck
    assert deck.count("print draw_") == 32


def test_calibration_nudges_step_about_the_offsets(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("offset 0 1e-6 1.01e-6\noffset 1 -2e-6 -1.99e-6\noffset 2 0 1e-8\nend 3\n")
    nudges = tcl(f"puts [fev::bitrun::calibration_nudges {{{path}}}]").split()
    assert [float(value) for value in nudges[1::2]] == pytest.approx([0.945e-6, -1.995e-6, 0.065e-6])


@pytest.mark.parametrize("text, message", [
    ("value 0 1.2\n", "no closing count"),
    ("value 0 1.2\nend 2\n", "closes with end 2 after 1 records"),
    ("value 0 high\nend 1\n", "garbled"),
    ("value 0 1.2\nend 1\nvalue 1 1.0\n", "garbled"),
    ("draw_x0 = \nend 1\n", "garbled"),
])
def test_a_garbled_or_cut_result_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    result = run_tcl(f"set argv0 test\nsource {{{RUNNER}}}\nfev::bitrun::read_results {{{path}}}\n")
    assert result.returncode == 1 and message in result.stderr


#------------------------------------------------------------------------------
# Runs in ngspice
#------------------------------------------------------------------------------

def run(netlist, kind, *extra, count=None):
    out = netlist / f"{kind}_{len(list(netlist.iterdir()))}"
    arguments = [kind, "tt_025C_3v30", str(netlist / "out" / "bits.map"), str(netlist / "out" / "array.spice"),
                 str(out), *extra]
    override = f"set fev::bitrun::noisy {{fall 0.2 window 0.08 count {count}}}\n" if count else ""
    result = run_tcl(f"set argv0 test\nsource {{{RUNNER}}}\n{override}"
                     f"fev::bitrun::main {{{' '.join(arguments)}}}\n")
    assert result.returncode == 0, result.stderr
    return out / "bits.txt"


def draws(text):
    return dict(re.findall(r"(?m)^draw_(\S+) = (\S+)$", text))


def test_a_seed_repeats_its_draws_and_its_noise(netlist):
    setup = run(netlist, "setup")
    assert len(re.findall(r"(?m)^admittance [01] [AB] \S+ \S+$", setup.read_text())) == 4
    first = run(netlist, "noise", "5", str(setup), count=2).read_text()
    again = run(netlist, "noise", "5", str(setup), count=2).read_text()
    other = run(netlist, "noise", "6", str(setup), count=2).read_text()
    assert first == again
    releases = re.findall(r"(?m)^release .*$", first)
    assert len(releases) == 4 and releases != re.findall(r"(?m)^release .*$", other)

    # Every device draws its own threshold, and another seed draws anew
    values = draws(first)
    assert len(values) == 32 and len(set(values.values())) == 32
    assert all(draws(other)[name] != value for name, value in values.items())


def test_bisected_offset_agrees_with_the_release(netlist):
    text = run(netlist, "values", "2", "1").read_text()
    values = dict(re.findall(r"(?m)^value (\d) (\S+)$", text))
    offsets = re.findall(r"(?m)^offset (\d) (\S+) (\S+)$", text)
    assert len(offsets) == 2
    for bit, below, above in offsets:
        assert 0 < float(above) - float(below) <= 0.01e-6
        assert (float(values[bit]) < 0) == (float(below) > 0)
