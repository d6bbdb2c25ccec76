import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import raw, sparams  # noqa: E402

RUN = ROOT / "build" / "signoff" / "insband" / "spec"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
BANDS = {"sp_lb": (800e6, 1000e6, "low band (band = 0)"), "sp_hb": (1800e6, 2200e6, "high band (band = 1)")}


def s_of(bench, corner):
    folder = RUN / bench / corner
    if not folder.is_dir():
        sys.exit(f"plots: {folder} is missing; run make signoff first")
    first = sparams.sweep(raw.plots_in(folder, "sp_port1.raw"), "port 1")
    second = sparams.sweep(raw.plots_in(folder, "sp_port2.raw"), "port 2")
    return sparams.two_port(first, second)


def main():
    out = ROOT / "doc" / "img"
    out.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(2, 2, figsize=(9, 6), sharex="col")
    for column, (bench, (low, high, title)) in enumerate(BANDS.items()):
        for corner in CORNERS:
            frequency, s = s_of(bench, corner)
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
    figure.suptitle("insband S-parameters, schematic, signoff run at four corners", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "sparams.png", dpi=80)
    print(f"wrote {(out / 'sparams.png').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
