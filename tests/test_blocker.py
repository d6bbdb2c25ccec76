import dataclasses
import importlib.util
import os

import numpy as np
import pytest

import model_params
import rawgen
from model import bench, fit
from rfmeas import MeasureError
from rfmeas.raw import RawError, read

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts",
                      "blocker_record.py")
SPEC = importlib.util.spec_from_file_location("blocker_record", SCRIPT)
record = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(record)

TONE = 900e6
BLOCKER = 780e6


def peak(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def solver_time(stop, step=5e-12, seed=1):
    """Time points with uneven steps up to step, as a solver takes them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.0, int(stop / step * 1.6))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop - step / 4], stop)


def transient(gain=4.0, tone_dbm=-50, blocker_dbm=-10, blocker=BLOCKER, leak=0.3, decay=None,
              stop=110e-9):
    """v(p1), v(pm) and v(rfout) of a run with a known tone gain into the load."""
    time = solver_time(stop)
    tone = peak(tone_dbm) * np.sin(2 * np.pi * TONE * time)
    blocking = (peak(blocker_dbm) * np.sin(2 * np.pi * blocker * time) if blocker_dbm is not None
                else np.zeros_like(time))
    scale = gain / 2 * (1 + (0.2 * np.exp(-time / decay) if decay else 0))
    output = (scale * peak(tone_dbm) * np.sin(2 * np.pi * TONE * time - 1.1)
              + leak * blocking + 0.01 * np.sin(2 * np.pi * 3 * blocker * time))
    return time, tone + blocking, blocking, output


def plot_of(path, time, both, blocking, output):
    rawgen.write(path, [("Transient Analysis", [
        ("time", "time", time), ("v(p1)", "voltage", both), ("v(pm)", "voltage", blocking),
        ("v(rfout)", "voltage", output)])])
    return read(path)[0]


def test_tone_recovers_each_of_two_tones():
    time = solver_time(60e-9)
    value = 2e-3 * np.cos(2 * np.pi * TONE * time + 0.4) + 0.2 * np.cos(2 * np.pi * BLOCKER * time)
    small = record.tone(time, value, 10e-9, 50e-9, TONE)
    large = record.tone(time, value, 10e-9, 50e-9, BLOCKER)
    assert 20 * np.log10(abs(small) / 2e-3) == pytest.approx(0, abs=0.01)
    assert np.angle(small) == pytest.approx(0.4, abs=1e-3)
    assert 20 * np.log10(abs(large) / 0.2) == pytest.approx(0, abs=0.01)


def test_tone_refuses_a_window_of_partial_cycles():
    time = solver_time(60e-9)
    value = np.cos(2 * np.pi * 910e6 * time)
    with pytest.raises(MeasureError, match="whole cycles"):
        record.tone(time, value, 10e-9, 50e-9, 910e6)


def test_available_power():
    assert record.available_dbm(peak(-10)) == pytest.approx(-10, abs=1e-9)
    assert record.available_dbm(0.2) == pytest.approx(-10, abs=1e-9)


@pytest.mark.parametrize("gain", [4.0, 0.5])
def test_gain_is_twice_the_load_over_the_open_source(gain):
    time, both, blocking, output = transient(gain=gain)
    found = record.gain_db(time, both - blocking, output, 60e-9, 50e-9, TONE)
    assert found == pytest.approx(20 * np.log10(gain), abs=0.01)


def test_measure_known(tmp_path):
    plot = plot_of(tmp_path / "run.raw", *transient(gain=4.0))
    assert record.measure(plot, TONE, BLOCKER, -10) == pytest.approx(20 * np.log10(4), abs=0.01)


def test_measure_without_a_blocker(tmp_path):
    plot = plot_of(tmp_path / "run.raw", *transient(gain=4.0, blocker_dbm=None))
    assert record.measure(plot, TONE, None, None) == pytest.approx(20 * np.log10(4), abs=0.01)


@pytest.mark.parametrize("blocker, level, match", [
    (BLOCKER, -20, "blocker at 780 MHz is -10"),
    (1020e6, -10, "blocker at 1020 MHz is"),
    (None, None, "not silent"),
])
def test_measure_refuses_another_blocker(tmp_path, blocker, level, match):
    plot = plot_of(tmp_path / "run.raw", *transient())
    with pytest.raises(MeasureError, match=match):
        record.measure(plot, TONE, blocker, level)


def test_measure_refuses_another_tone(tmp_path):
    plot = plot_of(tmp_path / "run.raw", *transient(tone_dbm=-44))
    with pytest.raises(MeasureError, match="tone at 900 MHz is -44"):
        record.measure(plot, TONE, BLOCKER, -10)
    with pytest.raises(MeasureError, match="tone at 920 MHz"):
        record.measure(plot_of(tmp_path / "other.raw", *transient()), 920e6, BLOCKER, -10)


def test_measure_refuses_an_unsettled_run(tmp_path):
    plot = plot_of(tmp_path / "run.raw", *transient(decay=20e-9))
    with pytest.raises(MeasureError, match="not settled"):
        record.measure(plot, TONE, BLOCKER, -10)


def test_measure_refuses_a_short_run(tmp_path):
    plot = plot_of(tmp_path / "run.raw", *transient(stop=100e-9))
    with pytest.raises(MeasureError, match="too early"):
        record.measure(plot, TONE, BLOCKER, -10)


@pytest.mark.parametrize("order", [1, -1])
def test_desense_level_in_either_order(order):
    levels = np.array([-40, -30, -20, -10])
    drops = 10 ** ((levels + 17) / 10)
    assert record.desense_level(levels[::order], drops[::order]) == pytest.approx((-10, -17))
    other = np.array([0.01, 0.1, 10 ** 0.5, 0.6])
    assert record.desense_level(levels[::order], other[::order]) == pytest.approx((-20, -70 / 3))


def test_desense_level_edges():
    assert record.desense_level([-40, -30, -20], [0.1, 0.5, 1.0]) is None
    assert record.desense_level([-40, -30, -20], [1.5, 2.0, 4.0]) == (-40, None)
    linear = -20 + 10 * 1.01 / 2.01
    assert record.desense_level([-20, -10], [-0.01, 2.0]) == pytest.approx((-10, linear))


def test_missing_truncated_or_garbled_raw_fails(tmp_path):
    band = record.Band("lb", "low band", 0, 880e6, 20e6, 3, 900e6, (BLOCKER,))
    run = record.Run(band, BLOCKER, -10)
    with pytest.raises(RawError):
        record.gains(run, str(tmp_path / "absent.raw"))

    whole = tmp_path / "whole.raw"
    plot_of(whole, *transient())
    blob = whole.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[:len(blob) // 2])
    with pytest.raises(RawError, match="truncated"):
        record.gains(run, str(cut))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(blob.replace(b"No. Points:", b"No Points", 1))
    with pytest.raises(RawError, match="garbled"):
        record.gains(run, str(garbled))
    with pytest.raises(MeasureError, match="holds 1 runs, not 3"):
        record.gains(run, str(whole))


def test_command_without_a_model_fails(tmp_path, capsys):
    code = record.main(["--model", str(tmp_path), "--work", str(tmp_path / "runs"),
                        "--csv", str(tmp_path / "out.csv"), "--png", str(tmp_path / "out.png")])
    assert code != 0
    assert "has no insband.osdi" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_small_signal_card_refused(tmp_path, capsys):
    for name in record.MODEL_FILES + ("model_sp_lb_port1.raw",):
        (tmp_path / name).write_text("* placed by the test\n")
    text, _ = fit.card([fit.placeholders(fit.SmallSignal(band.loop, band.gm, band.tank, band.aout,
                                                         band.rout))
                        for band in model_params.BANDS])
    (tmp_path / "insband.mod").write_text(bench.GENERATED + bench.SMALL_SIGNAL_NOTE + text)
    code = record.main(["--model", str(tmp_path), "--work", str(tmp_path / "runs"),
                        "--csv", str(tmp_path / "out.csv"), "--png", str(tmp_path / "out.png")])
    assert code != 0
    assert "small-signal card" in capsys.readouterr().err
    assert not (tmp_path / "out.csv").exists()


def test_deck_through_the_model(tmp_path):
    """The deck and the measurement against the model's equations by hand.

    The card's gm stage compresses early and its output stage hardly at all, so that a low-band
    blocker at 2 GHz scales the tone's gain by the mean of sech^2 over the blocker's cycle at
    the gate, which the loop alone sets."""
    model = tmp_path / "model"
    model.mkdir()
    bench.compile_model(str(model))
    low = dataclasses.replace(model_params.BANDS[0], vgm=0.08, vout=10.0)
    text, _ = fit.card([low, model_params.BANDS[1]])
    (model / "insband.mod").write_text(text)
    (model / "corner.spice").write_text(".temp 27\n.param vdd=1.8\n")
    (model / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    band = record.Band("lb", "low band", 0, 880e6, 20e6, 3, 900e6, (2000e6,))
    reference = record.record(record.Run(band), str(model), str(tmp_path))[1]
    blocked = record.record(record.Run(band, 2000e6, -10), str(model), str(tmp_path))[1]

    exact = [20 * np.log10(2 * abs(model_params.output_per_volt(low, frequency)[0]))
             for frequency in band.frequencies]
    assert reference == pytest.approx(exact, abs=0.01)

    divider, port = fit.pad_divider(2000e6)
    gate = abs(divider / (port + low.loop.impedance(2000e6)) / (2j * np.pi * 2000e6 * low.loop.c))
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    mean = np.mean(np.cosh(gate * peak(-10) * np.cos(angle) / low.vgm) ** -2)
    drop = -20 * np.log10(mean)
    assert drop > 2
    assert np.subtract(reference, blocked) == pytest.approx([drop] * 3, abs=0.01)
