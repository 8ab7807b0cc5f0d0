# Core bench figures from synthetic waveforms
import numpy as np
import pytest

from berga import core, measure

VDD = 1.2


def ring(time, frequency, phase=0.0):
    """A ring output with sine-shaped edges at this frequency."""
    return VDD / 2 * (1 + np.sin(2 * np.pi * (frequency * time + phase)))


def waves(f_ref, f_stress, stop=300e-9, step=5e-12):
    time = np.arange(0, stop, step)
    return {"time": time, "v(out_r)": ring(time, f_ref, 0.3), "v(xdut.out_s)": ring(time, f_stress, 0.7)}


def test_known_beat():
    print("core: 100 MHz against 103.125 MHz gives N = 32")
    figures = core.analyse(waves(100e6, 103.125e6), VDD)
    assert figures["n_ideal"] == pytest.approx(32.0, rel=0.01)
    assert figures["f_ref_mhz"] == pytest.approx(100.0, rel=1e-3)
    assert figures["f_stress_mhz"] == pytest.approx(103.125, rel=1e-3)


def test_swapped_rings_fail():
    print("core: a reference ring faster than the stressed one has no beat of the expected sign")
    with pytest.raises(measure.MeasureError):
        core.analyse(waves(103.125e6, 100e6), VDD)


def test_stopped_ring_fails():
    print("core: a stressed ring that never starts")
    data = waves(100e6, 103.125e6)
    data["v(xdut.out_s)"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        core.analyse(data, VDD)


def test_missing_file(tmp_path, monkeypatch):
    print("core: no waveform file")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert core.main([]) == 1


def test_garbled_file(tmp_path, monkeypatch):
    print("core: a waveform file with a word in place of a number")
    (tmp_path / "core.txt").write_text(" time v(out_r) v(xdut.out_s)\n 0 0 0\n 1e-9 x 0\n 2e-9 0 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert core.main([]) == 1
