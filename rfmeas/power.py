import numpy as np

from . import MeasureError


def _mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3:
        raise MeasureError(f"fewer than 3 points between {start * 1e9:.4g} and {stop * 1e9:.4g} ns")
    t, v = time[inside], value[inside]
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def segments(high):
    """Runs of equal band level, as (level, first index, last index)."""
    edges = np.flatnonzero(np.diff(high.astype(int))) + 1
    bounds = np.concatenate(([0], edges, [high.size]))
    return [(bool(high[first]), first, last - 1) for first, last in zip(bounds[:-1], bounds[1:])]


def measure(plot, supply="vdd", band="v(band)", tail=0.3, settle_tolerance=0.01):
    if plot.complex or plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    time = plot.scale
    voltage = plot.vector(f"v({supply})")
    current = plot.vector(f"i({supply})")
    level = plot.vector(band)

    full = voltage.max()
    if full <= 0:
        raise MeasureError("the supply never rises")
    ramped = np.flatnonzero(voltage >= 0.999 * full)[0]
    high = level[ramped:] > full / 2

    found = {}
    for is_high, first, last in segments(high):
        found[is_high] = (time[ramped + first], time[ramped + last])
    if set(found) != {False, True}:
        raise MeasureError("the run must hold the band pin both low and high after the ramp")

    # the supply delivers power, so i(vdd) is negative
    delivered = -voltage * current
    results, notes = {}, []
    for is_high, name in ((False, "lb"), (True, "hb")):
        first, last = found[is_high]
        start = last - tail * (last - first)
        middle = (start + last) / 2
        early = _mean(time, -current, start, middle)
        late = _mean(time, -current, middle, last)
        if abs(late - early) > settle_tolerance * abs(late):
            raise MeasureError(f"band {name}: the supply current moved from {early * 1e3:.4g} "
                               f"to {late * 1e3:.4g} mA near the end of its interval; "
                               "it has not settled")
        power = _mean(time, delivered, start, last)
        if power <= 0:
            raise MeasureError(f"band {name}: the supply takes in {-power * 1e3:.4g} mW")
        results[name] = power
        notes.append(f"band {name}: {late * 1e3:.4f} mA from "
                     f"{start * 1e6:.4g} to {last * 1e6:.4g} us")

    figures = [
        ("p_lb_mw", results["lb"] * 1e3),
        ("p_hb_mw", results["hb"] * 1e3),
        ("p_mw", max(results.values()) * 1e3),
    ]
    return figures, notes
