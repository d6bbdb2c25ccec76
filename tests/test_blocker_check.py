import importlib.util
import os
import sys

import numpy as np
import pytest

import rawgen
from rfmeas import MeasureError
from rfmeas.raw import read

SCRIPTS = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts")
sys.path.insert(0, SCRIPTS)
SPEC = importlib.util.spec_from_file_location("blocker_check", os.path.join(SCRIPTS, "blocker_check.py"))
check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check)


def peak(dbm):
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def run(tone, gain, blocker=None):
    time = np.linspace(39e-9, 150e-9, int(111e-9 / 5e-12) + 1)
    drive = peak(-50) * np.sin(2 * np.pi * tone * time)
    blocking = peak(-20) * np.sin(2 * np.pi * blocker * time) if blocker else np.zeros_like(time)
    output = gain / 2 * peak(-50) * np.sin(2 * np.pi * tone * time - 0.7) + 0.2 * blocking
    return [("time", "time", time), ("v(p1)", "voltage", drive + blocking),
            ("v(pm)", "voltage", blocking), ("v(rfout)", "voltage", output)]


def plots(path, gains):
    runs = [run(900e6, gains[0]), run(900e6, gains[1], 780e6), run(2000e6, gains[2]), run(2000e6, gains[3], 2220e6)]
    rawgen.write(path, [("Transient Analysis", vectors) for vectors in runs])
    return read(path)


def test_drops_of_both_bands(tmp_path):
    # 6 dB and 1 dB drops, so a swapped band or a sign error shows
    found = dict(check.figures(plots(tmp_path / "blocker_check.raw", [8.0, 4.0, 6.0, 6.0 / 10 ** 0.05])))
    assert found["gain_lb_db"] == pytest.approx(20 * np.log10(8.0), abs=0.01)
    assert found["drop_lb_780_m20_db"] == pytest.approx(6.02, abs=0.01)
    assert found["drop_hb_2220_m20_db"] == pytest.approx(1.0, abs=0.01)


def test_missing_run_fails(tmp_path):
    whole = plots(tmp_path / "blocker_check.raw", [8.0, 4.0, 6.0, 5.0])
    with pytest.raises(MeasureError):
        check.figures(whole[:3])


def test_missing_file_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        check.main()
    assert "blocker_check" in str(stop.value)
