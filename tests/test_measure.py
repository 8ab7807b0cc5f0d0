# Waveform measurements
import math

import numpy as np
import pytest

from berga import measure


def square(frequency, stop, step=10e-12, vdd=1.2, phase=0.0):
    time = np.arange(0, stop, step)
    value = vdd * (np.sin(2 * math.pi * frequency * time + phase) > 0)
    # Soften the edges so that crossings fall between samples.
    kernel = np.ones(5) / 5
    return time, np.convolve(value, kernel, mode="same")


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Crossings and cycle counts

def test_crossings_known_frequency():
    print("crossings of a 125 MHz square wave")
    time, value = square(125e6, 200e-9)
    edges = measure.crossings(time, value, 0.6)
    period = np.diff(edges).mean()
    assert period == pytest.approx(8e-9, rel=1e-3)


def test_rising_and_falling_edges_differ():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time < 4e-9, 0.0, 1.2)
    value[time > 7e-9] = 0.0
    assert measure.crossings(time, value, 0.6, rising=True) == pytest.approx([4e-9], abs=2e-11)
    assert measure.crossings(time, value, 0.6, rising=False) == pytest.approx([7e-9], abs=2e-11)


def test_cycles_between_is_fractional():
    edges = np.arange(0, 100) * 8e-9
    assert measure.cycles_between(edges, 4e-9, 84e-9) == pytest.approx(10.0)
    assert measure.cycles_between(edges, 0, 12e-9) == pytest.approx(1.5)


def test_cycles_outside_the_edges_fail():
    edges = np.arange(0, 10) * 8e-9
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 0, 100e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycles_between(edges, 20e-9, 10e-9)


# Beat ratio

def test_beat_ratio_known_pair():
    print("N_ideal of 125 MHz against 129 MHz")
    reference = np.arange(0, 2000) / 125e6
    stressed = np.arange(0, 2100) / 129e6
    ratio = measure.beat_ratio(reference, stressed, 1e-7, 1.5e-5)
    assert ratio == pytest.approx(125 / 4, rel=1e-4)


