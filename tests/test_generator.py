#------------------------------------------------------------------------------
# test_generator.py  Device limits and kit checks of the generator
#------------------------------------------------------------------------------

import os
import re
import subprocess

import klayout.db as db
import pytest

from conftest import LAYOUT, ROOT, run_magic, run_tcl

SOURCES = f"""
source {{{LAYOUT / "template.tcl"}}}
source {{{LAYOUT / "generator.tcl"}}}
"""


def check_size(kind, width, length):
    return run_tcl(SOURCES + f"fev::check_size {kind} {width} {length}\n")


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_minimum_sizes_accepted(kind):
    result = check_size(kind, 0.42, 0.50)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("width,length,name", [(0.41, 0.50, "W"), (0.42, 0.49, "L")])
def test_size_below_minimum_refused(kind, width, length, name):
    result = check_size(kind, width, length)
    assert result.returncode != 0
    assert f"{kind} {name} = " in result.stderr and "below" in result.stderr


@pytest.mark.parametrize("kind,width,length,text", [
    ("nfet", "wide", 0.5, "not a number"),
    ("nfet", 0.42, "", "not a number"),
    ("nfet_01v8", 0.42, 0.5, "not one of"),
])
def test_garbled_device_refused(kind, width, length, text):
    result = check_size(kind, f"{{{width}}}", f"{{{length}}}")
    assert result.returncode != 0
    assert text in result.stderr


def test_fractional_site_count_refused():
    result = run_tcl(SOURCES + "fev::start_cell fev_bad_1 2.5\n")
    assert result.returncode != 0
    assert "whole number of sites" in result.stderr


def test_small_device_never_reaches_gencell(tmp_path):
    """mos_check would raise a small device silently, so the refusal must come first."""
    result = run_magic(SOURCES + """
set ::env(PDK) [tech name]
fev::start_cell fev_probe_1 4
proc gencells {} {llength [lsearch -all [cellname list allcells] sky130_fd_pr__*]}
foreach {type width length} {nfet 0.41 0.5 pfet 0.42 0.49 nfet 0.42 0.5 pfet 0.42 0.5} {
    set refused [catch {fev::device $type 1.0 2.0 $width $length} message]
    puts "RESULT $type $width $length refused=$refused gencells=[gencells]"
}
""", tmp_path)
    lines = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("RESULT")]
    assert lines == [
        ["nfet", "0.41", "0.5", "refused=1", "gencells=0"],
        ["pfet", "0.42", "0.49", "refused=1", "gencells=0"],
        ["nfet", "0.42", "0.5", "refused=0", "gencells=1"],
        ["pfet", "0.42", "0.5", "refused=0", "gencells=2"],
    ], result.stdout + result.stderr


def build(tmp_path, **overrides):
    env = dict(os.environ, **overrides)
    return subprocess.run(["tclsh", str(LAYOUT / "build_cell.tcl"), "fev_inv_2", str(tmp_path)],
                          text=True, capture_output=True, cwd=ROOT, env=env, timeout=120)


def test_unknown_kit_name_fails_clearly(tmp_path):
    result = build(tmp_path, PDK="nokit")
    assert result.returncode == 1
    assert "nokit" in result.stderr and "check PDK_ROOT and PDK" in result.stderr


def test_missing_tech_file_fails_clearly(tmp_path):
    kit = tmp_path / "kit"
    techdir = kit / os.environ["PDK"] / "libs.tech" / "magic"
    techdir.mkdir(parents=True)
    (techdir / f"{os.environ['PDK']}.magicrc").write_text("")
    result = build(tmp_path / "out", PDK_ROOT=str(kit))
    assert result.returncode == 1
    assert f"{os.environ['PDK']}.tech" in result.stderr


def test_missing_cell_source_fails(tmp_path):
    result = subprocess.run(["tclsh", str(LAYOUT / "build_cell.tcl"), "fev_none_1", str(tmp_path)],
                            text=True, capture_output=True, cwd=ROOT, timeout=60)
    assert result.returncode == 1
    assert "no layout source" in result.stderr


