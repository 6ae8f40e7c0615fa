#------------------------------------------------------------------------------
# results.py  Run folders of a chain population with known differences
#------------------------------------------------------------------------------

import pathlib

STAGE_DELAY = 300e-12
LAUNCH = 200e-12
DEVICES = tuple(f"draw_chain_arbiter_x{kind}{index}" for kind in "np" for index in range(10))


def map_text(stages, arbiter="cells/fev_arb_1.spice"):
    """A chain map of the given length in the form of checks/chain_netlist.tcl."""
    lines = ["# Chain map for tests/test_mismatch_report.py, written in the form of checks/chain_netlist.tcl."]
    lines.append(f"cell fev_arb_1 {arbiter}")
    for index in range(stages):
        pins = " ".join(f"{pin} chain_{index}_switch_{pin.lower()}" for pin in ("IT", "IB", "OT", "OB"))
        lines.append(f"stage {index} {{chain[{index}].switch}} {{{pins}}} {{top[{index + 1}]}} "
                     f"{{bottom[{index + 1}]}}")
        lines.append(f"challenge {index} cross_driver_{index}_y {{stage_cross[{index}]}}")
    last = stages - 1
    lines.append("arbiter chain_arbiter {T chain_arbiter_t B chain_arbiter_b Q chain_arbiter_q "
                 "QN chain_arbiter_qn}")
    lines.append("capture Q chain_capture_q arbiter_q")
    lines.append("capture QN chain_capture_qn arbiter_qn")
    lines.append("launch chain_launch_flop_q launch_q chain_launch {bottom[0]}")
    lines.append(f"cut {{T chain_{last}_switch_ot B chain_{last}_switch_ob}} {{T chain_arbiter_t "
                 f"B chain_arbiter_b Q chain_arbiter_q QN chain_arbiter_qn}} {{top[{stages}]}} "
                 f"{{bottom[{stages}]}}")
    lines.append("kept chain 0 0")
    lines.append("kept cut 0 0")
    return "\n".join(lines) + "\n"


def launch(label, straight, crossed, split):
    """Arrival lines of one rising launch whose stage differences are given in s."""
    lines = []
    top = LAUNCH + STAGE_DELAY + split / 2
    bottom = LAUNCH + STAGE_DELAY - split / 2
    for index, (s, x) in enumerate(zip(straight, crossed)):
        if label == "crossed":
            next_bottom = top + STAGE_DELAY + x
            next_top = bottom + STAGE_DELAY
        else:
            next_top = top + STAGE_DELAY + s
            next_bottom = bottom + STAGE_DELAY
        for pin, value in (("it", top), ("ib", bottom), ("ot", next_top), ("ob", next_bottom)):
            lines.append(f"arrival_{label}_s{index:02d}_{pin} = {value:.15e}")
        top, bottom = next_top, next_bottom
    lines.append(f"arrival_{label}_arb_t = {top + 20e-12:.15e}")
    lines.append(f"arrival_{label}_arb_b = {bottom + 20e-12:.15e}")
    for pin in ("t", "b"):
        lines.append(f"slew_{label}_{pin} = {160e-12:.15e}")
    lines.append(f"level_{label}_q = {0.0:.15e}")
    lines.append(f"level_{label}_qn = {3.3:.15e}")
    return lines


def closed(lines):
    lines = lines + [f"supply = {3.3:.15e}"]
    lines.append(f"records = {len(lines) + 1:.15e}")
    return "\n".join(lines) + "\n"


