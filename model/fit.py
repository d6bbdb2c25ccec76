import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23

# modes in the order of the model's parameter suffixes: the two bands, then each band's fine-tune
# neighbour (ft = 1)
LABELS = ("lb", "hb", "lft", "hft")
PINS = ((0, 0), (1, 0), (0, 1), (1, 1))
CENTRES = (900e6, 2000e6, 766e6, 1472e6)
BANDS = ((800e6, 1000e6), (1800e6, 2200e6), (729e6, 803e6), (1427e6, 1518e6))
PORT_OHMS = 50.0
PAD_FARADS = 150e-15

# compression voltage of a stage that does not compress
LINEAR_VOLTS = 10.0

# noise densities of a set fitted for its small-signal S21 alone
NO_NOISE = 0.0


class FitError(Exception):
    pass


@dataclass
class Resonator:
    """Series (loop) or parallel (tank) r, l and c."""
    r: float
    l: float
    c: float
    parallel: bool

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        if self.parallel:
            return 1 / (1 / self.r + 1j * omega * self.c + 1 / (1j * omega * self.l))
        return self.r + 1j * omega * self.l + 1 / (1j * omega * self.c)


@dataclass
class Band:
    loop: Resonator
    gm: float
    vgm: float
    tank: Resonator
    aout: float
    rout: float
    vout: float
    nin: float
    nd: float
    nout: float


@dataclass
class SmallSignal:
    """The parameters of one mode that its small-signal S21 sees."""
    loop: Resonator
    gm: float
    tank: Resonator
    aout: float
    rout: float


def placeholders(linear):
    """A whole parameter set from the small-signal one: neither stage compresses and nothing
    makes noise, which its S21 does not see."""
    return Band(linear.loop, linear.gm, LINEAR_VOLTS, linear.tank, linear.aout, linear.rout,
                LINEAR_VOLTS, NO_NOISE, NO_NOISE, NO_NOISE)


def point(frequency, wanted):
    """Index of the sweep point at a frequency, which the sweep must hold."""
    index = int(np.argmin(np.abs(frequency - wanted)))
    if abs(frequency[index] - wanted) > 1e-6 * wanted:
        raise FitError(f"the sweep has no point at {wanted / 1e6:.6g} MHz")
    return index


def in_band(frequency, band):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 3:
        raise FitError(f"the sweep has fewer than three points in {band[0] / 1e6:.6g} to "
                       f"{band[1] / 1e6:.6g} MHz")
    return inside


