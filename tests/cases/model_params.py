import math

import numpy as np

from model import bench, fit
from model.fit import Band, Resonator

BOLTZMANN = 1.380649e-23

# four modes far enough apart that a swapped blend or a parameter taken from the wrong mode shows,
# in the order of fit.LABELS
BANDS = (
    Band(loop=Resonator(40.0, 9e-9, 2.2e-12, False), gm=0.12, vgm=0.8,
         tank=Resonator(60.0, 2.7e-9, 11e-12, True), aout=0.8, rout=14.0, vout=0.7,
         nin=4e-19, nd=1.5e-21, nout=3e-21),
    Band(loop=Resonator(30.0, 10.5e-9, 0.64e-12, False), gm=0.03, vgm=1.2,
         tank=Resonator(115.0, 2.7e-9, 2.2e-12, True), aout=0.9, rout=12.0, vout=0.6,
         nin=2e-20, nd=1.2e-21, nout=2.5e-21),
    Band(loop=Resonator(45.0, 9.5e-9, 4.5e-12, False), gm=0.09, vgm=0.7,
         tank=Resonator(70.0, 2.7e-9, 16e-12, True), aout=0.85, rout=13.0, vout=0.65,
         nin=3e-19, nd=1.0e-21, nout=2e-21),
    Band(loop=Resonator(35.0, 9.8e-9, 1.2e-12, False), gm=0.06, vgm=1.0,
         tank=Resonator(95.0, 2.7e-9, 4.3e-12, True), aout=0.75, rout=16.0, vout=0.8,
         nin=1e-19, nd=2e-21, nout=4e-21),
)


def write(folder, temp_c=27.0, vdd=1.8):
    """The files that the model decks include, for a fixed parameter set."""
    text, _ = fit.card(BANDS)
    (folder / "insband.mod").write_text(text)
    (folder / "corner.spice").write_text(f".temp {temp_c}\n.param vdd={vdd}\n")
    lows = [fit.intercept_estimate(band, centre) - 35 for band, centre in zip(BANDS, bench.MODEL_CENTRES)]
    (folder / "levels.spice").write_text(".param " + " ".join(
        f"low_{label}={low:.2f}" for label, low in zip(fit.LABELS, lows)) + "\n")


def output_per_volt(band, frequency):
    """v(rfout) per volt of port 1, from the model's equations by hand; port 2 is the pad and
    50 ohm, and the parts of the chain are returned too."""
    divider, port = fit.pad_divider(frequency)
    omega = 2 * np.pi * frequency
    loop_current = divider / (port + band.loop.impedance(frequency))
    gate = loop_current / (1j * omega * band.loop.c)
    drain = -band.gm * gate * band.tank.impedance(frequency)
    load = fit.load_impedance(frequency)
    stage = band.aout * load / (band.rout + load)
    return drain * stage, divider, stage


def noise_figure_db(band, frequency, temp_c):
    """IEEE noise figure of the model at one frequency, the port at 290 K, load left out."""
    temp_k = temp_c + 273.15
    total, divider, stage = output_per_volt(band, frequency)
    tank = band.tank.impedance(frequency)
    load = fit.load_impedance(frequency)
    added = (band.nin * abs(total / divider) ** 2
             + (band.nd + 4 * BOLTZMANN * temp_k / band.tank.r) * abs(tank * stage) ** 2
             + band.nout * abs(band.rout * load / (band.rout + load)) ** 2)
    source = 4 * BOLTZMANN * 290 * fit.PORT_OHMS * abs(total) ** 2
    return 10 * math.log10((added + source) / source)