def write_check(folder, seed, challenges, simulated, decisions):
    """seed_N/check with one launch for each challenge, whose last stage gives the simulated
    difference in s and whose arbiter the decision (1 for Q)."""
    check = pathlib.Path(folder) / f"seed_{seed}" / "check"
    check.mkdir(parents=True, exist_ok=True)
    lines = []
    for challenge, difference, decision in zip(challenges, simulated, decisions):
        label = f"c{challenge:04x}"
        straight = [0.0] * 15 + [difference]
        text = launch(label, straight, straight, 0.0)
        text[-2:] = [f"level_{label}_q = {3.3 * decision:.15e}", f"level_{label}_qn = {3.3 * (1 - decision):.15e}"]
        lines += text
    (check / "chain.txt").write_text(closed(lines + draws(seed)))
    (check / "run.txt").write_text(run_record("check", seed))
    return check


def nominal_text(straight, crossed):
    """The skew study's chain arrivals at one corner, as checks/skew_run.tcl prints them."""
    lines = []
    count = 0
    for name, start in (("straight_rise", 200e-12), ("straight_fall", 2700e-12),
                        ("crossed_rise", 11200e-12), ("crossed_fall", 13700e-12)):
        lines.append(f"launch_{name} = {start:.15e}")
        label = name.split("_")[0]
        shift = start - LAUNCH
        for line in launch(label, straight, crossed, 0.0):
            key, value = line.split(" = ")
            if key.startswith("arrival_"):
                lines.append(f"arrival_{name}_{key.split('_', 2)[2]} = {float(value) + shift:.15e}")
                count += 1
    for pattern, q, qn in (("straight", 3.3, 0.0), ("crossed", 0.0, 3.3)):
        lines += [f"slew_{pattern}_t = {160e-12:.15e}", f"slew_{pattern}_b = {161e-12:.15e}",
                  f"level_{pattern}_q = {q:.15e}", f"level_{pattern}_qn = {qn:.15e}"]
    lines += [f"supply = {3.3:.15e}", f"step_ps = {4:.15e}", f"arrivals = {count:.15e}"]
    return "\n".join(lines) + "\n"


def draws(seed):
    return [f"{name} = {((seed * 37 + index * 11) % 17 - 8) * 1e-3:.15e}" for index, name in enumerate(DEVICES)]


def run_record(kind, seed):
    return f"kind {kind} corner tt_025C_3v30 step 20 start 1000 end 3000 cores 2 seed {seed}\n"


def write_instance(folder, seed, straight, crossed, split=0.0, offset=0.0):
    """seed_N/chain and seed_N/bias as the mismatch runs write them; values in s."""
    base = pathlib.Path(folder) / f"seed_{seed}"
    chain = base / "chain"
    bias = base / "bias"
    chain.mkdir(parents=True, exist_ok=True)
    bias.mkdir(parents=True, exist_ok=True)
    lines = launch("straight", straight, crossed, split) + launch("crossed", straight, crossed, split)
    (chain / "chain.txt").write_text(closed(lines + draws(seed)))
    (chain / "run.txt").write_text(run_record("chain", seed))
    below, above = offset * 1e12 - 0.005, offset * 1e12 + 0.005
    (bias / "bias.txt").write_text(
        f"bias_below_ps = {below:.15e}\nbias_above_ps = {above:.15e}\nramp_ps = {268.0:.15e}\n"
        f"plant = {0.0:.15e}\ntrials = {14.0:.15e}\n")
    (bias / "draws.txt").write_text("\n".join(draws(seed)) + f"\nrecords = {len(DEVICES) + 1:.15e}\n")
    (bias / "run.txt").write_text(run_record("bias", seed))
    return base


def noise_text(trials, conductance=2.6e-4):
    """A noise run's vectors: trials as (offset in ps, Q - QN at the end, end over stop)."""
    lines = []
    for node in ("n1", "n2"):
        lines.append(f"conductance_{node} = {conductance:.15e}")
        lines.append(f"gain_{node} = {6.5e-7:.15e}")
    for index, (offset, difference, end) in enumerate(trials):
        lines.append(f"step_{index} = {offset:.15e}")
        lines.append(f"q_{index} = {difference:.15e}")
        lines.append(f"end_{index} = {end:.15e}")
    return closed(lines)
