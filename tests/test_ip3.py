import os

import numpy as np
import pytest

import decks
import rawgen

Z0 = 50.0


def test_cubic_intercept(tmp_path, rfmeas):
    decks.two_tone(tmp_path)
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code == 0, result.err
    assert result.figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert result.figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert result.figures["fund_slope"] == pytest.approx(1.0, abs=0.02)


def test_decaying_ring_refused(tmp_path, rfmeas):
    decks.two_tone(tmp_path, ring=2e-3)
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code != 0
    assert "refused" in result.err
    assert "iip3_dbm" not in result.figures


def tone_file(path, pin_dbm, fund_dbm, im3_dbm, centre=900e6, start=20e-9, stop=125e-9):
    """A two-tone run made up from its powers: (lower, upper) tone and product."""
    time = np.arange(start, stop + 1e-15, 2e-12)
    f1, f2 = centre - 10e6, centre + 10e6
    drive = np.sqrt(8 * Z0 * 1e-3 * 10 ** (pin_dbm / 10))
    source = drive * (np.sin(2 * np.pi * f1 * time) + np.sin(2 * np.pi * f2 * time))
    output = np.zeros_like(time)
    for power, frequency in zip((*fund_dbm, *im3_dbm), (f1, f2, 2 * f1 - f2, 2 * f2 - f1)):
        amplitude = np.sqrt(2 * Z0 * 1e-3 * 10 ** (power / 10))
        output += amplitude * np.cos(2 * np.pi * frequency * time + 0.3)
    rawgen.write(path, [("Transient Analysis", [
        ("time", "time", time), ("v(p1)", "voltage", source), ("v(rfout)", "voltage", output)])])


def level(pin, gain, iip3):
    """Output powers of a level whose lower and upper side intercepts are given."""
    fund = (pin + gain, pin + gain)
    im3 = tuple(pin + gain - 2 * (side - pin) for side in iip3)
    return pin, fund, im3


@pytest.mark.parametrize("low_iip3, high_iip3, expected", [
    ((-10.0, -10.4), (-10.2, -10.2), -10.4),
    ((-10.2, -10.2), (-10.0, -10.5), -10.5),
    ((-9.6, -9.8), (-10.1, -9.9), -10.1),
    ((-10.3, -9.9), (-9.9, -10.0), -10.3),
])
def test_lower_intercept_in_both_orders(tmp_path, rfmeas, low_iip3, high_iip3, expected):
    tone_file(os.path.join(tmp_path, "ip3_low.raw"), *level(-45, 20, low_iip3))
    tone_file(os.path.join(tmp_path, "ip3_high.raw"), *level(-35, 20, high_iip3))
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code == 0, result.err
    assert result.figures["iip3_dbm"] == pytest.approx(expected, abs=0.01)
    assert result.figures["fund_slope"] == pytest.approx(1.0, abs=0.01)


def test_levels_in_either_file(tmp_path, rfmeas):
    # the intercept does not depend on which file holds the higher level
    tone_file(os.path.join(tmp_path, "ip3_low.raw"), *level(-35, 20, (-10.3, -10.3)))
    tone_file(os.path.join(tmp_path, "ip3_high.raw"), *level(-45, 20, (-10.0, -10.0)))
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code == 0, result.err
    assert result.figures["iip3_dbm"] == pytest.approx(-10.3, abs=0.01)
    assert result.figures["im3_slope"] == pytest.approx(3.06, abs=0.01)


def test_wrong_im3_slope_refused(tmp_path, rfmeas):
    # IM3 growing like the fundamental is not third-order distortion
    tone_file(os.path.join(tmp_path, "ip3_low.raw"), -45, (-25, -25), (-95, -95))
    tone_file(os.path.join(tmp_path, "ip3_high.raw"), -35, (-15, -15), (-85, -85))
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code != 0
    assert "IM3 slope" in result.err


def test_compressed_fundamental_refused(tmp_path, rfmeas):
    tone_file(os.path.join(tmp_path, "ip3_low.raw"), -45, (-25, -25), (-95, -95))
    tone_file(os.path.join(tmp_path, "ip3_high.raw"), -35, (-17, -17), (-65, -65))
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code != 0
    assert "fundamental slope" in result.err


def test_short_settling_refused(tmp_path, rfmeas):
    for name, pin in (("ip3_low.raw", -45), ("ip3_high.raw", -35)):
        tone_file(os.path.join(tmp_path, name), *level(pin, 20, (-10, -10)), start=0, stop=110e-9)
    result = rfmeas("ip3", "--dir", tmp_path, "--centre", 900)
    assert result.code != 0
    assert "settling" in result.err
