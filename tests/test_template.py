#------------------------------------------------------------------------------
# test_template.py  Template numbers and their rule check
#------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import LAYOUT, ROOT


def sites_of(cell_source):
    match = re.search(r"^fev::start_cell\s+(\S+)\s+(\S+)", cell_source.read_text(), re.M)
    assert match, f"{cell_source.name} has no fev::start_cell line"
    return match.group(1), match.group(2)


def test_row_is_eleven_met1_pitches(template):
    assert template["row_height"] == pytest.approx(11 * template["met1_pitch"])


def test_nwell_edge_keeps_hv_spacing_across_rail(template):
    assert template["nwell_bottom"] >= 1.00


def test_ptap_keepout(template):
    assert template["keepout_ptap"] >= 0.22


@pytest.mark.parametrize("source", sorted((LAYOUT / "cells").glob("*.tcl")), ids=lambda p: p.stem)
def test_cell_width_is_whole_sites(source):
    name, sites = sites_of(source)
    assert name == source.stem
    assert sites.isdigit() and int(sites) >= 1


def check_copy(tmp_path, replacements):
    """Run the template check on a copy with some values replaced."""
    text = (LAYOUT / "template.tcl").read_text()
    for name, value in replacements.items():
        text, count = re.subn(rf"(variable {name}\s+)\S+", rf"\g<1>{value}", text)
        assert count == 1, name
    copy = tmp_path / "template.tcl"
    copy.write_text(text)
    return subprocess.run(["tclsh", str(LAYOUT / "check_template.tcl"), str(copy)],
                          text=True, capture_output=True, cwd=ROOT)


def test_check_passes_the_template(tmp_path):
    result = check_copy(tmp_path, {})
    assert result.returncode == 0, result.stderr


# Each edge moved 5 nm past its rule, and the rule the check must name.
PAST_LIMIT = [
    ({"nwell_bottom": 0.995}, "nwell_bottom"),
    ({"keepout_ptap": 0.215}, "keepout_ptap"),
    ({"row_height": 4.075}, "row_height"),
    ({"hvntm_bottom": 0.565}, "ptap_to_hvntm"),
    ({"ndiff_bottom": 0.75}, "hvntm_over_ndiff_bottom"),
    ({"hvntm_top": 1.585}, "hvntm_over_ndiff_top"),
    ({"ndiff_top": 1.41}, "ndiff_to_nwell"),
    ({"pdiff_bottom": 2.07}, "nwell_over_pdiff"),
    ({"implant_edge": 1.525}, "nsdm_over_ndiff"),
    ({"implant_edge": 1.955}, "psdm_over_pdiff"),
    ({"pdiff_top": 3.80}, "pdiff_li1_to_vpwr_rail"),
    ({"nwell_top_ext": 0.05}, "nwell_over_pdiff_top"),
    ({"ntap_top": 3.80}, "nwell_over_ntap_top"),
    ({"psdm_strip_top": 0.505}, "psdm_strip_over_ptap"),
    ({"psdm_strip_top": 0.635}, "nsdm_strip_to_ndiff"),
    ({"nsdm_island_top": 3.685}, "nsdm_island_over_ntap_top"),
    ({"nsdm_island_top": 3.695}, "psdm_top_strip_width"),
    ({"ptap_bottom": 0.13}, "tap_to_tap_across_rail"),
    ({"nwell_side_ext": 0.175}, "nwell_over_pdiff_side"),
    ({"keepout_diff": 0.145}, "diff_spacing_side"),
    ({"keepout_poly": 0.10}, "poly_spacing_side"),
    ({"keepout_li1": 0.08}, "li1_spacing_side"),
    ({"keepout_met": 0.065}, "met_spacing_side"),
    ({"nwell_side_ext": 0.175}, "nwell_width_one_site"),
    ({"site_width": 0.235}, "hvi_width_one_site"),
    ({"site_width": 0.375}, "implant_width_one_site"),
    ({"hvntm_side_ext": 0.105}, "hvntm_width_one_site"),
]


@pytest.mark.parametrize("replacements,rule", PAST_LIMIT, ids=[rule for _, rule in PAST_LIMIT])
def test_check_refuses_edge_past_rule(tmp_path, replacements, rule):
    result = check_copy(tmp_path, replacements)
    assert result.returncode == 1
    assert rule in result.stderr


def test_check_refuses_missing_template(tmp_path):
    result = subprocess.run(["tclsh", str(LAYOUT / "check_template.tcl"), str(tmp_path / "none.tcl")],
                            text=True, capture_output=True)
    assert result.returncode == 1
    assert "no such file" in result.stderr


def test_check_refuses_garbled_value(tmp_path):
    result = check_copy(tmp_path, {"ndiff_top": "one"})
    assert result.returncode == 1
    assert "ndiff_top" in result.stderr
