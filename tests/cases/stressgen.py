import json
import os

import numpy as np

import rawgen

FREQUENCY = 900e6

# XA's drain swings 0.9 +- 1.2 V against a source at vss and a gate held at 0.3 V, so its |VDS|
# peaks at 2.1 V, |VGS| at 0.3 V and |VGD| at 1.8 V. XB's drain swings 1.0 +- 0.9 V against a gate
# and source at vss, 1.9 V of VDS and VGD, so the largest |VGD| is XB's. XA's drain is the bank
# node, lowest at -0.3 V
DRAIN_MEAN, DRAIN_SWING, GATE = 0.9, 1.2, 0.3
OTHER_MEAN, OTHER_SWING = 1.0, 0.9
ANSWER = {"v_max_v": 2.1, "vds_max_v": 2.1, "vgs_max_v": 0.3, "vgd_max_v": 1.9, "bank_min_v": -0.3}


def solver_times(stop, step, seed=7):
    """Uneven points no further apart than step, as a solver leaves them."""
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.55, 1.0, int(stop / step * 2) + 10)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = times[times < stop]
    return np.append(times, stop)


def signals(times, growth=None, start=0.4):
    phase = 2 * np.pi * FREQUENCY * times
    envelope = np.ones_like(times) if growth is None else 1 - np.exp(-times / growth)
    return {
        "xdut.xmacro.bank": DRAIN_MEAN + DRAIN_SWING * envelope * np.sin(phase + start),
        "xdut.xmacro.gate": np.full_like(times, GATE),
        "xdut.xmacro.other": OTHER_MEAN + OTHER_SWING * envelope * np.sin(phase + 1.1),
        "xdut.xmacro.off": np.zeros_like(times),
    }


NETS = {"bank": "xdut.xmacro.bank", "gate": "xdut.xmacro.gate", "other": "xdut.xmacro.other",
        "off": "xdut.xmacro.off", "vss": "0"}

DEVICES = [["XA", "bank", "gate", "vss"], ["XB", "other", "off", "vss"]]


def write(folder, devices=DEVICES, nets=NETS, stop=12e-9, step=10e-12, growth=None, drop=(),
          even=False, start=0.4):
    """A run folder with stress.raw and its device list. With even, the points are exactly step
    apart."""
    os.makedirs(folder, exist_ok=True)
    times = np.arange(round(stop / step) + 1) * step if even else solver_times(stop, step)
    vectors = [("time", "time", times)]
    vectors += [(f"v({name})", "voltage", values)
                for name, values in signals(times, growth, start).items() if name not in drop]
    rawgen.write(os.path.join(folder, "stress.raw"), [("Transient Analysis", vectors)])
    with open(os.path.join(folder, "stress_devices.json"), "w") as handle:
        json.dump({"cell": "insband_macro", "devices": devices, "nets": nets}, handle)
    return folder
