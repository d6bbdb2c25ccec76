import numpy as np

from . import MeasureError
from .raw import RawError

PORT_VECTORS = ("v(rfin)", "v(rfout)", "i(vsense1)", "i(vsense2)")


def sweep(plots, label):
    """All AC plots of one drive, merged into one sorted sweep."""
    frequency, columns = [], [[] for _ in PORT_VECTORS]
    for plot in plots:
        if not plot.complex or plot.names[0] != "frequency":
            raise MeasureError(f"{label}: plot '{plot.name}' is not an AC sweep")
        frequency.append(plot.scale)
        for column, name in zip(columns, PORT_VECTORS):
            try:
                column.append(plot.vector(name))
            except RawError as error:
                raise MeasureError(f"{label}: {error}") from None
    frequency = np.concatenate(frequency)
    columns = [np.concatenate(column) for column in columns]
    if frequency.size == 0:
        raise MeasureError(f"{label}: no frequency points")
    if np.any(frequency <= 0):
        raise MeasureError(f"{label}: frequencies must be positive")

    order = np.argsort(frequency, kind="stable")
    frequency = frequency[order]
    keep = np.ones(frequency.size, dtype=bool)
    keep[1:] = np.diff(frequency) > 1e-9 * frequency[1:]
    return frequency[keep], [column[order][keep] for column in columns]


def waves(voltage, current, z0):
    root = 2 * np.sqrt(z0)
    return (voltage + z0 * current) / root, (voltage - z0 * current) / root


def two_port(first, second, z0=50.0):
    """S from two independent drives, S = B A^-1, with no port assumed matched."""
    frequency, run1 = first
    other, run2 = second
    if frequency.size != other.size or not np.allclose(frequency, other, rtol=1e-9, atol=0):
        raise MeasureError("the two drives were not swept over the same frequencies")

    incident = np.empty((frequency.size, 2, 2), dtype=complex)
    reflected = np.empty_like(incident)
    for column, (v1, v2, i1, i2) in enumerate((run1, run2)):
        a1, b1 = waves(v1, i1, z0)
        a2, b2 = waves(v2, i2, z0)
        incident[:, 0, column], incident[:, 1, column] = a1, a2
        reflected[:, 0, column], reflected[:, 1, column] = b1, b2

    scale = np.abs(incident).max(axis=(1, 2)) ** 2
    determinant = np.abs(np.linalg.det(incident))
    poor = determinant <= 1e-9 * scale
    if np.any(poor):
        where = frequency[np.argmax(poor)] / 1e6
        raise MeasureError(f"the two drives are not independent at {where:.6g} MHz, "
                           "so S cannot be solved")
    return frequency, reflected @ np.linalg.inv(incident)


def stability(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    if np.any(loop == 0):
        raise MeasureError("S12*S21 is zero, so Rollett k is undefined")
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + loop)
    return k, mu


def db(value):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(value))


def _index_at(frequency, target, what):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise MeasureError(f"the sweep has no point at the {what} ({target / 1e6:.6g} MHz)")
    return index


def peak(frequency, gain_db, resolution):
    """Frequency of the greatest gain, refined with a parabola through its neighbours."""
    index = int(np.argmax(gain_db))
    if index in (0, frequency.size - 1):
        return frequency[index]
    f0, f1, f2 = frequency[index - 1:index + 2]
    if max(f1 - f0, f2 - f1) > resolution:
        raise MeasureError(f"the S21 peak near {f1 / 1e6:.6g} MHz lies between points "
                           f"{(f2 - f0) / 1e6:.3g} MHz apart; the deck must sweep it at "
                           f"{resolution / 1e6:.3g} MHz or finer")
    y0, y1, y2 = gain_db[index - 1:index + 2]
    # vertex of the parabola through three points
    d01, d12 = (y1 - y0) / (f1 - f0), (y2 - y1) / (f2 - f1)
    curvature = (d12 - d01) / (f2 - f0)
    if curvature >= 0:
        return f1
    vertex = (f0 + f1) / 2 - d01 / (2 * curvature)
    return float(np.clip(vertex, f0, f2))


def measure(first, second, band, centre, span=None, z0=50.0, resolution=2e6):
    """Band figures, and with a span the peak, k and mu over that span as well."""
    frequency, s = two_port(first, second, z0)
    lo, hi = band
    if not lo < centre < hi:
        raise MeasureError("the centre must lie inside the band")

    tolerance = 1e-6
    band_only = span is None
    if band_only:
        span = band
    if frequency[0] > span[0] * (1 + tolerance) or frequency[-1] < span[1] * (1 - tolerance):
        raise MeasureError(f"the sweep covers {frequency[0] / 1e6:.6g} to "
                           f"{frequency[-1] / 1e6:.6g} MHz, short of "
                           f"{span[0] / 1e6:.6g} to {span[1] / 1e6:.6g} MHz")
    _index_at(frequency, lo, "band's lower edge")
    _index_at(frequency, hi, "band's upper edge")
    inside = (frequency >= lo * (1 - tolerance)) & (frequency <= hi * (1 + tolerance))
    if inside.sum() < 21 or np.diff(frequency[inside]).max() > (hi - lo) / 20:
        raise MeasureError("the band is swept too coarsely (fewer than 21 points)")
    whole = (frequency >= span[0] * (1 - tolerance)) & (frequency <= span[1] * (1 + tolerance))
    centre_index = _index_at(frequency, centre, "centre")

    s11, s12, s21, s22 = (db(s[:, row, column]) for row, column in ((0, 0), (0, 1), (1, 0), (1, 1)))
    # a reciprocal network has |S12| = |S21|, which must not trip on rounding
    if s12[centre_index] > s21[centre_index] + 1e-6:
        raise MeasureError(f"|S12| ({s12[centre_index]:.2f} dB) exceeds |S21| "
                           f"({s21[centre_index]:.2f} dB) at {centre / 1e6:.6g} MHz; "
                           "the ports look swapped")
    band_frequency = frequency[inside]
    sweep_frequency = frequency[whole]

    def worst(name, values, pick, where):
        index = int(pick(values))
        return name, float(values[index]), float(where[index])

    figures = [
        ("s21_c_db", float(s21[centre_index]), None),
        worst("s21_min_db", s21[inside], np.argmin, band_frequency),
        ("s11_c_db", float(s11[centre_index]), None),
        worst("s11_max_db", s11[inside], np.argmax, band_frequency),
    ]
    if not band_only:
        k, mu = stability(s[whole])
        figures += [
            ("f_peak_mhz", peak(sweep_frequency, s21[whole], resolution) / 1e6, None),
            worst("k_min", k, np.argmin, sweep_frequency),
            worst("mu_min", mu, np.argmin, sweep_frequency),
        ]
    return figures + [
        worst("s12_max_db", s12[inside], np.argmax, band_frequency),
        worst("s22_max_db", s22[inside], np.argmax, band_frequency),
    ]
