import numpy as np

from . import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def spectrum_plot(plots):
    for plot in plots:
        if plot.has("onoise_spectrum") and plot.has("inoise_spectrum"):
            return plot
    raise MeasureError("no noise spectrum plot (onoise_spectrum, inoise_spectrum) in the file")


def _pick_point(frequency, wanted):
    if wanted is None:
        if frequency.size != 1:
            raise MeasureError(f"the noise run has {frequency.size} points; give the frequency")
        return 0
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"the noise run has no point at {wanted / 1e6:.6g} MHz")
    return index


def contributions(plot, index):
    """Output noise power of every noise source, by its ngspice name."""
    names = {}
    for vector in plot.names:
        if not vector.startswith("onoise") or vector in ("onoise_spectrum", "onoise_total"):
            continue
        names[vector[len("onoise") + 1:]] = float(plot.data[vector][index]) ** 2
    if not names:
        raise MeasureError("the noise plot lists no contributions; the deck must ask for them "
                           "(the points-per-summary argument of the noise command)")

    # parts of a device follow its name after '.' or '_'
    totals = {}
    for name, power in names.items():
        owner = any(name[:cut] in names and name[cut] in "._"
                    for cut in range(1, len(name)) if name[cut] in "._")
        if not owner:
            totals[name] = power
    return totals


def group_of(name):
    """The instance that owns a noise source, so a kit device's own elements fold into it."""
    parts = name.split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    return ".".join(parts)


def measure(plots, temp_c, source, load, frequency=None, z0=50.0):
    plot = spectrum_plot(plots)
    index = _pick_point(plot.scale, frequency)
    output = float(plot.vector("onoise_spectrum")[index]) ** 2
    referred = float(plot.vector("inoise_spectrum")[index]) ** 2
    if output <= 0 or referred <= 0:
        raise MeasureError("the total noise is zero")

    totals = contributions(plot, index)
    summed = sum(totals.values())
    if abs(summed - output) > 1e-3 * output:
        raise MeasureError(f"the contributions add up to {summed:.4g} V^2/Hz, not to the "
                           f"total {output:.4g} V^2/Hz")
    for role, name in (("source", source), ("load", load)):
        if name not in totals:
            raise MeasureError(f"the {role} resistor {name} is not among the noise sources")

    temp_k = temp_c + 273.15
    if temp_k <= 0:
        raise MeasureError(f"temperature {temp_c} C is below absolute zero")

    # the source sits in series with the input, so its input-referred density is 4kTR
    simulated_k = totals[source] * referred / output / (4 * BOLTZMANN * z0)
    if abs(simulated_k - temp_k) > 0.5:
        raise MeasureError(f"the source resistor {source} was simulated at {simulated_k:.2f} K, "
                           f"not at the run temperature {temp_k:.2f} K")

    source_290 = totals[source] * T0 / temp_k
    added = output - totals[load] - totals[source]
    factor = (added + source_290) / source_290

    groups = {}
    for name, power in totals.items():
        key = group_of(name)
        groups[key] = groups.get(key, 0.0) + power
    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    shares = [(name, 100 * power / output) for name, power in ranked]
    return 10 * np.log10(factor), float(plot.scale[index]), shares
