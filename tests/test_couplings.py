# Couplings between ring S and ring R
import cmath
import math
from pathlib import Path

import pytest

from berga import couplings, measure

CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15


def write(tmp_path, lines):
    path = tmp_path / "core.spice"
    path.write_text("* test netlist\n" + "\n".join(lines) + "\n")
    return path


def test_known_netlist():
    print("known couplings of tests/cases/couplings_small.spice")
    result = couplings.figures(CASES / "couplings_small.spice")
    named = {(s, r): f / FEMTO for s, r, f in result["pairs"]}
    assert named == pytest.approx({("vvdd_s", "vvdd_r"): 2.5, ("tap_s", "tap_r"): 1.0,
                                   ("xring_s_n3", "xring_r_n2"): 1.0, ("out_s", "xring_r_n9"): 0.2})
    assert [pair[:2] for pair in result["pairs"]][0] == ("vvdd_s", "vvdd_r")
    assert result["total"] / FEMTO == pytest.approx(4.7)
    assert result["node_total"] / FEMTO == pytest.approx(2.0)
    # in phase at the taps, one stage behind on n3 to n2: |1 + exp(-i 192 deg)| = 2 |cos 96 deg|
    assert result["coherent"] / FEMTO == pytest.approx(2 * abs(math.cos(math.radians(96))), rel=1e-6)


def test_phase_of_each_stage_step():
    print("one stage apart either way, and fifteen apart")
    ahead = [("xring_s_n0", "xring_r_n1", 1e-15), ("xring_s_n4", "xring_r_n3", 1e-15)]
    assert couplings.coherent(ahead) / FEMTO == pytest.approx(2 * abs(math.cos(math.radians(192))), rel=1e-6)
    same = [("xring_s_n0", "xring_r_n0", 1e-15), ("xring_s_n14", "xring_r_n14", 1e-15)]
    assert couplings.coherent(same) / FEMTO == pytest.approx(2.0)
    single = [("xring_s_n2", "xring_r_n9", 3e-15)]
    assert couplings.coherent(single) / FEMTO == pytest.approx(3.0)
    half = [("xring_s_n0", "xring_r_n0", 2e-15), ("xring_s_n1", "xring_r_n0", 1e-15)]
    expected = abs(2 + cmath.exp(-1j * math.radians(192)))
    assert couplings.coherent(half) / FEMTO == pytest.approx(expected, rel=1e-6)


def test_either_order_and_sum(tmp_path):
    print("a pair written both ways is summed once, largest listed first")
    path = write(tmp_path, ["C1 xring_r_n6 xring_s_n6 0.3f", "C2 xring_s_n6 xring_r_n6 0.2f",
                            "C3 tap_r tap_s 0.9f", "C4 xring_s_n1 xring_r_n1 0.1f"])
    pairs = couplings.figures(path)["pairs"]
    assert [pair[:2] for pair in pairs] == [("tap_s", "tap_r"), ("xring_s_n6", "xring_r_n6"), ("xring_s_n1", "xring_r_n1")]
    assert pairs[1][2] / FEMTO == pytest.approx(0.5)
    reversed_path = write(tmp_path, ["C4 xring_s_n1 xring_r_n1 0.1f", "C3 tap_r tap_s 0.9f",
                                     "C2 xring_s_n6 xring_r_n6 0.2f", "C1 xring_r_n6 xring_s_n6 0.3f"])
    again = couplings.figures(reversed_path)["pairs"]
    assert [pair[:2] for pair in again] == [pair[:2] for pair in pairs]
    assert [pair[2] for pair in again] == pytest.approx([pair[2] for pair in pairs])


def test_net_names():
    print("rings, stages and other nets")
    assert [couplings.ring(net) for net in ["VVDD_S", "OUT_R", "xtrim_r_bot0", "hold_s", "VSS", "net_3_4", "CLKD"]] == \
        ["S", "R", "R", "S", None, None, None]
    assert [couplings.node(net) for net in ["xring_s_n14", "xring_r_n0", "TAP_R", "xring_s_n15", "xring_s_t2", "out_s"]] == \
        [14, 0, 7, None, None, None]


def test_values():
    assert couplings.value("2.5f") == pytest.approx(2.5e-15)
    assert couplings.value("0.001p") == pytest.approx(1e-15)
    assert couplings.value("3e-17") == pytest.approx(3e-17)
    with pytest.raises(measure.MeasureError):
        couplings.value("1x")


def test_bad_input_fails(tmp_path, capsys):
    print("missing, garbled and empty netlists")
    with pytest.raises(measure.MeasureError):
        couplings.figures(tmp_path / "none.spice")
    with pytest.raises(measure.MeasureError):
        couplings.figures(write(tmp_path, ["C1 tap_s tap_r fF"]))
    with pytest.raises(measure.MeasureError):
        couplings.figures(write(tmp_path, ["C1 tap_s tap_r"]))
    with pytest.raises(measure.MeasureError):
        couplings.figures(write(tmp_path, ["X0 tap_s VSS cap_cmim l=1u w=1u"]))
    assert couplings.main([str(tmp_path / "none.spice")]) == 1
    assert couplings.main([str(CASES / "couplings_small.spice")]) == 0
    assert "coherent_ff = 0.209" in capsys.readouterr().out
