import json
import math
import re

import numpy as np

from . import MeasureError

MOS_MODEL = re.compile(r"sky130_fd_pr__[np]fet_\w+", re.IGNORECASE)
GROUND = "0"

# terminal pairs in the order of the figures
PAIRS = (("vds", "drain", "source"), ("vgs", "gate", "source"), ("vgd", "gate", "drain"))
PAIR_WORDS = {"vds": "drain to source", "vgs": "gate to source", "vgd": "gate to drain"}


class Device:
    def __init__(self, name, drain, gate, source):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source

    def nets(self):
        return {"drain": self.drain, "gate": self.gate, "source": self.source}

    def place(self):
        """Gate and the unordered channel ends, alike for fingers in parallel."""
        return self.gate, frozenset((self.drain, self.source))

    def describe(self):
        return f"{self.name} (drain {self.drain}, gate {self.gate}, source {self.source})"


def _logical_lines(text):
    lines = []
    for raw_line in text.splitlines():
        line = raw_line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("the netlist begins with a continuation line (garbled)")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit(text, cell):
    """Ports and body lines of one .subckt of a netlist."""
    ports, body, inside = None, [], False
    for line in _logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell.lower():
            if ports is not None:
                raise MeasureError(f"the netlist defines {cell} twice")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            inside = True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside:
            body.append(line)
    if ports is None:
        raise MeasureError(f"the netlist defines no .subckt {cell}")
    if inside:
        raise MeasureError(f".subckt {cell} has no .ends (truncated)")
    return ports, body


def devices(text, cell):
    """Every MOS of a cell: X lines whose model is a kit nfet or pfet, with drain, gate, source
    and bulk in that order."""
    ports, body = subcircuit(text, cell)
    found = []
    for line in body:
        if line[:1].lower() != "x":
            continue
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) < 2 or not MOS_MODEL.fullmatch(fields[-1]):
            continue
        nodes = [field.lower() for field in fields[1:-1]]
        if len(nodes) != 4:
            raise MeasureError(f"{fields[0]} has {len(nodes)} terminals, not drain, gate, source "
                               f"and bulk (garbled)")
        found.append(Device(fields[0], nodes[0], nodes[1], nodes[2]))
    if not found:
        raise MeasureError(f"{cell} holds no sky130_fd_pr nfet or pfet")
    names = [device.name.lower() for device in found]
    if len(set(names)) != len(names):
        raise MeasureError(f"{cell} names a device twice")
    return ports, found


def write_list(path, cell, found, nets):
    """A device list in JSON, one device or net a line."""
    entries = [json.dumps([device.name, device.drain, device.gate, device.source])
               for device in found]
    mapping = [f"{json.dumps(net)}: {json.dumps(vector)}" for net, vector in sorted(nets.items())]
    with open(path, "w") as handle:
        handle.write(f'{{"cell": {json.dumps(cell)},\n "devices": [\n  '
                     + ",\n  ".join(entries) + '],\n "nets": {\n  '
                     + ",\n  ".join(mapping) + "}}\n")


def read_list(path):
    """Devices and the vector of each net from a device list."""
    try:
        with open(path) as handle:
            content = json.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    except ValueError as error:
        raise MeasureError(f"{path} is not a device list (garbled): {error}") from None
    if not isinstance(content, dict) or not isinstance(content.get("devices"), list) \
            or not isinstance(content.get("nets"), dict):
        raise MeasureError(f"{path} lacks its devices or nets (garbled)")
    found = []
    for entry in content["devices"]:
        if not isinstance(entry, list) or len(entry) != 4 \
                or not all(isinstance(field, str) and field for field in entry):
            raise MeasureError(f"{path}: device entry {entry!r} is not a name and three nets (garbled)")
        found.append(Device(*entry))
    if not found:
        raise MeasureError(f"{path} lists no device")
    nets = content["nets"]
    for device in found:
        for net in device.nets().values():
            if not isinstance(nets.get(net), str):
                raise MeasureError(f"{path}: net {net} of {device.name} has no vector")
    return found, nets


def _peaks(time, values, first, last):
    """Largest value of each row over samples first to last, refined by a parabola through the
    solver's points on either side of the greatest sample."""
    span = values[:, first:last + 1]
    index = np.argmax(span, axis=1) + first
    rows = np.arange(values.shape[0])
    top = values[rows, index]
    inner = (index > 0) & (index < time.size - 1)
    if not np.any(inner):
        return top
    at = index[inner]
    before, middle, after = values[rows[inner], at - 1], top[inner], values[rows[inner], at + 1]
    left, right = time[at] - time[at - 1], time[at + 1] - time[at]
    slope_left = (before - middle) / left
    slope_right = (after - middle) / right
    curve = (slope_left + slope_right) / (left + right)
    slope = slope_right - curve * right
    with np.errstate(divide="ignore", invalid="ignore"):
        offset = -slope / (2 * curve)
        vertex = middle - slope * slope / (4 * curve)
    usable = (curve < 0) & (offset >= -left) & (offset <= right)
    refined = top.copy()
    refined[inner] = np.where(usable, np.maximum(vertex, middle), middle)
    return refined


