#------------------------------------------------------------------------------
# test_stage_nets.py  Mirror comparison of routed PUF stage nets
#------------------------------------------------------------------------------

import importlib.util
import subprocess
import sys

import pytest

from conftest import ROOT

CASES = ROOT / "tests" / "cases" / "stage_nets"
SCRIPT = ROOT / "block" / "fev_shuttle" / "stage_nets.py"

spec = importlib.util.spec_from_file_location("stage_nets", SCRIPT)
stage_nets = importlib.util.module_from_spec(spec)
spec.loader.exec_module(stage_nets)

LEF = (CASES / "switch.lef").read_text()


def rows(name, count=2):
    return stage_nets.stage_rows((CASES / f"{name}_def.txt").read_text(), LEF, count)


def test_mirrored_pairs_match():
    result = rows("mirrored")
    assert [row["unmatched"] for row in result] == [0.0, 0.0]
    assert result[0]["top_met2_x"] == [-4.32]
    assert result[0]["top_met2"] == pytest.approx(4.07)
    assert result[1]["top_met1"] == pytest.approx(0.96)


def test_one_pitch_jog_is_unmatched():
    result = rows("jog")
    assert result[0]["unmatched"] == 0.0
    assert result[1]["unmatched"] == pytest.approx(0.37)
    assert result[1]["bottom_met1"] == pytest.approx(0.96 + 0.37)


def test_challenge_net_beside_stage_pair():
    units, components, nets = stage_nets.read_def((CASES / "crossed_def.txt").read_text())
    wires, vias = nets[r"chain\[0\].cross"]
    assert [via[0] for via in vias] == ["L1M1_PR", "M1M2_PR", "M2M3_PR", "M2M3_PR",
                                        "M1M2_PR", "L1M1_PR"]
    assert ("met3", -1200, 1850, 5040, 1850) in wires
    assert ("met3", 5040, 1850, 11280, 1850) in wires
    assert ("met2", 5040, 1850, 5040, 1665) in wires
    assert "VGND" not in nets
    result = rows("crossed", 1)
    assert result[0]["unmatched"] == 0.0
    assert result[0]["top_vias"] == result[0]["bottom_vias"] == 4


def test_garbled_point_fails():
    with pytest.raises(stage_nets.DefError, match="garbled point"):
        rows("garbled")


def test_unrouted_net_fails():
    with pytest.raises(stage_nets.DefError, match="not routed"):
        rows("unrouted")


def test_missing_net_fails():
    with pytest.raises(stage_nets.DefError, match=r"top\[3\]"):
        rows("mirrored", 3)


def test_missing_file_fails():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "absent_def.txt"),
                             str(CASES / "switch.lef")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "stage_nets.py" in result.stderr
