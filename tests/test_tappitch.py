#------------------------------------------------------------------------------
# test_tappitch.py  Tap pitch and tapcell distance from the latch-up rules
#------------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import pytest

from conftest import ROOT

CHECK = ROOT / "checks" / "tappitch.tcl"
TEMPLATE = ROOT / "layout" / "template.tcl"
CASES = ROOT / "tests" / "cases" / "tappitch"
TAP = CASES / "tap.mag"
BUILT_TAP = ROOT / "build" / "mag" / "fev_tap_1.mag"


def kit_tech():
    pdk = os.environ["PDK"]
    return pathlib.Path(os.environ["PDK_ROOT"]) / pdk / "libs.tech" / "magic" / f"{pdk}.tech"


def run(tech=None, template=TEMPLATE, tap=TAP):
    return subprocess.run(["tclsh", str(CHECK), str(tech or kit_tech()), str(template), str(tap)],
                          text=True, capture_output=True, cwd=ROOT, timeout=120)


def summary(result):
    assert result.returncode == 0, result.stderr
    found = re.search(r"(?m)^tappitch: pitch (\d+) sites ([\d.]+) um, tapcell distance ([\d.]+) um$",
                      result.stdout)
    assert found, result.stdout
    return int(found.group(1)), float(found.group(2)), float(found.group(3))


def limited_by(result):
    return re.search(r"(?m)^  Pitch \d+ sites, [\d.]+ um, set by (.*)$", result.stdout).group(1)


def assert_fails(result, *words):
    assert result.returncode != 0, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("tappitch: "), lines[0]
    assert "internal error" not in lines[0], lines[0]
    for word in words:
        assert word in lines[0], lines[0]


#------------------------------------------------------------------------------
# Edited copies
#------------------------------------------------------------------------------

def edited_tech(tmp_path, *edits):
    text = kit_tech().read_text()
    for edit in edits:
        text = edit(text)
    path = tmp_path / "edited.tech"
    path.write_text(text)
    return path


def last_grow(reach, value):
    """Set the last grow step of a reach templayer, in nm."""
    def edit(text):
        lines = text.split("\n")
        start = next(index for index, line in enumerate(lines)
                     if re.match(rf"\s*templayer\s+{reach}\s", line))
        end = next(index for index in range(start + 1, len(lines))
                   if re.match(r"\s*templayer\s", lines[index]))
        last = max(index for index in range(start, end) if re.match(r"\s*grow\s", lines[index]))
        lines[last] = f" grow {value}"
        return "\n".join(lines)
    return edit


def replace(old, new):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)
    return edit


# Reach from the contact centre = 0.085 um + every grow step. The kit's
# last steps are 945 nm (LU.3) and 635 nm (LU.2), for 15.000 um.
def ntap_reach(um):
    return last_grow("ntap_reach", 945 + round((um - 15.0) * 1000))


def ptap_reach(um):
    return last_grow("ptap_reach", 635 + round((um - 15.0) * 1000))


#------------------------------------------------------------------------------
# Pitch
#------------------------------------------------------------------------------

def test_kit_pitch():
    result = run()
    assert summary(result)[:2] == (62, 29.76)
    assert limited_by(result) == "LU.3 and LU.2"
    assert "63 sites leave x 15.480 to 15.720 um of the span out of reach" in result.stdout


def test_built_tap():
    assert BUILT_TAP.is_file(), "build the cells first (make cells)"
    assert summary(run(tap=BUILT_TAP))[:2] == (62, 29.76)


# Contacts 2 x reach apart at most, on the 0.48 um site grid.
@pytest.mark.parametrize("reach, sites", [(14.880, 62), (14.875, 61), (15.120, 63), (15.115, 62)])
def test_steps(tmp_path, reach, sites):
    tech = edited_tech(tmp_path, ntap_reach(reach), ptap_reach(reach))
    assert summary(run(tech))[0] == sites


def test_lu3_tighter(tmp_path):
    result = run(edited_tech(tmp_path, ntap_reach(14.875)))
    assert summary(result)[0] == 61
    assert limited_by(result) == "LU.3"


