#------------------------------------------------------------------------------
# test_synthesis.py  Yosys mapping onto the tt Liberty, checked by simulation
#------------------------------------------------------------------------------

import collections
import json
import os
import re
import subprocess

import pytest

from conftest import ROOT

LIBERTY   = ROOT / "lib" / "fevrin__tt_025C_3v30.lib"
CASES     = ROOT / "tests" / "cases" / "synthesis"
MODELS    = sorted((ROOT / "cells").glob("fev_*.v"))
DESIGNS   = {"decoder_3to8": CASES / "decoder_3to8.v", "mux_8to1": CASES / "mux_8to1.v"}
MAX_INPUT_BITS = 16
TIMEOUT_S      = 300

# Cells that logic mapping must leave alone
DONT_USE = {
    "fev_pufsw_1": "PUF switch with two outputs, kept for the mirrored chain column",
    "fev_arb_1":   "arbiter latch, whose outputs have no Liberty function",
    "fev_xcbit_1": "metastable bit, whose outputs follow mismatch and noise",
    "fev_conb_1":  "tie cell, placed by tie insertion rather than by ABC",
}


#------------------------------------------------------------------------------
# Yosys
#------------------------------------------------------------------------------

def yosys(script, folder):
    """Run a Yosys script; any failure, ABC's included, raises with the log's tail."""
    path = folder / "script.ys"
    path.write_text(script)
    log = folder / "yosys.log"
    # ABC hangs when its temporary folder has a long path, so Yosys gets /tmp.
    result = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(path)], text=True,
                            capture_output=True, cwd=folder, env={**os.environ, "TMPDIR": "/tmp"},
                            timeout=TIMEOUT_S)
    if result.returncode != 0:
        text = log.read_text(errors="replace") if log.exists() else ""
        raise RuntimeError(f"yosys failed ({result.returncode}):\n{(text + result.stderr)[-3000:]}")


def synthesise(rtl, top, folder, liberty=LIBERTY, excluded=DONT_USE):
    """Map the RTL onto the Liberty; the netlist's module is TOP_mapped."""
    netlist = folder / f"{top}_mapped.v"
    dump = folder / f"{top}_mapped.json"
    dont_use = " ".join(f"-dont_use {name}" for name in sorted(excluded))
    yosys("\n".join([
        f"read_verilog -sv {rtl}",
        f"synth -top {top} -flatten",
        f"abc -liberty {liberty} {dont_use}",
        "opt_clean",
        f"rename {top} {top}_mapped",
        f"write_verilog -noattr {netlist}",
        f"write_json {dump}",
    ]) + "\n", folder)
    module = read_module(dump, f"{top}_mapped")
    cells = collections.Counter(cell["type"] for cell in module["cells"].values())
    return netlist, cells


def rtl_ports(rtl, top, folder):
    """Ports of the RTL's top module, as {name: (direction, width)}."""
    dump = folder / f"{top}_rtl.json"
    yosys(f"read_verilog -sv {rtl}\nhierarchy -top {top}\nwrite_json {dump}\n", folder)
    ports = read_module(dump, top)["ports"]
    if not ports:
        raise ValueError(f"{top} has no ports")
    return {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}


def read_module(dump, name):
    modules = json.loads(dump.read_text())["modules"]
    if name not in modules:
        raise ValueError(f"{dump} holds no module {name}, only {sorted(modules)}")
    return modules[name]


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def library_cells(liberty):
    names = re.findall(r'(?m)^\s*cell\s*\(\s*"?([A-Za-z_]\w*)"?\s*\)\s*\{', liberty.read_text())
    if not names:
        raise ValueError(f"{liberty} holds no cell")
    return set(names)


def check_cells(cells, library, excluded):
    """Every mapped cell must be a library cell that synthesis may use."""
    if not cells:
        raise ValueError("the mapped netlist holds no cell")
    foreign = sorted(name for name in cells if name not in library)
    if foreign:
        raise ValueError(f"cells outside the library: {foreign}")
    barred = sorted(name for name in cells if name in excluded)
    if barred:
        raise ValueError(f"cells that synthesis must not use: {barred}")


#------------------------------------------------------------------------------
# Simulation
#------------------------------------------------------------------------------

def bench_text(top, ports):
    """Every input vector applied to the RTL and to TOP_mapped, outputs compared."""
    inputs = sorted(name for name, (direction, _) in ports.items() if direction == "input")
    outputs = sorted(name for name, (direction, _) in ports.items() if direction == "output")
    if not inputs or not outputs or len(inputs) + len(outputs) != len(ports):
        raise ValueError(f"{top} needs inputs and outputs only, not {ports}")
    input_bits = sum(ports[name][1] for name in inputs)
    if input_bits > MAX_INPUT_BITS:
        raise ValueError(f"{top} has {input_bits} input bits, too many for every vector")
    output_bits = sum(ports[name][1] for name in outputs)

    def connections(bus, names):
        pieces, low = [], 0
        for name in names:
            width = ports[name][1]
            pieces.append(f".{name}({bus}[{low + width - 1}:{low}])")
            low += width
        return pieces

    reference = ", ".join(connections("stimulus", inputs) + connections("expected", outputs))
    mapped = ", ".join(connections("stimulus", inputs) + connections("actual", outputs))
    return f"""`timescale 1ns / 1ps
module testbench;
    reg  [{input_bits - 1}:0] stimulus;
    wire [{output_bits - 1}:0] expected, actual;
    integer vector, mismatches;

    {top} reference ({reference});
    {top}_mapped mapped ({mapped});

    initial begin
        mismatches = 0;
        for (vector = 0; vector < {2 ** input_bits}; vector = vector + 1) begin
            stimulus = vector;
            #10;
            if (actual !== expected) begin
                mismatches = mismatches + 1;
                $display("MISMATCH %0d expected %b got %b", vector, expected, actual);
            end
        end
        $display("CHECKED %0d MISMATCHES %0d", vector, mismatches);
        $finish;
    end
endmodule
"""


