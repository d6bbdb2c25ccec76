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
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise MeasureError(f"the noise run has no point at {wanted / 1e6:.6g} MHz")
    return index


def band_points(frequency, centre=None, edges=None):
    """The centre's index, and the edges' when asked for or when the run has three points."""
    if centre is None:
        if edges is not None:
            raise MeasureError("band edges were given without the centre frequency")
        if frequency.size == 1:
            return 0, None
        if frequency.size != 3:
            raise MeasureError(f"the noise run has {frequency.size} points; give the frequency, or "
                               f"run three points (lower edge, centre, upper edge)")
        low, middle, high = frequency
        if not low < middle < high or abs(middle - (low + high) / 2) > 1e-6 * middle:
            raise MeasureError(f"the three noise points ({low / 1e6:.6g}, {middle / 1e6:.6g} and "
                               f"{high / 1e6:.6g} MHz) are not a band with its centre midway")
        return 1, (0, 2)

    index = _pick_point(frequency, centre)
    if edges is None:
        return index, None
    sides = tuple(_pick_point(frequency, edge) for edge in edges)
    if not frequency[sides[0]] < frequency[index] < frequency[sides[1]]:
        raise MeasureError(f"the edges {edges[0] / 1e6:.6g} and {edges[1] / 1e6:.6g} MHz do not "
                           f"enclose the centre {centre / 1e6:.6g} MHz")
    return index, sides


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


def figure_at(plot, index, temp_c, source, load, z0=50.0):
    """Noise figure in dB at one point, with the output noise shares by instance."""
    output = float(plot.vector("onoise_spectrum")[index]) ** 2
    referred = float(plot.vector("inoise_spectrum")[index]) ** 2
    at = f"at {plot.scale[index] / 1e6:.6g} MHz"
    if output <= 0 or referred <= 0:
        raise MeasureError(f"the total noise {at} is zero")

    totals = contributions(plot, index)
    summed = sum(totals.values())
    if abs(summed - output) > 1e-3 * output:
        raise MeasureError(f"the contributions {at} add up to {summed:.4g} V^2/Hz, not to the "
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
                           f"not at the run temperature {temp_k:.2f} K ({at})")

    source_290 = totals[source] * T0 / temp_k
    added = output - totals[load] - totals[source]
    factor = (added + source_290) / source_290

    groups = {}
    for name, power in totals.items():
        key = group_of(name)
        groups[key] = groups.get(key, 0.0) + power
    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    shares = [(name, 100 * power / output) for name, power in ranked]
    return 10 * np.log10(factor), shares


def measure(plots, temp_c, source, load, centre=None, edges=None, z0=50.0):
    """Figures (nf_db, and nf_lo_db and nf_hi_db with edges), their frequencies, and the
    contributors at the centre."""
    plot = spectrum_plot(plots)
    index, sides = band_points(plot.scale, centre, edges)
    nf_db, shares = figure_at(plot, index, temp_c, source, load, z0)
    figures = [("nf_db", nf_db)]
    where = [float(plot.scale[index])]
    for name, side in zip(("nf_lo_db", "nf_hi_db"), sides or ()):
        figures.append((name, figure_at(plot, side, temp_c, source, load, z0)[0]))
        where.append(float(plot.scale[side]))
    return figures, where, shares