def test_lu2_tighter(tmp_path):
    result = run(edited_tech(tmp_path, ptap_reach(14.875)))
    assert summary(result)[0] == 61
    assert limited_by(result) == "LU.2"


def test_lu2_wider_is_ignored(tmp_path):
    result = run(edited_tech(tmp_path, ptap_reach(15.5)))
    assert summary(result)[0] == 62
    assert limited_by(result) == "LU.3"


#------------------------------------------------------------------------------
# tapcell distance
#------------------------------------------------------------------------------

# At 29.28 um the first and last rows get a tap every floor(29.28 / 0.96) =
# 30 tap widths (28.80 um), the other rows every floor(58.56 / 0.96) = 61
# (58.56 um), from 29.28 um in even rows and 58.56 um in odd rows, so a
# shared well has a contact every 29.28 um. At a row end the last tap can
# stand up to one tap width less one site (0.48 um) further from the end
# cap: 29.76 um, the pitch. At 29.76 um the same gives 29.76 + 0.48 = 30.24 um.
def test_distance_by_hand():
    result = run()
    assert summary(result)[2] == 29.28
    assert re.search(r"First and last rows\s+28\.800 um", result.stdout)
    assert re.search(r"Other rows\s+58\.560 um", result.stdout)
    assert re.search(r"Widest contact gap\s+29\.760 um", result.stdout)
    assert re.search(r"Next distance\s+29\.760 um gives 30\.240 um", result.stdout)


def test_distance_follows_pitch(tmp_path):
    tech = edited_tech(tmp_path, ntap_reach(14.875), ptap_reach(14.875))
    pitch, pitch_um, distance = summary(run(tech))
    assert (pitch, distance) == (61, 28.80)


#------------------------------------------------------------------------------
# Missing and garbled inputs
#------------------------------------------------------------------------------

def test_missing_tech(tmp_path):
    assert_fails(run(tmp_path / "none.tech"), "no tech file")


def test_missing_rule(tmp_path):
    tech = edited_tech(tmp_path, replace("(LU.3)", "(LU.9)"))
    assert_fails(run(tech), "0 cifmaxwidth rules for LU.3")


def test_garbled_grow(tmp_path):
    assert_fails(run(edited_tech(tmp_path, last_grow("ntap_reach", "9x5"))), "not a positive distance")


def test_unknown_reach_step(tmp_path):
    assert_fails(run(edited_tech(tmp_path, last_grow("ptap_reach", "635\n shrink 10"))), "shrink")


def test_missing_template_value(tmp_path):
    template = tmp_path / "template.tcl"
    template.write_text(TEMPLATE.read_text().replace("variable keepout_diff", "variable keepout_other"))
    assert_fails(run(template=template), "keepout_diff")


def test_garbled_template_value(tmp_path):
    template = tmp_path / "template.tcl"
    template.write_text(re.sub(r"variable site_width\s+0\.48", "variable site_width 0.4.8",
                               TEMPLATE.read_text()))
    assert_fails(run(template=template), "site_width")


def test_tap_without_contact(tmp_path):
    tap = tmp_path / "tap.mag"
    tap.write_text(TAP.read_text().replace("<< mvnsubdiffcont >>", "<< mvnsubdiff >>"))
    assert_fails(run(tap=tap), "LU.3")


def test_tap_without_box(tmp_path):
    tap = tmp_path / "tap.mag"
    tap.write_text(TAP.read_text().replace("string FIXED_BBOX 0 0 192 814\n", ""))
    assert_fails(run(tap=tap), "FIXED_BBOX")


def test_garbled_rect(tmp_path):
    tap = tmp_path / "tap.mag"
    tap.write_text(TAP.read_text().replace("rect 79 671 113 705", "rect 79 671 113"))
    assert_fails(run(tap=tap), "not a rectangle")


def test_tap_off_site(tmp_path):
    tap = tmp_path / "tap.mag"
    tap.write_text(TAP.read_text().replace("FIXED_BBOX 0 0 192 814", "FIXED_BBOX 0 0 200 814"))
    assert_fails(run(tap=tap), "whole number")