#------------------------------------------------------------------------------
# Mirrored halves and crossing wires
#------------------------------------------------------------------------------

# Cell 5 sites wide, centre line at 1.2 um. Each case: arguments and whether
# they are accepted.
CROSSING_CASES = [
    ("li 0.5 1.9 2.0 2.34 0.17", True),        # pitch at width + spacing
    ("li 0.5 1.9 2.0 2.335 0.17", False),      # 5 nm closer
    ("metal1 0.5 1.9 2.0 2.28 0.14", True),
    ("metal1 0.5 1.9 2.0 2.275 0.14", False),
    ("li 0.5 1.9 2.0 2.4 0.165", False),       # narrower than li1 allows
    ("li 0.5 1.2 2.0 2.4 0.17", False),        # ends on the centre line
    ("li 1.2 1.9 2.0 2.4 0.17", False),        # starts on the centre line
    ("li 0.5 1.9 2.0 2.4 wide", False),
    ("poly 0.5 1.9 2.0 2.4 0.17", False),
]


@pytest.fixture(scope="module")
def crossing_results(tmp_path_factory):
    cases = "\n".join(
        f'puts "CASE [expr {{![catch {{fev::crossing_pair {args}}} message]}}] $message"'
        for args, _ in CROSSING_CASES)
    result = run_magic(SOURCES + f"""
set ::env(PDK) [tech name]
puts "NOHALF [catch {{fev::start_cell fev_probe_1 5; fev::mirror_halves}} message] $message"
{cases}
""", tmp_path_factory.mktemp("crossing"))
    lines = [line.split(" ", 2) for line in result.stdout.splitlines()
             if line.startswith(("CASE", "NOHALF"))]
    assert len(lines) == len(CROSSING_CASES) + 1, result.stdout + result.stderr
    return lines


@pytest.mark.parametrize("index", range(len(CROSSING_CASES)),
                         ids=[args for args, _ in CROSSING_CASES])
def test_crossing_pair_limits(crossing_results, index):
    accepted = crossing_results[index + 1][1] == "1"
    assert accepted == CROSSING_CASES[index][1], crossing_results[index + 1]


def test_mirror_needs_a_half(crossing_results):
    assert crossing_results[0][1] == "1"
    assert "start_half" in crossing_results[0][2]


def test_mirrored_half_is_exact(tmp_path):
    """A device and a wire drawn in the half reappear flipped about W/2."""
    gds = tmp_path / "mirror.gds"
    run_magic(SOURCES + f"""
set ::env(PDK) [tech name]
fev::start_cell fev_probe_1 5
fev::start_half
fev::nfet 0.6 0.65 0.5
fev::paint li 0.3 1.6 0.9 1.77
fev::mirror_halves
gds write {gds}
""", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    for layer in [(65, 20), (67, 20)]:
        region = db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()
        flipped = region.transformed(db.Trans(db.Trans.M90, 2400, 0))
        assert not region.is_empty()
        assert (region ^ flipped).is_empty(), layer


def test_two_multi_box_hints_refused(tmp_path):
    """Magic would drop boxes of the second, so the generator must refuse it."""
    result = run_magic(SOURCES + """
set ::env(PDK) [tech name]
fev::start_cell fev_probe_1 2
set one {{0 0 0.96 0.51} {0 1.745 0.96 4.07}}
puts "TWO [catch {fev::mask_hints [dict create NSDM $one PSDM $one]} message] $message"
puts "ONE [catch {fev::mask_hints [dict create NSDM {{0 0.51 0.96 1.745}} PSDM $one]} message]"
""", tmp_path)
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith(("TWO", "ONE"))}
    assert lines["TWO"].startswith("TWO 1") and "NSDM and PSDM" in lines["TWO"], result.stdout
    assert lines["ONE"] == "ONE 0"


