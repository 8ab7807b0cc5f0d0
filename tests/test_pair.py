# Ring pair measurements
import math

import pytest

from berga import measure, pair


def test_count_known_answer():
    print("f_R 125 MHz against f_S 129 MHz")
    assert pair.count(125e6, 129e6) == pytest.approx(31.25)
    assert pair.count(129e6, 125e6) == pytest.approx(-32.25)
    assert pair.count(125e6, 125e6) == math.inf


def test_mismatch_sign_and_scale():
    assert pair.mismatch(101e6, 99e6) == pytest.approx(0.02)
    assert pair.mismatch(99e6, 101e6) == pytest.approx(-0.02)


def test_fit_of_a_straight_bank():
    print("1/N from 0.1 % at code 0 in steps of 0.27 %")
    codes = [0, 15, 16, 31]
    step, offset, departure = pair.fit(codes, [0.001 + 0.0027 * code for code in codes])
    assert step == pytest.approx(0.0027)
    assert offset == pytest.approx(0.001)
    assert departure == pytest.approx(0, abs=1e-9)


def test_fit_finds_a_bent_code():
    codes = [0, 15, 16, 31]
    values = [0.0027 * code for code in codes]
    values[2] += 0.0027
    assert pair.fit(codes, values)[2] > 0.5


def test_fit_refuses_a_falling_bank_and_too_few_codes():
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 16, 31], [0.09, 0.05, 0.01])
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 31], [0.0, 0.08])
    with pytest.raises(measure.MeasureError):
        pair.fit([0, 16, 31], [0.0, float("nan"), 0.08])


def test_candidates_straddle_the_target():
    # 1/32 = 0.03125 lies at code 11.2 on this line
    assert pair.candidates(0.0027, 0.001) == [11, 12]
    assert pair.candidates(0.0027, 0.05) == [0, 1]
    assert pair.candidates(0.0001, -0.01) == [31]


def test_nearest_picks_the_nearer_code_in_either_order():
    # N is 33.0 at code 11 and 31.5 at code 12
    readings = {11: (125e6 * (1 + 1 / 33), 125e6), 12: (125e6 * (1 + 1 / 31.5), 125e6)}
    assert pair.nearest(readings) == 12
    assert pair.nearest(dict(reversed(list(readings.items())))) == 12
    swapped = {11: readings[12], 12: readings[11]}
    assert pair.nearest(swapped) == 11


def test_nearest_needs_a_reading():
    with pytest.raises(measure.MeasureError):
        pair.nearest({})
