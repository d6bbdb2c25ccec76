import argparse
import math
import os
import sys

from . import MeasureError, mode, noise, power, sparams, stress, twotone
from .raw import RawError, plots_in


def _directory(arguments):
    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        raise MeasureError("no folder given: set SIGNOFF_DIR or pass --dir")
    if not os.path.isdir(directory):
        raise MeasureError(f"{directory} is not a folder")
    return directory


def _temperature(arguments):
    if arguments.temp is not None:
        return arguments.temp
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("no run temperature: set SIGNOFF_TEMP or pass --temp")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP '{text}' is not a number") from None


def _report(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} came out as {value}")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def run_sp(arguments):
    directory = _directory(arguments)
    drives = [sparams.sweep(plots_in(directory, name), name) for name in arguments.files]
    if arguments.band_only and arguments.span is not None:
        raise MeasureError("--band-only takes no --span: k, mu and the peak need the whole sweep")
    span = None if arguments.band_only else [edge * 1e6 for edge in arguments.span or (10.0, 10000.0)]
    figures = sparams.measure(
        drives[0], drives[1],
        band=(arguments.band[0] * 1e6, arguments.band[1] * 1e6),
        centre=arguments.centre * 1e6,
        span=span,
        z0=arguments.z0)
    for name, value, where in figures:
        if where is not None:
            print(f"where {name} {where / 1e6:.6g} MHz")
    _report([(name, value) for name, value, _ in figures])


def run_nf(arguments):
    directory = _directory(arguments)
    temp = _temperature(arguments)
    centre = arguments.freq * 1e6 if arguments.freq is not None else None
    edges = tuple(edge * 1e6 for edge in arguments.edges) if arguments.edges else None
    figures, where, shares = noise.measure(plots_in(directory, arguments.file), temp,
                                           arguments.source, arguments.load, centre, edges,
                                           arguments.z0)
    band = f" (edges {where[1] / 1e6:.6g} and {where[2] / 1e6:.6g} MHz)" if len(where) == 3 else ""
    print(f"noise at {where[0] / 1e6:.6g} MHz{band}, {temp:g} C, source counted at 290 K, "
          f"load {arguments.load} left out")
    for name, share in shares[:arguments.top]:
        print(f"contrib {name} {share:.2f} %")
    _report(figures)


def run_ip3(arguments):
    directory = _directory(arguments)
    levels = [(name, plots_in(directory, name)) for name in arguments.files]
    figures, notes, problems = twotone.measure(
        levels, arguments.centre * 1e6, spacing=arguments.spacing * 1e6,
        window=arguments.window * 1e-9, settle=arguments.settle * 1e-9,
        source=arguments.source, output=arguments.output, z0=arguments.z0)
    for line in notes:
        print(line)
    if problems:
        raise MeasureError("refused: " + "; ".join(problems))
    _report(figures)


def run_power(arguments):
    directory = _directory(arguments)
    plots = [plot for plot in plots_in(directory, arguments.file) if plot.names[0] == "time"]
    if len(plots) != 1:
        raise MeasureError(f"{arguments.file}: expected one transient plot, found {len(plots)}")
    figures, notes = power.measure(plots[0], supply=arguments.supply, band=arguments.band_vector)
    for line in notes:
        print(line)
    _report(figures)


def run_mode(arguments):
    directory = _directory(arguments)
    plots = [plot for plot in plots_in(directory, arguments.file) if plot.names[0] == "time"]
    if len(plots) != 1:
        raise MeasureError(f"{arguments.file}: expected one transient plot, found {len(plots)}")
    centres = {(False, False): arguments.lb, (True, False): arguments.hb,
               (False, True): arguments.lft, (True, True): arguments.hft}
    figures, notes = mode.measure(
        plots[0], {key: value * 1e6 for key, value in centres.items()},
        supply=arguments.supply, band=arguments.band_vector, ft=arguments.ft_vector,
        source=arguments.source,
        output=arguments.output, tolerance=arguments.tolerance / 100,
        smooth=arguments.smooth * 1e-9, window=arguments.window * 1e-9, steps=arguments.steps,
        flat=arguments.flat)
    for line in notes:
        print(line)
    _report(figures)


def run_stress(arguments):
    directory = _directory(arguments)
    plots = [plot for plot in plots_in(directory, arguments.file) if plot.names[0] == "time"]
    if len(plots) != 1:
        raise MeasureError(f"{arguments.file}: expected one transient plot, found {len(plots)}")
    found, nets = stress.read_list(os.path.join(directory, arguments.devices))
    figures, notes = stress.measure(plots[0], found, nets, arguments.freq * 1e6,
                                    window=arguments.window * 1e-9, banks=arguments.bank,
                                    steps=arguments.steps, settled=arguments.settled * 1e-3)
    for line in notes:
        print(line)
    _report(figures)


