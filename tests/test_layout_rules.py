"""Kit rule figures on small drawn layouts"""

import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

SPEC = importlib.util.spec_from_file_location("rules", Path(__file__).parent.parent / "layout" / "rules.py")
rules = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(rules)


def write(path, shapes):
    """A one-cell GDS of (layer, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, *corners in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def nmos(left, right):
    return [(rules.ACTIV, left, 0, right, 1)]


def tie(left, right):
    return [(rules.ACTIV, left, 0, right, 1), (rules.PSD, left - 0.1, -0.1, right + 0.1, 1.1)]


def test_lu_b_known_distance(tmp_path):
    print("rules: N+ from 0 to 1 um, tie from 25 um")
    gds = write(tmp_path / "lu.gds", nmos(0, 1) + tie(25, 26))
    figures = rules.measure(gds)
    assert figures["lu_b_um"] == pytest.approx(25.0, abs=0.05)
    assert rules.main([str(gds)]) == 1


def test_lu_b_nwell_and_near_tie(tmp_path):
    print("rules: N+ in an NWell is left out, and N+ 5 um from a tie passes")
    shapes = nmos(0, 1) + tie(5, 6) + nmos(100, 101) + [(rules.NWELL, 99, -1, 102, 2)]
    gds = write(tmp_path / "lu.gds", shapes)
    assert rules.measure(gds)["lu_b_um"] == pytest.approx(5.0, abs=0.05)
    assert rules.main([str(gds)]) == 0


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_takes_the_farthest(tmp_path, order):
    print(f"rules: N+ 5 um and 13 um from their ties, order {order}")
    pieces = [nmos(0, 1) + tie(5, 6), nmos(100, 101) + tie(113, 114)]
    gds = write(tmp_path / "lu.gds", sum(pieces[::order], []))
    assert rules.measure(gds)["lu_b_um"] == pytest.approx(13.0, abs=0.05)


def test_lu_b_no_tie(tmp_path):
    print("rules: N+ with no tie at all")
    gds = write(tmp_path / "lu.gds", nmos(0, 1))
    assert rules.measure(gds)["lu_b_um"] == float("inf")
    assert rules.main([str(gds)]) == 1


def metal_pair(layer, x, width, space, length, neighbour=0.2):
    """A wide line and a narrow neighbour beside it."""
    return [
        (layer, x, 0, x + width, length),
        (layer, x + width + space, 0, x + width + space + neighbour, length),
    ]


def with_activ(shapes):
    return shapes + nmos(-30, -29) + tie(-27, -26)


def test_metal2_margin(tmp_path):
    print("rules: Metal2 line 0.5 um wide, neighbour 0.30 um away over 5 um")
    gds = write(tmp_path / "m2.gds", with_activ(metal_pair(rules.METALS["metal2"], 0, 0.5, 0.30, 5)))
    figures = rules.measure(gds)
    assert figures["wide_margin_um.metal2.0.24"] == pytest.approx(0.06, abs=1e-6)
    assert figures["wide_margin_um"] == pytest.approx(0.06, abs=1e-6)
    assert rules.main([str(gds)]) == 0


def test_metal1_violation(tmp_path):
    print("rules: Metal1 line 0.4 um wide, neighbour 0.20 um away over 2 um")
    gds = write(tmp_path / "m1.gds", with_activ(metal_pair(rules.METALS["metal1"], 0, 0.4, 0.20, 2)))
    figures = rules.measure(gds)
    assert figures["wide_margin_um"] == pytest.approx(-0.02, abs=1e-6)
    assert rules.main([str(gds)]) == 1


def test_narrow_or_short_is_not_wide(tmp_path):
    print("rules: a 0.3 um Metal2 line and a 0.8 um run are not judged")
    shapes = metal_pair(rules.METALS["metal2"], 0, 0.3, 0.22, 5) + metal_pair(rules.METALS["metal2"], 10, 0.5, 0.22, 0.8)
    figures = rules.measure(write(tmp_path / "m2.gds", with_activ(shapes)))
    assert figures["wide_margin_um.metal2.0.24"] == rules.WINDOW


@pytest.mark.parametrize("order", [1, -1])
def test_metal3_takes_the_tightest(tmp_path, order):
    print(f"rules: Metal3 spaces of 0.40 and 0.28 um, order {order}")
    layer = rules.METALS["metal3"]
    pieces = [metal_pair(layer, 0, 0.5, 0.40, 5), metal_pair(layer, 20, 0.5, 0.28, 5)]
    figures = rules.measure(write(tmp_path / "m3.gds", with_activ(sum(pieces[::order], []))))
    assert figures["wide_margin_um.metal3.0.24"] == pytest.approx(0.04, abs=1e-6)


def test_ten_micron_rule(tmp_path):
    print("rules: Metal4 line 11 um wide, neighbour 0.70 um away over 12 um")
    gds = write(tmp_path / "m4.gds", with_activ(metal_pair(rules.METALS["metal4"], 0, 11, 0.70, 12)))
    figures = rules.measure(gds)
    assert figures["wide_margin_um.metal4.0.24"] == pytest.approx(0.46, abs=1e-6)
    assert figures["wide_margin_um.metal4.0.6"] == pytest.approx(0.10, abs=1e-6)
    assert figures["wide_margin_um"] == pytest.approx(0.10, abs=1e-6)


def test_topmetal2(tmp_path):
    print("rules: TopMetal2 line 6 um wide, neighbour 4.5 um away over 60 um")
    gds = write(tmp_path / "tm2.gds", with_activ(metal_pair(rules.METALS["topmetal2"], 0, 6, 4.5, 60, 2)))
    figures = rules.measure(gds)
    assert figures["wide_margin_um.topmetal2.5"] == pytest.approx(-0.5, abs=1e-6)
    assert rules.main([str(gds)]) == 1


def test_missing_gds(tmp_path):
    print("rules: a GDS that is not there")
    with pytest.raises(rules.RuleError):
        rules.measure(tmp_path / "none.gds")
    assert rules.main([str(tmp_path / "none.gds")]) == 1


def test_garbled_gds(tmp_path):
    print("rules: a GDS of text")
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a stream file\n" * 20)
    with pytest.raises(rules.RuleError):
        rules.measure(path)
    assert rules.main([str(path)]) == 1


def test_truncated_gds(tmp_path):
    print("rules: a GDS cut short")
    whole = write(tmp_path / "whole.gds", with_activ(metal_pair(rules.METALS["metal2"], 0, 0.5, 0.3, 5)))
    path = tmp_path / "cut.gds"
    path.write_bytes(whole.read_bytes()[:100])
    assert rules.main([str(path)]) == 1
