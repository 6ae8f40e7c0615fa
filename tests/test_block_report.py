#------------------------------------------------------------------------------
# test_block_report.py  Stage-net report on synthetic chains
#------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

REPORT = ROOT / "checks" / "block_report.tcl"
EXTRACT = ROOT / "checks" / "block_extract.tcl"
CASES = ROOT / "tests" / "cases" / "block_report"
ROUTED = ROOT / "build" / "block"
TECH_LEF = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.ref", "sky130_fd_sc_hd", "techlef", "sky130_fd_sc_hd__nom.tlef")
MAGIC = ROOT / "checks" / "block_magic.tcl"
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                    "libs.tech", "magic", f"{os.environ.get('PDK', 'sky130A')}.tech")
BUDGET = 28.0
CHAIN = ["sw_d", "sw_b", "sw_a", "sw_c"]


#------------------------------------------------------------------------------
# Synthetic inputs
#------------------------------------------------------------------------------

@pytest.fixture
def case(tmp_path):
    shutil.copy(CASES / "dump.txt", tmp_path / "dump.txt")
    shutil.copy(CASES / "spef.txt", tmp_path / "chain.spef")
    shutil.copy(CASES / "ext.txt", tmp_path / "chain.ext")
    return tmp_path


@pytest.fixture
def routed(tmp_path):
    """The routed block's own extractions, which make builds before the tests."""
    sources = {"dump.txt": ROUTED / "extract" / "connectivity.txt",
               "chain.spef": ROUTED / "extract" / "fev_shuttle.spef",
               "chain.ext": ROUTED / "magic" / "fev_shuttle.ext"}
    missing = [str(path) for path in sources.values() if not path.is_file()]
    assert not missing, f"run make block first: no {', '.join(missing)}"
    for name, path in sources.items():
        shutil.copy(path, tmp_path / name)
    return tmp_path


def edit(path, old, new, count=1):
    text = path.read_text()
    assert text.count(old) == count, old
    path.write_text(text.replace(old, new))


def set_capacitance(case, net, attofarads):
    """Give a net a new *D_NET total in the picofarad SPEF."""
    path = case / "chain.spef"
    text = path.read_text()
    index = re.search(rf"^(\*\d+) {net}$", text, flags=re.M).group(1)
    text, count = re.subn(rf"^\*D_NET \{index} \S+$", f"*D_NET {index} {attofarads * 1e-6:.9g}",
                          text, flags=re.M)
    assert count == 1
    path.write_text(text)


def femtofarads(case):
    """Rewrite the SPEF in femtofarads with every value scaled to match."""
    path = case / "chain.spef"
    lines = []
    for line in path.read_text().splitlines():
        if line == "*C_UNIT 1 PF":
            line = "*C_UNIT 1 FF"
        elif line.startswith("*D_NET"):
            keyword, net, value = line.split()
            line = f"{keyword} {net} {float(value) * 1e3:.9g}"
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def scale_spef(case, factor):
    """Scale every capacitance of the SPEF, totals and CAP lines alike."""
    path = case / "chain.spef"
    lines = []
    section = ""
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("*"):
            section = words[0]
        if words and words[0] == "*D_NET":
            line = f"{words[0]} {words[1]} {float(words[2]) * factor:.9g}"
        elif section == "*CAP" and len(words) in (3, 4):
            line = " ".join(words[:-1] + [f"{float(words[-1]) * factor:.9g}"])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")


def report(case, dump=None, spef=None, ext=None, budget=BUDGET):
    output = case / "reports" / "block.md"
    arguments = [str(dump or case / "dump.txt"), str(spef or case / "chain.spef"),
                 str(ext or case / "chain.ext"), f"{budget:g}", str(output)]
    result = subprocess.run(["tclsh", str(REPORT), *arguments], text=True, capture_output=True,
                            cwd=ROOT, timeout=60)
    result.text = output.read_text() if output.is_file() else None
    return result


def written(case, **options):
    result = report(case, **options)
    assert result.returncode == 0, result.stderr
    assert result.text is not None
    return result


def failed(case, phrase, **options):
    result = report(case, **options)
    assert result.returncode == 1, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert lines[0].startswith("block_report: "), lines[0]
    assert "internal error" not in lines[0], lines[0]
    assert phrase in lines[0], lines[0]
    assert result.text is None
    return lines[0]


