#------------------------------------------------------------------------------
# test_mismatch_checks.py  Model and hand checks of the chain study
#------------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT

REPORT = ROOT / "doc" / "reports" / "mismatch.md"


class Miss(Exception):
    """A check of the study that its own figures do not meet."""


def section(title):
    """Rows of the first table of a numbered section of the mismatch report."""
    text = REPORT.read_text()
    match = re.search(rf"(?ms)^## \d+\. {re.escape(title)}\n(.*?)(?=^## |\Z)", text)
    assert match, f"the mismatch report has no section {title}"
    rows = []
    for line in match.group(1).splitlines():
        if line.startswith("|"):
            rows.append(line)
        elif rows:
            break
    assert len(rows) > 2, f"section {title} of the mismatch report holds no table"
    header = [cell.strip() for cell in rows[0].strip("|").split("|")]
    return [dict(zip(header, (cell.strip() for cell in row.strip("|").split("|")))) for row in rows[2:]]


def test_model_check_covers_two_challenges_on_four_instances():
    rows = section("Second simulation of the model")
    assert len(rows) == 8 and len({row["Seed"] for row in rows}) == 4
    for row in rows:
        assert row["Verdict"] in ("pass", "miss") and row["Decision"] in ("0", "1")
        float(row["Model (ps)"]), float(row["Simulated (ps)"])


def passed(title):
    """Every row of a section's table must pass, or the section's check is a miss."""
    rows = section(title)
    misses = [row for row in rows if row["Verdict"] != "pass"]
    if misses:
        raise Miss(f"{len(misses)} of {len(rows)} rows miss: {misses}")


def test_spread_agrees_with_each_instance_own_prediction():
    rows = section("Hand check of the spread")
    assert len(rows) == 16
    for row in rows:
        spread = float(row["Spread (ps)"])
        assert abs(spread / float(row["Own prediction (ps)"]) - 1) <= 0.10, row


@pytest.mark.parametrize("title", [
    pytest.param("Second simulation of the model", marks=pytest.mark.xfail(
        raises=Miss, strict=True, reason="each straight stage's difference moves by about -0.35 ps per ps of "
                                         "the difference that arrives at it, so the additive model misses 7 of "
                                         "8 full simulations")),
    pytest.param("Hand check of the spread", marks=pytest.mark.xfail(
        raises=Miss, strict=True, reason="3 of 16 instances have a spread outside 30 % of sqrt(16) times the "
                                         "population's per-stage sigma (0.66, 1.30 and 1.32 times)")),
])
def test_every_check_passes(title):
    passed(title)


def test_every_challenge_is_listed():
    rows = section("Challenges")
    assert len(rows) == 1024 and len({row["Challenge"] for row in rows}) == 1024
    assert [row["Challenge"] for row in rows[:3]] == ["ffff", "0000", "8000"]
