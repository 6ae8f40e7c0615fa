#------------------------------------------------------------------------------
# test_bench_picks.py  Worst-of picks of the balance and skew benches
#------------------------------------------------------------------------------

import functools
import math
import os
import re
import subprocess
import tempfile

import pytest

from conftest import ROOT

BALANCE  = ROOT / "benches" / "balance.sp"
SKEW     = ROOT / "benches" / "skew.sp"
STANDINS = ROOT / "tests" / "cases" / "bench_picks" / "standins.spice"
CELLS    = ("fev_inv_1", "fev_inv_2", "fev_buf_4", "fev_nand2_1", "fev_pufsw_1", "fev_dfrtp_1")
SKEWS    = ("c0_rise", "c0_fall", "c1_rise", "c1_fall")
MARGIN   = 1.02   # worst over runner-up, so the order of the arcs matters

# Stand-in time constants in ps, every edge alike unless a case changes it
BASE = {
    "inv_pin":     20, "inv_rise":    30, "inv_fall":    30,
    "nand_pin_a":  20, "nand_pin_en": 20, "nand_rise":   30, "nand_fall":  30, "nand_stuck": 0,
    "sw_pin_it":   20, "sw_pin_ib":   20, "sw_pin_c":    20, "sw_ib_lag":   0,
    "sw_ot_rise":  30, "sw_ot_fall":  30, "sw_ob_rise":  30, "sw_ob_fall": 30, "sw_ob_stuck": 0,
    "ff_pin":      20, "ff_rise":     30, "ff_fall":     30, "ff_stuck":   0, "ff_clock_dead": 0,
}


#------------------------------------------------------------------------------
# Deck runs
#------------------------------------------------------------------------------

@functools.cache
def simulate(deck, changes):
    """Output of ngspice on the deck text as it stands, with the stand-ins in place of the cells."""
    values = {**BASE, **dict(changes)}
    header = "\n".join([
        f"* {deck.name} on stand-in cells",
        ".param vdd=3.3",
        ".param " + " ".join(f"{name}={value}" for name, value in values.items()),
        f'.include "{STANDINS}"',
    ])
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(header + "\n" + deck.read_text())
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, text=True, capture_output=True,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-3000:]
    assert not re.search(r"(?im)^\s*error", output), output[-3000:]
    return output


def figures(output):
    """Every 'name = value' line, each value a finite number."""
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)\s*$", output))
    for name, value in printed.items():
        try:
            number = float(value)
        except ValueError:
            raise AssertionError(f"{name} = {value} is not a number") from None
        assert math.isfinite(number), f"{name} = {value}"
    return {name: float(value) for name, value in printed.items()}


def deck_arcs(cell):
    """Arcs of a cell in the order of the balance deck's list."""
    found = re.search(r"(?ms)^set arcs\s*=\s*\((.*?)\)", BALANCE.read_text())
    assert found, f"no arc list in {BALANCE}"
    words = re.sub(r"(?m)^\+", " ", found.group(1)).split()
    return [arc for owner, arc in zip(words[0::2], words[1::2]) if owner == cell]


def ratio(rise, fall):
    return max(rise, fall) / min(rise, fall)


#------------------------------------------------------------------------------
# Balance
#------------------------------------------------------------------------------

