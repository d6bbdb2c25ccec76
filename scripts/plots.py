import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import raw, sparams  # noqa: E402
from datasheet_table import SOURCES, read  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BANDS = {"sp_lb": (800e6, 1000e6, "low band (band = 0)"), "sp_hb": (1800e6, 2200e6, "high band (band = 1)")}


def s_of(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run make signoff first")
    first = sparams.sweep(raw.plots_in(folder, "sp_port1.raw"), "port 1")
    second = sparams.sweep(raw.plots_in(folder, "sp_port2.raw"), "port 2")
    return sparams.two_port(first, second)


def source(runs):
    """Netlist that the S-parameter rows of the run were simulated on, which must be the same for all."""
    values = read(runs, "insband")
    wanted = [(f"{row}_{band}", corner) for row in ("s21", "s11") for band in ("lb", "hb") for corner in CORNERS]
    missing = [f"{row} at {corner}" for row, corner in wanted if (row, corner) not in values]
    if missing:
        sys.exit(f"plots: the insband run under {runs} has no {', '.join(missing)}")
    netlists = {values[key][1] for key in wanted}
    if len(netlists) > 1:
        sys.exit(f"plots: the S-parameter rows of the insband run under {runs} mix {' and '.join(sorted(netlists))}")
    return SOURCES[netlists.pop()]


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the signoff runs")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "img" / "sparams.png")
    return parser.parse_args()


def main():
    options = arguments()
    netlist = source(options.runs)
    options.out.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    for column, (bench, (low, high, title)) in enumerate(BANDS.items()):
        for corner in CORNERS:
            frequency, s = s_of(options.runs / "insband", bench, corner)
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


if __name__ == "__main__":
    main()
