#------------------------------------------------------------------------------
# runs.py  Synthetic run folders of the bit array study
#------------------------------------------------------------------------------

import copy
import math
import pathlib

CASE = pathlib.Path(__file__).resolve().parent
COUNT = 20
CONDUCTANCE = 295e-6
CAPACITANCE = 9.26e-15
KELVIN = 298.15
BOLTZMANN = 1.380649e-23
SUPPLY = 3.3
DEVICES = {
    "fev_xcbit_1": ["X0 sky130_fd_pr__pfet_g5v0d10v5", "X1 sky130_fd_pr__nfet_g5v0d10v5"],
    "fev_inv_1": ["X0 sky130_fd_pr__nfet_g5v0d10v5", "X1 sky130_fd_pr__pfet_g5v0d10v5"],
}

# Two bits, four instances, two of them with noise. Offsets are in A, the
# noise runs give each bit's count of ones, and the calibration run each
# bit's delta from its offset and its count of releases with A high.
SPEC = {
    "offsets": {1: [-0.5e-6, 0.5e-6], 2: [0.15e-6, -0.9e-6], 3: [0.3e-6, 0.4e-6], 4: [-0.2e-6, 0.7e-6]},
    "ones": {1: [0, 20], 2: [19, 0]},
    "calibration": {"deltas": [-0.1e-6, 0.1e-6], "high": [3, 17]},
    "rms_ratio": 0.95,
}


def spec():
    return copy.deepcopy(SPEC)


def instance_cells(bit):
    return [(f"xbits_{bit}_cell", "fev_xcbit_1"), (f"xbits_{bit}_load_q", "fev_inv_1"),
            (f"xbits_{bit}_load_qn", "fev_inv_1")]


def draws(seed):
    lines = []
    index = 0
    for bit in range(2):
        for name, cell in instance_cells(bit):
            for device in DEVICES[cell]:
                value = -0.01 + seed * 1e-4 + index * 1e-6
                lines.append(f"draw_{name}_{device.split()[0].lower()} = {value:.12e}")
                index += 1
    return lines


def finish(folder, kind, records, seed=None, extra=""):
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join(records + [f"end {len(records)}"]) + "\n"
    (folder / "bits.txt").write_text(text)
    settings = f" seed {seed}" if seed is not None else ""
    (folder / "run.txt").write_text(f"kind {kind} corner tt_025C_3v30 step 0 start 1000 end 5000"
                                    f" cores 2{settings}{extra}\n")


def releases(counts, value_of_counted):
    records = []
    for release in range(COUNT):
        for bit, counted in enumerate(counts):
            difference = value_of_counted if release < counted else -value_of_counted
            records.append(f"release {release} {bit} {difference}")
    return records


def window_records(ratio):
    # Levels alternate about 1 mV, so that each node's variance is the
    # square of the rms when its level is taken over all releases.
    rms = ratio * math.sqrt(BOLTZMANN * KELVIN / CAPACITANCE)
    records = []
    for release in range(COUNT):
        level = 1e-3 + (0.2e-3 if release % 2 else -0.2e-3)
        for bit in range(2):
            for pin in "AB":
                square = level * level + rms * rms - 0.2e-3 ** 2
                records.append(f"window {release} {bit} {pin} {level:.6g} {square:.9g}")
    return records


def write_runs(root, case):
    root = pathlib.Path(root)
    netlist = root / "netlist"
    netlist.mkdir(parents=True)
    cell = CASE / "cells" / "fev_xcbit_1.spice"
    lines = ["# Synthetic map for tests/test_bits_report.py",
             f"cell fev_xcbit_1 {cell}", f"cell fev_inv_1 {CASE / 'cells' / 'fev_inv_1.spice'}"]
    for name, devices in DEVICES.items():
        lines.append(f"devices {name} {{" + " ".join("{" + device + "}" for device in devices) + "}")
    lines.append("equalise bit_equalise bit_equalise")
    for bit in range(2):
        lines.append(f"bit {bit} {{bits[{bit}].cell}} {{A xbits_{bit}_cell.a B xbits_{bit}_cell.b"
                     f" Q bits_{bit}_cell_q QN bits_{bit}_cell_qn}} {{{{xbits_{bit}_load_q fev_inv_1}}"
                     f" {{xbits_{bit}_load_qn fev_inv_1}}}} {{bits[{bit}].q}} {{bits[{bit}].qn}}")
    lines += ["decoder _d0_ EN fev_nand2_1 7.5e-15", "grounded array race ring_tap other 2e-16 bit_equalise"]
    (netlist / "bits.map").write_text("\n".join(lines) + "\n")

    records = [f"admittance {bit} {pin} {CONDUCTANCE} {CAPACITANCE}" for bit in range(2) for pin in "AB"]
    finish(root / "setup", "setup", records + [f"supply {SUPPLY}"])

    sigma = math.sqrt(2 * BOLTZMANN * KELVIN * CONDUCTANCE / 5e-12)
    noise_seeds = sorted(case["ones"])
    for seed, offsets in case["offsets"].items():
        records = draws(seed)
        records += [f"value {bit} {-2.5 if offset > 0 else 2.5}" for bit, offset in enumerate(offsets)]
        if seed in noise_seeds:
            records += [f"offset {bit} {offset - 0.005e-6:.6g} {offset + 0.005e-6:.6g}"
                        for bit, offset in enumerate(offsets)]
        finish(root / "values" / f"seed_{seed}", "values", records, seed,
               f" bisect {int(seed in noise_seeds)}")

    for seed in noise_seeds:
        records = draws(seed) + releases(case["ones"][seed], -2.5) + window_records(case["rms_ratio"])
        finish(root / "noise" / f"seed_{seed}", "noise", records + [f"supply {SUPPLY}"], seed,
               f" noise_sigma {sigma:.6g}")

    calibration = case["calibration"]
    records = draws(1)
    records += [f"nudge {bit} {offset + delta:.6g}" for bit, (offset, delta)
                in enumerate(zip(case["offsets"][1], calibration["deltas"]))]
    records += releases(calibration["high"], 2.5) + window_records(case["rms_ratio"])
    finish(root / "calibration", "calibration", records + [f"supply {SUPPLY}"], 1, f" noise_sigma {sigma:.6g}")
    return root
