# Delay chain bench figures from synthetic waveforms
import numpy as np
import pytest

from berga import delay, measure

VDD = 1.2
T_REF = 7.6e-9
RAMP = 100e-12


def ramps(time, starts, levels, initial):
    """A waveform that ramps linearly to each level from each start time."""
    points, values, level = [time[0]], [initial], initial
    for start, target in zip(starts, levels):
        if target == level:
            continue
        points += [start, start + RAMP]
        values += [level, target]
        level = target
    points.append(time[-1])
    values.append(level)
    return np.interp(time, points, values)


def bench(delays=0.3, enable=(2e-9, 170e-9), runs=((40e-9, 150e-9), (180e-9, 210e-9)), dropped=None, stop=250e-9, step=10e-12):
    """The delay bench with IN running during each ring run and CLK as IN delayed while EN is high."""
    time = np.arange(0, stop, step)
    starts, levels = [], []
    for begin, end in runs:
        edges = np.arange(begin + 1e-9, end, T_REF / 2)
        starts += [*edges, end]
        levels += [VDD * (index % 2 == 0) for index in range(len(edges))] + [0.0]
    ring_in = ramps(time, starts, levels, 0.0)

    # Delay each IN edge by its own share of T_ref, the first run's rises in order
    rises = [start for start, level in zip(starts, levels) if level > 0 and runs[0][0] < start < runs[0][1]]
    shares = np.broadcast_to(np.asarray(delays, float), (len(rises),))
    clk_starts, clk_levels = [], []
    for index, (rise, share) in enumerate(zip(rises, shares)):
        if index == dropped:
            continue
        clk_starts += [rise + share * T_REF, rise + share * T_REF + T_REF / 2]
        clk_levels += [VDD, 0.0]
    clk = ramps(time, clk_starts, clk_levels, 0.0)
    enabled = (time > enable[0]) & (time < enable[1])
    clk = np.where(enabled, clk, 0.003)

    ring_running = np.zeros_like(time, bool)
    for begin, end in runs:
        ring_running |= (time > begin) & (time < end)
    return {
        "time": time,
        "v(en)": ramps(time, list(enable), [VDD, 0.0], 0.0),
        "v(ring_en)": ramps(time, [edge for run in runs for edge in run], [VDD, 0.0] * len(runs), 0.0),
        "v(in)": ring_in,
        "v(clk)": clk,
        "i(vchain)": np.where(enabled, np.where(ring_running, -10e-6, -7e-6), -2e-9),
    }


def off_bench(current=7.3e-9, drift=0.0, stop=4e-6, step=10e-9, glitch=0.15):
    """The off run: EN low after a glitch during the supplies' ramp, the chain drawing current plus a linear drift."""
    time = np.arange(0, stop + step / 2, step)
    enable = np.where(time < 2e-9, glitch, 1e-5)
    return {"time": time, "v(en)": enable, "i(vchain)": -(current + drift * time / stop)}


def write(path, waves, columns=None):
    names = ["time", *(columns or delay.COLUMNS)]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Known answers

def test_known_delay():
    print("IN delayed by 0.3 T_ref with a 7.6 ns ring")
    figures = delay.analyse(bench(), VDD)
    assert figures["t_ring_ns"] == pytest.approx(7.6, rel=1e-3)
    assert figures["t_delay_ns"] == pytest.approx(0.3 * 7.6, rel=1e-3)
    assert figures["delay_frac"] == pytest.approx(0.3, rel=1e-3)
    assert figures["i_bias_ua"] == pytest.approx(7.0, rel=1e-3)
    assert figures["i_run_ua"] == pytest.approx(10.0, rel=1e-3)
    assert figures["out_off_mv"] == pytest.approx(3.0, rel=1e-3)