def parser():
    top = argparse.ArgumentParser(prog="python3 -m rfmeas",
                                  description="Figures from the ngspice raw files of a run.")
    commands = top.add_subparsers(dest="command", required=True)

    def command(name, text, handler):
        sub = commands.add_parser(name, help=text, description=text)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        sub.add_argument("--z0", type=float, default=50.0, help="port impedance, ohm")
        sub.set_defaults(handler=handler)
        return sub

    sub = command("sp", "two-port S-parameters from two AC drives", run_sp)
    sub.add_argument("--band", type=float, nargs=2, required=True, metavar=("LO", "HI"),
                     help="band edges, MHz")
    sub.add_argument("--centre", type=float, required=True, help="band centre, MHz")
    sub.add_argument("--span", type=float, nargs=2, metavar=("LO", "HI"),
                     help="whole sweep for k, mu and the peak, MHz (default: 10 to 10000)")
    sub.add_argument("--band-only", action="store_true",
                     help="the band's figures alone, from a sweep of the band; no peak, k or mu")
    sub.add_argument("--files", nargs=2, default=("sp_port1.raw", "sp_port2.raw"),
                     metavar=("PORT1", "PORT2"), help="raw files of the two drives")

    sub = command("nf", "noise figure from a .noise run", run_nf)
    sub.add_argument("--file", default="nf.raw")
    sub.add_argument("--temp", type=float, help="run temperature, C (default: $SIGNOFF_TEMP)")
    sub.add_argument("--source", default="rport1", help="source resistor")
    sub.add_argument("--load", default="rport2", help="load resistor, left out of the noise")
    sub.add_argument("--freq", type=float,
                     help="centre frequency, MHz (default: the only point, or the middle of three)")
    sub.add_argument("--edges", type=float, nargs=2, metavar=("LO", "HI"),
                     help="band edges, MHz, for nf_lo_db and nf_hi_db (default: the outer two of "
                          "three points)")
    sub.add_argument("--top", type=int, default=10, help="contributors listed")

    sub = command("ip3", "IIP3 from two-tone transients at two levels", run_ip3)
    sub.add_argument("--centre", type=float, required=True, help="centre between the tones, MHz")
    sub.add_argument("--spacing", type=float, default=20.0, help="tone spacing, MHz")
    sub.add_argument("--window", type=float, default=100.0, help="analysed window, ns")
    sub.add_argument("--settle", type=float, default=20.0, help="least settling time, ns")
    sub.add_argument("--files", nargs=2, default=("ip3_low.raw", "ip3_high.raw"))
    sub.add_argument("--source", default="v(p1)", help="open-circuit source voltage")
    sub.add_argument("--output", default="v(rfout)", help="voltage across the load")

    sub = command("power", "supply power in each band from a transient", run_power)
    sub.add_argument("--file", default="power.raw")
    sub.add_argument("--supply", default="vdd", help="supply source, named as its node")
    sub.add_argument("--band-vector", default="v(band)", help="band pin voltage")

    sub = command("mode", "power-up, band and ft toggles and S21 just after each toggle", run_mode)
    sub.add_argument("--lb", type=float, required=True, help="low-band tone, MHz")
    sub.add_argument("--hb", type=float, required=True, help="high-band tone, MHz")
    sub.add_argument("--lft", type=float, required=True, help="low ft mode's tone, MHz")
    sub.add_argument("--hft", type=float, required=True, help="high ft mode's tone, MHz")
    sub.add_argument("--file", default="mode.raw")
    sub.add_argument("--supply", default="vdd", help="supply source, named as its node")
    sub.add_argument("--band-vector", default="v(band)", help="band pin voltage")
    sub.add_argument("--ft-vector", default="v(ft)", help="ft pin voltage")
    sub.add_argument("--source", default="v(p1)", help="open-circuit source voltage")
    sub.add_argument("--output", default="v(rfout)", help="voltage across the load")
    sub.add_argument("--tolerance", type=float, default=1.0,
                     help="settling band about the final supply current, %%")
    sub.add_argument("--smooth", type=float, default=10.0,
                     help="running mean of the supply current, ns (whole cycles of both tones)")
    sub.add_argument("--window", type=float, default=10.0, help="fitted window, ns")
    sub.add_argument("--steps", type=int, default=16,
                     help="least solver steps per tone period in a window")
    sub.add_argument("--flat", type=float, default=0.05,
                     help="greatest s21 change between the last two windows of a band, dB")

    sub = command("stress", "largest terminal voltages of every MOS under one tone", run_stress)
    sub.add_argument("--freq", type=float, required=True, help="tone frequency, MHz")
    sub.add_argument("--file", default="stress.raw")
    sub.add_argument("--devices", default="stress_devices.json",
                     help="device list: each MOS's drain, gate and source, and each net's vector")
    sub.add_argument("--window", type=float, default=5.0,
                     help="judged window, ns, rounded to whole periods of the tone")
    sub.add_argument("--bank", nargs="*", default=[],
                     help="nets whose lowest voltage gives bank_min_v")
    sub.add_argument("--steps", type=int, default=32,
                     help="least solver steps per tone period in both windows")
    sub.add_argument("--settled", type=float, default=1.0,
                     help="greatest change of a figure from the window before, mV")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except (MeasureError, RawError) as error:
        sys.stdout.flush()
        print(f"rfmeas {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0
