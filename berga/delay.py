"""Delay chain bench figures"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from berga import measure

COLUMNS = ["v(en)", "v(ring_en)", "v(in)", "v(clk)", "i(vchain)"]
OFF_COLUMNS = ["v(en)", "i(vchain)"]

# The ring's first cycles after it starts are left out of T_ref and the delay.
SETTLE = 20e-9

# Bias current is read over this span before the ring starts.
BIAS_SPAN = (15e-9, 2e-9)

# OUT must stay low from this long after EN falls.
OFF_SETTLE = 5e-9

# The off current is the mean over the off run's last span, and it counts as settled when the span
# before reads the same within a share of it or an absolute floor, whichever is larger.
OFF_SPAN = 1e-6
OFF_SHARE = 0.05
OFF_FLOOR = 0.1e-9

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
        "out_off_mv": out_off * 1e3,
        "pairs": int(inputs.size),
    }


def analyse_off(waves, vdd):
    """Settled supply current of the chain in the run that holds EN low from power-up."""
    time = waves["time"]
    end = time[-1]
    if end - 2 * OFF_SPAN < time[0]:
        raise measure.MeasureError(f"the off run lasts {(end - time[0]) * 1e6:.3g} us, under two spans of {OFF_SPAN * 1e6:.3g} us")

    # EN may glitch while the supplies ramp, but must stay low over both spans
    enable = waves["v(en)"][time >= end - 2 * OFF_SPAN]
    if np.max(enable) > 0.1 * vdd:
        raise measure.MeasureError(f"EN reaches {np.max(enable):.3g} V in the off run")
    last = -measure.average(time, waves["i(vchain)"], end - OFF_SPAN, end)
    before = -measure.average(time, waves["i(vchain)"], end - 2 * OFF_SPAN, end - OFF_SPAN)
    if abs(last - before) > max(OFF_SHARE * abs(last), OFF_FLOOR):
        raise measure.MeasureError(f"the off current is not settled: {before * 1e9:.4g} nA, then {last * 1e9:.4g} nA")
    return {"i_off_na": abs(last) * 1e9}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--file", default="delay.txt", help="wrdata file of the delay run, in $SIGNOFF_DIR unless a path is given")
    parser.add_argument("--off-file", default="delay_off.txt", help="wrdata file of the off run, in $SIGNOFF_DIR unless a path is given")
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        print("Error: delay analysis: SIGNOFF_VDD is not set")
        return 1
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Read the delay run, then the off run
    figures = {}
    try:
        for name, columns, analysis in ((arguments.file, COLUMNS, analyse), (arguments.off_file, OFF_COLUMNS, analyse_off)):
            print(f"delay: reading {folder / name} at vdd = {vdd:g} V", flush=True)
            figures.update(analysis(measure.read_wrdata(folder / name, columns), vdd))
    except measure.MeasureError as error:
        print(f"Error: delay analysis: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
