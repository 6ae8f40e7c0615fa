#------------------------------------------------------------------------------
# conftest.py  Shared helpers for the Fevrin tests
#------------------------------------------------------------------------------

import math
import os
import pathlib
import re
import subprocess
import tempfile

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout"


def run_tcl(script, cwd=None, env=None):
    """Run a Tcl script text in tclsh, from a file so that an error exits 1."""
    with tempfile.NamedTemporaryFile("w", suffix=".tcl") as handle:
        handle.write(script)
        handle.flush()
        return subprocess.run(["tclsh", handle.name], text=True, capture_output=True,
                              cwd=cwd or ROOT, env=env, timeout=60)


def sourced(script):
    """Runners of Tcl bodies with a script's procedures loaded: the result, the output of a
    body that must pass, and a check that a body fails with a message."""
    def tcl(body):
        return run_tcl(f"set argv0 test\nsource {{{script}}}\n{body}\n")

    def ok(body):
        result = tcl(body)
        assert result.returncode == 0, result.stderr
        return result.stdout

    def fails(body, pattern):
        result = tcl(body)
        assert result.returncode != 0, result.stdout
        assert re.search(pattern, result.stderr), result.stderr

    return tcl, ok, fails

def bench_figures(output, bench, corner, names, positive=False):
    """Named figures of one bench and corner in the summary that signoff sim prints."""
    lines = re.findall(rf"(?m)^{bench} {corner}(?: \w+=\S+)*: (.*)$", output)
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} summary lines of the {bench} bench in:\n{output[-2000:]}")
    printed = dict(re.findall(r"(\w+)=([^,\s]+)", lines[0]))
    values = {}
    for name in names:
        if name not in printed:
            raise ValueError(f"the {bench} bench printed no {name}: {lines[0][:300]}")
        try:
            values[name] = float(printed[name])
        except ValueError:
            raise ValueError(f"the {bench} bench printed {name} = {printed[name]}") from None
        if not math.isfinite(values[name]) or (positive and values[name] <= 0):
            raise ValueError(f"the {bench} bench printed {name} = {printed[name]}")
    return values


def magicrc():
    pdk_root = os.environ["PDK_ROOT"]
    pdk = os.environ["PDK"]
    return pathlib.Path(pdk_root) / pdk / "libs.tech" / "magic" / f"{pdk}.magicrc"


def run_magic(script, tmp_path):
    """Run a Tcl script in batch Magic with the kit's rc file."""
    path = tmp_path / "script.tcl"
    path.write_text(script + "\nquit -noprompt\n")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(path)],
                          text=True, capture_output=True, cwd=tmp_path, timeout=120)


def template_values(template=LAYOUT / "template.tcl"):
    """Every fev:: variable of a template file, as floats where they are numbers."""
    result = run_tcl(f"""
source {{{template}}}
foreach name [lsort [info vars ::fev::*]] {{
    puts "[namespace tail $name] [set $name]"
}}
""")
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" ")
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = value
    return values


@pytest.fixture(scope="session")
def template():
    return template_values()
