import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

import rawgen

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "touchstone.py"
Z0 = 50.0


def known_s(frequency):
    """A non-reciprocal two-port, so that swapped ports cannot pass."""
    ratio = frequency / 1e9
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = 0.3 * np.exp(-1j * ratio)
    s[:, 1, 0] = 5 / (1 + 2j * (ratio - 1 / ratio))
    s[:, 0, 1] = 0.02 * ratio
    s[:, 1, 1] = -0.4 + 0.1j * ratio
    return s


def write_run(run, bench, corner, frequency, s):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True)
    incident = np.array([[1, 0.2j], [0.3, 1]])
    for column, name in enumerate(("sp_port1.raw", "sp_port2.raw")):
        a = np.broadcast_to(incident[:, column], (frequency.size, 2))
        b = np.einsum("fij,fj->fi", s, a)
        voltage = math.sqrt(Z0) * (a + b)
        current = (a - b) / math.sqrt(Z0)
        rawgen.write(folder / name, [("AC Analysis", [
            ("frequency", "frequency", frequency.astype(complex)),
            ("v(rfin)", "voltage", voltage[:, 0]),
            ("v(rfout)", "voltage", voltage[:, 1]),
            ("i(vsense1)", "current", current[:, 0]),
            ("i(vsense2)", "current", current[:, 1]),
        ])])
    return folder


def touchstone(run, out, *corners):
    done = subprocess.run([sys.executable, str(SCRIPT), "--run", str(run), "--out", str(out),
                           *[item for corner in corners for item in ("--corner", corner)]],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    return done


@pytest.fixture
def run(tmp_path):
    frequency = np.geomspace(10e6, 10e9, 61)
    for bench in ("sp_lb", "sp_hb"):
        write_run(tmp_path / "run", bench, "tt", frequency, known_s(frequency))
    return tmp_path / "run", frequency


def test_written_and_read_back(run, tmp_path):
    folder, frequency = run
    done = touchstone(folder, tmp_path / "out", "tt")
    assert done.returncode == 0, done.stderr
    exact = known_s(frequency)
    for band in ("lb", "hb"):
        network = skrf.Network(str(tmp_path / "out" / f"insband_{band}_tt.s2p"))
        assert np.allclose(network.z0, Z0)
        assert np.allclose(network.f, frequency, rtol=1e-9)
        assert np.allclose(network.s[:, 1, 0], exact[:, 1, 0], rtol=1e-6, atol=1e-9)
        assert np.allclose(network.s[:, 0, 0], exact[:, 0, 0], rtol=1e-6, atol=1e-9)
        assert np.allclose(network.s[:, 0, 1], exact[:, 0, 1], rtol=1e-6, atol=1e-9)
        assert np.allclose(network.s[:, 1, 1], exact[:, 1, 1], rtol=1e-6, atol=1e-9)


def test_missing_corner_fails(run, tmp_path):
    folder, _ = run
    done = touchstone(folder, tmp_path / "out", "tt", "ss_hot")
    assert done.returncode != 0
    assert "sp_lb/ss_hot is missing" in done.stderr


def test_missing_raw_fails(run, tmp_path):
    folder, _ = run
    (folder / "spec" / "sp_hb" / "tt" / "sp_port2.raw").unlink()
    done = touchstone(folder, tmp_path / "out", "tt")
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_truncated_raw_fails(run, tmp_path):
    folder, _ = run
    path = folder / "spec" / "sp_lb" / "tt" / "sp_port1.raw"
    path.write_bytes(path.read_bytes()[:-100])
    done = touchstone(folder, tmp_path / "out", "tt")
    assert done.returncode != 0
    assert "truncated" in done.stderr or "garbled" in done.stderr
    assert not (tmp_path / "out" / "insband_lb_tt.s2p").exists()