def test_beat_ratio_both_orders():
    slow = np.arange(0, 2000) / 125e6
    fast = np.arange(0, 2100) / 129e6
    assert measure.beat_ratio(slow, fast, 1e-7, 1.5e-5) == pytest.approx(31.25, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.beat_ratio(fast, slow, 1e-7, 1.5e-5)


def test_beat_ratio_is_not_its_inverse():
    slow = np.arange(0, 2000) / 125e6
    fast = np.arange(0, 2100) / 129e6
    ratio = measure.beat_ratio(slow, fast, 1e-7, 1.5e-5)
    assert abs(ratio - 129 / 4) > 0.5


def test_whole_beat_known_pair():
    slow = np.arange(0, 2000) / 125e6
    fast = np.arange(0, 2100) / 129e6
    # one beat lasts 1/(4 MHz) = 250 ns, over which the 125 MHz ring runs 31.25 cycles
    assert measure.whole_beat_ratio(slow, fast, 1e-7, 1e-6) == pytest.approx(31.25, rel=1e-4)
    assert measure.whole_beat_ratio(slow, fast, 3.3e-7, 1e-6) == pytest.approx(31.25, rel=1e-4)


def test_whole_beat_needs_the_stressed_ring_ahead():
    slow = np.arange(0, 2000) / 125e6
    fast = np.arange(0, 2100) / 129e6
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(fast, slow, 1e-7, 1e-6)


def test_whole_beat_longer_than_the_span_fails():
    slow = np.arange(0, 2000) / 125e6
    fast = np.arange(0, 2100) / 129e6
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(slow, fast, 1e-7, 3.4e-7)
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(slow[100:], fast, 1e-7, 1e-6)


def pulled_pair(f_ref, detune, pull, stop):
    """Edges of two rings whose phase difference slows and speeds the stressed ring around each beat.

    The stressed ring's phase gains 2 pi (detune - pull sin(theta)) f_ref a second, an Adler
    equation, so the beat is 1/sqrt(detune^2 - pull^2) reference cycles long.
    """
    step = 1 / f_ref / 400
    time = np.arange(0, stop, step)
    theta = np.zeros_like(time)
    for index in range(1, len(time)):
        theta[index] = theta[index - 1] + 2 * math.pi * f_ref * step * (detune - pull * math.sin(theta[index - 1]))
    reference = np.arange(1, int(stop * f_ref)) / f_ref
    stressed_phase = f_ref * time + theta / (2 * math.pi)
    stressed = np.interp(np.arange(1, int(stressed_phase[-1])), stressed_phase, time)
    return reference, stressed


def test_whole_slips_known_pair():
    print("two slips of a 125 MHz ring against 129 MHz, from two starting instants")
    slow = np.arange(0, 4000) / 125e6
    fast = np.arange(0, 4200) / 129e6
    assert measure.whole_beat_ratio(slow, fast, 1e-7, 3e-6, slips=2) == pytest.approx(31.25, rel=1e-4)
    assert measure.whole_beat_ratio(slow, fast, 4.1e-7, 3e-6, slips=2) == pytest.approx(31.25, rel=1e-4)


def test_whole_slips_of_a_pulled_pair():
    print("a pair pulled at 0.6 of its detune: whole slips give the beat, a part of one does not")
    reference, stressed = pulled_pair(125e6, 0.01, 0.006, 2.4e-6)
    expected = 1 / math.sqrt(0.01 ** 2 - 0.006 ** 2)
    assert measure.whole_beat_ratio(reference, stressed, 5e-8, 2.3e-6, slips=2) == pytest.approx(expected, rel=0.01)
    assert measure.whole_beat_ratio(reference, stressed, 3e-7, 2.3e-6, slips=2) == pytest.approx(expected, rel=0.01)
    partial = measure.beat_ratio(reference, stressed, 5e-8, 5e-8 + 40 / 125e6)
    assert abs(partial - expected) > 0.1 * expected


def test_locked_pair_has_no_slip():
    print("a pair pulled beyond its detune locks and gives no figure")
    reference, stressed = pulled_pair(125e6, 0.004, 0.006, 2.4e-6)
    with pytest.raises(measure.NoBeat):
        measure.whole_beat_ratio(reference, stressed, 5e-8, 2.3e-6, slips=2)


def test_one_slip_short_of_two_fails():
    slow = np.arange(0, 4000) / 125e6
    fast = np.arange(0, 4200) / 129e6
    # 1.5 beats of 250 ns fit between 100 and 500 ns
    assert measure.whole_beat_ratio(slow, fast, 1e-7, 5e-7) == pytest.approx(31.25, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(slow, fast, 1e-7, 5e-7, slips=2)
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(slow, fast, 1e-7, 3e-6, slips=0)


# Buses and readings

def test_bus_value_order():
    high, low = 1.2, 0.0
    assert measure.bus_value([high, low, low, low, low, low], 1.2) == 32
    assert measure.bus_value([low, low, low, low, low, high], 1.2) == 1


def test_bus_value_mid_level_fails():
    with pytest.raises(measure.MeasureError):
        measure.bus_value([1.2, 0.6, 0.0], 1.2)
    with pytest.raises(measure.MeasureError):
        measure.bus_value([1.2, float("nan")], 1.2)


def test_readings_after_each_detect():
    time = np.linspace(0, 100e-9, 10001)
    detect = np.where((time > 20e-9) & (time < 28e-9), 1.2, 0.0) + np.where((time > 60e-9) & (time < 68e-9), 1.2, 0.0)
    bit1 = np.where(time > 24e-9, 1.2, 0.0)
    bit0 = np.where((time > 24e-9) & (time < 64e-9), 1.2, 0.0)
    waves = {"time": time, "detect": detect, "b1": bit1, "b0": bit0}
    found = measure.readings(waves, "detect", ["b1", "b0"], 1.2, 1e-9)
    assert [value for _, value in found] == [3, 2]
    assert found[0][0] == pytest.approx(29e-9, abs=1e-10)


# Averages and start-up

def test_average_of_a_ramp():
    time = np.linspace(0, 1, 101)
    assert measure.average(time, 2 * time, 0.2, 0.6) == pytest.approx(0.8)
    with pytest.raises(measure.MeasureError):
        measure.average(time, time, 0.5, 2.0)


def test_rail_to_rail_start_of_a_growing_ring():
    print("start-up of a ring whose swing grows for 50 ns")
    time = np.arange(0, 300e-9, 10e-12)
    swing = np.clip(time / 50e-9, 0, 1)
    value = 0.6 + 0.6 * swing * np.sign(np.sin(2 * math.pi * 125e6 * time))
    start = measure.rail_to_rail_start(time, value, 1.2, after=0.0)
    assert 34e-9 < start < 42e-9


def test_rail_to_rail_start_of_a_dying_ring_fails():
    time = np.arange(0, 300e-9, 10e-12)
    swing = np.clip(1 - time / 250e-9, 0, 1)
    value = 0.6 + 0.6 * swing * np.sign(np.sin(2 * math.pi * 125e6 * time))
    with pytest.raises(measure.MeasureError):
        measure.rail_to_rail_start(time, value, 1.2, after=0.0)


# Waveform files

def test_read_wrdata_round_trip(tmp_path):
    path = tmp_path / "beat.txt"
    write(path, {"time": np.array([0, 1e-9, 2e-9]), "v(out)": np.array([0, 0.6, 1.2])})
    waves = measure.read_wrdata(path, ["v(out)"])
    assert waves["v(out)"][2] == pytest.approx(1.2)


def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["v(out)"])


def test_read_wrdata_missing_column(tmp_path):
    path = tmp_path / "beat.txt"
    write(path, {"time": np.array([0, 1e-9, 2e-9]), "v(out)": np.array([0, 0.6, 1.2])})
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(outb)"])


def test_read_wrdata_garbled(tmp_path):
    path = tmp_path / "beat.txt"
    path.write_text("time v(out)\n0 0\n1e-9 x\n2e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])
    path.write_text("time v(out)\n0 0\n1e-9\n2e-9 1.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["v(out)"])


def test_whole_beats_of_a_pulled_pair():
    print("two whole beats of a pair whose phase steps unevenly")
    slow = np.arange(0, 4000) / 125e6
    # ring S runs 4 MHz faster on average, gaining its cycles twice as fast in one half of each beat
    phase = np.arange(0, 4200) / 129e6
    wobble = 0.05 / (2 * np.pi * 4e6) * np.sin(2 * np.pi * 4e6 * phase)
    fast = phase + wobble
    assert measure.whole_beat_ratio(slow, fast, 1e-7, 2e-6, slips=2) == pytest.approx(31.25, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.whole_beat_ratio(slow, fast, 1e-7, 5e-7, slips=2)
