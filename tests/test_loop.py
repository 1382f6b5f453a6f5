import math

import numpy as np
import pytest

from bedsha import loop
from bedsha.spectrum import MeasurementError

FREQUENCIES = np.logspace(3, 10, 701)


def two_pole(gain, first, second, frequencies=FREQUENCIES, third=1e14):
    s = 2j * math.pi * frequencies
    return gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)) * (1 + s / (2 * math.pi * third)))


def broken_line(points):
    """A loop gain from (frequency, dB, degrees) corners, each exact where the read-out interpolates."""
    frequencies = np.array([point[0] for point in points])
    gain = np.array([10 ** (point[1] / 20) * np.exp(1j * math.radians(point[2])) for point in points])
    return frequencies, gain


TWO_CROSSINGS = [(1e3, 60, 0), (1e7, 20, -90), (1e8, -2, -120), (2e8, 3, -130), (4e8, -10, -150), (1e9, -20, -200),
                 (1e10, -40, -250)]


def test_single_pole_has_ninety_degrees_at_gain_bandwidth():
    gain = two_pole(1e4, 1e4, 3e9, third=3e9)
    found = loop.margins(FREQUENCIES, gain)
    assert found.ugb == pytest.approx(1e8, rel=0.01)
    assert found.phase_margin == pytest.approx(90.0 - 2 * math.degrees(math.atan(1e8 / 3e9)), abs=0.5)
    assert found.low_gain_db == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)
    assert found.low_gain_db == pytest.approx(80.0, abs=0.05)


def test_second_pole_sets_margin():
    gain = two_pole(1e4, 1e4, 1e8, third=5e9)
    found = loop.margins(FREQUENCIES, gain)
    expected = math.sqrt((-1 + math.sqrt(1 + 4 * (1e8 / 1e8) ** 2)) / 2) * 1e8
    assert found.ugb == pytest.approx(expected, rel=0.01)
    assert found.phase_margin == pytest.approx(90 - math.degrees(math.atan(expected / 1e8) + math.atan(expected / 5e9)), abs=0.5)


def test_double_pole_sets_gain_margin():
    # -180 degrees where f equals the double pole, |T| = A p1 / (2 p2) = 0.5 there
    gain = two_pole(1e4, 1e4, 1e8, third=1e8)
    found = loop.margins(FREQUENCIES, gain)
    assert found.phase_crossover == pytest.approx(1e8, rel=0.01)
    assert found.gain_margin_db == pytest.approx(20 * math.log10(2), abs=0.05)


def test_worst_of_three_unity_crossings():
    found = loop.margins(*broken_line(TWO_CROSSINGS))
    assert found.ugb == pytest.approx(10 ** (7 + 20 / 22), rel=1e-9)
    assert found.phase_margin == pytest.approx(180 - 130 - 20 * 3 / 13, abs=1e-9)
    assert found.gain_margin_db == pytest.approx(16.0, abs=1e-9)
    assert found.phase_crossover == pytest.approx(math.exp(math.log(4e8) + 0.6 * math.log(1e9 / 4e8)), rel=1e-9)


def test_worst_phase_margin_at_the_first_crossing():
    points = [(1e3, 60, 0), (1e7, 20, -90), (1e8, -2, -150), (2e8, 3, -130), (4e8, -10, -125), (1e9, -20, -200),
              (1e10, -40, -250)]
    found = loop.margins(*broken_line(points))
    assert found.phase_margin == pytest.approx(180 - 90 - 60 * 20 / 22, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-14, -8), (-8, -14)])
def test_smallest_gain_margin_over_two_phase_crossings(first, second):
    points = [(1e3, 60, 0), (1e7, 20, -90), (1e8, 0.5, -120), (2e8, first, -170), (3e8, first, -190), (4e8, second, -170),
              (5e8, second, -190), (1e10, -60, -250)]
    found = loop.margins(*broken_line(points))
    assert found.gain_margin_db == pytest.approx(8.0, abs=1e-9)
    assert found.phase_crossover == pytest.approx(math.sqrt(2e8 * 3e8) if first == -8 else math.sqrt(4e8 * 5e8), rel=1e-9)


def test_phase_that_never_reaches_minus_180_fails():
    with pytest.raises(MeasurementError, match="-180"):
        loop.margins(FREQUENCIES, two_pole(1e4, 1e4, 1e8, third=1e20))


def test_phase_above_minus_180_gives_infinite_margin_when_not_needed():
    gain = two_pole(1e4, 1e4, 1e8, third=1e20)
    found = loop.margins(FREQUENCIES, gain, gain_margin_needed=False)
    assert math.isinf(found.gain_margin_db) and math.isnan(found.phase_crossover)
    dense = np.logspace(3, 10, 70001)
    exact = two_pole(1e4, 1e4, 1e8, frequencies=dense, third=1e20)
    at_unity = np.argmin(abs(abs(exact) - 1))
    assert found.phase_margin == pytest.approx(180 + math.degrees(np.angle(exact[at_unity])), abs=0.5)
    assert 40 < found.phase_margin < 60


def test_double_injection_removes_loading():
    true = two_pole(3000, 1e5, 3e8)
    ratio = 0.4 + 0.2j * FREQUENCIES / 1e8
    voltage = true * (1 + ratio) + ratio
    current = true * (1 + 1 / ratio) + 1 / ratio
    assert np.allclose(loop.combined(voltage, current), true, rtol=1e-9)


def test_positive_feedback_at_dc_fails():
    with pytest.raises(MeasurementError, match="negative feedback"):
        loop.margins(FREQUENCIES, -two_pole(1e4, 1e4, 1e8))


def test_loop_that_never_crosses_fails():
    with pytest.raises(MeasurementError, match="stays above"):
        loop.margins(FREQUENCIES, two_pole(1e12, 1e4, 1e15))


def test_garbled_sweep_fails():
    gain = two_pole(1e4, 1e4, 1e8)
    gain[5] = complex("nan")
    with pytest.raises(MeasurementError, match="finite"):
        loop.margins(FREQUENCIES, gain)
