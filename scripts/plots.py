import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import tomllib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import noise, raw, sparams  # noqa: E402
from datasheet_table import list_table, read, sp_source  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BANDS = {"sp_lb": (800e6, 1000e6, "low band (band = 0)"), "sp_hb": (1800e6, 2200e6, "high band (band = 1)")}
NOISE = {"nf_lb": "sp_lb", "nf_hb": "sp_hb"}


def s_of(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run make signoff first")
    first = sparams.sweep(raw.plots_in(folder, "sp_port1.raw"), "port 1")
    second = sparams.sweep(raw.plots_in(folder, "sp_port2.raw"), "port 2")
    return sparams.two_port(first, second)


def temperatures():
    limits = tomllib.loads((ROOT / "signoff" / "insband.limits.toml").read_text())
    return {corner["name"]: corner["temp"] for corner in limits["corner"]}


def nf_of(run, bench, corner, temp):
    """Noise figure at every point of one nf run, source at 290 K."""
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run make signoff first")
    plot = noise.spectrum_plot(raw.plots_in(folder, "nf.raw"))
    if plot.scale.size < 5:
        sys.exit(f"plots: {folder}/nf.raw holds {plot.scale.size} points, too few for a curve")
    figures = [noise.figure_at(plot, index, temp, "rport1", "rport2")[0] for index in range(plot.scale.size)]
    return np.real(plot.scale), np.array(figures)


def input_resonance(frequency, s):
    """Frequencies and resistances where the input reactance, pad included, rises through zero."""
    z = 50 * (1 + s[:, 0, 0]) / (1 - s[:, 0, 0])
    x = z.imag
    found = []
    for index in np.where((x[:-1] < 0) & (x[1:] >= 0) & (frequency[:-1] > 300e6) & (frequency[:-1] < 5e9))[0]:
        at = frequency[index] - x[index] * (frequency[index + 1] - frequency[index]) / (x[index + 1] - x[index])
        found.append((at, float(np.interp(at, frequency, z.real))))
    return found


def source(runs):
    """Netlist that the S-parameter rows of the run were simulated on, which must be the same for all."""
    return sp_source(read(runs, "insband"), CORNERS, ("s21", "s11"), "plots")


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the signoff runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "sparams.png")
    parser.add_argument("--noise-out", type=Path, default=ROOT / "doc" / "img" / "noise.png")
    parser.add_argument("--resonance-out", type=Path, default=ROOT / "doc" / "resonance.rst")
    return parser.parse_args()


def main():
    options = arguments()
    netlist = source(options.runs)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    resonance = {}
    for column, (bench, (low, high, title)) in enumerate(BANDS.items()):
        for corner in CORNERS:
            frequency, s = s_of(options.runs / "insband", bench, corner)
            resonance[(bench, corner)] = input_resonance(frequency, s)
            near = (frequency > low * 0.6) & (frequency < high * 1.4)
            axes[0][column].plot(frequency[near] / 1e6, sparams.db(s[near, 1, 0]), label=corner)
            axes[1][column].plot(frequency[near] / 1e6, sparams.db(s[near, 0, 0]), label=corner)
        for row, (name, limit) in enumerate((("S21 (dB)", 8), ("S11 (dB)", -6))):
            axis = axes[row][column]
            axis.axvspan(low / 1e6, high / 1e6, color="0.9")
            axis.axhline(limit, color="k", linewidth=0.8, linestyle="--")
            axis.set_ylabel(name)
            axis.grid(True, linewidth=0.3)
        axes[0][column].set_title(title)
        axes[1][column].set_xlabel("frequency (MHz)")
    axes[0][0].legend(fontsize=8)
    figure.suptitle(f"insband S-parameters, {netlist}, signoff run at four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.out, dpi=80)
    print(f"wrote {options.out}")

    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    temps = temperatures()
    for column, (bench, band) in enumerate(NOISE.items()):
        low, high, title = BANDS[band]
        for corner in CORNERS:
            frequency, nf = nf_of(options.runs / "insband", bench, corner, temps[corner])
            axes[column].plot(frequency / 1e6, nf, marker=".", label=corner)
        axes[column].axhline(5.0, color="k", linewidth=0.8, linestyle="--")
        axes[column].set_title(title)
        axes[column].set_xlabel("frequency (MHz)")
        axes[column].set_ylabel("noise figure (dB)")
        axes[column].grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"insband noise figure, source at 290 K, {netlist}, signoff run at four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(options.noise_out, dpi=80)
    print(f"wrote {options.noise_out}")

    write_resonance(options.resonance_out, resonance, netlist)


def write_resonance(path, resonance, netlist):
    rows = []
    for corner in CORNERS:
        row = [corner]
        for bench in BANDS:
            found = resonance[(bench, corner)]
            if len(found) != 1:
                sys.exit(f"plots: {bench} at {corner} has {len(found)} input resonances between 300 MHz and 5 GHz, not one")
            at, resistance = found[0]
            row += [f"{at / 1e6:.0f}", f"{resistance:.1f}"]
        rows.append(row)
    lines = [".. generated by scripts/plots.py from the sp_lb and sp_hb runs of the last signoff run of",
             f"   signoff/insband.toml ({netlist}).", ""] + \
        list_table("Input resonance, where the reactance seen from the pad rises through zero",
                   ["corner", "low band (MHz)", "resistance (ohm)", "high band (MHz)", "resistance (ohm)"], rows)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
