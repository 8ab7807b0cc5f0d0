"""Delay chain bench figures"""

import sys

import numpy as np

from berga import measure

COLUMNS = ["v(en)", "v(ring_en)", "v(in)", "v(clk)", "i(vchain)"]

# The ring's first cycles after it starts are left out of T_ref and the delay.
SETTLE = 20e-9

# Bias current is read over this span before the ring starts.
BIAS_SPAN = (15e-9, 2e-9)

# OUT must stay low from this long after EN falls, and the off current is read over the run's last span.
OFF_SETTLE = 5e-9
OFF_SPAN = 25e-9

MIN_PAIRS = 5


def single_edge(time, value, vdd, rising, after=0.0, name="EN"):
    edges = measure.crossings(time, value, vdd / 2, rising)
    edges = edges[edges > after]
    if edges.size == 0:
        raise measure.MeasureError(f"{name} does not {'rise' if rising else 'fall'} after {after * 1e9:.4g} ns")
    return float(edges[0])


def pair_edges(inputs, outputs):
    """Delays of IN rises to CLK rises, paired one to one in order."""
    inputs, outputs = np.asarray(inputs, float), np.asarray(outputs, float)
    if inputs.size != outputs.size:
        raise measure.MeasureError(f"IN rises {inputs.size} times and CLK {outputs.size} times in the window")
    if inputs.size == 0:
        raise measure.MeasureError("IN does not rise in the window")
    delays = outputs - inputs
    if np.any(delays <= 0):
        first = int(np.argmax(delays <= 0))
        raise measure.MeasureError(f"CLK rise {first + 1} at {outputs[first] * 1e9:.4g} ns comes before its IN rise at {inputs[first] * 1e9:.4g} ns")
    return delays


def analyse(waves, vdd):
    time = waves["time"]

    # Find EN and the two ring runs, the first inside EN and the second after it
    enable_rise = single_edge(time, waves["v(en)"], vdd, True)
    enable_fall = single_edge(time, waves["v(en)"], vdd, False, enable_rise)
    ring_start = single_edge(time, waves["v(ring_en)"], vdd, True, enable_rise, "the ring's EN")
    ring_stop = single_edge(time, waves["v(ring_en)"], vdd, False, ring_start, "the ring's EN")
    if ring_stop >= enable_fall:
        raise measure.MeasureError("the ring still runs when EN falls, so its last IN rises have no CLK rise")
    off_start = single_edge(time, waves["v(ring_en)"], vdd, True, enable_fall, "the ring's EN")
    off_stop = single_edge(time, waves["v(ring_en)"], vdd, False, off_start, "the ring's EN")

    # Pair every IN rise of the first run with its own CLK rise
    window = (ring_start, enable_fall)
    inputs = measure.crossings(time, waves["v(in)"], vdd / 2)
    outputs = measure.crossings(time, waves["v(clk)"], vdd / 2)
    inputs = inputs[(inputs > window[0]) & (inputs < window[1])]
    outputs = outputs[(outputs > window[0]) & (outputs < window[1])]
    delays = pair_edges(inputs, outputs)
    print(f"delay: {inputs.size} IN rises paired with as many CLK rises")

    # Keep the pairs after the ring has settled and before it stops
    kept = (inputs >= ring_start + SETTLE) & (inputs < ring_stop)
    if np.count_nonzero(kept) < MIN_PAIRS:
        raise measure.MeasureError(f"{np.count_nonzero(kept)} IN rises while the ring runs settled, fewer than {MIN_PAIRS}")
    rises, delays = inputs[kept], delays[kept]
    t_ring = (rises[-1] - rises[0]) / (rises.size - 1)
    t_delay = float(np.mean(delays))

    # Read the currents
    bias = measure.average(time, waves["i(vchain)"], ring_start - BIAS_SPAN[0], ring_start - BIAS_SPAN[1])
    running = measure.average(time, waves["i(vchain)"], rises[0], rises[-1])
    if time[-1] - OFF_SPAN < off_stop:
        raise measure.MeasureError("the run ends too soon after the ring stops to read the off current")
    off = measure.average(time, waves["i(vchain)"], time[-1] - OFF_SPAN, time[-1])

    # Check OUT with EN low while IN runs
    quiet = (time >= max(enable_fall + OFF_SETTLE, off_start)) & (time <= off_stop)
    running_in = measure.crossings(time[quiet], waves["v(in)"][quiet], vdd / 2)
    if running_in.size < 2:
        raise measure.MeasureError(f"IN rises {running_in.size} times while EN is low, so OUT is not checked against a running ring")
    out_off = float(np.max(waves["v(clk)"][quiet]))

    return {
        "t_ring_ns": t_ring * 1e9,
        "t_delay_ns": t_delay * 1e9,
        "t_delay_max_ns": float(np.max(delays)) * 1e9,
        "delay_frac": t_delay / t_ring,
        "i_bias_ua": -bias * 1e6,
        "i_run_ua": -running * 1e6,
        "i_off_na": -off * 1e9,
        "out_off_mv": out_off * 1e3,
        "pairs": int(inputs.size),
    }


def main(argv=None):
    return measure.post_main(argv, __doc__, "delay", "delay.txt", COLUMNS, analyse)


if __name__ == "__main__":
    sys.exit(main())
