from dataclasses import dataclass

import numpy as np

from . import MeasureError

FIT_SAMPLES = 1024


def ramp_start(time, voltage):
    """Start of the supply ramp, extrapolated from its 10% and 90% crossings."""
    full = float(voltage.max())
    if full <= 0:
        raise MeasureError("the supply never rises")
    low = _crossing(time, voltage, 0.1 * full, 0)
    high = _crossing(time, voltage, 0.9 * full, 0)
    if low is None or high is None:
        raise MeasureError("the supply ramp has no 10% or 90% crossing")
    return low - (high - low) / 8


def _crossing(time, value, level, start_index):
    """First time after start_index at which value passes level, in either direction."""
    above = value[start_index:] > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        return None
    return _between(time, value, start_index + int(changes[0]), level)


def _between(time, value, index, level):
    """Time at which value passes level between samples index and index + 1."""
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def toggles(time, band, full, after):
    """Band pin crossings of half the supply after a given time, as (time, new level high)."""
    first = int(np.searchsorted(time, after))
    high = band[first:] > full / 2
    found = []
    for index in np.flatnonzero(high[1:] != high[:-1]):
        found.append((_between(time, band, first + int(index), full / 2), bool(high[index + 1])))
    return found, bool(high[0])


def boxcar(time, value, length):
    """Mean over the preceding length at each sample, from the running trapezoid integral."""
    running = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    earlier = np.interp(time - length, time, running)
    smooth = (running - earlier) / length
    smooth[time < time[0] + length] = np.nan
    return smooth


def _time_mean(time, value):
    if time.size < 2:
        return float(value.mean())
    return float(np.sum((value[1:] + value[:-1]) * np.diff(time)) / 2 / (time[-1] - time[0]))


def settling(time, smooth, start, stop, tolerance, tail):
    """Time after start from which the smoothed value stays within tolerance of its final mean.

    The final mean is taken over the last share tail of the stretch, which must be flat and lie
    wholly after the settling time."""
    inside = (time >= start) & (time < stop) & np.isfinite(smooth)
    t, value = time[inside], smooth[inside]
    if t.size < 10:
        raise MeasureError(f"only {t.size} samples from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    tail_start = stop - tail * (stop - start)
    last = t >= tail_start
    middle = (tail_start + stop) / 2
    first_half, second_half = last & (t < middle), last & (t >= middle)
    if first_half.sum() < 2 or second_half.sum() < 2:
        raise MeasureError(f"too few samples in the last {tail * 100:.3g}% of the stretch "
                           f"from {start * 1e6:.4g} to {stop * 1e6:.4g} us")
    early = _time_mean(t[first_half], value[first_half])
    late = _time_mean(t[second_half], value[second_half])
    final = _time_mean(t[last], value[last])
    if final <= 0:
        raise MeasureError(f"the supply delivers {final * 1e3:.4g} mA from "
                           f"{start * 1e6:.4g} to {stop * 1e6:.4g} us")
    if abs(late - early) > tolerance / 4 * final:
        raise MeasureError(f"the supply current still drifts from {early * 1e3:.5g} to "
                           f"{late * 1e3:.5g} mA before {stop * 1e6:.4g} us; it never settles")
    outside = np.flatnonzero(np.abs(value - final) > tolerance * final)
    settled = float(t[outside[-1]]) if outside.size else start
    if settled >= tail_start:
        raise MeasureError(f"the supply current is still {tolerance * 100:.3g}% off its final "
                           f"{final * 1e3:.5g} mA at {settled * 1e6:.4g} us; it never settles")
    return settled - start, final


def bursts(time, drive, gap):
    """Spans in which the drive is on, to its last sample that is not zero.

    Gaps shorter than gap, which are the tone's own zero crossings, are closed."""
    peak = float(np.abs(drive).max())
    if peak <= 0:
        return []
    on = np.flatnonzero(np.abs(drive) > 1e-4 * peak)
    breaks = np.flatnonzero(np.diff(time[on]) > gap)
    firsts = np.concatenate(([0], breaks + 1))
    lasts = np.concatenate((breaks, [on.size - 1]))
    return [(float(time[max(first - 1, 0)]), float(time[last]))
            for first, last in zip(on[firsts], on[lasts])]


def resample(time, value, start, stop, samples=FIT_SAMPLES):
    """Uniform samples over [start, stop), by a cubic through the solver's points up to stop.

    No point after stop enters the cubic, since the gated drive has a kink just after it."""
    from scipy.interpolate import CubicSpline

    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"the run covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                           f"not the window {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = int(np.searchsorted(time, stop, side="right"))
    spline = CubicSpline(time[first:last], value[first:last])
    return spline(start + np.arange(samples) * ((stop - start) / samples))


def phasor(time, value, start, length, frequency):
    """Complex amplitude of one tone, by least squares with an offset and a slope beside it.

    Returns the phasor and the rms of what the fit leaves, relative to the tone's amplitude."""
    samples = resample(time, value, start, start + length)
    t = np.arange(FIT_SAMPLES) * (length / FIT_SAMPLES)
    angle = 2 * np.pi * frequency * t
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(t), t / length - 0.5])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = complex(coefficients[0], -coefficients[1])
    rest = samples - basis @ coefficients
    if abs(amplitude) == 0:
        return amplitude, np.inf
    return amplitude, float(np.sqrt(np.mean(rest ** 2)) * np.sqrt(2) / abs(amplitude))