def table(text, title):
    """Rows of the first table in the section whose title contains TITLE."""
    part = [part for part in re.split(r"^## ", text, flags=re.M) if title in part.split("\n")[0]]
    assert len(part) == 1, title
    rows = []
    for line in part[0].splitlines():
        if line.startswith("|"):
            rows.append(line)
        elif rows:
            break
    return [[cell.strip() for cell in row.strip("|").split("|")] for row in rows[2:]]


def stages(text):
    return {row[1]: row for row in table(text, "Stage nets")}


def over_budget(result):
    return re.findall(r"^  stage (\d+)\s+(\S+)\s+(OT|OB) heavier by (\S+) aF$", result.stdout,
                      flags=re.M)


#------------------------------------------------------------------------------
# Report
#------------------------------------------------------------------------------

def test_balanced_chain(case):
    result = written(case)
    first = result.text.splitlines()[0]
    assert first.startswith("Generated by checks/block_report.tcl from `tclsh checks/block_report.tcl ")
    assert re.search(r"at commit [0-9a-f]{7,}(-dirty)?\. Do not edit\.$", first), first
    assert "Stages over the 28 aF budget: none" in result.stdout
    assert over_budget(result) == []
    assert all(row[3] == row[5] == "780.0" and row[-1] == "within"
               for row in stages(result.text).values())


def test_stages_follow_the_chain(case):
    result = written(case)
    rows = table(result.text, "Stage nets")
    assert [row[1] for row in rows] == CHAIN
    assert [row[0] for row in rows] == ["0", "1", "2", "3"]
    assert [row[2] for row in rows] == ["n0t", "n1t", "n2t", "n3t"]
    assert "fev_arb_1 instance arbiter" in result.text


@pytest.mark.parametrize("heavy", ["t", "b"])
def test_either_side_heavier(case, heavy):
    light = "b" if heavy == "t" else "t"
    set_capacitance(case, f"n1{heavy}", 820.0)
    set_capacitance(case, f"n1{light}", 780.0)
    result = written(case)
    row = stages(result.text)["sw_b"]
    assert row[6] == "40.0"
    assert row[7] == ("OT" if heavy == "t" else "OB")
    assert row[-1] == "over budget"
    assert over_budget(result) == [("1", "sw_b", row[7], "40.0")]


def test_same_difference_in_both_orders(case, tmp_path_factory):
    differences = []
    for heavy, light in (("n2t", "n2b"), ("n2b", "n2t")):
        folder = tmp_path_factory.mktemp("order")
        shutil.copy(case / "dump.txt", folder / "dump.txt")
        shutil.copy(case / "chain.spef", folder / "chain.spef")
        shutil.copy(case / "chain.ext", folder / "chain.ext")
        set_capacitance(folder, heavy, 797.3)
        set_capacitance(folder, light, 763.1)
        differences.append(stages(written(folder).text)["sw_a"][6])
    assert differences == ["34.2", "34.2"]


def test_just_past_the_budget_is_listed(case):
    set_capacitance(case, "n0t", 780.0 + BUDGET + 0.2)
    set_capacitance(case, "n3b", 780.0 + BUDGET - 0.2)
    result = written(case)
    rows = stages(result.text)
    assert rows["sw_d"][-1] == "over budget"
    assert rows["sw_c"][-1] == "within"
    assert over_budget(result) == [("0", "sw_d", "OT", "28.2")]
    assert [row[1] for row in table(result.text, "over budget")] == ["sw_d"]


def test_budget_is_an_argument(case):
    set_capacitance(case, "n1t", 790.0)
    assert over_budget(written(case, budget=28)) == []
    assert over_budget(written(case, budget=9.5)) == [("1", "sw_b", "OT", "10.0")]


def test_picofarads_and_femtofarads_agree(case):
    set_capacitance(case, "n2b", 801.5)
    picofarads = written(case).text
    femtofarads(case)
    assert "*C_UNIT 1 FF" in (case / "chain.spef").read_text()
    femto = written(case).text
    assert table(picofarads, "Stage nets") == table(femto, "Stage nets")
    assert stages(femto)["sw_a"][5] == "801.5"


#------------------------------------------------------------------------------
# Second extraction
#------------------------------------------------------------------------------

def second(text):
    return {row[0]: row for row in table(text, "Second extraction")}


def test_second_extraction_of_every_stage_net(case):
    rows = second(written(case).text)
    assert sorted(rows) == sorted(f"n{index}{side}" for index in range(4) for side in "tb")
    assert all(row[1:] == ["780.0", "1040.0", "0.750", "within"] for row in rows.values())


