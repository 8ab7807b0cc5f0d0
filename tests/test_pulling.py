# Pulling of the core's ring pair
import pytest

from berga import measure, pulling


def test_known_pulling():
    print("N of 125 pulled to 120 and to 130")
    assert pulling.pulling(120, 125) == pytest.approx(1 / 120 - 1 / 125)
    assert pulling.pulling(130, 125) == pytest.approx(1 / 125 - 1 / 130)
    assert pulling.pulling(125, 125) == 0
    with pytest.raises(measure.MeasureError):
        pulling.pulling(-40, 125)


def test_count_needs_ring_s_ahead():
    assert pulling.count(128e6, 129e6) == pytest.approx(128)
    with pytest.raises(measure.MeasureError):
        pulling.count(129e6, 128e6)
    with pytest.raises(measure.MeasureError):
        pulling.count(129e6, 129e6)


def test_typical_code(tmp_path):
    path = tmp_path / "trim_code.sp"
    path.write_text("* code\n.param trim_code=15\n")
    assert pulling.typical_code(path) == 15
    path.write_text("* code\n.param other=15\n")
    with pytest.raises(measure.MeasureError):
        pulling.typical_code(path)


def test_aging_line_names_the_node(tmp_path):
    print("aging MIM on the schematic's and the extracted core's node")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt berga_core VDD VSS\nX1 xring_s_n8 VSS cap_cmim l=6.35u w=4.1u\n.ends\n")
    assert pulling.aging_line(extracted, "n8", 5.0) == "xage xdut.xring_s_n8 0 cap_cmim w=5u l=5u"
    assert pulling.aging_line(None, "n8", 4.5) == "xage xdut.xring_s.n8 0 cap_cmim w=4.5u l=4.5u"
