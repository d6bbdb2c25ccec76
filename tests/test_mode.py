import math
import os

import numpy as np
import pytest

import rawgen
from rfmeas import MeasureError, mode

VDD = 1.8
LB, HB, LFT, HFT = (False, False), (True, False), (False, True), (True, True)
CENTRES = {LB: 900e6, HB: 2000e6, LFT: 766e6, HFT: 1472e6}
CURRENT = {LB: 16e-3, HB: 15e-3, LFT: 16.5e-3, HFT: 15.5e-3}
NAMES = {LB: "lb", HB: "hb", LFT: "lft", HFT: "hft"}
DRIVE = 6.3e-3
LEAD, WINDOW = 5e-9, 10e-9

# band up, ft on, band down, ft off, as the mode deck runs them
ORDER = (HB, HFT, LFT, LB)
TOGGLES = (16e-6, 21e-6, 26e-6, 31e-6)
KICKS = ((0.8e-3, 40e-9), (0.6e-3, 30e-9), (0.7e-3, 50e-9), (0.3e-3, 20e-9))
S21 = ((15.0, 14.6), (15.9, 15.8), (16.8, 16.8), (15.9, 15.9))


def toggle_run(path, first=LB, modes=ORDER, toggles=TOGGLES, end=36e-6, ramp=1e-6,
               powerup_tau=1e-6, kicks=KICKS, s21=S21, delays=(200e-9, 3e-6, 4e-6),
               last_drift=0.0, steps=20, tone_shift=1.0, drop=(), pin_lag=None):
    """A made-up power-up and toggle run as the mode deck writes it.

    Toggle k moves the run into modes[k] (band, ft). After it the supply current is that mode's
    value plus kicks[k] (amplitude, time constant) decaying, and the tone windows at delays see
    s21[k] (at the switch time, settled) in dB. A ripple of 1 mA at the tone rides on the supply
    current during every burst. pin_lag moves a second pin (index, delay) after toggle index."""
    coarse = np.arange(0, end + 1e-12, 10e-9)
    starts = []
    for index, (toggle, state) in enumerate(zip(toggles, modes)):
        for number, delay in enumerate(delays):
            if (index, number) not in drop:
                starts.append((toggle + delay - LEAD, state, index, number))
    fine = []
    for start, state, _, _ in starts:
        frequency = CENTRES[state] * tone_shift
        cycles = round((LEAD + WINDOW) * CENTRES[state])
        fine.append(start + np.arange(0, cycles * steps + 1) / (steps * frequency))
    moments = list(toggles) + ([toggles[pin_lag[0]] + pin_lag[1]] if pin_lag else [])
    edges = [moment + np.linspace(0, 1e-9, 5) for moment in moments]
    time = np.unique(np.concatenate([coarse, *fine, *edges, ramp + np.linspace(0, 200e-9, 21)]))

    voltage = np.clip((time - ramp) / 200e-9, 0, 1) * VDD
    pins = [np.full(time.size, VDD if first[pin] else 0.0) for pin in (0, 1)]
    before = first
    for index, (toggle, state) in enumerate(zip(toggles, modes)):
        for pin in (0, 1):
            if state[pin] != before[pin]:
                moment = toggle
                if pin_lag and pin_lag[0] == index and pin == 1:
                    moment = toggle + pin_lag[1]
                rise = np.clip((time - moment) / 1e-9, 0, 1)
                pins[pin] = np.where(time >= moment, VDD * (rise if state[pin] else 1 - rise),
                                     pins[pin])
        before = state

    up = np.clip(time - ramp, 0, None)
    current = CURRENT[first] * (1 - np.exp(-up / powerup_tau))
    for index, (toggle, state) in enumerate(zip(toggles, modes)):
        amplitude, tau = kicks[index]
        current = np.where(time >= toggle, CURRENT[state] + amplitude *
                           np.exp(-np.clip(time - toggle, 0, None) / tau), current)

    drive = np.zeros(time.size)
    output = np.zeros(time.size)
    for start, state, index, number in starts:
        frequency = CENTRES[state] * tone_shift
        cycles = round((LEAD + WINDOW) * CENTRES[state])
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
               ("i(vdd)", "current", -current), ("v(band)", "voltage", pins[0]),
               ("v(ft)", "voltage", pins[1]), ("v(p1)", "voltage", drive),
               ("v(rfout)", "voltage", output)]
    rawgen.write(path, [("Transient Analysis", vectors)])


def measure(rfmeas, directory):
    return rfmeas("mode", "--dir", directory, "--lb", 900, "--hb", 2000, "--lft", 766,
                  "--hft", 1472)


def run(tmp_path, rfmeas, **options):
    toggle_run(os.path.join(tmp_path, "mode.raw"), **options)
    return measure(rfmeas, tmp_path)


def kick_settle(state, amplitude, tau):
    return tau * math.log(amplitude / (0.01 * CURRENT[state]))


