import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import plots  # noqa: E402


def series_rlc(frequency, resistance, inductance, capacitance):
    """S-parameters of a series RLC to ground at port 1, seen from 50 ohm."""
    omega = 2 * np.pi * frequency
    z = resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)
    s = np.zeros((frequency.size, 2, 2), complex)
    s[:, 0, 0] = (z - 50) / (z + 50)
    return s


def test_input_resonance_known():
    frequency = np.linspace(100e6, 6e9, 2000)
    inductance, capacitance = 12e-9, 1.5e-12
    found = plots.input_resonance(frequency, series_rlc(frequency, 60.0, inductance, capacitance))
    assert len(found) == 1
    at, resistance = found[0]
    assert at == pytest.approx(1 / (2 * np.pi * np.sqrt(inductance * capacitance)), rel=1e-3)
    assert resistance == pytest.approx(60.0, rel=1e-3)


def test_resonance_table_four_modes(tmp_path):
    resonance = {(bench, corner): [(1.0e9 + 1e8 * index, 50.0 + index)]
                 for index, bench in enumerate(plots.BANDS) for corner in plots.CORNERS}
    path = tmp_path / "resonance.rst"
    plots.write_resonance(path, resonance, "extracted macro")
    text = path.read_text()
    assert "low ft mode (MHz)" in text and "high ft mode (MHz)" in text
    assert "     - 1300\n     - 53.0" in text


def test_resonance_table_refuses_two(tmp_path):
    resonance = {(bench, corner): [(1.0e9, 50.0)] for bench in plots.BANDS for corner in plots.CORNERS}
    resonance[("sp_hft", "ss_cold")].append((3.0e9, 20.0))
    with pytest.raises(SystemExit, match="sp_hft at ss_cold has 2 input resonances"):
        plots.write_resonance(tmp_path / "resonance.rst", resonance, "extracted macro")


def test_every_mode_plotted():
    pictured = [bench for _, benches in plots.PICTURES for bench in benches]
    assert sorted(pictured) == sorted(plots.BANDS)
    assert sorted(plots.NOISE.values()) == sorted(plots.BANDS)
    assert plots.suffixed(Path("doc/img/sparams.png"), "_ft") == Path("doc/img/sparams_ft.png")