def test_device_orientation(tmp_path):
    """A flipped device keeps its centre; an unknown orientation is refused."""
    gds = tmp_path / "turned.gds"
    result = run_magic(SOURCES + f"""
set ::env(PDK) [tech name]
fev::start_cell fev_probe_1 4
fev::device nfet 0.96 1.0 0.65 0.5 1 FN
fev::device pfet 0.96 3.0 1.0 0.5 1 FS
puts "BAD [catch {{fev::device nfet 0.96 1.0 0.65 0.5 1 R90}} message] $message"
fev::flatten_devices
gds write {gds}
""", tmp_path)
    assert "BAD 1" in result.stdout and "not one of" in result.stdout, result.stdout
    layout = db.Layout()
    layout.read(str(gds))
    diff = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(65, 20))).merged()
    boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in diff.each()))
    assert boxes == [(420, 675, 1500, 1325), (420, 2500, 1500, 3500)]


#------------------------------------------------------------------------------
# Template layers and LEF class
#------------------------------------------------------------------------------

def test_one_site_cell_layers(tmp_path, template):
    """Every template layer of a lone one-site cell has its box and its kit width."""
    gds = tmp_path / "one.gds"
    run_magic(SOURCES + f"""
set ::env(PDK) [tech name]
fev::start_cell fev_probe_1 1
fev::flatten_devices
fev::rails
fev::template_layers
gds write {gds}
""", tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def boxes(layer, datatype):
        index = layout.find_layer(layer, datatype)
        if index is None:
            return []
        region = db.Region(top.begin_shapes_rec(index)).merged()
        return sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))

    def nm(*values):
        return tuple(round(value * 1000) for value in values)

    t = template
    width, height = t["site_width"], t["row_height"]
    side, hvntm_side = t["nwell_side_ext"], t["hvntm_side_ext"]
    wanted = {
        "nwell":   ((64, 20), [nm(-side, t["nwell_bottom"], width + side, height + t["nwell_top_ext"])]),
        "hvi":     ((75, 20), [nm(-side, -t["hvi_bottom_ext"], width + side, height + t["nwell_top_ext"])]),
        "hvntm":   ((125, 20), [nm(-hvntm_side, t["hvntm_bottom"], width + hvntm_side, t["hvntm_top"])]),
        "nsdm":    ((93, 44), [nm(0, t["psdm_strip_top"], width, t["implant_edge"])]),
        "psdm":    ((94, 20), [nm(0, 0, width, t["psdm_strip_top"]), nm(0, t["implant_edge"], width, height)]),
        "stdcell": ((81, 4), [nm(0, 0, width, height)]),
    }
    least = {"nwell": t["rule_nwell_width"], "hvi": t["rule_hvi_width"], "hvntm": t["rule_hvntm_width"],
             "nsdm": t["rule_implant_width"], "psdm": t["rule_implant_width"], "stdcell": 0}
    for name, (layer, expected) in wanted.items():
        drawn = boxes(*layer)
        assert drawn == sorted(expected), name
        for x1, y1, x2, y2 in drawn:
            assert min(x2 - x1, y2 - y1) >= round(least[name] * 1000), name
    assert boxes(65, 20) == [] and boxes(66, 20) == []


def test_lef_class(tmp_path):
    """A cell's LEF class is CORE unless it sets another; an unknown class is refused."""
    result = run_magic(SOURCES + f"""
set ::env(PDK) [tech name]
foreach {{name class}} {{fev_spacer_1 {{CORE SPACER}} fev_plain_1 {{}}}} {{
    fev::start_cell $name 1
    if {{$class ne {{}}}} {{
        fev::lef_class $class
    }}
    fev::flatten_devices
    fev::rails
    fev::template_layers
    fev::finish {tmp_path}
}}
puts "BAD [catch {{fev::lef_class SPACER}} message] $message"
""", tmp_path)
    assert "BAD 1" in result.stdout and "not one of" in result.stdout, result.stdout + result.stderr
    classes = {name: re.search(r"^\s*CLASS (.*?) ;", (tmp_path / "lef" / f"{name}.lef").read_text(), re.M).group(1)
               for name in ("fev_spacer_1", "fev_plain_1")}
    assert classes == {"fev_spacer_1": "CORE SPACER", "fev_plain_1": "CORE"}