@dataclass
class Window:
    start: float
    after: float
    s21_db: float


# (band high, ft high) of each mode, with its figure name and its words in messages
MODES = {
    (False, False): ("lb", "low band"),
    (True, False): ("hb", "high band"),
    (False, True): ("lft", "low ft mode"),
    (True, True): ("hft", "high ft mode"),
}


def mode_changes(time, pins, full, after, apart):
    """Crossings of half the supply on any pin after a given time, as (time, mode after it).

    pins is (band, ft), and a mode is the pair of their levels. Crossings of two pins closer than
    apart are refused, because the stretch between them is too short to judge."""
    crossings = []
    start = []
    for index, pin in enumerate(pins):
        found, high = toggles(time, pin, full, after)
        start.append(high)
        crossings += [(moment, index, level) for moment, level in found]
    crossings.sort()
    for earlier, later in zip(crossings, crossings[1:]):
        if later[0] - earlier[0] < apart:
            raise MeasureError(f"pins toggle {(later[0] - earlier[0]) * 1e9:.3g} ns apart at "
                               f"{earlier[0] * 1e6:.6g} us; one pin at a time is judged")
    level = list(start)
    events = []
    for moment, index, high in crossings:
        level[index] = high
        events.append((moment, tuple(level)))
    return events, tuple(start)


@dataclass
class Stretch:
    toggle: float
    mode: tuple
    settle: float
    current: float
    windows: list

    @property
    def name(self):
        return MODES[self.mode][0]

    @property
    def words(self):
        return MODES[self.mode][1]

    @property
    def ds21_db(self):
        return self.windows[0].s21_db - self.windows[-1].s21_db


def _window(time, drive, output, span, frequency, window, steps):
    start, stop = span
    if stop - start < window:
        raise MeasureError(f"the tone from {start * 1e6:.6g} us lasts {(stop - start) * 1e9:.4g} "
                           f"ns, shorter than the {window * 1e9:.4g} ns window")
    begin = stop - window
    inside = (time >= begin) & (time <= begin + window)
    largest = float(np.diff(time[inside]).max())
    limit = 1 / (steps * frequency)
    if largest > limit:
        raise MeasureError(f"the solver stepped {largest * 1e12:.4g} ps in the window from "
                           f"{begin * 1e6:.6g} us; a {frequency / 1e6:.6g} MHz tone needs "
                           f"{limit * 1e12:.4g} ps or less")
    source, drive_rest = phasor(time, drive, begin, window, frequency)
    if drive_rest > 1e-3:
        raise MeasureError(f"the drive from {begin * 1e6:.6g} us is not a clean "
                           f"{frequency / 1e6:.6g} MHz tone (fit leaves {drive_rest:.2g})")
    response, _ = phasor(time, output, begin, window, frequency)
    # s21 into the matched load is twice the load voltage over the open-circuit source
    s21 = 2 * response / source
    if s21 == 0:
        raise MeasureError(f"no {frequency / 1e6:.6g} MHz output in the window from "
                           f"{begin * 1e6:.6g} us")
    return begin, 20 * np.log10(abs(s21))


