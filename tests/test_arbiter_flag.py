#------------------------------------------------------------------------------
# test_arbiter_flag.py  Sense of the response-valid flag at fev_arb_1
#------------------------------------------------------------------------------

"""A response is valid when the captured Q and QN differ. At idle both NAND
nodes are high, so Q = QN = 0, and a resolved race leaves Q and QN apart.
Two fev_dfrtp_1 capture Q and QN on one clock edge after the race."""

import csv
import os
import re
import subprocess

import pytest

from conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
NETLISTS  = (EXTRACTED / "fev_arb_1.spice", EXTRACTED / "fev_dfrtp_1.spice")
RECORDED  = ROOT / "tests" / "cases" / "arbiter_flag" / "captured_tt.csv"
COMBINED  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                         "libs.tech", "combined", "sky130.lib.spice")
VDD = 3.3

# Arrival times (ns) of T and B, none for no launch, the Q, QN expected and
# the flag read from their captured copies.
CASES = {
    "T first":   ({"t": 1.0, "b": 1.1}, (1, 0), "valid"),
    "B first":   ({"t": 1.1, "b": 1.0}, (0, 1), "valid"),
    "no launch": ({}, (0, 0), "unresolved"),
}

# Times (ns) of the reset release, the clock edge and the readings
RELEASE = 0.2
CLOCK   = 2.5
ARBITER = 3.5
CAPTURE = 4.5
STOP    = 5.0


#------------------------------------------------------------------------------
# Flag
#------------------------------------------------------------------------------

def flag(q, qn):
    return "valid" if q != qn else "unresolved"


def logic(levels):
    """Bits of a pair of node voltages, each within 10 % of a rail."""
    for value in levels:
        assert value < 0.1 * VDD or value > 0.9 * VDD, f"{levels} V is not a logic level"
    return tuple(int(value > VDD / 2) for value in levels)


def check_flag(levels, expected, sense=flag):
    bits = logic(levels)
    assert sense(*bits) == expected, f"flag {sense(*bits)} from captured Q, QN = {bits}, expected {expected}"


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

def source(name, arrival):
    if arrival is None:
        return f"v{name} {name} 0 0"
    return f"v{name} {name} 0 pwl(0 0 {arrival:g}n 0 {arrival + 0.1:g}n {VDD})"


def measure(kind, index, first, second, time):
    """Control lines that echo one pair of levels as 'LEVEL kind index first second'."""
    return [f"meas tran {kind}_first{index} find v({first}) at={time:g}n",
            f"meas tran {kind}_second{index} find v({second}) at={time:g}n",
            f'echo "LEVEL {kind} {index} $&{kind}_first{index} $&{kind}_second{index}"']


def simulate(netlists, folder):
    """Levels of every case from one deck, so the models load once."""
    for path in netlists:
        if not path.is_file():
            pytest.fail(f"no extracted netlist {path}; run make extract first")

    lines = ["* fev_arb_1 flag cases", f".lib {COMBINED} tt", ".temp 25"]
    lines += [f".include {path}" for path in netlists]
    lines += [f"vpwr vpwr 0 {VDD}", "vgnd vgnd 0 0",
              f"vclock clock 0 pwl(0 0 {CLOCK:g}n 0 {CLOCK + 0.1:g}n {VDD})",
              f"vreset reset_b 0 pwl(0 0 {RELEASE:g}n 0 {RELEASE + 0.1:g}n {VDD})"]
    control = [".control", "set num_threads=1", f"tran 5p {STOP:g}n"]
    for index, (arrivals, _, _) in enumerate(CASES.values()):
        lines += [source(f"t{index}", arrivals.get("t")), source(f"b{index}", arrivals.get("b")),

                  # Arbiter alone
                  f"x{index} t{index} b{index} q{index} qn{index} vgnd vpwr fev_arb_1",
                  f"cq{index} q{index} 0 5f", f"cqn{index} qn{index} 0 5f",

                  # Arbiter and its two capture flops
                  f"xarbiter{index} t{index} b{index} arbiter_q{index} arbiter_qn{index} vgnd vpwr fev_arb_1",
                  f"xcapture_q{index} clock arbiter_q{index} reset_b captured_q{index} vgnd vpwr fev_dfrtp_1",
                  f"xcapture_qn{index} clock arbiter_qn{index} reset_b captured_qn{index} vgnd vpwr fev_dfrtp_1",
                  f"ccaptured_q{index} captured_q{index} 0 5f", f"ccaptured_qn{index} captured_qn{index} 0 5f"]
        control += measure("arbiter", index, f"q{index}", f"qn{index}", ARBITER)
        control += measure("settled", index, f"arbiter_q{index}", f"arbiter_qn{index}", CLOCK)
        control += measure("reset", index, f"captured_q{index}", f"captured_qn{index}", CLOCK)
        control += measure("captured", index, f"captured_q{index}", f"captured_qn{index}", CAPTURE)

    deck = folder / "flag.sp"
    deck.write_text("\n".join(lines + control + [".endc", ".end"]) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, text=True, capture_output=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=600)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"(?im)^\s*error", output), output[-2000:]

    found = re.findall(r"(?m)^LEVEL (\w+) (\d) (\S+) (\S+)$", output)
    levels = {}
    for kind, index, first, second in found:
        levels.setdefault(kind, {})[list(CASES)[int(index)]] = (float(first), float(second))
    for kind in ("arbiter", "settled", "reset", "captured"):
        assert sorted(levels.get(kind, {})) == sorted(CASES), (kind, output[-2000:])
    assert len(found) == 4 * len(CASES), output[-2000:]
    return levels


