import math

import numpy as np
import pytest
import skrf

import decks

LOSS = 10 ** 0.6


@pytest.mark.parametrize("temp, expected", [(-40, 5.31), (27, 6.11), (125, 7.07)])
def test_attenuator_noise_figure(tmp_path, rfmeas, temp, expected):
    # the attenuator sits at the run temperature and the source at 290 K
    decks.noise(tmp_path, temp)
    result = rfmeas("nf", "--dir", tmp_path, "--temp", temp)
    assert result.code == 0, result.err
    exact = 10 * math.log10(1 + (LOSS - 1) * (temp + 273.15) / 290)
    assert exact == pytest.approx(expected, abs=0.005)
    assert result.figures["nf_db"] == pytest.approx(exact, abs=0.005)


def test_temperature_from_environment(tmp_path, rfmeas):
    decks.noise(tmp_path, 125)
    result = rfmeas("nf", env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "125"})
    assert result.code == 0, result.err
    assert result.figures["nf_db"] == pytest.approx(7.07, abs=0.005)


def test_contributors_listed(tmp_path, rfmeas):
    decks.noise(tmp_path, 27)
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 27)
    assert result.code == 0, result.err
    listed = [line.split() for line in result.out.splitlines() if line.startswith("contrib ")]
    names = [fields[1] for fields in listed]
    shares = [float(fields[2]) for fields in listed]
    assert set(names) == {"rport1", "rport2", "xdut"}
    assert shares == sorted(shares, reverse=True)
    assert sum(shares) == pytest.approx(100, abs=0.05)
    assert all(" = " not in line for line in result.out.splitlines() if line.startswith("contrib"))


def test_wrong_temperature_refused(tmp_path, rfmeas):
    decks.noise(tmp_path, 125)
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "398.15 K" in result.err


def test_source_already_at_290_refused(tmp_path, rfmeas):
    # a source moved to 290 K by dtemp would be counted twice, so it is refused
    decks.noise(tmp_path, 125, source_options="dtemp=-108.15")
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 125)
    assert result.code != 0
    assert "290.00 K" in result.err


def test_missing_temperature_refused(tmp_path, rfmeas):
    decks.noise(tmp_path, 27)
    result = rfmeas("nf", "--dir", tmp_path)
    assert result.code != 0
    assert "SIGNOFF_TEMP" in result.err


def att6_behind_inductor_nf(frequency, temp):
    """Exact noise figure of l_att6: 1 + (T/T0)(1/Ga - 1) for a passive network at T."""
    k = 10 ** 0.3
    shunt = 1 / (50 * (k + 1) / (k - 1))
    series = 50 * (k * k - 1) / (2 * k)
    abcd = (np.array([[1, 2j * np.pi * frequency * 10e-9], [0, 1]])
            @ np.array([[1, 0], [shunt, 1]]) @ np.array([[1, series], [0, 1]])
            @ np.array([[1, 0], [shunt, 1]]))
    s = skrf.network.a2s(abcd[np.newaxis], 50.0)[0]
    available_gain = abs(s[1, 0]) ** 2 / (1 - abs(s[1, 1]) ** 2)
    return 10 * math.log10(1 + (temp + 273.15) / 290 * (1 / available_gain - 1))


def test_band_edges_of_attenuator(tmp_path, rfmeas):
    # a resistive network has the same figure at every frequency
    decks.noise(tmp_path, 125, sweep="lin 3 800meg 1000meg")
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 125)
    assert result.code == 0, result.err
    assert "noise at 900 MHz (edges 800 and 1000 MHz)" in result.out
    for name in ("nf_db", "nf_lo_db", "nf_hi_db"):
        assert result.figures[name] == pytest.approx(7.07, abs=0.005)


@pytest.mark.parametrize("options", [(), ("--freq", 2000, "--edges", 1800, 2200)])
def test_band_edges_follow_frequency(tmp_path, rfmeas, options):
    decks.noise(tmp_path, 27, dut="l_att6", sweep="lin 3 1800meg 2200meg")
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 27, *options)
    assert result.code == 0, result.err
    expected = {name: att6_behind_inductor_nf(frequency, 27) for name, frequency in
                (("nf_lo_db", 1.8e9), ("nf_db", 2.0e9), ("nf_hi_db", 2.2e9))}
    assert expected["nf_hi_db"] - expected["nf_lo_db"] > 0.5
    for name, value in expected.items():
        assert result.figures[name] == pytest.approx(value, abs=0.005)


def test_two_points_refused(tmp_path, rfmeas):
    decks.noise(tmp_path, 27, sweep="lin 2 800meg 1000meg")
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 27)
    assert result.code != 0
    assert "2 points" in result.err
    assert " = " not in result.out


def test_missing_edge_refused(tmp_path, rfmeas):
    decks.noise(tmp_path, 27, sweep="lin 3 800meg 1000meg")
    result = rfmeas("nf", "--dir", tmp_path, "--temp", 27, "--freq", 900, "--edges", 800, 1100)
    assert result.code != 0
    assert "no point at 1100 MHz" in result.err
    assert " = " not in result.out
