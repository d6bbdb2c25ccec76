import math
import os

import numpy as np
import pytest

import rawgen
from rfmeas import mode

VDD = 1.8
CENTRES = {False: 900e6, True: 2000e6}
CURRENT = {False: 16e-3, True: 15e-3}
DRIVE = 6.3e-3
LEAD, WINDOW = 5e-9, 10e-9


def toggle_run(path, first_high=False, toggles=(20e-6, 30e-6), end=40e-6, ramp=1e-6,
               powerup_tau=1e-6, kicks=((0.8e-3, 40e-9), (0.6e-3, 100e-9)),
               s21=((12.5, 12.0), (14.0, 15.0)), delays=(200e-9, 5e-6, 8e-6),
               last_drift=0.0, steps=20, tone_shift=1.0, drop=()):
    """A made-up power-up and band toggle run as the mode deck writes it.

    After toggle k the supply current is its band's value plus kicks[k] (amplitude, time constant)
    decaying, and the tone windows at delays see s21[k] (at the switch time, settled) in dB.
    A ripple of 1 mA at the tone rides on the supply current during every burst."""
    coarse = np.arange(0, end + 1e-12, 10e-9)
    starts = []
    for index, toggle in enumerate(toggles):
        high = first_high != (index % 2 == 0)
        for number, delay in enumerate(delays):
            if (index, number) not in drop:
                starts.append((toggle + delay - LEAD, high, index, number))
    fine = []
    for start, high, _, _ in starts:
        frequency = CENTRES[high] * tone_shift
        cycles = round((LEAD + WINDOW) * CENTRES[high])
        fine.append(start + np.arange(0, cycles * steps + 1) / (steps * frequency))
    edges = [toggle + np.linspace(0, 1e-9, 5) for toggle in toggles]
    time = np.unique(np.concatenate([coarse, *fine, *edges, ramp + np.linspace(0, 200e-9, 21)]))

    voltage = np.clip((time - ramp) / 200e-9, 0, 1) * VDD
    band = np.full(time.size, VDD if first_high else 0.0)
    level = first_high
    for toggle in toggles:
        level = not level
        band = np.where(time >= toggle, VDD * np.clip((time - toggle) / 1e-9, 0, 1) if level
                        else VDD * (1 - np.clip((time - toggle) / 1e-9, 0, 1)), band)

    up = np.clip(time - ramp, 0, None)
    current = CURRENT[first_high] * (1 - np.exp(-up / powerup_tau))
    level = first_high
    for index, toggle in enumerate(toggles):
        level = not level
        after = time >= toggle
        amplitude, tau = kicks[index]
        current = np.where(after, CURRENT[level] + amplitude *
                           np.exp(-np.clip(time - toggle, 0, None) / tau), current)

    drive = np.zeros(time.size)
    output = np.zeros(time.size)
    for start, high, index, number in starts:
        frequency = CENTRES[high] * tone_shift
        cycles = round((LEAD + WINDOW) * CENTRES[high])
        inside = (time >= start) & (time <= start + cycles / frequency)
        phase = 2 * np.pi * frequency * (time[inside] - start)
        switch, settled = s21[index]
        gain_db = switch if number == 0 else settled
        if number == len(delays) - 1:
            gain_db += last_drift
        gain = 10 ** (gain_db / 20)
        drive[inside] = DRIVE * np.sin(phase)
        output[inside] = gain / 2 * DRIVE * np.sin(phase - 1.1)
        current[inside] += 1e-3 * np.sin(phase)
    # a slow output drift, as the coupling capacitor recharges after a toggle
    output += 2e-3 * np.sin(2 * np.pi * time / 7e-6)

    vectors = [("time", "time", time), ("v(vdd)", "voltage", voltage),
               ("i(vdd)", "current", -current), ("v(band)", "voltage", band),
               ("v(p1)", "voltage", drive), ("v(rfout)", "voltage", output)]
    rawgen.write(path, [("Transient Analysis", vectors)])


def run(tmp_path, rfmeas, **options):
    toggle_run(os.path.join(tmp_path, "mode.raw"), **options)
    return rfmeas("mode", "--dir", tmp_path, "--lb", 900, "--hb", 2000)


def kick_settle(band, amplitude, tau):
    return tau * math.log(amplitude / (0.01 * CURRENT[band]))


