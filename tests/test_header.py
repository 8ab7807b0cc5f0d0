# Header bench figures from synthetic waveforms
import numpy as np
import pytest

from berga import header, measure

VDD = 1.2
VSTR = 1.5
START = 150e-9
HOLD = 70e-9
STEP = 50e-12
SEQUENCE = "off dc ac measure off ac dc measure ac off measure dc off dc measure off ac measure dc ac off".split()
PINS = {"off": (0, 0, 0), "dc": (1, 0, 0), "ac": (1, 0, 1), "measure": (1, 1, 0)}


def bench(sequence=SEQUENCE, settle=10e-9, drops=0.005, vdd=VDD, vstr=VSTR, clamp_late=0.0, stuck=None):
    """The header bench with VVDD stepping to each mode's rail a fixed time after the pin edge."""
    time = np.arange(0, START + HOLD * len(sequence), STEP)
    changes = [START + HOLD * index for index in range(len(sequence) - 1)]
    settles = np.broadcast_to(np.asarray(settle, float), (len(changes),))
    measure_drops = iter(np.broadcast_to(np.asarray(drops, float), (sequence.count("measure"),)))

    # Step the pins at each change and the header a settle time later
    pins = np.zeros((3, time.size))
    vvdd = np.zeros_like(time)
    strb = np.full_like(time, vstr)
    nomb = np.full_like(time, vstr)
    zero = np.zeros_like(time)
    edges = [0.0, *changes]
    for index, mode in enumerate(sequence):
        begin = time >= edges[index]
        pins[:, begin] = np.array(PINS[mode], float)[:, None] * vdd
        switched = time >= edges[index] + (settles[index - 1] if index else 0.0)
        if index == stuck:
            continue
        level = {"off": 0.0, "dc": vstr, "ac": vstr}.get(mode)
        if mode == "measure":
            level = vdd * (1 - next(measure_drops))
        vvdd[switched] = level
        strb[switched] = 0.0 if mode in ("dc", "ac") else vstr
        nomb[switched] = 0.0 if mode == "measure" else vstr
        zero[switched] = vstr if mode == "off" else 0.0
        if index and sequence[index - 1] == "off":
            zero[switched & (time < edges[index] + settles[index - 1] + clamp_late)] = vstr

    return {
        "time": time,
        "v(en)": pins[0],
        "v(meas)": pins[1],
        "v(ac)": pins[2],
        "v(vdd)": np.full_like(time, vdd),
        "v(vstr)": np.full_like(time, vstr),
        "v(vvdd)": vvdd,
        "v(strb)": strb,
        "v(nomb)": nomb,
        "v(zero)": zero,
    }


def write(path, waves):
    names = ["time", *header.COLUMNS]
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{number:.9e}" for number in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Known answers

def test_known_figures():
    print("20 mode changes, VVDD settling 10 ns after each edge, 0.5 % drop")
    figures = header.analyse(bench(), VDD)
    assert figures["mode_changes"] == 20
    assert figures["drop_pct"] == pytest.approx(0.5, rel=1e-3)
    assert figures["t_stress_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["t_measure_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["t_off_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["t_switch_ns"] == pytest.approx(10.0, abs=0.06)
    assert figures["fwd_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=1e-9)


def test_vdd_above_vstr_is_forward():
    print("VDD 1.32 V over wells on a 1.2 V VSTR")
    figures = header.analyse(bench(vdd=1.32, vstr=1.2), 1.32)
    assert figures["fwd_mv"] == pytest.approx(120.0, rel=1e-6)


def test_vvdd_kick_above_vstr_is_forward():
    waves = bench()
    kick = (waves["time"] > 925e-9) & (waves["time"] < 926e-9)
    waves["v(vvdd)"][kick] = VSTR + 0.022
    figures = header.analyse(waves, VDD)
    assert figures["fwd_mv"] == pytest.approx(22.0, rel=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_drop_is_read(order):
    drops = np.array([0.002, 0.004, 0.008, 0.003, 0.001])[::order]
    figures = header.analyse(bench(drops=drops), VDD)
    assert figures["drop_pct"] == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_change_is_read(order):
    settles = np.linspace(5e-9, 15e-9, 20)[::order]
    figures = header.analyse(bench(settle=settles), VDD)
    assert figures["t_switch_ns"] == pytest.approx(15.0, abs=0.06)


def test_late_clamp_release_is_overlap():
    print("ZERO released 3 ns after the new switch turns on")
    figures = header.analyse(bench(clamp_late=3e-9), VDD)
    assert figures["overlap_ns"] == pytest.approx(5 * 3.0, abs=0.3)


# Broken benches

def test_missing_change_fails():
    short = "off dc ac measure off ac dc measure ac off measure dc off".split()[:-1]
    with pytest.raises(measure.MeasureError):
        header.analyse(bench(sequence=short), VDD)


def test_unswitched_header_fails():
    with pytest.raises(measure.MeasureError):
        header.analyse(bench(stuck=3), VDD)


def test_vvdd_settling_after_the_next_change_fails():
    with pytest.raises(measure.MeasureError):
        header.analyse(bench(settle=75e-9), VDD)


# Files

def test_file_gives_the_figures(tmp_path, monkeypatch, capsys):
    print("header bench through a wrdata file")
    write(tmp_path / "header.txt", bench(drops=0.007))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert header.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["drop_pct"]) == pytest.approx(0.7, rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert header.main([]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "header.txt").write_text("time v(en) v(vvdd)\n0 0 0\n1e-12 0.1 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert header.main([]) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    write(tmp_path / "header.txt", bench())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert header.main([]) == 1