def simulate(rtl, netlist, top, ports, folder):
    """Vectors checked and the vectors that mismatch, from Icarus on the cell models."""
    bench = folder / "testbench.v"
    bench.write_text(bench_text(top, ports))
    program = folder / "testbench.vvp"
    compiled = subprocess.run(["iverilog", "-o", str(program), "-s", "testbench", str(bench),
                               str(rtl), str(netlist), *map(str, MODELS)],
                              text=True, capture_output=True, timeout=TIMEOUT_S)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr[-3000:]}")
    run = subprocess.run(["vvp", "-n", str(program)], text=True, capture_output=True,
                         timeout=TIMEOUT_S)
    summary = re.findall(r"(?m)^CHECKED (\d+) MISMATCHES (\d+)$", run.stdout)
    if run.returncode != 0 or len(summary) != 1:
        raise RuntimeError(f"vvp gave no summary ({run.returncode}):\n{(run.stdout + run.stderr)[-3000:]}")
    wrong = [int(vector) for vector in re.findall(r"(?m)^MISMATCH (\d+) ", run.stdout)]
    checked, mismatches = map(int, summary[0])
    if mismatches != len(wrong):
        raise RuntimeError(f"vvp counted {mismatches} mismatches but listed {len(wrong)}")
    return checked, wrong


#------------------------------------------------------------------------------
# Mapping
#------------------------------------------------------------------------------

@pytest.mark.parametrize("top", DESIGNS)
def test_design_maps_onto_library(top, tmp_path):
    rtl = DESIGNS[top]
    netlist, cells = synthesise(rtl, top, tmp_path)
    check_cells(cells, library_cells(LIBERTY), DONT_USE)

    ports = rtl_ports(rtl, top, tmp_path)
    input_bits = sum(width for direction, width in ports.values() if direction == "input")
    checked, wrong = simulate(rtl, netlist, top, ports, tmp_path)
    assert checked == 2 ** input_bits
    assert wrong == [], f"{top} mapped as {dict(cells)} differs from its RTL at {wrong}"


def test_exclusions_name_library_cells():
    library = library_cells(LIBERTY)
    assert set(DONT_USE) <= library
    assert {"fev_inv_1", "fev_buf_4", "fev_nand2_1"} <= library - set(DONT_USE)


#------------------------------------------------------------------------------
# Checks on planted cases
#------------------------------------------------------------------------------

LIBRARY = {"fev_inv_1", "fev_nand2_1", "fev_pufsw_1"}


@pytest.mark.parametrize("cells,message", [
    ({"fev_nand2_1": 3, "fev_pufsw_1": 1}, "must not use: ['fev_pufsw_1']"),
    ({"fev_pufsw_1": 1, "fev_nand2_1": 3}, "must not use: ['fev_pufsw_1']"),
    ({"fev_nand2_1": 3, "$_AND_": 1}, "outside the library: ['$_AND_']"),
    ({"fev_nand3_1": 1, "fev_inv_1": 2}, "outside the library: ['fev_nand3_1']"),
    ({}, "holds no cell"),
])
def test_bad_mapping_refused(cells, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        check_cells(collections.Counter(cells), LIBRARY, {"fev_pufsw_1"})


def test_allowed_mapping_passes():
    check_cells(collections.Counter({"fev_inv_1": 2, "fev_nand2_1": 5}), LIBRARY, {"fev_pufsw_1"})


def test_one_wrong_vector_caught(tmp_path):
    rtl = DESIGNS["decoder_3to8"]
    ports = rtl_ports(rtl, "decoder_3to8", tmp_path)
    checked, wrong = simulate(rtl, CASES / "decoder_3to8_one_wrong.v", "decoder_3to8", ports, tmp_path)
    assert (checked, wrong) == (8, [6])


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(RuntimeError, match="yosys failed"):
        synthesise(DESIGNS["mux_8to1"], "mux_8to1", tmp_path, liberty=tmp_path / "none.lib")


def test_garbled_rtl_fails(tmp_path):
    rtl = tmp_path / "broken.v"
    rtl.write_text("module broken (input wire a, output wire y);\n    assign y = a &;\nendmodule\n")
    with pytest.raises(RuntimeError, match="yosys failed"):
        synthesise(rtl, "broken", tmp_path)


def test_liberty_without_cells_refused(tmp_path):
    liberty = tmp_path / "empty.lib"
    liberty.write_text("library (empty) {\n  time_unit : \"1ns\" ;\n}\n")
    with pytest.raises(ValueError, match="holds no cell"):
        library_cells(liberty)


def test_wide_design_refused():
    with pytest.raises(ValueError, match="too many"):
        bench_text("wide", {"data": ("input", MAX_INPUT_BITS + 1), "out": ("output", 1)})