@pytest.mark.parametrize("first_high", [False, True])
def test_known_run_in_both_orders(tmp_path, rfmeas, first_high):
    kicks = ((0.8e-3, 40e-9), (0.6e-3, 100e-9))
    s21 = ((12.5, 12.0), (14.0, 15.0))
    result = run(tmp_path, rfmeas, first_high=first_high, kicks=kicks, s21=s21)
    assert result.code == 0, result.err
    figures = result.figures
    # the running mean of 10 ns lags the current by about 5 ns
    assert figures["t_powerup_us"] == pytest.approx(math.log(100), abs=0.02)
    first, second = (True, False) if not first_high else (False, True)
    first_name, second_name = ("hb", "lb") if not first_high else ("lb", "hb")
    assert figures[f"t_settle_{first_name}_ns"] == pytest.approx(
        kick_settle(first, *kicks[0]) * 1e9, abs=8)
    assert figures[f"t_settle_{second_name}_ns"] == pytest.approx(
        kick_settle(second, *kicks[1]) * 1e9, abs=8)
    for high, name, (switch, settled) in ((first, first_name, s21[0]),
                                          (second, second_name, s21[1])):
        assert figures[f"s21_{name}_switch_db"] == pytest.approx(switch, abs=0.01)
        assert figures[f"s21_{name}_settled_db"] == pytest.approx(settled, abs=0.01)
        assert figures[f"ds21_{name}_db"] == pytest.approx(abs(switch - settled), abs=0.01)
        # the window closes with the tone, and the toggle is the band pin's half-way point
        tone = round((LEAD + WINDOW) * CENTRES[high]) / CENTRES[high]
        opens = 200e-9 - LEAD + tone - WINDOW - 0.5e-9
        assert figures[f"t_switch_{name}_ns"] == pytest.approx(opens * 1e9, abs=0.1)


@pytest.mark.parametrize("high_s21, high_taus", [
    (((14.7, 15.0), (14.3, 15.0)), (100e-9, 60e-9)),
    (((14.3, 15.0), (14.7, 15.0)), (60e-9, 100e-9)),
])
def test_worst_toggle_in_both_orders(tmp_path, rfmeas, high_s21, high_taus):
    toggles = (20e-6, 30e-6, 40e-6, 50e-6)
    kicks = ((0.6e-3, high_taus[0]), (0.8e-3, 40e-9), (0.6e-3, high_taus[1]), (0.8e-3, 40e-9))
    s21 = (high_s21[0], (12.2, 12.0), high_s21[1], (12.2, 12.0))
    result = run(tmp_path, rfmeas, toggles=toggles, end=60e-6, kicks=kicks, s21=s21)
    assert result.code == 0, result.err
    assert result.figures["ds21_hb_db"] == pytest.approx(0.7, abs=0.01)
    assert result.figures["s21_hb_switch_db"] == pytest.approx(14.3, abs=0.01)
    assert result.figures["ds21_lb_db"] == pytest.approx(0.2, abs=0.01)
    assert result.figures["t_settle_hb_ns"] == pytest.approx(
        kick_settle(True, 0.6e-3, 100e-9) * 1e9, abs=8)


def test_ramp_start_and_toggle_edges():
    time = np.linspace(0, 10e-6, 100001)
    voltage = np.clip((time - 1e-6) / 200e-9, 0, 1) * VDD
    assert mode.ramp_start(time, voltage) == pytest.approx(1e-6, abs=1e-10)
    # 1 ns edges up at 4 us and down at 7 us
    band = VDD * (np.clip((time - 4e-6) / 1e-9, 0, 1) - np.clip((time - 7e-6) / 1e-9, 0, 1))
    found, first_high = mode.toggles(time, band, VDD, 2e-6)
    assert not first_high
    assert [high for _, high in found] == [True, False]
    assert found[0][0] == pytest.approx(4e-6 + 0.5e-9, abs=1e-12)
    assert found[1][0] == pytest.approx(7e-6 + 0.5e-9, abs=1e-12)


def test_unsettled_power_up_refused(tmp_path, rfmeas):
    result = run(tmp_path, rfmeas, powerup_tau=8e-6)
    assert result.code != 0
    assert "never settles" in result.err
    assert "ds21_hb_db" not in result.figures


@pytest.mark.parametrize("change, message", [
    ({"drop": ((1, 2),)}, "tone windows"),
    ({"last_drift": 0.2}, "has not settled"),
    ({"steps": 10}, "stepped"),
    ({"tone_shift": 1.02}, "clean"),
])
def test_bad_run_refused(tmp_path, rfmeas, change, message):
    result = run(tmp_path, rfmeas, **change)
    assert result.code != 0
    assert message in result.err


def test_missing_vector_refused(tmp_path, rfmeas):
    path = os.path.join(tmp_path, "mode.raw")
    time = np.linspace(0, 40e-6, 4001)
    rawgen.write(path, [("Transient Analysis", [
        ("time", "time", time), ("v(vdd)", "voltage", np.full(time.size, VDD)),
        ("i(vdd)", "current", np.full(time.size, -0.016)), ("v(band)", "voltage", 0 * time)])])
    result = rfmeas("mode", "--dir", tmp_path, "--lb", 900, "--hb", 2000)
    assert result.code != 0
    assert "no vector" in result.err


@pytest.mark.parametrize("damage, message", [
    (lambda blob: blob[:len(blob) * 2 // 3], "truncated"),
    (lambda blob: blob.replace(b"No. Points:", b"No. Pints:", 1), "garbled"),
])
def test_damaged_raw_refused(tmp_path, rfmeas, damage, message):
    path = os.path.join(tmp_path, "mode.raw")
    toggle_run(path)
    with open(path, "rb") as handle:
        blob = handle.read()
    with open(path, "wb") as handle:
        handle.write(damage(blob))
    result = rfmeas("mode", "--dir", tmp_path, "--lb", 900, "--hb", 2000)
    assert result.code != 0
    assert message in result.err
