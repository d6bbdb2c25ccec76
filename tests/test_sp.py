import math
import os

import numpy as np
import pytest
import skrf

import decks
import rawgen

Z0 = 50.0
BAND = ("--band", 800, 1000, "--centre", 900)


def pi_lc_s(frequency):
    """Exact S of the pi_lc network in networks.sp."""
    omega = 2 * np.pi * frequency
    capacitance = 1 / ((2 * np.pi * 900e6) ** 2 * 20e-9)
    series = 40 + 1j * omega * 20e-9 + 1 / (1j * omega * capacitance)
    abcd = np.zeros((frequency.size, 2, 2), dtype=complex)
    for index, z in enumerate(series):
        first = np.array([[1, 0], [1 / 100, 1]])
        middle = np.array([[1, z], [0, 1]])
        last = np.array([[1, 0], [1 / 300, 1]])
        abcd[index] = first @ middle @ last
    return skrf.network.a2s(abcd, Z0)


def mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2) / (abs(s22 - delta * np.conj(s11)) + abs(s12 * s21))


def db(value):
    return 20 * np.log10(np.abs(value))


def test_matched_attenuator(tmp_path, rfmeas):
    decks.sp(tmp_path, "att6")
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code == 0, result.err
    assert result.figures["s21_c_db"] == pytest.approx(-6.0, abs=0.005)
    assert result.figures["s21_min_db"] == pytest.approx(-6.0, abs=0.005)
    assert result.figures["s11_max_db"] < -80
    assert result.figures["s22_max_db"] < -80


@pytest.mark.parametrize("source, load", [(50, 50), (30, 75)])
def test_unmatched_pi_against_exact(tmp_path, rfmeas, source, load):
    # port resistances other than 50 ohm leave the idle port unmatched
    decks.sp(tmp_path, "pi_lc", source=source, load=load)
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code == 0, result.err

    band = np.linspace(800e6, 1000e6, 201)
    exact = pi_lc_s(band)
    centre = pi_lc_s(np.array([900e6]))[0]
    sweep = np.geomspace(10e6, 10e9, 3001)
    whole = pi_lc_s(sweep)
    figures = result.figures
    assert figures["s21_c_db"] == pytest.approx(db(centre[1, 0]), abs=0.01)
    assert figures["s11_c_db"] == pytest.approx(db(centre[0, 0]), abs=0.01)
    assert figures["s21_min_db"] == pytest.approx(db(exact[:, 1, 0]).min(), abs=0.01)
    assert figures["s11_max_db"] == pytest.approx(db(exact[:, 0, 0]).max(), abs=0.01)
    assert figures["s12_max_db"] == pytest.approx(db(exact[:, 0, 1]).max(), abs=0.01)
    assert figures["s22_max_db"] == pytest.approx(db(exact[:, 1, 1]).max(), abs=0.01)
    assert figures["f_peak_mhz"] == pytest.approx(900.0, abs=0.2)
    reference = skrf.Network(frequency=sweep, s=whole, z0=Z0, f_unit="Hz")
    assert figures["k_min"] == pytest.approx(reference.stability.min(), rel=0.01)
    assert figures["mu_min"] == pytest.approx(mu(whole).min(), rel=0.01)


def test_amplifier_peak_outside_band(tmp_path, rfmeas):
    decks.sp(tmp_path, "amp")
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code == 0, result.err
    assert result.figures["f_peak_mhz"] == pytest.approx(1500.0, abs=0.5)

    # half the source voltage drives 0.1 S into the tank in parallel with the load
    omega = 2 * np.pi * 900e6
    capacitance = 1 / ((2 * np.pi * 1.5e9) ** 2 * 5e-9)
    tank = 1 / (1 / 200 + 1 / 50 + 1j * (omega * capacitance - 1 / (omega * 5e-9)))
    assert result.figures["s21_c_db"] == pytest.approx(db(2 * 0.5 * 0.1 * tank), abs=0.01)
    assert result.figures["s11_c_db"] < -80
    assert result.figures["s12_max_db"] < -60


def test_swapped_ports_caught(tmp_path, rfmeas):
    decks.sp(tmp_path, "amp")
    forward = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert forward.code == 0, forward.err

    swapped = tmp_path / "swapped"
    swapped.mkdir()
    decks.sp(swapped, "amp", swap=True)
    result = rfmeas("sp", "--dir", swapped, *BAND)
    assert result.code != 0
    assert "swapped" in result.err


def synthetic(folder, sign, peak_mhz, band_only=False):
    """Two drives of a made-up two-port whose extremes sit at one band edge or the other."""
    frequency = np.linspace(800e6, 1000e6, 201)
    if not band_only:
        frequency = np.unique(np.concatenate([np.geomspace(10e6, 10e9, 301), frequency]))
    ratio = frequency / 900e6
    f0 = peak_mhz * 1e6
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = 5 / (1 + 3j * (frequency / f0 - f0 / frequency))
    s[:, 0, 0] = 0.3 * ratio ** sign
    s[:, 1, 1] = 0.25 * ratio ** -sign * np.exp(0.4j)
    s[:, 0, 1] = 0.01 * ratio ** (2 * sign)
    incident = np.array([[1, 0.2j], [0.3 * np.exp(0.5j), 1]])
    for column, name in enumerate(("sp_port1.raw", "sp_port2.raw")):
        a = np.broadcast_to(incident[:, column], (frequency.size, 2))
        b = np.einsum("fij,fj->fi", s, a)
        voltage = math.sqrt(Z0) * (a + b)
        current = (a - b) / math.sqrt(Z0)
        rawgen.write(os.path.join(folder, name), [("AC Analysis", [
            ("frequency", "frequency", frequency.astype(complex)),
            ("v(rfin)", "voltage", voltage[:, 0]),
            ("v(rfout)", "voltage", voltage[:, 1]),
            ("i(vsense1)", "current", current[:, 0]),
            ("i(vsense2)", "current", current[:, 1]),
        ])])
    return frequency, s