@pytest.mark.parametrize("modes", [ORDER, (LFT, HFT, HB, LB)])
def test_known_run_in_both_orders(tmp_path, rfmeas, modes):
    result = run(tmp_path, rfmeas, modes=modes)
    assert result.code == 0, result.err
    figures = result.figures
    # the running mean of 10 ns lags the current by about 5 ns
    assert figures["t_powerup_us"] == pytest.approx(math.log(100), abs=0.02)
    for index, state in enumerate(modes):
        name = NAMES[state]
        switch, settled = S21[index]
        amplitude, tau = KICKS[index]
        settle = kick_settle(state, amplitude, tau) if amplitude > 0.01 * CURRENT[state] else 0
        assert figures[f"t_settle_{name}_ns"] == pytest.approx(settle * 1e9, abs=8)
        assert figures[f"s21_{name}_switch_db"] == pytest.approx(switch, abs=0.01)
        assert figures[f"s21_{name}_settled_db"] == pytest.approx(settled, abs=0.01)
        assert figures[f"ds21_{name}_db"] == pytest.approx(abs(switch - settled), abs=0.01)
        # the window closes with the tone, and the toggle is the pin's half-way point
        tone = round((LEAD + WINDOW) * CENTRES[state]) / CENTRES[state]
        opens = 200e-9 - LEAD + tone - WINDOW - 0.5e-9
        assert figures[f"t_switch_{name}_ns"] == pytest.approx(opens * 1e9, abs=0.1)


@pytest.mark.parametrize("high_s21, high_taus", [
    (((14.7, 15.0), (14.3, 15.0)), (100e-9, 60e-9)),
    (((14.3, 15.0), (14.7, 15.0)), (60e-9, 100e-9)),
])
def test_worst_toggle_of_a_mode_entered_twice(tmp_path, rfmeas, high_s21, high_taus):
    modes = (HB, LB, HB, HFT, LFT, LB)
    toggles = tuple(16e-6 + 5e-6 * index for index in range(6))
    kicks = ((0.6e-3, high_taus[0]), (0.8e-3, 40e-9), (0.6e-3, high_taus[1]),
             (0.6e-3, 30e-9), (0.7e-3, 50e-9), (0.3e-3, 20e-9))
    s21 = (high_s21[0], (12.2, 12.0), high_s21[1], (15.9, 15.8), (16.8, 16.8), (12.1, 12.0))
    result = run(tmp_path, rfmeas, modes=modes, toggles=toggles, end=46e-6, kicks=kicks, s21=s21)
    assert result.code == 0, result.err
    assert result.figures["ds21_hb_db"] == pytest.approx(0.7, abs=0.01)
    assert result.figures["s21_hb_switch_db"] == pytest.approx(14.3, abs=0.01)
    assert result.figures["ds21_lb_db"] == pytest.approx(0.2, abs=0.01)
    assert result.figures["t_settle_hb_ns"] == pytest.approx(
        kick_settle(HB, 0.6e-3, 100e-9) * 1e9, abs=8)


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


def test_mode_changes_follow_both_pins():
    time = np.linspace(0, 10e-6, 100001)
    band = VDD * (np.clip((time - 4e-6) / 1e-9, 0, 1) - np.clip((time - 8e-6) / 1e-9, 0, 1))
    ft = VDD * np.clip((time - 6e-6) / 1e-9, 0, 1)
    events, first = mode.mode_changes(time, (band, ft), VDD, 2e-6, 40e-9)
    assert first == LB
    assert [state for _, state in events] == [HB, HFT, LFT]
    assert events[1][0] == pytest.approx(6e-6 + 0.5e-9, abs=1e-12)


def test_pins_toggling_together_refused():
    time = np.linspace(0, 10e-6, 100001)
    band = VDD * np.clip((time - 4e-6) / 1e-9, 0, 1)
    ft = VDD * np.clip((time - 4.01e-6) / 1e-9, 0, 1)
    with pytest.raises(MeasureError, match="one pin at a time"):
        mode.mode_changes(time, (band, ft), VDD, 2e-6, 40e-9)


def test_unsettled_power_up_refused(tmp_path, rfmeas):
    result = run(tmp_path, rfmeas, powerup_tau=6e-6)
    assert result.code != 0
    assert "never settles" in result.err
    assert "ds21_hb_db" not in result.figures


@pytest.mark.parametrize("change, message", [
    ({"drop": ((1, 2),)}, "tone windows"),
    ({"last_drift": 0.2}, "has not settled"),
    ({"steps": 10}, "stepped"),
    ({"tone_shift": 1.02}, "clean"),
    ({"modes": (HB, LB, LFT, LB)}, "never toggles into the high ft mode"),
    ({"pin_lag": (0, 10e-9), "modes": (HFT, LFT, LB, HB)}, "one pin at a time"),
])
def test_bad_run_refused(tmp_path, rfmeas, change, message):
    result = run(tmp_path, rfmeas, **change)
    assert result.code != 0
    assert message in result.err


def test_missing_tone_refused(tmp_path, rfmeas):
    toggle_run(os.path.join(tmp_path, "mode.raw"))
    result = rfmeas("mode", "--dir", tmp_path, "--lb", 900, "--hb", 2000)
    assert result.code != 0
    assert "--lft" in result.err


@pytest.mark.parametrize("missing", ["v(ft)", "v(p1)"])
def test_missing_vector_refused(tmp_path, rfmeas, missing):
    path = os.path.join(tmp_path, "mode.raw")
    time = np.linspace(0, 36e-6, 3601)
    vectors = [("time", "time", time), ("v(vdd)", "voltage", np.full(time.size, VDD)),
               ("i(vdd)", "current", np.full(time.size, -0.016)),
               ("v(band)", "voltage", 0 * time), ("v(ft)", "voltage", 0 * time),
               ("v(p1)", "voltage", 0 * time), ("v(rfout)", "voltage", 0 * time)]
    rawgen.write(path, [("Transient Analysis", [vector for vector in vectors
                                                 if vector[0] != missing])])
    result = measure(rfmeas, tmp_path)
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
    result = measure(rfmeas, tmp_path)
    assert result.code != 0
    assert message in result.err