def resonator(frequency, impedance, band, centre, parallel):
    """r from the real part at the centre; l and c from the reactance over the band.

    A series loop has omega X = omega^2 l - 1/c, and a parallel tank omega B = omega^2 c - 1/l,
    so both are a straight line in omega^2."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise FitError("the impedance sweep is empty, ragged or not finite")
    inside = in_band(frequency, band)
    value = 1 / impedance if parallel else impedance
    omega = 2 * np.pi * frequency[inside]
    slope, offset = np.polyfit(omega ** 2, omega * value[inside].imag, 1)
    real = value[point(frequency, centre)].real
    kind = "tank" if parallel else "loop"
    if not (real > 0 and slope > 0 and offset < 0):
        raise FitError(f"the {kind} is not a resonator in {band[0] / 1e6:.6g} to "
                       f"{band[1] / 1e6:.6g} MHz (real part {real:.4g}, slope {slope:.4g}, "
                       f"offset {offset:.4g})")
    if parallel:
        return Resonator(1 / real, -1 / offset, slope, True)
    return Resonator(real, slope, -1 / offset, False)


def gate_transconductance(transfer, centre, loop):
    """gm from the loop capacitor's voltage, so that the model's drain current per volt at rfin
    meets the measured transfer at the centre."""
    omega = 2 * np.pi * centre
    gm = abs(transfer) * omega * loop.c * abs(loop.impedance(centre))
    if not gm > 0:
        raise FitError(f"transconductance {gm:.4g} S is not positive")
    return gm


def compression_voltage(offset, current, span=0.05):
    """v1 of i = gm v1 tanh(v/v1) with the cubic term of a dc transfer about its middle.

    A cubic through the points within span of zero gives g1 and g3, and tanh has
    g3/g1 = -1/(3 v1^2). A transfer that expands instead gives None."""
    offset = np.asarray(offset, dtype=float)
    current = np.asarray(current, dtype=float)
    near = np.abs(offset) <= span * (1 + 1e-9)
    if np.count_nonzero(near) < 7 or not np.all(np.isfinite(current[near])):
        raise FitError("the dc transfer has fewer than seven finite points about zero")
    g3, _, g1, _ = np.polyfit(offset[near], current[near], 3)
    if not g1 > 0:
        raise FitError(f"the dc transfer falls with its input (g1 {g1:.4g} S)")
    if g3 >= 0:
        return None
    return math.sqrt(-g1 / (3 * g3))


def gate_transfer(reference, gate, drain, bias_current, span=0.1, points=41):
    """Drain current on even gate offsets about the bias, from a sweep of the reference current.

    The reference sets the gate, so the sweep gives the gate voltage and the drain current at
    each of its currents, unevenly spaced in gate voltage. They are put onto even offsets, as a
    gate offset source would sweep, since an uneven spread weights a cubic toward its denser side.
    A cubic spline carries them there. Straight lines between the sweep's points would bend the
    cubic term itself, by more the coarser the sweep."""
    from scipy.interpolate import CubicSpline

    reference, gate, drain = (np.real(np.asarray(vector, dtype=float)) for vector in (reference, gate, drain))
    if not reference[0] < bias_current < reference[-1]:
        raise FitError(f"the reference sweep does not span {bias_current * 1e6:g} uA")
    if np.any(np.diff(gate) <= 0) or not np.all(np.isfinite(drain)):
        raise FitError("the gate voltage does not rise with the reference current throughout")
    bias = float(CubicSpline(reference, gate)(bias_current))
    if not (gate[0] <= bias - span and bias + span <= gate[-1]):
        raise FitError(f"the gate voltage does not reach {span} V either side of its bias")
    offset = np.linspace(-span, span, points)
    return offset, CubicSpline(gate, drain)(bias + offset)


def intercept_amplitude(iip3_dbm, ohms=PORT_OHMS):
    """Open-circuit tone amplitude of a source of that resistance at its IIP3."""
    return math.sqrt(8 * ohms * 1e-3 * 10 ** (iip3_dbm / 10))


def pad_divider(frequency):
    """Open-circuit voltage after the input pad per volt of port, and the port's
    impedance seen from there."""
    pad = 1 / (2j * np.pi * np.asarray(frequency, dtype=float) * PAD_FARADS)
    return pad / (PORT_OHMS + pad), PORT_OHMS * pad / (PORT_OHMS + pad)


def load_impedance(frequency):
    return pad_divider(frequency)[1]


def input_noise(frequency, total, source, temp_c):
    """Series input voltage density and drain current density of the input stage.

    total and source are the drain's output noise densities, A^2/Hz, in all and from the
    port resistor at the run temperature. The port's share is 4kTR |Y|^2, so |Y|^2 follows,
    and a voltage in series after the pad reaches the drain through Y over the pad's divider.
    The rest of the noise is split over the band's points into that voltage and a current at
    the drain, neither negative."""
    from scipy.optimize import nnls

    frequency = np.asarray(frequency, dtype=float)
    total = np.asarray(total, dtype=float)
    source = np.asarray(source, dtype=float)
    if not (frequency.size >= 2 and frequency.shape == total.shape == source.shape):
        raise FitError("the noise run needs two or more points of total and source noise")
    if not (np.all(source > 0) and np.all(total > source)):
        raise FitError("the port's noise is not a positive part of the total")
    temp_k = temp_c + 273.15
    reach = source / (4 * BOLTZMANN * temp_k * PORT_OHMS) / np.abs(pad_divider(frequency)[0]) ** 2
    rest = total - source

    # rows scaled to relative error, so every point counts alike
    matrix = np.column_stack([reach, np.ones_like(reach)]) / rest[:, None]
    (voltage, current), _ = nnls(matrix, np.ones_like(rest))
    return voltage, current


def output_stage(gain, zout, centre):
    """Norton source of the buffer: rout is the real part of its output impedance, and aout
    makes the gain into the pad and 50 ohm exact at the centre."""
    rout = complex(zout).real
    if not rout > 0:
        raise FitError(f"the buffer's output resistance {rout:.4g} ohm is not positive")
    load = load_impedance(centre)
    aout = abs(gain) * abs(rout + load) / abs(load)
    return aout, rout


def output_noise(density, rout, centre):
    """Current density at rfout that gives the buffer's own output noise across rout, the
    pad and 50 ohm."""
    if not density >= 0:
        raise FitError(f"the buffer's output noise {density:.4g} V^2/Hz is negative")
    load = load_impedance(centre)
    return density / abs(rout * load / (rout + load)) ** 2


def intercept_estimate(band, centre):
    """IIP3 of the model at a centre, dBm, from its two tanh stages alone.

    The loop's capacitor voltage per volt of port is H1 and the tank's voltage per volt of
    capacitor is gm |Zt|. Each stage's intercept, 2 vgm at the capacitor and 2 vout at d, is
    referred to the port, and the two add as powers of their inverse squares."""
    divider, port = pad_divider(centre)
    omega = 2 * np.pi * centre
    gate = abs(divider / ((port + band.loop.impedance(centre)) * 1j * omega * band.loop.c))
    drain = gate * band.gm * abs(band.tank.impedance(centre))
    inverse = (gate / (2 * band.vgm)) ** 2 + (drain / (2 * band.vout)) ** 2
    return 10 * math.log10(1 / inverse / (8 * PORT_OHMS) / 1e-3)


def card(bands, name="insband_fit"):
    """The .model card of a fitted parameter set, one Band a mode in the order of LABELS.

    A card of the two bands alone leaves the ft modes at the model's defaults, which suits
    decks that never raise ft; the model bench always writes all four."""
    if not 2 <= len(bands) <= len(LABELS):
        raise FitError(f"the card takes 2 to {len(LABELS)} modes, not {len(bands)}")
    values = {}
    for suffix, band in zip(LABELS, bands):
        values.update({
            f"rin_{suffix}": band.loop.r, f"lin_{suffix}": band.loop.l,
            f"cin_{suffix}": band.loop.c, f"gm_{suffix}": band.gm, f"vgm_{suffix}": band.vgm,
            f"rt_{suffix}": band.tank.r, f"lt_{suffix}": band.tank.l, f"ct_{suffix}": band.tank.c,
            f"aout_{suffix}": band.aout, f"rout_{suffix}": band.rout, f"vout_{suffix}": band.vout,
            f"nin_{suffix}": band.nin, f"nd_{suffix}": band.nd, f"nout_{suffix}": band.nout,
        })
    for key, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"{key} came out as {value}")
    lines = [f".model {name} insband"]
    lines += [f"+ {key}={value:.6g}" for key, value in values.items()]
    return "\n".join(lines) + "\n", values
