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
BANDS = {"sp_lb": (800e6, 1000e6, "low band (band = 0, ft = 0)"), "sp_hb": (1800e6, 2200e6, "high band (band = 1, ft = 0)"),
         "sp_lft": (729e6, 803e6, "low ft mode (band = 0, ft = 1)"),
         "sp_hft": (1427e6, 1518e6, "high ft mode (band = 1, ft = 1)")}
NOISE = {"nf_lb": "sp_lb", "nf_hb": "sp_hb", "nf_lft": "sp_lft", "nf_hft": "sp_hft"}
# two small pictures of each kind: the two bands, then the two ft modes
PICTURES = [("", ["sp_lb", "sp_hb"]), ("_ft", ["sp_lft", "sp_hft"])]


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
    return sp_source(read(runs, "insband"), CORNERS, ("s21", "s11"), "plots", ("lb", "hb", "lft", "hft"))


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the signoff runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "sparams.png")
    parser.add_argument("--noise-out", type=Path, default=ROOT / "doc" / "img" / "noise.png")
    parser.add_argument("--resonance-out", type=Path, default=ROOT / "doc" / "resonance.rst")
    return parser.parse_args()


def suffixed(path, suffix):
    return path.with_name(f"{path.stem}{suffix}{path.suffix}")


def sparams_picture(runs, benches, netlist, out, resonance):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    for column, bench in enumerate(benches):
        low, high, title = BANDS[bench]
        for corner in CORNERS:
            frequency, s = s_of(runs / "insband", bench, corner)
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
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"wrote {out}")


def noise_picture(runs, benches, netlist, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.4))
    temps = temperatures()
    noise_bench = {sp: nf for nf, sp in NOISE.items()}
    for column, bench in enumerate(benches):
        low, high, title = BANDS[bench]
        for corner in CORNERS:
            frequency, nf = nf_of(runs / "insband", noise_bench[bench], corner, temps[corner])
            # the ft benches step 1 MHz, where markers would only blur the curve
            axes[column].plot(frequency / 1e6, nf, marker="." if frequency.size <= 30 else None, label=corner)
        axes[column].axhline(5.0, color="k", linewidth=0.8, linestyle="--")
        axes[column].set_title(title)
        axes[column].set_xlabel("frequency (MHz)")
        axes[column].set_ylabel("noise figure (dB)")
        axes[column].grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"insband noise figure, source at 290 K, {netlist}, signoff run at four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=80)
    plt.close(figure)
    print(f"wrote {out}")


def main():
    options = arguments()
    netlist = source(options.runs)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    resonance = {}
    for suffix, benches in PICTURES:
        sparams_picture(options.runs, benches, netlist, suffixed(options.out, suffix), resonance)
        noise_picture(options.runs, benches, netlist, suffixed(options.noise_out, suffix))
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
    header = ["corner"] + [text for bench in BANDS for text in
                           (f"{BANDS[bench][2].split(' (')[0]} (MHz)", "resistance (ohm)")]
    lines = [".. generated by scripts/plots.py from the sp_lb, sp_hb, sp_lft and sp_hft runs of the last signoff",
             f"   run of signoff/insband.toml ({netlist}).", ""] + \
        list_table("Input resonance, where the reactance seen from the pad rises through zero", header, rows)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
