#------------------------------------------------------------------------------
# arrivals.py  Vector file of a two-stage chain with known skews
#------------------------------------------------------------------------------

LAUNCHES = {"straight_rise": 200e-12, "straight_fall": 2700e-12,
            "crossed_rise": 11200e-12, "crossed_fall": 13700e-12}

# IT path and IB path delays of stages 0 and 1, in ps
PATHS = {
    "straight_rise": [(400.20, 400.00), (400.00, 400.45)],
    "straight_fall": [(410.10, 410.00), (410.00, 410.05)],
    "crossed_rise":  [(390.30, 390.00), (390.00, 390.20)],
    "crossed_fall":  [(395.00, 395.10), (395.15, 395.00)],
}


def skews():
    """Each stage's skew in ps by launch, IT path minus IB path."""
    return {stage: {launch: round(PATHS[launch][stage][0] - PATHS[launch][stage][1], 6)
                    for launch in LAUNCHES} for stage in range(2)}


def text():
    """The file as the chain deck's print commands write it."""
    lines = []
    for launch, start in LAUNCHES.items():
        lines.append(f"launch_{launch} = {start:.15e}")
        top = bottom = start + 300e-12
        for stage, (it_path, ib_path) in enumerate(PATHS[launch]):
            it, ib = top, bottom
            if launch.startswith("straight"):
                ot, ob = it + it_path * 1e-12, ib + ib_path * 1e-12
            else:
                ob, ot = it + it_path * 1e-12, ib + ib_path * 1e-12
            for pin, value in (("it", it), ("ib", ib), ("ot", ot), ("ob", ob)):
                lines.append(f"arrival_{launch}_s{stage:02d}_{pin} = {value:.15e}")
            top, bottom = ot, ob
        lines.append(f"arrival_{launch}_arb_t = {top + 30e-12:.15e}")
        lines.append(f"arrival_{launch}_arb_b = {bottom + 30e-12:.15e}")
    for pattern, q, qn in (("straight", 3.3, 0.0), ("crossed", 0.0, 3.3)):
        lines.append(f"slew_{pattern}_t = {160e-12:.15e}")
        lines.append(f"slew_{pattern}_b = {161e-12:.15e}")
        lines.append(f"level_{pattern}_q = {q:.15e}")
        lines.append(f"level_{pattern}_qn = {qn:.15e}")
    lines.append(f"supply = {3.3:.15e}")
    lines.append(f"step_ps = {4:.15e}")
    lines.append(f"arrivals = {len(LAUNCHES) * 10:.15e}")
    return "\n".join(lines) + "\n"