@pytest.mark.parametrize("sign, peak_mhz", [(1, 880), (-1, 920)])
def test_worst_in_both_orders(tmp_path, rfmeas, sign, peak_mhz):
    frequency, s = synthetic(tmp_path, sign, peak_mhz)
    result = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert result.code == 0, result.err
    inside = (frequency >= 800e6) & (frequency <= 1000e6)
    figures = result.figures
    assert figures["s21_min_db"] == pytest.approx(db(s[inside, 1, 0]).min(), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(db(s[inside, 0, 0]).max(), abs=1e-3)
    assert figures["s22_max_db"] == pytest.approx(db(s[inside, 1, 1]).max(), abs=1e-3)
    assert figures["s12_max_db"] == pytest.approx(db(s[inside, 0, 1]).max(), abs=1e-3)
    assert figures["f_peak_mhz"] == pytest.approx(peak_mhz, abs=0.05)
    reference = skrf.Network(frequency=frequency, s=s, z0=Z0, f_unit="Hz")
    assert figures["k_min"] == pytest.approx(reference.stability.min(), rel=1e-4)
    assert figures["mu_min"] == pytest.approx(mu(s).min(), rel=1e-4)
    # the worst lies at opposite band edges in the two cases
    edge = 1000 if sign > 0 else 800
    assert f"where s21_min_db {edge} MHz" in result.out
    assert f"where s11_max_db {edge} MHz" in result.out
    assert f"where s22_max_db {1800 - edge} MHz" in result.out


@pytest.mark.parametrize("sign, peak_mhz", [(1, 880), (-1, 920)])
def test_band_only_worst_in_both_orders(tmp_path, rfmeas, sign, peak_mhz):
    frequency, s = synthetic(tmp_path, sign, peak_mhz, band_only=True)
    result = rfmeas("sp", "--dir", tmp_path, *BAND, "--band-only")
    assert result.code == 0, result.err
    figures = result.figures
    assert set(figures) == {"s21_c_db", "s21_min_db", "s11_c_db", "s11_max_db", "s12_max_db",
                            "s22_max_db"}
    assert figures["s21_min_db"] == pytest.approx(db(s[:, 1, 0]).min(), abs=1e-3)
    assert figures["s11_max_db"] == pytest.approx(db(s[:, 0, 0]).max(), abs=1e-3)
    assert figures["s21_c_db"] == pytest.approx(db(s[100, 1, 0]), abs=1e-3)
    edge = 1000 if sign > 0 else 800
    assert f"where s21_min_db {edge} MHz" in result.out
    assert f"where s11_max_db {edge} MHz" in result.out

    # the whole command still needs the decade sweep
    whole = rfmeas("sp", "--dir", tmp_path, *BAND)
    assert whole.code != 0
    assert "short of 10 to 10000 MHz" in whole.err


def test_band_only_against_exact(tmp_path, rfmeas):
    decks.sp(tmp_path, "pi_lc", source=30, load=75, band_only=True)
    result = rfmeas("sp", "--dir", tmp_path, *BAND, "--band-only")
    assert result.code == 0, result.err
    exact = pi_lc_s(np.linspace(800e6, 1000e6, 201))
    assert result.figures["s21_min_db"] == pytest.approx(db(exact[:, 1, 0]).min(), abs=0.01)
    assert result.figures["s11_max_db"] == pytest.approx(db(exact[:, 0, 0]).max(), abs=0.01)
    assert result.figures["s22_max_db"] == pytest.approx(db(exact[:, 1, 1]).max(), abs=0.01)
    assert "k_min" not in result.figures and "f_peak_mhz" not in result.figures


def test_band_only_refusals(tmp_path, rfmeas):
    synthetic(tmp_path, 1, 880, band_only=True)
    spanned = rfmeas("sp", "--dir", tmp_path, *BAND, "--band-only", "--span", 800, 1000)
    assert spanned.code != 0
    assert "takes no --span" in spanned.err

    # a band that reaches past the sweep is refused, not measured over what is there
    wider = rfmeas("sp", "--dir", tmp_path, "--band", 800, 1010, "--centre", 900, "--band-only")
    assert wider.code != 0
    assert "short of 800 to 1010 MHz" in wider.err

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    synthetic(garbled, 1, 880, band_only=True)
    (garbled / "sp_port2.raw").write_bytes((garbled / "sp_port2.raw").read_bytes()[:400])
    broken = rfmeas("sp", "--dir", garbled, *BAND, "--band-only")
    assert broken.code != 0
    assert " = " not in broken.out