# Worst arc of fev_nand2_1 and fev_pufsw_1 at the front or back of the deck's
# list, with rise or fall the slower edge. A short pin lag keeps an arc's
# ratio high, and sw_ib_lag keeps each fev_pufsw_1 arc with IB low ahead of
# its twin with IB high.
BALANCE_CASES = {
    "rise_first": ("first", "rise", {
        "inv_rise":   90,  "inv_fall":    30,
        "nand_pin_a": 20,  "nand_pin_en": 150, "nand_rise": 150, "nand_fall": 50,
        "sw_pin_it":  20,  "sw_pin_ib":   200, "sw_pin_c":  200, "sw_ib_lag": 1,
        "sw_ot_rise": 150, "sw_ot_fall":  50,
        "ff_rise":    90,  "ff_fall":     30}),
    "fall_first": ("first", "fall", {
        "inv_rise":   30,  "inv_fall":    90,
        "nand_pin_a": 20,  "nand_pin_en": 150, "nand_rise": 50,  "nand_fall": 150,
        "sw_pin_it":  20,  "sw_pin_ib":   200, "sw_pin_c":  200, "sw_ib_lag": 1,
        "sw_ot_rise": 50,  "sw_ot_fall":  150,
        "ff_rise":    30,  "ff_fall":     90}),
    "rise_last": ("last", "rise", {
        "inv_rise":   90,  "inv_fall":    30,
        "nand_pin_a": 150, "nand_pin_en": 20,  "nand_rise": 150, "nand_fall": 50,
        "sw_pin_it":  200, "sw_pin_ib":   200, "sw_pin_c":  20,  "sw_ib_lag": 1,
        "sw_ob_rise": 150, "sw_ob_fall":  50,
        "ff_rise":    90,  "ff_fall":     30}),
    "fall_last": ("last", "fall", {
        "inv_rise":   30,  "inv_fall":    90,
        "nand_pin_a": 150, "nand_pin_en": 20,  "nand_rise": 50,  "nand_fall": 150,
        "sw_pin_it":  200, "sw_pin_ib":   200, "sw_pin_c":  20,  "sw_ib_lag": 1,
        "sw_ob_rise": 50,  "sw_ob_fall":  150,
        "ff_rise":    30,  "ff_fall":     90}),
}


@pytest.mark.parametrize("case", BALANCE_CASES)
def test_imbalance_is_worst_arc(case):
    place, slower, changes = BALANCE_CASES[case]
    printed = figures(simulate(BALANCE, tuple(changes.items())))

    for cell in CELLS:
        arcs = deck_arcs(cell)
        assert arcs, f"{cell} has no arcs in {BALANCE}"
        delays = {arc: (printed[f"{cell}_{arc}_rise_ps"], printed[f"{cell}_{arc}_fall_ps"]) for arc in arcs}
        ratios = [ratio(*delays[arc]) for arc in arcs]
        assert printed[f"{cell}_imbalance"] == pytest.approx(max(ratios), rel=1e-4), (cell, delays)

        # Worst arc where the case puts it, and clear of the rest
        worst = ratios.index(max(ratios))
        rise, fall = delays[arcs[worst]]
        assert (rise > fall) == (slower == "rise"), (cell, arcs[worst], rise, fall)
        if len(arcs) > 1:
            assert worst == (0 if place == "first" else len(arcs) - 1), (cell, arcs[worst], ratios)
            assert max(ratios) > MARGIN * sorted(ratios)[-2], (cell, ratios)


@pytest.mark.parametrize("cell, changes", [
    ("fev_nand2_1", {"nand_stuck": 1}),
    ("fev_pufsw_1", {"sw_ob_stuck": 1}),
    ("fev_dfrtp_1", {"ff_stuck": 1}),
    ("fev_dfrtp_1", {"ff_clock_dead": 1}),
], ids=["fev_nand2_1", "fev_pufsw_1", "fev_dfrtp_1_stuck_high", "fev_dfrtp_1_clock_dead"])
def test_stuck_output_gives_no_imbalance(cell, changes):
    output = simulate(BALANCE, tuple(changes.items()))
    printed = figures(output)
    assert f"{cell}_imbalance" not in printed
    assert f"balance: {cell} " in output
    for other in CELLS:
        if other != cell:
            assert f"{other}_imbalance" in printed, other


# Clock to Q of the flop with one edge three times slower than the other.
# Each edge adds about ln 2 times its time constant to its delay, so the two
# delays differ by about ln 2 times 60 ps whichever edge is slower.
FLOP_CASES = {
    "rise_slower": ("rise", {"ff_rise": 90, "ff_fall": 30}),
    "fall_slower": ("fall", {"ff_rise": 30, "ff_fall": 90}),
}


