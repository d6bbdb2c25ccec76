import math

import pytest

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