def test_delay_beyond_one_period_reads_whole():
    print("IN delayed by 1.3 T_ref")
    figures = delay.analyse(bench(delays=1.3), VDD)
    assert figures["delay_frac"] == pytest.approx(1.3, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_delay_is_read(order):
    shares = np.full(15, 0.3)
    shares[3:] = np.linspace(0.2, 0.4, 12)[::order]
    figures = delay.analyse(bench(delays=shares), VDD)
    assert figures["t_delay_max_ns"] == pytest.approx(0.4 * 7.6, rel=1e-3)


def test_edge_forced_by_the_ring_stop_is_left_out():
    waves = bench()
    time = waves["time"]
    waves["v(in)"] = waves["v(in)"] + ramps(time, [151e-9, 153e-9], [VDD, 0.0], 0.0)
    waves["v(clk)"] = waves["v(clk)"] + ramps(time, [154e-9, 156e-9], [VDD, 0.0], 0.0)
    figures = delay.analyse(waves, VDD)
    assert figures["pairs"] == 16
    assert figures["t_ring_ns"] == pytest.approx(7.6, rel=1e-3)
    assert figures["t_delay_max_ns"] == pytest.approx(0.3 * 7.6, rel=1e-3)


def test_known_off_current():
    print("a chain that settles at 7.3 nA with EN low")
    figures = delay.analyse_off(off_bench(), VDD)
    assert figures["i_off_na"] == pytest.approx(7.3, rel=1e-3)


def test_off_current_is_read_at_the_end():
    print("a drift of 0.2 nA over the run, under the settling tolerance")
    figures = delay.analyse_off(off_bench(current=10e-9, drift=0.2e-9), VDD)
    assert figures["i_off_na"] == pytest.approx(10.0 + 0.2 * 0.875, rel=1e-3)


def test_current_pushed_back_counts_as_drawn():
    waves = off_bench()
    waves["i(vchain)"] = -waves["i(vchain)"]
    assert delay.analyse_off(waves, VDD)["i_off_na"] == pytest.approx(7.3, rel=1e-3)


@pytest.mark.parametrize("drift", [4e-9, -4e-9])
def test_unsettled_off_current_fails(drift):
    with pytest.raises(measure.MeasureError, match="not settled"):
        delay.analyse_off(off_bench(current=10e-9, drift=drift), VDD)


def test_en_high_in_the_off_run_fails():
    waves = off_bench()
    waves["v(en)"] = np.where(waves["time"] > 3e-6, VDD, waves["v(en)"])
    with pytest.raises(measure.MeasureError, match="EN reaches"):
        delay.analyse_off(waves, VDD)


def test_short_off_run_fails():
    with pytest.raises(measure.MeasureError):
        delay.analyse_off(off_bench(stop=1.5e-6), VDD)


# Broken chains and benches

def test_missing_clk_rise_fails():
    with pytest.raises(measure.MeasureError):
        delay.analyse(bench(dropped=6), VDD)


def test_swapped_in_and_clk_fail():
    waves = bench()
    waves["v(in)"], waves["v(clk)"] = waves["v(clk)"], waves["v(in)"]
    with pytest.raises(measure.MeasureError):
        delay.analyse(waves, VDD)


def test_ring_running_when_en_falls_fails():
    with pytest.raises(measure.MeasureError):
        delay.analyse(bench(runs=((40e-9, 180e-9), (190e-9, 210e-9))), VDD)


def test_missing_second_run_fails():
    with pytest.raises(measure.MeasureError):
        delay.analyse(bench(runs=((40e-9, 150e-9),)), VDD)


# Files

def write_both(folder, waves=None):
    write(folder / "delay.txt", waves or bench(step=20e-12))
    write(folder / "delay_off.txt", off_bench(), delay.OFF_COLUMNS)


def test_file_gives_the_figures(tmp_path, monkeypatch, capsys):
    print("delay bench through its two wrdata files")
    write_both(tmp_path, bench(delays=1.3, step=20e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["delay_frac"]) == pytest.approx(1.3, rel=1e-3)
    assert float(printed["i_off_na"]) == pytest.approx(7.3, rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 1


def test_missing_off_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "delay.txt", bench(step=20e-12))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 1


def test_garbled_off_file_fails(tmp_path, monkeypatch):
    write(tmp_path / "delay.txt", bench(step=20e-12))
    (tmp_path / "delay_off.txt").write_text("time v(en) i(vchain)\n0 0 -1e-9\n1e-8 0 oops\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "delay.txt").write_text("time v(en) v(in)\n0 0 0\n1e-12 0.1 0.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 1


def test_truncated_file_fails(tmp_path, monkeypatch):
    write_both(tmp_path)
    text = (tmp_path / "delay.txt").read_text()
    (tmp_path / "delay.txt").write_text(text[: len(text) // 2])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert delay.main([]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    write_both(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert delay.main([]) == 1
