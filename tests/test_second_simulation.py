#------------------------------------------------------------------------------
# test_second_simulation.py  Liberty figures signoff does not re-simulate
#------------------------------------------------------------------------------

"""signoff's arcs check notes that no allowed input sequence shows the T to Q
rise of fev_arb_1 or its Q energy, so one table point of each is simulated
here again, by a deck written apart from the characteriser: the whole
combined library, a plain .tran and one point."""

import os
import re
import subprocess

import pytest

from conftest import ROOT, run_tcl

LIBERTY = ROOT / "lib" / "fevrin__tt_025C_3v30.lib"
NETLIST = ROOT / "build" / "extracted" / "fev_arb_1.spice"
COMBINED = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                        "libs.tech", "combined", "sky130.lib.spice")
SLEW = 0.1      # ns, 20 to 80 %
LOAD = 0.008    # pF, a grid point of fev_arb_1
VDD = 3.3


def table(group):
    """A Liberty table value of fev_arb_1's T to Q arc at (SLEW, LOAD)."""
    result = run_tcl(f"""
source {{{ROOT / 'char' / 'specify.tcl'}}}
set handle [open {{{LIBERTY}}}]
set library [fev::char::parse_liberty [read $handle]]
close $handle
foreach cell [fev::char::groups [lindex $library 0 3] cell] {{
    if {{[lindex $cell 2] ne "fev_arb_1"}} continue
    foreach pin [fev::char::groups [lindex $cell 3] pin] {{
        if {{[lindex $pin 2] ne "Q"}} continue
        foreach kind {{timing internal_power}} {{
            foreach arc [fev::char::groups [lindex $pin 3] $kind] {{
                foreach table [fev::char::groups [lindex $arc 3] {group}] {{
                    puts [fev::char::lookup $table {SLEW} {LOAD}]
                }}
            }}
        }}
    }}
}}
""")
    assert result.returncode == 0, result.stderr
    values = result.stdout.split()
    assert len(values) == 1, f"{group}: {values}"
    return float(values[0])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    if not NETLIST.is_file():
        pytest.fail(f"no extracted netlist {NETLIST}; run make first")
    ramp = SLEW / 0.6
    deck = tmp_path_factory.mktemp("arb") / "arb.sp"
    deck.write_text("\n".join([
        "* fev_arb_1 T to Q, one point",
        f".lib {COMBINED} tt",
        f".include {NETLIST}",
        ".temp 25",
        f"vpwr vpwr 0 {VDD}",
        "vgnd vgnd 0 0",
        "vb b 0 0",
        f"vt t 0 pwl(0 0 1n 0 {1 + ramp}n {VDD} 6n {VDD} {6 + ramp}n 0)",
        "xarb t b q qn vgnd vpwr fev_arb_1",
        f"cq q 0 {LOAD}p",
        ".control",
        "set num_threads=1",
        "op",
        "let leak = -vpwr#branch",
        'echo "SECOND leak $&leak"',
        "tran 1p 11n",
        f"meas tran delay trig v(t) val={VDD / 2} rise=1 targ v(q) val={VDD / 2} rise=1",
        "meas tran charge integ vpwr#branch from=0.5n to=11n",
        'echo "SECOND delay $&delay"',
        'echo "SECOND charge $&charge"',
        ".endc", ".end"]))
    output = subprocess.run(["ngspice", "-b", str(deck)], text=True, capture_output=True,
                            timeout=600).stdout
    values = dict(re.findall(r"^SECOND (\w+) (\S+)$", output, re.M))
    assert set(values) == {"delay", "charge", "leak"}, output[-2000:]
    return {name: float(value) for name, value in values.items()}


def test_rise_delay(simulated):
    assert table("cell_rise") == pytest.approx(simulated["delay"] * 1e9, rel=0.02, abs=0.002)


def test_rise_plus_fall_energy(simulated):
    """Supply energy over one T pulse, less leakage and the load's CV2, in pJ."""
    window = 10.5e-9
    energy = (-simulated["charge"] * VDD - simulated["leak"] * VDD * window
              - LOAD * 1e-12 * VDD * VDD) * 1e12
    liberty = table("rise_power") + table("fall_power")
    assert liberty == pytest.approx(energy, rel=0.1)
