from dataclasses import dataclass

import numpy as np

from . import MeasureError

SAMPLES = 4096


def dbm(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / 1e-3)


def resample(time, value, start, length, samples=SAMPLES):
    """Uniform samples over [start, start + length), by a cubic through the solver's points."""
    # scipy takes most of a second to load, so only this command pays for it
    from scipy.interpolate import CubicSpline

    slack = 1e-6 * length
    if time[0] > start + slack or time[-1] < start + length - slack:
        raise MeasureError(f"the run covers {time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns, "
                           f"not the window {start * 1e9:.4g} to {(start + length) * 1e9:.4g} ns")
    # ngspice repeats a time point at some breakpoints; keep the last value
    keep = np.append(np.diff(time) > 0, True)
    time, value = time[keep], value[keep]
    first = max(int(np.searchsorted(time, start)) - 3, 0)
    last = min(int(np.searchsorted(time, start + length)) + 3, time.size)
    spline = CubicSpline(time[first:last], value[first:last])
    return spline(start + np.arange(samples) * (length / samples))


def spectrum(samples):
    """Single-sided amplitude of each bin."""
    amplitude = np.abs(np.fft.rfft(samples)) / samples.size
    amplitude[1:] *= 2
    return amplitude


@dataclass
class Level:
    label: str
    pin: np.ndarray
    fund: np.ndarray
    im3: np.ndarray
    empty: np.ndarray

    @property
    def iip3(self):
        return self.pin + (self.fund - self.im3) / 2


def analyse(label, plot, centre, spacing, window, settle, source, output, z0):
    time = plot.scale
    if plot.complex or plot.names[0] != "time":
        raise MeasureError(f"plot '{plot.name}' is not a transient")
    end = float(time[-1])
    start = end - window
    if start < settle * (1 - 1e-9):
        raise MeasureError(f"the window starts at {start * 1e9:.4g} ns, before the "
                           f"{settle * 1e9:.4g} ns allowed for settling")

    f1, f2 = centre - spacing / 2, centre + spacing / 2
    step_limit = 1 / (16 * f2)
    inside = (time >= start) & (time <= end)
    largest_step = float(np.diff(time[inside]).max())
    if largest_step > step_limit:
        raise MeasureError(f"the solver stepped {largest_step * 1e12:.4g} ps in the window; "
                           f"resampling needs {step_limit * 1e12:.4g} ps or less")

    bins = {}
    for name, frequency in (("f1", f1), ("f2", f2), ("im3_low", 2 * f1 - f2),
                            ("im3_high", 2 * f2 - f1), ("empty_low", centre - spacing),
                            ("empty_high", centre + spacing)):
        position = frequency * window
        if abs(position - round(position)) > 1e-6 or round(position) >= SAMPLES // 2:
            raise MeasureError(f"{frequency / 1e6:.6g} MHz does not make whole cycles in "
                               f"{window * 1e9:.4g} ns")
        bins[name] = int(round(position))

    drive = spectrum(resample(time, plot.vector(source), start, window))
    tones = drive[[bins["f1"], bins["f2"]]]
    rest = np.delete(drive, [bins["f1"], bins["f2"]])
    if tones.min() <= 0 or rest.max() > 1e-3 * tones.min():
        raise MeasureError("the drive is not two clean tones at "
                           f"{f1 / 1e6:.6g} and {f2 / 1e6:.6g} MHz in the window")

    response = spectrum(resample(time, plot.vector(output), start, window))

    def load_dbm(first, second):
        return dbm(response[[bins[first], bins[second]]] ** 2 / (2 * z0))

    # available power of the 50 ohm source, power into the 50 ohm load
    return Level(label, dbm(tones ** 2 / (8 * z0)), load_dbm("f1", "f2"),
                 load_dbm("im3_low", "im3_high"), load_dbm("empty_low", "empty_high"))


def measure(plots_by_level, centre, spacing=20e6, window=100e-9, settle=20e-9,
            source="v(p1)", output="v(rfout)", z0=50.0):
    levels = []
    for label, plots in plots_by_level:
        runs = [plot for plot in plots if plot.names[0] == "time"]
        if len(runs) != 1:
            raise MeasureError(f"{label}: expected one transient plot, found {len(runs)}")
        try:
            levels.append(analyse(label, runs[0], centre, spacing, window, settle,
                                  source, output, z0))
        except MeasureError as error:
            raise MeasureError(f"{label}: {error}") from None
    if len(levels) != 2:
        raise MeasureError("IIP3 needs exactly two input levels")

    low, high = sorted(levels, key=lambda level: level.pin.mean())
    step = high.pin - low.pin
    if step.min() < 6:
        raise MeasureError(f"the input levels are {step.min():.2f} dB apart; at least 6 dB "
                           "is needed for the slopes")
    im3_slope = (high.im3 - low.im3) / step
    fund_slope = (high.fund - low.fund) / step

    notes = []
    for level in (low, high):
        notes.append(
            f"level {level.label}: pin {level.pin.mean():.2f} dBm, "
            f"fund {level.fund[0]:.2f} {level.fund[1]:.2f} dBm, "
            f"im3 {level.im3[0]:.2f} {level.im3[1]:.2f} dBm, "
            f"empty {level.empty[0]:.2f} {level.empty[1]:.2f} dBm, "
            f"iip3 {level.iip3[0]:.2f} {level.iip3[1]:.2f} dBm")
    notes.append(f"slopes: im3 {im3_slope[0]:.3f} {im3_slope[1]:.3f}, "
                 f"fund {fund_slope[0]:.3f} {fund_slope[1]:.3f}")

    problems = []
    for level in (low, high):
        margin = level.im3.min() - level.empty.max()
        if not margin >= 20:
            problems.append(f"at {level.pin.mean():.2f} dBm, IM3 is only {margin:.1f} dB "
                            "above the empty bins (20 dB needed)")
    if not np.all(np.abs(im3_slope - 3) <= 0.3):
        problems.append(f"the IM3 slope is {im3_slope[0]:.3f} and {im3_slope[1]:.3f} (3 +- 0.3 needed)")
    if not np.all(np.abs(fund_slope - 1) <= 0.1):
        problems.append(f"the fundamental slope is {fund_slope[0]:.3f} and {fund_slope[1]:.3f} "
                        "(1 +- 0.1 needed)")

    figures = [
        ("iip3_dbm", float(min(low.iip3.min(), high.iip3.min()))),
        ("im3_slope", float(im3_slope.mean())),
        ("fund_slope", float(fund_slope.mean())),
    ]
    return figures, notes, problems
