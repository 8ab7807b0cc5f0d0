# Beat-run figures from synthetic waveforms
import numpy as np
import pytest

from berga import beat, measure

VDD = 1.2


def synthetic_run(f_ref=125e6, f_stress=129e6, stop=1.2e-6, t_meas=60e-9, step=20e-12):
    """Two square rings, MEAS, and the detect pulses and N bus that an ideal beat counter gives."""
    time = np.arange(0, stop, step)
    edges = np.arange(1, int(stop * f_ref)) / f_ref
    edges = edges[edges > t_meas + 20e-9]
    # A beat edge is the first reference edge after the stressed ring gains another whole cycle.
    gained = np.floor((f_stress - f_ref) * edges)
    beat_edges = np.nonzero(np.diff(gained) > 0)[0] + 1
    detect = np.zeros_like(time)
    bus = np.zeros((12, time.size))
    for previous, current in zip(beat_edges[:-1], beat_edges[1:]):
        count = current - previous
        rise = edges[current] + 0.3e-9
        detect[(time >= rise) & (time < rise + 1 / f_ref)] = VDD
        for bit in range(12):
            bus[11 - bit, time >= rise] = VDD * (count >> bit & 1)
    waves = {
        "time": time,
        "v(meas)": np.where(time > t_meas, VDD, 0.0),
        "v(en)": np.where(time > 5e-9, VDD, 0.0),
        "v(detect)": detect,
        beat.REFERENCE: VDD * (np.sin(2 * np.pi * f_ref * time - np.pi / 2) > 0) * (time > t_meas + 5e-9),
        beat.STRESSED: VDD * (np.sin(2 * np.pi * f_stress * time - np.pi / 2) > 0) * (time > t_meas + 2e-9),
        "i(vvdd)": np.where((time > t_meas) & (time < t_meas + 1e-9), -2.5e-3, -0.3e-3),
        "i(vvstr)": np.where((time > 5e-9) & (time < 6e-9), -4e-3, -1e-9),
    }
    for bit, name in enumerate(beat.BUS):
        waves[name] = bus[bit]
    return waves


def test_known_beat():
    print("beat of 125 MHz against 129 MHz, N_ideal 31.25")
    figures = beat.analyse(synthetic_run(), VDD, 2)
    assert all(count in (31, 32) for count in figures["n"])
    assert figures["n_ideal"] == pytest.approx(31.25, abs=0.6)
    assert figures["n_gap"] < 1
    assert figures["f_ref_mhz"] == pytest.approx(125, rel=1e-3)
    assert figures["f_stress_mhz"] == pytest.approx(129, rel=1e-3)
    assert figures["i_analog_ma"] == pytest.approx(0.300001, rel=1e-3)
    assert figures["i_vdd_peak_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["i_vstr_peak_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["i_vstr_meas_ua"] == pytest.approx(0.001, rel=1e-3)
    assert figures["t_start_ns"] == pytest.approx(5, abs=4.1)


def test_first_reading_time():
    waves = synthetic_run()
    figures = beat.analyse(waves, VDD, 2)
    first = measure.crossings(waves["time"], waves["v(detect)"], VDD / 2)[0]
    assert figures["t_first_ns"] == pytest.approx((first - 60e-9) * 1e9, abs=0.05)


def test_power_up_surge_is_not_a_peak():
    waves = synthetic_run()
    waves["i(vvdd)"] = np.where(waves["time"] < 1e-9, -50e-3, waves["i(vvdd)"])
    assert beat.analyse(waves, VDD, 2)["i_vdd_peak_ma"] == pytest.approx(2.5, rel=1e-3)


def test_missing_enable_fails():
    waves = synthetic_run()
    waves["v(en)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        beat.analyse(waves, VDD, 2)


def test_other_ratio_is_not_mistaken():
    figures = beat.analyse(synthetic_run(f_stress=133e6), VDD, 2)
    assert figures["n_ideal"] == pytest.approx(125 / 8, abs=0.6)
    assert all(count in (15, 16) for count in figures["n"])


def test_swapped_rings_fail():
    waves = synthetic_run()
    waves[beat.REFERENCE], waves[beat.STRESSED] = waves[beat.STRESSED], waves[beat.REFERENCE]
    with pytest.raises(measure.MeasureError):
        beat.analyse(waves, VDD, 2)


def test_too_few_readings_fail():
    with pytest.raises(measure.MeasureError):
        beat.analyse(synthetic_run(stop=0.5e-6), VDD, 2)


def test_readings_after_a_given_time():
    waves = synthetic_run()
    first = beat.analyse(waves, VDD, 1)
    later = beat.analyse(waves, VDD, 1, after=first["span_start"] + 1e-9)
    assert later["span_start"] > first["span_start"]


def test_missing_detect_fails():
    waves = synthetic_run()
    waves["v(detect)"] = np.zeros_like(waves["time"])
    with pytest.raises(measure.MeasureError):
        beat.analyse(waves, VDD, 1)


def test_command_without_vdd_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert beat.main([]) == 1


def test_command_without_waveforms_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert beat.main([]) == 1


def test_second_entry_after_a_gap():
    print("MEAS low from 300 to 320 ns, readings of the second entry")
    waves = synthetic_run(stop=1.6e-6)
    time = waves["time"]
    waves["v(meas)"] = np.where((time > 60e-9) & ((time < 300e-9) | (time > 320e-9)), VDD, 0.0)
    figures = beat.analyse(waves, VDD, 2, entries=2)
    assert figures["span_start"] > 320e-9
    assert all(count in (31, 32) for count in figures["n"])
    first = measure.crossings(time, waves["v(detect)"], VDD / 2)
    first = first[first > 320e-9][0]
    assert figures["t_first_ns"] == pytest.approx((first - 320e-9) * 1e9, abs=0.05)


def test_entry_count_must_match():
    waves = synthetic_run(stop=1.6e-6)
    time = waves["time"]
    waves["v(meas)"] = np.where((time > 60e-9) & ((time < 300e-9) | (time > 320e-9)), VDD, 0.0)
    with pytest.raises(measure.MeasureError):
        beat.analyse(waves, VDD, 2)
    with pytest.raises(measure.MeasureError):
        beat.analyse(synthetic_run(), VDD, 2, entries=2)


def test_command_with_a_garbled_gap_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_MEAS_GAP", "twenty")
    assert beat.main([]) == 1