def measure(plot, centres, supply="vdd", band="v(band)", ft="v(ft)", source="v(p1)",
            output="v(rfout)", tolerance=0.01, smooth=10e-9, window=10e-9, steps=16, flat=0.05,
            tail=0.2):
    """Figures of a run that toggles band and ft; centres maps each mode (band, ft) to its tone."""
    if plot.complex or plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    missing = [MODES[mode][1] for mode in MODES if mode not in centres]
    if missing:
        raise MeasureError(f"no tone frequency for the {', '.join(missing)}")
    time = plot.scale
    voltage = plot.vector(f"v({supply})")
    current = -plot.vector(f"i({supply})")
    band_level = plot.vector(band)
    ft_level = plot.vector(ft)
    drive = plot.vector(source)
    response = plot.vector(output)

    # ngspice repeats a time point at some breakpoints
    keep = np.append(np.diff(time) > 0, True)
    time, voltage, current, band_level, ft_level, drive, response = (
        vector[keep] for vector in (time, voltage, current, band_level, ft_level, drive, response))

    start = ramp_start(time, voltage)
    full = float(voltage.max())
    ramped = _crossing(time, voltage, 0.999 * full, 0)
    if ramped is None:
        raise MeasureError("the supply never reaches its full value")
    smoothed = boxcar(time, current, smooth)

    # the supply answers a toggle before the pin reaches half way, so every stretch ends two
    # running means short of the next toggle
    margin = 2 * smooth
    events, first = mode_changes(time, (band_level, ft_level), full, ramped, 2 * margin)
    if not events:
        raise MeasureError("neither band nor ft toggles after the supply ramp")
    powerup, _ = settling(time, smoothed, start, events[0][0] - margin, tolerance, tail)
    notes = [f"power-up in the {MODES[first][1]}: supply ramp from {start * 1e9:.3f} ns, "
             f"settled in {powerup * 1e6:.4g} us"]

    spans = bursts(time, drive, 1 / min(centres.values()))
    if any(span[0] < events[0][0] for span in spans):
        raise MeasureError("a tone lies before the first toggle, where no window is expected")

    ends = [toggle for toggle, _ in events[1:]] + [float(time[-1])]
    stretches = []
    for (toggle, mode), end in zip(events, ends):
        settle, final = settling(time, smoothed, toggle, end - margin, tolerance, tail)
        frequency = centres[mode]
        windows = []
        for span in spans:
            if span[0] >= toggle and span[0] < end:
                if span[1] > end:
                    raise MeasureError(f"the tone from {span[0] * 1e6:.6g} us runs past the "
                                       f"toggle at {end * 1e6:.6g} us")
                begin, s21_db = _window(time, drive, response, span, frequency, window, steps)
                windows.append(Window(begin, begin - toggle, s21_db))
        stretch = Stretch(toggle, mode, settle, final, windows)
        if len(windows) < 3:
            raise MeasureError(f"the toggle into the {stretch.words} at {toggle * 1e6:.6g} us is "
                               f"followed by {len(windows)} tone windows; three are needed, one "
                               "at the switch time and two once settled")
        if windows[-2].after < settle:
            raise MeasureError(f"after the toggle at {toggle * 1e6:.6g} us the settled windows "
                               f"start {windows[-2].after * 1e6:.4g} us later, before the supply "
                               f"settles at {settle * 1e6:.4g} us")
        drift = windows[-1].s21_db - windows[-2].s21_db
        if abs(drift) > flat:
            raise MeasureError(f"after the toggle into the {stretch.words} at "
                               f"{toggle * 1e6:.6g} us s21 still moves {drift:+.3f} dB between "
                               f"the last two windows ({flat:.3g} dB allowed); it has not settled")
        stretches.append(stretch)

    for stretch in stretches:
        timed = ", ".join(f"{window.after * 1e9:.5g} ns {window.s21_db:.3f} dB"
                          for window in stretch.windows)
        notes.append(f"toggle into the {stretch.words} at {stretch.toggle * 1e6:.6g} us: supply "
                     f"{stretch.current * 1e3:.5g} mA, settled in {stretch.settle * 1e9:.4g} ns; "
                     f"s21 {timed}")

    figures = [("t_powerup_us", powerup * 1e6)]
    for mode, (name, words) in MODES.items():
        into = [stretch for stretch in stretches if stretch.mode == mode]
        if not into:
            raise MeasureError(f"the run never toggles into the {words}")
        worst = max(into, key=lambda stretch: abs(stretch.ds21_db))
        figures += [
            (f"t_settle_{name}_ns", max(stretch.settle for stretch in into) * 1e9),
            (f"t_switch_{name}_ns", max(stretch.windows[0].after for stretch in into) * 1e9),
            (f"s21_{name}_switch_db", worst.windows[0].s21_db),
            (f"s21_{name}_settled_db", worst.windows[-1].s21_db),
            (f"ds21_{name}_db", abs(worst.ds21_db)),
        ]
    return figures, notes
