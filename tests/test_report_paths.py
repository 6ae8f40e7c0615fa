#------------------------------------------------------------------------------
# test_report_paths.py  Paths as the generated reports name them
#------------------------------------------------------------------------------

import os
import re
import subprocess

import pytest

from conftest import ROOT

COMMON = ROOT / "checks" / "common.tcl"
REPORTS = sorted((ROOT / "doc" / "reports").glob("*.md")) + sorted((ROOT / "doc" / "datasheets").glob("*.md"))

# An absolute path begins a word, a code span or a parenthesis
ABSOLUTE = re.compile(r"(?:^|[\s`(\"'])(/[A-Za-z0-9_.-]+/[^\s`)\"']*)")


def display(path, pdk_root="/opt/nokit_root"):
    script = f"source {COMMON}; puts [fev::common::display_path {ROOT} {{{path}}}]"
    environment = dict(os.environ, PDK_ROOT=pdk_root)
    result = subprocess.run(["tclsh"], input=script, text=True, capture_output=True,
                            env=environment, timeout=30)
    assert result.returncode == 0, result.stderr
    return result.stdout.strip()


@pytest.mark.parametrize("path, shown", [
    ("/opt/nokit_root/sky130A/libs.tech/magic/sky130A.tech", "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"),
    (f"{ROOT}/build/block/sta_ss", "build/block/sta_ss"),
    ("build/block/sta_ss", "build/block/sta_ss"),
    ("ss_100C_3v00", "ss_100C_3v00"),
    ("/opt/nokit_rootx/file", "/opt/nokit_rootx/file"),
])
def test_display_path(path, shown):
    assert display(path) == shown


def test_kit_inside_the_project_is_named_from_the_kit():
    assert display(f"{ROOT}/kit/sky130A/x.lef", pdk_root=f"{ROOT}/kit") == "$PDK_ROOT/sky130A/x.lef"


def test_pattern_finds_a_machine_path():
    assert ABSOLUTE.search("from `tclsh x.tcl /work/main/build/a 28`")
    assert ABSOLUTE.search("values of /opt/pdk/sky130A/x.tlef, as")
    assert not ABSOLUTE.search("values of $PDK_ROOT/sky130A/x.tlef and build/a")


@pytest.mark.parametrize("report", REPORTS, ids=[f"{path.parent.name}/{path.name}" for path in REPORTS])
def test_generated_report_names_no_machine_path(report):
    found = [match.group(1) for match in ABSOLUTE.finditer(report.read_text())]
    assert not found, f"{report.name} names {found}"