def _largest_magnitude(time, values, first, last):
    return np.maximum(_peaks(time, values, first, last), _peaks(time, -values, first, last))


def _window(time, frequency, window, steps):
    if time.size < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("the transient's time points do not rise (garbled)")
    periods = max(1, math.floor(window * frequency + 0.5))
    length = periods / frequency
    end = time[-1]
    slack = 1e-3 / frequency
    if time[0] > end - 2 * length + slack:
        raise MeasureError(f"the run holds {(end - time[0]) * 1e9:.4g} ns, and two windows of "
                           f"{periods} periods need {2 * length * 1e9:.4g} ns")
    edges = [end - 2 * length, end - length, end]
    bounds = [int(np.searchsorted(time, edges[0] - slack)),
              int(np.searchsorted(time, edges[1] - slack)),
              time.size - 1]
    step = float(np.max(np.diff(time[bounds[0]:])))
    if step > 1 / (frequency * steps) * (1 + 1e-6):
        raise MeasureError(f"solver steps of up to {step * 1e12:.4g} ps, longer than 1/{steps} of "
                           f"the tone's period")
    return periods, edges, bounds, step


def _window_figures(time, found, columns, banks, first, last):
    table = {}
    for label, upper, lower in PAIRS:
        difference = np.array([columns[getattr(device, upper)] - columns[getattr(device, lower)]
                               for device in found])
        table[label] = _largest_magnitude(time, difference, first, last)
    lows = {}
    if banks:
        bank_values = np.array([columns[net] for net in banks])
        lows = dict(zip(banks, -_peaks(time, -bank_values, first, last)))
    return table, lows


def _summary(table, lows):
    pairs = {f"{label}_max_v": float(np.max(table[label])) for label, _, _ in PAIRS}
    figures = {"v_max_v": max(pairs.values()), **pairs}
    if lows:
        figures["bank_min_v"] = float(min(lows.values()))
    return figures


def measure(plot, found, nets, frequency, window=5e-9, banks=(), steps=32, settled=1e-3):
    """Largest |VDS|, |VGS| and |VGD| of every device over the last whole periods of the tone
    within window, and the lowest voltage of each bank net. The same figures over the window
    before must agree within settled, or the run has not settled and is refused."""
    if not found:
        raise MeasureError("no device to judge")
    time = plot.scale
    periods, edges, bounds, step = _window(time, frequency, window, steps)

    columns = {}
    for net in {net for device in found for net in device.nets().values()} | set(banks):
        if net not in nets:
            raise MeasureError(f"net {net} has no vector in the device list")
        vector = nets[net]
        columns[net] = np.zeros(time.size) if vector == GROUND else np.asarray(plot.vector(vector))

    before, before_lows = _window_figures(time, found, columns, banks, bounds[0], bounds[1])
    table, lows = _window_figures(time, found, columns, banks, bounds[1], bounds[2])
    figures = _summary(table, lows)
    earlier = _summary(before, before_lows)

    notes = [f"window {edges[1] * 1e9:.4g} to {edges[2] * 1e9:.4g} ns, {periods} periods of "
             f"{frequency / 1e6:.6g} MHz, solver steps up to {step * 1e12:.4g} ps; "
             f"{len(found)} devices"]
    drift = {name: abs(figures[name] - earlier[name]) for name in figures}
    notes.append("settling: " + ", ".join(f"{name} {earlier[name]:.4f} V before, "
                                           f"{figures[name]:.4f} V judged" for name in figures))
    unsettled = [name for name, change in drift.items() if change > settled]
    if unsettled:
        raise MeasureError("not settled: " + ", ".join(
            f"{name} moved {drift[name] * 1e3:.3g} mV between the last two windows "
            f"({earlier[name]:.4f} to {figures[name]:.4f} V)" for name in unsettled))

    worst = {label: int(np.argmax(table[label])) for label, _, _ in PAIRS}
    for label, _, _ in PAIRS:
        device = found[worst[label]]
        notes.append(f"largest |{label.upper()}| {table[label][worst[label]]:.4f} V at "
                     f"{device.describe()}")
    label = max(worst, key=lambda key: table[key][worst[key]])
    device = found[worst[label]]
    twins = sum(1 for other in found if other.place() == device.place()) - 1
    notes.append(f"v_max_v from {device.describe()}, {PAIR_WORDS[label]}"
                 + (f", and {twins} more devices on the same gate and channel nets" if twins else ""))

    largest = np.max([table[key] for key, _, _ in PAIRS], axis=0)
    order = np.argsort(-largest, kind="stable")
    shown = set()
    for index in order:
        device = found[index]
        if device.place() in shown:
            continue
        shown.add(device.place())
        notes.append(f"device {device.describe()}: |VDS| {table['vds'][index]:.4f}, "
                     f"|VGS| {table['vgs'][index]:.4f}, |VGD| {table['vgd'][index]:.4f} V")
        if len(shown) == 5:
            break
    for net, low in lows.items():
        notes.append(f"bank node {net} lowest {low:.4f} V")
    return list(figures.items()), notes