def test_merged_names_are_one_node(case):
    """n1t is three names joined by merges, one with a correction, and a
    coupling between two of its own names does not count."""
    assert second(written(case).text)["n1t"][2] == "1040.0"
    edit(case / "chain.ext", 'merge "sw_a/IT" "sw_b/OT" -60', 'merge "sw_a/IT" "sw_b/OT" 0')
    assert second(written(case).text)["n1t"][2] == "1100.0"


@pytest.mark.parametrize("ratio, passes", [(1.152, False), (1.148, True), (0.572, True),
                                            (0.568, False)])
def test_just_past_each_bound(case, ratio, passes):
    set_capacitance(case, "n2b", 1040.0 * ratio)
    result = report(case)
    if passes:
        assert result.returncode == 0, result.stderr
        assert second(result.text)["n2b"][3] == f"{ratio:.3f}"
    else:
        assert result.returncode == 1 and result.text is None
        assert f"outside 0.57 to 1.15 on 1 stage nets (n2b {ratio:.3f})" in result.stderr


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_synthetic_extraction_fails(case, factor):
    scale_spef(case, factor)
    failed(case, "outside 0.57 to 1.15 on 8 stage nets")


def test_magic_capacitance_scale_is_read(case):
    edit(case / "chain.ext", "scale 1000 1 1e+06", "scale 1000 2 1e+06")
    failed(case, "n0t 0.375")


def test_routed_block_passes(routed):
    rows = second(written(routed).text)
    assert len(rows) == 32
    ratios = [float(row[3]) for row in rows.values()]
    assert 0.65 < min(ratios) and max(ratios) < 0.81


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_scaled_routed_extraction_fails(routed, factor):
    scale_spef(routed, factor)
    message = failed(routed, "outside 0.57 to 1.15 on 32 stage nets")
    assert "top[1] " in message


def test_scaled_spef_keeps_the_stage_table(routed):
    """The scaling helper scales totals, so the stage table follows it."""
    before = stages(written(routed).text)["chain[0].switch"][3]
    scale_spef(routed, 0.9)
    after = stages(written(routed).text)["chain[0].switch"][3]
    assert float(after) == pytest.approx(0.9 * float(before), abs=0.1)


def test_pin_capacitance_stated(case):
    assert "so pin capacitance is not included" in written(case).text
    edit(case / "chain.spef", '"PIN_CAP NONE"', '"PIN_CAP C"')
    assert "so pin capacitance may be included" in written(case).text


def test_launch_on_one_net(case):
    edit(case / "dump.txt", "IT launch_t IB launch_b", "IT launch_t IB launch_t")
    result = written(case)
    assert table(result.text, "Launch pair") == [
        ["sw_d", "launch_t", "160.0", "launch_t", "160.0", "0.0"]]
    assert "IT and IB of stage 0 are one net, launch_t" in result.text


def test_area_and_cells(case):
    result = written(case)
    figures = dict((row[0], row[1]) for row in table(result.text, "Area and cells"))
    assert figures["Die area (um2)"] == "3000.000"
    core = (57.12 - 2.88) * (45.78 - 4.07)
    assert float(figures["Core area (um2)"]) == pytest.approx(core, abs=1e-3)
    cells = 41.0256 + 19.536 + 2 * 60.5616 + 164.1024
    assert float(figures["Cell area without fill (um2)"]) == pytest.approx(cells, abs=1e-3)
    assert figures["Utilisation"] == f"{100 * cells / core:.1f} %"
    assert "| fev_pufsw_1 | CORE        |     4 |    164.102 |" in result.text


#------------------------------------------------------------------------------
# Bad inputs
#------------------------------------------------------------------------------

def test_missing_dump(case):
    failed(case, "no connectivity dump", dump=case / "absent.txt")


def test_missing_spef(case):
    failed(case, "no SPEF", spef=case / "absent.spef")


def test_missing_magic_extraction(case):
    failed(case, "no Magic extraction", ext=case / "absent.ext")