def flop_delays(case):
    printed = figures(simulate(BALANCE, tuple(FLOP_CASES[case][1].items())))
    assert deck_arcs("fev_dfrtp_1") == ["clk_q"]
    return (printed["fev_dfrtp_1_clk_q_rise_ps"], printed["fev_dfrtp_1_clk_q_fall_ps"],
            printed["fev_dfrtp_1_imbalance"])


@pytest.mark.parametrize("case", FLOP_CASES)
def test_flop_imbalance_is_slower_over_faster(case):
    slower, _ = FLOP_CASES[case]
    rise, fall, imbalance = flop_delays(case)
    assert (rise > fall) == (slower == "rise"), (rise, fall)
    assert imbalance == pytest.approx(max(rise, fall) / min(rise, fall), rel=1e-4), (rise, fall)
    assert imbalance > 1.5, (rise, fall)
    assert abs(rise - fall) == pytest.approx(math.log(2) * 60, rel=0.05), (rise, fall)


def test_flop_imbalance_ignores_which_edge_is_slower():
    rise_slower = flop_delays("rise_slower")
    fall_slower = flop_delays("fall_slower")
    assert rise_slower[2] == pytest.approx(fall_slower[2], rel=0.01), (rise_slower, fall_slower)


#------------------------------------------------------------------------------
# Skew
#------------------------------------------------------------------------------

# Skew of case c0 is (IT pin - IB pin) + (OT edge - OB edge) and that of c1
# is (IT pin - IB pin) - (OT edge - OB edge), so a slow OT rise puts the
# largest skew first (c0 rise) and a slow OT or OB fall puts it last (c1
# fall). Each case has a mirror with IT and IB, and OT and OB, swapped.
SKEW_CASES = {
    "first_positive": ("c0_rise", +1, {"sw_pin_it": 100, "sw_pin_ib": 60,  "sw_ot_rise": 120, "sw_ob_rise": 60}),
    "first_negative": ("c0_rise", -1, {"sw_pin_it": 60,  "sw_pin_ib": 100, "sw_ot_rise": 60,  "sw_ob_rise": 120}),
    "last_positive":  ("c1_fall", +1, {"sw_pin_it": 100, "sw_pin_ib": 60,  "sw_ot_fall": 60,  "sw_ob_fall": 120}),
    "last_negative":  ("c1_fall", -1, {"sw_pin_it": 60,  "sw_pin_ib": 100, "sw_ot_fall": 120, "sw_ob_fall": 60}),
}
MIRRORS = [("first_positive", "first_negative"), ("last_positive", "last_negative")]


def skews(case):
    changes = SKEW_CASES[case][2]
    printed = figures(simulate(SKEW, tuple(changes.items())))
    signed = {name: printed[f"fev_pufsw_1_skew_{name}_ps"] for name in SKEWS}
    return signed, printed["fev_pufsw_1_skew_abs_ps"]


@pytest.mark.parametrize("case", SKEW_CASES)
def test_skew_is_largest_magnitude(case):
    place, sign, _ = SKEW_CASES[case]
    signed, largest = skews(case)
    sizes = sorted(abs(value) for value in signed.values())
    assert largest == pytest.approx(sizes[-1], rel=1e-4), signed

    # Largest skew where the case puts it, with the case's sign
    assert abs(signed[place]) == sizes[-1], signed
    assert math.copysign(1, signed[place]) == sign, signed
    assert sizes[-1] > MARGIN * sizes[-2], signed


@pytest.mark.parametrize("first, second", MIRRORS)
def test_mirrored_paths_give_same_skew(first, second):
    first_signed, first_largest = skews(first)
    second_signed, second_largest = skews(second)
    assert first_largest == pytest.approx(second_largest, abs=0.01), (first_signed, second_signed)


def test_stuck_output_gives_no_skew():
    output = simulate(SKEW, (("sw_ob_stuck", 1),))
    printed = figures(output)
    assert not [name for name in printed if name.startswith("fev_pufsw_1_skew")], printed
    assert "skew: case" in output