@pytest.fixture(scope="module")
def levels(tmp_path_factory):
    return simulate(NETLISTS, tmp_path_factory.mktemp("flag"))


@pytest.fixture(scope="module")
def arbiter(levels):
    return levels["arbiter"]


def recorded():
    """Captured flop levels of an earlier run at tt, by case."""
    with open(RECORDED, newline="") as handle:
        rows = list(csv.DictReader(row for row in handle if not row.startswith("#")))
    assert sorted(row["case"] for row in rows) == sorted(CASES), rows
    return {row["case"]: (float(row["q_volts"]), float(row["qn_volts"])) for row in rows}


#------------------------------------------------------------------------------
# Arbiter alone
#------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_outputs_settle_to_the_expected_levels(arbiter, case):
    levels = tuple(int(value > VDD / 2) for value in arbiter[case])
    assert levels == CASES[case][1]
    assert all(value < 0.1 * VDD or value > 0.9 * VDD for value in arbiter[case])


@pytest.mark.parametrize("case,valid", [("T first", True), ("B first", True), ("no launch", False)])
def test_valid_when_outputs_differ(arbiter, case, valid):
    q, qn = (value > VDD / 2 for value in arbiter[case])
    assert (q != qn) == valid


#------------------------------------------------------------------------------
# Arbiter with capture flops
#------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_race_settles_before_the_clock(levels, case):
    assert logic(levels["settled"][case]) == CASES[case][1]


@pytest.mark.parametrize("case", CASES)
def test_flops_hold_reset_until_the_clock(levels, case):
    assert logic(levels["reset"][case]) == (0, 0)


@pytest.mark.parametrize("case", CASES)
def test_flops_capture_the_arbiter(levels, case):
    assert logic(levels["captured"][case]) == CASES[case][1]


@pytest.mark.parametrize("case", CASES)
def test_flag_from_captured_levels(levels, case):
    check_flag(levels["captured"][case], CASES[case][2])


def test_recorded_levels_agree_with_simulation(levels):
    stored = recorded()
    assert {case: logic(stored[case]) for case in CASES} == \
           {case: logic(levels["captured"][case]) for case in CASES}


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="no extracted netlist"):
        simulate((NETLISTS[0], tmp_path / "fev_dfrtp_1.spice"), tmp_path)


#------------------------------------------------------------------------------
# Flag sense on recorded levels
#------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES)
def test_flag_on_recorded_levels(case):
    check_flag(recorded()[case], CASES[case][2])


# Wrong senses and the cases whose recorded levels expose each one
WRONG_SENSES = {
    "valid when equal":  (lambda q, qn: "valid" if q == qn else "unresolved", {"T first", "B first", "no launch"}),
    "always valid":      (lambda q, qn: "valid", {"no launch"}),
    "never valid":       (lambda q, qn: "unresolved", {"T first", "B first"}),
    "valid when Q high": (lambda q, qn: "valid" if q else "unresolved", {"B first"}),
}


@pytest.mark.parametrize("name", WRONG_SENSES)
def test_wrong_sense_is_refused(name):
    sense, exposing = WRONG_SENSES[name]
    refused = set()
    for case, levels in recorded().items():
        try:
            check_flag(levels, CASES[case][2], sense)
        except AssertionError:
            refused.add(case)
    assert refused == exposing
