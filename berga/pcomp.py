"""Comparator bench figures"""

import sys

import numpy as np

from berga import measure

PAIRS = (1, 2)
COLUMNS = ["v(clk)", "v(rstb)", "v(rout)", *(f"v({node}{pair})" for pair in PAIRS for node in ("d", "db", "q")), "i(vcomp)"]

# Q is read this long before each CLK edge, before the comparator can move.
PRE = 20e-12

# The latch locks about 0.2 ns after its CLK pin, so a D edge up to this long after CLK still counts as near.
GUARD = 0.3e-9

# Q has decided once it lies within this share of VDD from a rail.
BAND = 0.1

# Reset current is read over this span before the release, and reset Q this long after the assertion.
RESET_SPAN = (25e-9, 1e-9)
RESET_SETTLE = 10e-9


def reference_period(time, ring, vdd):
    # Skip the ring's first four cycles, which still carry its start-up.
    rises = measure.crossings(time, ring, vdd / 2)
    if len(rises) < 9:
        raise measure.MeasureError(f"the reference ring rises {len(rises)} times, fewer than the 9 needed for T_ref")
    return (rises[8] - rises[4]) / 4


def reset_times(time, rstb, vdd):
    releases = measure.crossings(time, rstb, vdd / 2, rising=True)
    asserts = measure.crossings(time, rstb, vdd / 2, rising=False)
    if len(releases) != 1 or len(asserts) != 1 or asserts[0] < releases[0]:
        raise measure.MeasureError(f"RSTB rises {len(releases)} and falls {len(asserts)} times, not once each in that order")
    return releases[0], asserts[0]


def input_edges(waves, pair, vdd):
    time = waves["time"]
    found = [measure.crossings(time, waves[f"v({node}{pair})"], vdd / 2, rising) for node in ("d", "db") for rising in (True, False)]
    return np.sort(np.concatenate(found))


def is_near(instant, waves, pair, edges, vdd):
    """Whether a CLK edge falls where D and DB are not both settled at opposite rails."""
    levels = [measure.sample_at(waves["time"], waves[f"v({node}{pair})"], instant) for node in ("d", "db")]
    settled = [level < BAND * vdd or level > (1 - BAND) * vdd for level in levels]
    if not all(settled) or (levels[0] > vdd / 2) == (levels[1] > vdd / 2):
        return True

    # Look ahead for an input edge inside the latch's guard time
    return bool(np.any((edges >= instant) & (edges < instant + GUARD)))


def settle_time(time, q, vdd, start, stop, rising):
    """Time of Q's last crossing into its new rail's band between two instants."""
    level = (1 - BAND) * vdd if rising else BAND * vdd
    edges = measure.crossings(time, q, level, rising)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        raise measure.MeasureError(f"Q reaches its rail by {stop * 1e9:.4g} ns with no crossing after CLK at {start * 1e9:.4g} ns")
    return float(inside[-1])


def judge_cycles(waves, vdd, t_ref):
    """Every comparator's decision on every CLK edge between the reset release and the reset assertion."""
    time = waves["time"]
    release, assertion = reset_times(time, waves["v(rstb)"], vdd)
    edges = measure.crossings(time, waves["v(clk)"], vdd / 2)
    edges = edges[edges > release]
    cycles = [(start, following) for start, following in zip(edges[:-1], edges[1:]) if following - PRE < assertion]
    if not cycles:
        raise measure.MeasureError("no whole CLK cycle lies between the reset release and its assertion")

    inputs = {pair: input_edges(waves, pair, vdd) for pair in PAIRS}
    found = {"clear": [], "near": [], "undecided": 0, "late": 0, "wrong": 0, "margin": 0.0, "cycles": len(cycles)}
    for start, following in cycles:
        deadline = start + min(following - start, t_ref) - PRE
        finish = following - PRE
        for pair in PAIRS:
            q = waves[f"v(q{pair})"]
            before = measure.sample_at(time, q, start - PRE)
            at_deadline = measure.sample_at(time, q, deadline)
            final = measure.sample_at(time, q, finish)

            # Count a cycle that never reaches a rail before the next edge
            decided = min(final, vdd - final) <= BAND * vdd
            decision = final > vdd / 2
            if not decided:
                found["undecided"] += 1

            # Measure the distance from the decided rail at the deadline
            if decided:
                margin = abs((vdd if decision else 0.0) - at_deadline)
            else:
                margin = min(at_deadline, vdd - at_deadline)
            found["margin"] = max(found["margin"], margin)
            if margin > BAND * vdd:
                found["late"] += 1
            if not decided:
                continue

            # Check Q against D at the edge where the inputs are settled
            near = is_near(start, waves, pair, inputs[pair], vdd)
            expected = measure.sample_at(time, waves[f"v(d{pair})"], start) > vdd / 2
            if not near and decision != expected:
                found["wrong"] += 1

            # Time a change of state
            if decision != (before > vdd / 2):
                settled = settle_time(time, q, vdd, start, finish, decision)
                found["near" if near else "clear"].append(settled - start)
    return found


def analyse(waves, vdd):
    time = waves["time"]
    t_ref = reference_period(time, waves["v(rout)"], vdd)
    found = judge_cycles(waves, vdd, t_ref)
    if not found["clear"]:
        raise measure.MeasureError(f"no comparator changed state on a clear edge in {found['cycles']} cycles")
    if not found["near"]:
        raise measure.MeasureError("no comparator changed state on an edge near D, so the sweep missed the inputs' edges")

    # Read the reset before the first CLK edge and after the reset is asserted again
    release, assertion = reset_times(time, waves["v(rstb)"], vdd)
    before, after = release - RESET_SPAN[0], release - RESET_SPAN[1]
    if assertion + RESET_SETTLE >= time[-1]:
        raise measure.MeasureError("the run ends before the reset asserted after the sweep has settled")
    held = (time >= before) & (time <= after)
    rerun = time >= assertion + RESET_SETTLE
    reset_current = -measure.average(time, waves["i(vcomp)"], before, after)
    reset_level = max(float(np.max(waves[f"v(q{pair})"][mask])) for pair in PAIRS for mask in (held, rerun))

    worst_clear, worst_near = max(found["clear"]), max(found["near"])
    return {
        "t_ref_ns": t_ref * 1e9,
        "t_decide_ns": worst_clear * 1e9,
        "t_decide_frac": worst_clear / t_ref,
        "t_near_ns": worst_near * 1e9,
        "t_near_frac": worst_near / t_ref,
        "q_final_mv": found["margin"] * 1e3,
        "late_cycles": found["late"],
        "undecided_cycles": found["undecided"],
        "wrong_polarity_cycles": found["wrong"],
        "clear_cases": len(found["clear"]),
        "near_cases": len(found["near"]),
        "i_reset_na": reset_current * 1e9,
        "q_reset_mv": reset_level * 1e3,
    }


def main(argv=None):
    return measure.post_main(argv, __doc__, "comparator", "pcomp.txt", COLUMNS, analyse)


if __name__ == "__main__":
    sys.exit(main())
