#------------------------------------------------------------------------------
# test_bench_arbiter_step.py  Arbiter bias against a halved time step
#------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, bench_figures

DECK   = ROOT / "benches" / "arbiter.sp"
CORNER = "tt_025C_3v30"
LIMIT  = 0.05   # ps
NAMES  = ("fev_arb_1_bias_ps", "fev_arb_1_bias_step_ps")


def deck_step():
    found = re.findall(r"(?m)^\.param\s+step_ps\s*=\s*(\S+)\s*$", DECK.read_text())
    assert len(found) == 1, f"{DECK} sets step_ps {len(found)} times"
    return float(found[0])


def figures(output, names=NAMES):
    return bench_figures(output, "arbiter", CORNER, names)


def step_change_within(first, second):
    return abs(first - second) < LIMIT


def run_bench(*extra):
    result = subprocess.run(["signoff", "sim", "signoff/fevrin.toml", "arbiter", "--corner", CORNER, *extra],
                            cwd=ROOT, text=True, capture_output=True, timeout=900)
    return figures(result.stdout + result.stderr)


@pytest.fixture(scope="module")
def runs():
    step = deck_step()
    return step, run_bench(), run_bench("--at", f"step_ps={step / 2:g}")


#------------------------------------------------------------------------------
# Bench
#------------------------------------------------------------------------------

def test_halved_step_moves_bias_little(runs):
    step, plain, halved = runs
    assert plain["fev_arb_1_bias_step_ps"] == pytest.approx(step)
    assert halved["fev_arb_1_bias_step_ps"] == pytest.approx(step / 2)
    assert step_change_within(plain["fev_arb_1_bias_ps"], halved["fev_arb_1_bias_ps"]), runs


#------------------------------------------------------------------------------
# Comparison and reader
#------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, within", [
    (0.300, 0.251, True),
    (0.251, 0.300, True),
    (0.300, 0.249, False),
    (0.249, 0.300, False),
    (-0.02, 0.031, False),
])
def test_step_change_bound(first, second, within):
    assert step_change_within(first, second) is within


def test_reads_summary():
    output = (f"arbiter {CORNER} step_ps=0.5: fev_arb_1_bias_ps=-0.0030518, "
              "fev_arb_1_bias_abs_ps=0.0030518, fev_arb_1_bias_step_ps=0.5\n")
    assert figures(output) == {"fev_arb_1_bias_ps": -0.0030518, "fev_arb_1_bias_step_ps": 0.5}


@pytest.mark.parametrize("output", [
    "",
    f"arbiter {CORNER}: no line 'name = number' was printed\n",
    f"arbiter {CORNER}: ngspice: Error: no such vector q; see run.log\n",
    f"arbiter {CORNER}: fev_arb_1_bias_abs_ps=0.0030518, fev_arb_1_bias_step_ps=1\n",
    f"arbiter {CORNER}: fev_arb_1_bias_ps=none, fev_arb_1_bias_step_ps=1\n",
    f"arbiter {CORNER}: fev_arb_1_bias_ps=nan, fev_arb_1_bias_step_ps=1\n",
    f"arbiter {CORNER}: fev_arb_1_bias_ps=1\narbiter {CORNER}: fev_arb_1_bias_ps=2\n",
])
def test_missing_or_garbled_output_fails(output):
    with pytest.raises(ValueError):
        figures(output)