@pytest.mark.parametrize("old, new, phrase", [
    ('cap "n3t" "VPWR" 40', 'cap "n3t" "VPWR" forty', "'forty' is not a number"),
    ('cap "n3t" "VPWR" 40', 'cap "n3t" 40', "garbled cap"),
    ('node "n3b" 79 1040', 'nodes "n3b" 79 1040', "unknown record 'nodes'"),
    ("scale 1000 1 1e+06", "scale 1000 1", "garbled scale"),
    ("scale 1000 1 1e+06", "", "has no scale record"),
    ('node "n3b" 79 1040 0 0 v0 0 0', 'node "n3b" 79 0 0 0 v0 0 0', "gives n3b no positive capacitance"),
    ('node "n3b" 79 1040 0 0 v0 0 0', 'node "n3x" 79 1040 0 0 v0 0 0', "has no node n3b"),
    ('node "n0t" 79 700 0 0 v0 0 0', 'node "n0t 79 700 0 0 v0 0 0', "is garbled"),
])
def test_garbled_magic_extraction(case, old, new, phrase):
    edit(case / "chain.ext", old, new)
    failed(case, phrase)


@pytest.mark.parametrize("old, new, phrase", [
    ("*D_NET *5 0.00078", "*D_NET *5 0.00078x", "garbled *D_NET"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 PICO", "garbled *C_UNIT"),
    ("*3 n0t", "*3", "garbled name map line"),
    ("1 *4:1 0.00039", "1 *4:1 0.00039 ohm", "garbled capacitor"),
    ("*D_NET *7 0.00078", "*D_NET *70 0.00078", "uses *70, which is not in its *NAME_MAP"),
])
def test_garbled_spef(case, old, new, phrase):
    edit(case / "chain.spef", old, new)
    failed(case, phrase)


def test_spef_cut_inside_a_net(case):
    path = case / "chain.spef"
    text = path.read_text()
    path.write_text(text[:text.rindex("*END")])
    failed(case, "ends inside the *D_NET of qn")


@pytest.mark.parametrize("index,net", [(6, "n1b"), (12, "qn")])
def test_net_missing_from_spef(case, index, net):
    """A stage net and an arbiter output net each need their *D_NET."""
    path = case / "chain.spef"
    text, count = re.subn(rf"^\*D_NET \*{index} .*?^\*END\n", "", path.read_text(), flags=re.M | re.S)
    assert count == 1
    path.write_text(text)
    failed(case, f"no *D_NET for net {net}")


#------------------------------------------------------------------------------
# Capture pair
#------------------------------------------------------------------------------

def capture_pair(text):
    return {row[0]: row for row in table(text, "Capture pair")}


def test_capture_pair_lists_both_outputs(case):
    rows = capture_pair(written(case).text)
    assert rows["Q"][1:] == ["q", "capture_q/D", "500.0"]
    assert rows["QN"][1:] == ["qn", "capture_qn/D", "500.0"]
    assert "differ by 0.0 aF, and neither is the heavier" in written(case).text


@pytest.mark.parametrize("q,qn,heavier", [(530, 500, "Q"), (500, 530, "QN")])
def test_capture_pair_names_the_heavier_output(case, q, qn, heavier):
    set_capacitance(case, "q", q)
    set_capacitance(case, "qn", qn)
    text = written(case).text
    assert f"differ by 30.0 aF, and {heavier} is the heavier" in text


def test_capture_net_with_no_load(case):
    edit(case / "dump.txt", "D qn RESET_B", "D open RESET_B")
    failed(case, "QN net qn of arbiter drives no instance")


def test_garbled_dump(case):
    edit(case / "dump.txt", "master fev_buf_4   CORE        1  19.5360",
         "master fev_buf_4   CORE        1  area")
    failed(case, "'area' is not a number")


@pytest.mark.parametrize("old, new, phrase", [
    ("IT n1t IB n1b C c2", "IT n9t IB n1b C c2", "2 switches have an IT net that no switch drives (sw_a, sw_d)"),
    ("IT n2t IB n2b C c3", "IT n2t IB n0b C c3", "OB net n0b of sw_d reaches 2 chain inputs"),
    ("IT launch_t IB launch_b", "IT n3t IB launch_b", "0 switches have an IT net that no switch"),
    ("{T n3t B n3b Q q QN qn}", "{T n3t B n9b Q q QN qn}", "OB net n3b of sw_c reaches 0"),
    ("IT n1t IB n1b C c2 OT n2t OB n2b", "IT n1t IB n1b C c2 OT n2b OB n2t", "reaches sw_c on IB and IT"),
])
def test_broken_chain(case, old, new, phrase):
    edit(case / "dump.txt", old, new)
    failed(case, phrase)


def test_switch_off_the_chain(case):
    edit(case / "dump.txt", "instance sw_b",
         "instance sw_x fev_pufsw_1 {IT n0t IB n0b C c9 OT nxt OB nxb}\ninstance sw_b")
    failed(case, "reaches 2 chain inputs")


def test_bad_budget(case):
    failed(case, "not a positive number", budget=0)


#------------------------------------------------------------------------------
# Extraction of a routed column
#------------------------------------------------------------------------------

def magic(def_path, output):
    environment = dict(os.environ, FEV_DEF=str(def_path), FEV_TECH_LEF=TECH_LEF,
                       FEV_OUTPUT=str(output))
    return subprocess.run(["magic", "-dnull", "-noconsole", "-T", TECH, str(MAGIC)],
                          text=True, capture_output=True, cwd=ROOT, env=environment,
                          stdin=subprocess.DEVNULL, timeout=120)


def extract_column(folder, via):
    """OpenROAD reads a small routed column, OpenRCX and Magic extract it, and
    the report reads both. Without the via, chain[1].b's met1 end is left open."""
    assert shutil.which("openroad"), "openroad is not installed"
    assert shutil.which("magic"), "magic is not installed"
    text = (CASES / "column_def.txt").read_text()
    if via:
        corner = "( 9360 11200 ) NEW met1"
        assert text.count(corner) == 1
        text = text.replace(corner, "( 9360 11200 ) M1M2_PR NEW met1")
    (folder / "column.def").write_text(text)
    lefs = [TECH_LEF, ROOT / "lef" / "fev_site.lef"] + [
        ROOT / "lef" / f"{cell}.lef" for cell in ("fev_pufsw_1", "fev_arb_1", "fev_inv_1", "fev_fill_1", "fev_fill_2")]
    script = folder / "load.tcl"
    script.write_text("".join(f"read_lef {{{path}}}\n" for path in lefs)
                      + "read_def column.def\nwrite_db column.odb\n")
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(script)],
                            text=True, capture_output=True, cwd=folder, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    environment = dict(os.environ, FEV_ODB=str(folder / "column.odb"),
                       FEV_OUTPUT=str(folder / "extract"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(EXTRACT)],
                            text=True, capture_output=True, cwd=ROOT, env=environment, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr

    result = magic(folder / "column.def", folder / "magic")
    assert result.returncode == 0, result.stdout + result.stderr
    return report(folder, dump=folder / "extract" / "connectivity.txt",
                  spef=folder / "extract" / "column.spef", ext=folder / "magic" / "column.ext")


def test_extract_routed_column(tmp_path):
    result = extract_column(tmp_path, via=True)
    assert result.returncode == 0, result.stderr
    rows = table(result.text, "Stage nets")
    assert [row[1] for row in rows] == ["stage[0]", "stage[1]"]
    assert rows[0][6] == "0.0" and rows[0][-1] == "within"
    assert rows[1][7] == "OB" and rows[1][-1] == "over budget"
    captures = capture_pair(result.text)
    assert captures["Q"][2] == "load_q/A" and captures["QN"][2] == "load_qn/A"
    assert float(captures["Q"][3]) == pytest.approx(float(captures["QN"][3]), abs=0.05)

    # The report's text quotes 1.07 for the plain met2 wires
    ratios = {row[0]: float(row[3]) for row in second(result.text).values()}
    assert set(ratios) == {"chain[0].t", "chain[0].b", "chain[1].t", "chain[1].b"}
    for net in ("chain[0].t", "chain[0].b", "chain[1].t"):
        assert ratios[net] == pytest.approx(1.07, abs=0.01), ratios


def test_open_route_fails_the_second_extraction(tmp_path):
    """OpenRCX joins the two pieces of chain[1].b by name, and Magic does not."""
    result = extract_column(tmp_path, via=False)
    assert result.returncode == 1, result.stdout
    assert "on 1 stage nets (chain[1].b " in result.stderr


def test_extract_without_odb(tmp_path):
    environment = dict(os.environ, FEV_ODB=str(tmp_path / "absent.odb"),
                       FEV_OUTPUT=str(tmp_path / "extract"))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(EXTRACT)],
                            text=True, capture_output=True, cwd=ROOT, env=environment, timeout=120)
    assert result.returncode != 0
    assert "block_extract: no final ODB" in result.stdout + result.stderr


def test_magic_without_def(tmp_path):
    result = magic(tmp_path / "absent.def", tmp_path / "magic")
    assert result.returncode != 0
    assert "block_magic: no DEF" in result.stdout + result.stderr
    assert not (tmp_path / "magic").exists()
