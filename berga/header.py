"""Header bench figures"""

import itertools
import sys

import numpy as np

from berga import measure

COLUMNS = ["v(en)", "v(meas)", "v(ac)", "v(vdd)", "v(vstr)", "v(vvdd)", "v(strb)", "v(nomb)", "v(zero)"]

MODES = ("off", "dc", "ac", "measure")

# VVDD counts as switched once it is within this share of its target.
BAND = 0.02

# The drop is read in each measure mode from this long after the change to shortly before the next one.
# Entering measure from off takes up to 32 ns at slow_cold, so the window starts after 45 ns.
DROP_SETTLE = 45e-9
DROP_GUARD = 2e-9

# A switch counts as on once its gate drive passes this, below the hv devices' threshold.
GATE_ON = 0.3


def decode_modes(en, meas, ac, vdd):
    """Mode at every sample from the controller pins: off, dc, ac or measure."""
    high = [np.asarray(pin, float) > vdd / 2 for pin in (en, meas, ac)]
    enabled, measuring, alternating = high
    return np.where(~enabled, 0, np.where(measuring, 3, np.where(alternating, 2, 1)))


def mode_changes(time, mode):
    """(time, old mode, new mode) of every change of the decoded mode."""
    index = np.nonzero(np.diff(mode))[0]
    return [(float(time[i + 1]), MODES[mode[i]], MODES[mode[i + 1]]) for i in index]


def first_settled(time, value, target, tolerance, start, stop):
    """First instant in a span at which value lies within tolerance of target."""
    span = (time >= start) & (time < stop)
    inside = np.abs(np.asarray(value, float)[span] - target[span]) < tolerance
    if not np.any(inside):
        return None
    return float(time[span][np.argmax(inside)])


def switching_times(time, waves, changes, stop):
    """Time from each change that moves VVDD to its settling in the band, grouped by the rail it moves to."""
    vdd, vstr, vvdd = waves["v(vdd)"], waves["v(vstr)"], waves["v(vvdd)"]
    targets = {"off": (np.zeros_like(vdd), BAND * vdd), "stress": (vstr, BAND * vstr), "measure": (vdd, BAND * vdd)}
    times = {}
    ends = [change[0] for change in changes[1:]] + [stop]
    for (start, old, new), end in zip(changes, ends):
        if {old, new} == {"dc", "ac"}:
            continue
        group = "stress" if new in ("dc", "ac") else new
        target, tolerance = targets[group]
        settled = first_settled(time, vvdd, target, tolerance[np.searchsorted(time, start)], start, end)
        if settled is None:
            raise measure.MeasureError(f"VVDD does not settle after the change from {old} to {new} at {start * 1e9:.4g} ns")
        times.setdefault(group, []).append(settled - start)
    return times


def measure_drops(time, waves, changes, stop):
    """VVDD below VDD as a share of VDD, averaged over each measure mode after it settles."""
    ends = [change[0] for change in changes[1:]] + [stop]
    drops = []
    for (start, _, new), end in zip(changes, ends):
        if new != "measure":
            continue
        if end - DROP_GUARD <= start + DROP_SETTLE:
            raise measure.MeasureError(f"the measure mode from {start * 1e9:.4g} ns is too short to read the drop")
        vdd = measure.average(time, waves["v(vdd)"], start + DROP_SETTLE, end - DROP_GUARD)
        vvdd = measure.average(time, waves["v(vvdd)"], start + DROP_SETTLE, end - DROP_GUARD)
        drops.append((vdd - vvdd) / vdd)
    if not drops:
        raise measure.MeasureError("the run never enters measure mode")
    return drops


def forward_bias(waves):
    """Largest forward bias of a header PMOS p+ node (VDD, VSTR, VVDD) over its well on VSTR."""
    high = np.maximum(np.maximum(waves["v(vdd)"], waves["v(vvdd)"]), waves["v(vstr)"])
    return float(np.max(high - waves["v(vstr)"]))


def overlap(time, waves):
    """Time during which two or more of the header's three switches conduct together."""
    stress = waves["v(vstr)"] - waves["v(strb)"] > GATE_ON
    nominal = waves["v(vdd)"] - waves["v(nomb)"] > GATE_ON
    zero = waves["v(zero)"] > GATE_ON
    together = stress.astype(int) + nominal + zero >= 2
    return float(np.sum(np.diff(time)[together[:-1]]))


def analyse(waves, vdd):
    time = waves["time"]

    # Decode the modes and check that every ordered change was made
    mode = decode_modes(waves["v(en)"], waves["v(meas)"], waves["v(ac)"], vdd)
    changes = mode_changes(time, mode)
    made = {(old, new) for _, old, new in changes}
    missing = [pair for pair in itertools.permutations(MODES, 2) if pair not in made]
    if missing:
        raise measure.MeasureError(f"the run makes no change {', '.join(f'{old} to {new}' for old, new in missing)}")
    print(f"header: {len(changes)} mode changes, every ordered pair of the four modes among them")

    # Read the figures
    times = switching_times(time, waves, changes, time[-1])
    drops = measure_drops(time, waves, changes, time[-1])
    figures = {
        "drop_pct": 100 * max(drops),
        "fwd_mv": 1e3 * forward_bias(waves),
        "fwd_n_mv": -1e3 * float(np.min(waves["v(vvdd)"])),
        "overlap_ns": 1e9 * overlap(time, waves),
        "mode_changes": len(changes),
    }
    for group in ("stress", "measure", "off"):
        if group not in times:
            raise measure.MeasureError(f"no change moves VVDD to its {group} level")
        figures[f"t_{group}_ns"] = 1e9 * max(times[group])
    figures["t_switch_ns"] = max(figures[f"t_{group}_ns"] for group in ("stress", "measure", "off"))
    return figures


def main(argv=None):
    return measure.post_main(argv, __doc__, "header", "header.txt", COLUMNS, analyse)


if __name__ == "__main__":
    sys.exit(main())
