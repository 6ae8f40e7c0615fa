#------------------------------------------------------------------------------
# test_user_block.py  A block of the user's own routed on the fevrin platform
#------------------------------------------------------------------------------

import collections
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

from conftest import ROOT
from test_platform import PLATFORM, library_cells, make_variable

CASE      = ROOT / "tests" / "cases" / "user_block"
CONFIG    = CASE / "config.mk"
GDS       = ROOT / "build" / "gds"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

FLOPS     = 9
NUM_CORES = 2
TIMEOUT_S = 900


#------------------------------------------------------------------------------
# Flow run
#------------------------------------------------------------------------------

class Run:
    def __init__(self, folder):
        self.folder  = folder
        self.results = folder / "results"
        self.logs    = folder / "logs"
        self.reports = folder / "reports"
        self.objects = folder / "objects"
        self.log     = folder / "flow.log"


def flow_command(run, target):
    return ["make", "-C", str(FLOW_HOME), "--no-print-directory", "--jobs=1",
            f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={run.folder}", f"RESULTS_DIR={run.results}",
            f"LOG_DIR={run.logs}", f"REPORTS_DIR={run.reports}",
            f"OBJECTS_DIR={run.objects}", f"NUM_CORES={NUM_CORES}", target]


def flow_environment():
    # The flow must not join a make jobserver of pytest's caller. Yosys's abc
    # hangs on a long TMPDIR, so the flow gets /tmp.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["TMPDIR"] = "/tmp"
    return environment


def missing_gds(folder=GDS):
    return sorted(cell for cell in library_cells() if not (folder / f"{cell}.gds").is_file())


@pytest.fixture(scope="module")
def routed(tmp_path_factory):
    missing = missing_gds()
    if missing:
        pytest.fail(f"build/gds lacks {', '.join(missing)}: the platform merges the cells' "
                    f"GDS at stream-out, so `make cells` must run first")

    run = Run(tmp_path_factory.mktemp("user_block"))
    start = time.monotonic()
    with run.log.open("w") as log:
        try:
            result = subprocess.run(flow_command(run, "finish"), stdout=log,
                                    stderr=subprocess.STDOUT, env=flow_environment(),
                                    timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            pytest.fail(f"the flow ran over {TIMEOUT_S} s, log in {run.log}")
    print(f"user_lfsr: flow to finish took {time.monotonic() - start:.0f} s on {NUM_CORES} cores")

    if result.returncode != 0:
        tail = run.log.read_text(errors="replace")[-3000:]
        pytest.fail(f"the flow failed ({result.returncode}):\n{tail}")
    return run


#------------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------------

def drc_violations(report):
    """Violation types in a detailed-route DRC report, one entry each."""
    types = []
    for line in report.read_text().splitlines():
        found = re.match(r"\s*violation type:\s*(.+?)\s*$", line)
        if found:
            types.append(found.group(1))
        elif line.strip() and not re.match(r"\s*(srcs|bbox|congestion information|comment)\b",
                                           line):
            raise ValueError(f"{report.name}: unparsed line {line!r}")
    return types


def route_log_violations(log):
    """Violation count that the detailed router printed last."""
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$",
                        log.read_text(errors="replace"))
    if not counts:
        raise ValueError(f"{log.name}: no violation count")
    return int(counts[-1])


def def_masters(path):
    """Master of every component in a DEF, counted against the section's header."""
    text = path.read_text()
    section = re.search(r"(?ms)^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text)
    if not section:
        raise ValueError(f"{path.name}: no COMPONENTS section")
    masters = re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", section.group(2))
    if len(masters) != int(section.group(1)):
        raise ValueError(f"{path.name}: {len(masters)} components read, "
                         f"header says {section.group(1)}")
    return collections.Counter(masters)


#------------------------------------------------------------------------------
# Tests
#------------------------------------------------------------------------------

def test_drc_reader_counts_each_violation(tmp_path):
    assert drc_violations(CASE / "route_drc_two.rpt") == ["Short", "Metal Spacing"]

    empty = tmp_path / "empty.rpt"
    empty.write_text("")
    assert drc_violations(empty) == []


def test_readers_refuse_what_they_cannot_read(tmp_path):
    report = tmp_path / "odd.rpt"
    report.write_text((CASE / "route_drc_two.rpt").read_text() + "total 2\n")
    with pytest.raises(ValueError, match="unparsed line"):
        drc_violations(report)

    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0180] Post processing.\n")
    with pytest.raises(ValueError, match="no violation count"):
        route_log_violations(log)

    design = tmp_path / "short.def"
    design.write_text("COMPONENTS 2 ;\n- tap_1 fev_tap_1 + PLACED ( 0 0 ) N ;\nEND COMPONENTS\n")
    with pytest.raises(ValueError, match="header says 2"):
        def_masters(design)


def test_missing_gds_is_named(tmp_path):
    (tmp_path / "fev_inv_2.gds").write_bytes(b"")
    assert missing_gds(tmp_path) == sorted(library_cells() - {"fev_inv_2"})


def test_config_finds_the_platform_by_itself():
    result = subprocess.run(["make", "-C", str(FLOW_HOME), "--no-print-directory",
                             f"DESIGN_CONFIG={CONFIG}", "print-PLATFORM_DIR"],
                            text=True, capture_output=True, env=flow_environment(), timeout=120)
    assert result.returncode == 0, result.stderr[-2000:]
    found = re.search(r"(?m)^PLATFORM_DIR: (\S+)$", result.stdout)
    assert found, result.stdout[-2000:]
    assert Path(found.group(1)).resolve() == PLATFORM.resolve()


def test_route_has_no_drc_violation(routed):
    report = routed.reports / "5_route_drc.rpt"
    assert report.is_file(), f"no detailed-route DRC report in {routed.reports}"
    violations = drc_violations(report)
    assert not violations, collections.Counter(violations)

    # The report is empty when the route is clean, so the router's own
    # count in its log is read as well.
    log = routed.logs / "5_2_route.log"
    assert log.is_file(), f"no detailed-route log in {routed.logs}"
    assert route_log_violations(log) == 0


def test_final_views_exist(routed):
    for name in ["6_final.odb", "6_final.def", "6_final.gds"]:
        path = routed.results / name
        assert path.is_file() and path.stat().st_size > 0, f"no {name} in {routed.results}"


def test_block_holds_library_cells_only(routed):
    masters = def_masters(routed.results / "6_final.def")
    dont_use = set(make_variable(PLATFORM / "config.mk", "DONT_USE_CELLS", PLATFORM_DIR=PLATFORM))
    assert dont_use, "the platform names no DONT_USE_CELLS"

    foreign = sorted(name for name in masters if name not in library_cells())
    assert not foreign, foreign
    assert not dont_use & set(masters), sorted(dont_use & set(masters))
    assert masters["fev_dfrtp_1"] == FLOPS, masters
    assert masters["fev_tap_1"] > 0, masters
