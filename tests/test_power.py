import os

import numpy as np
import pytest

import rawgen

VDD = 1.8


def supply_file(path, first_ma, second_ma, first_high=False, settle=None):
    """Supply ramp, one band level until 15 us and the other after, as the power deck runs."""
    time = np.linspace(0, 30e-6, 3001)
    voltage = np.clip(time / 200e-9, 0, 1) * VDD
    second = time >= 15e-6
    current = np.where(second, second_ma, first_ma) * 1e-3 * (voltage / VDD)
    if settle is not None:
        current = current * (1 - 0.2 * np.exp(-(time - 15e-6 * second) / settle))
    band = np.where(second != first_high, VDD, 0.0)
    rawgen.write(path, [("Transient Analysis", [
        ("time", "time", time), ("v(vdd)", "voltage", voltage),
        ("i(vdd)", "current", -current), ("v(band)", "voltage", band)])])


@pytest.mark.parametrize("first_ma, second_ma, first_high", [
    (10.0, 12.0, False), (12.0, 10.0, False), (10.0, 12.0, True), (12.0, 10.0, True)])
def test_greater_band_in_both_orders(tmp_path, rfmeas, first_ma, second_ma, first_high):
    supply_file(os.path.join(tmp_path, "power.raw"), first_ma, second_ma, first_high)
    result = rfmeas("power", "--dir", tmp_path)
    assert result.code == 0, result.err
    low_ma, high_ma = (second_ma, first_ma) if first_high else (first_ma, second_ma)
    assert result.figures["p_lb_mw"] == pytest.approx(VDD * low_ma, rel=1e-4)
    assert result.figures["p_hb_mw"] == pytest.approx(VDD * high_ma, rel=1e-4)
    assert result.figures["p_mw"] == pytest.approx(VDD * 12.0, rel=1e-4)


def test_unsettled_current_refused(tmp_path, rfmeas):
    supply_file(os.path.join(tmp_path, "power.raw"), 10.0, 12.0, settle=10e-6)
    result = rfmeas("power", "--dir", tmp_path)
    assert result.code != 0
    assert "not settled" in result.err


def test_one_band_only_refused(tmp_path, rfmeas):
    # a band pin that never moves leaves one band unmeasured
    path = os.path.join(tmp_path, "flat.raw")
    time = np.linspace(0, 30e-6, 301)
    voltage = np.clip(time / 200e-9, 0, 1) * VDD
    rawgen.write(path, [("Transient Analysis", [
        ("time", "time", time), ("v(vdd)", "voltage", voltage),
        ("i(vdd)", "current", -0.01 * voltage / VDD), ("v(band)", "voltage", 0 * time)])])
    result = rfmeas("power", "--dir", tmp_path, "--file", "flat.raw")
    assert result.code != 0
    assert "both low and high" in result.err
