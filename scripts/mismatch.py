import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import samples
from datasheet_table import comment, list_table

ROOT = samples.ROOT
ROWS = {
    "s21_lb_spread": "S21, least over 800 to 1000 MHz",
    "s21_hb_spread": "S21, least over 1800 to 2200 MHz",
    "s11_lb_spread": "S11, greatest over 800 to 1000 MHz",
    "s11_hb_spread": "S11, greatest over 1800 to 2200 MHz",
    "power_spread": "supply power, greater band",
}
CROSSINGS = ROOT / "signoff" / "insband_crossings.toml"
PAIRED = 0.9
# least low-band gain at ss_hot against the same sample's power at tt
PLOT_Y = ("s21_lb_spread", "ss_hot")
PLOT_X = ("power_spread", "tt")


def check_corners(config=ROOT / samples.CONFIG, crossings=CROSSINGS):
    """A corner that the configuration adds must equal its namesake in the crossings configuration."""
    theirs = {corner["name"]: corner for corner in tomllib.loads(Path(crossings).read_text()).get("corner", [])}
    for corner in tomllib.loads(Path(config).read_text()).get("corner", []):
        if theirs.get(corner["name"]) != corner:
            sys.exit(f"mismatch: corner {corner['name']} of {config} is not the one of {crossings}")


def check_pairing(out, benches, corners, count, power):
    """Sample n must hold the same mismatch draw in every bench and corner before samples are paired
    across them. Every deck of sample n must set one seed of its own, and the samples' power at each
    corner must follow their power at the first corner (correlation at least 0.9). The second catches
    a corner whose model files draw their random numbers in another order, which would give unrelated
    draws under the same seed."""
    seeds = {}
    for bench in benches:
        for corner in corners:
            for index, folder in enumerate(samples.sample_folders(out, bench, corner, count), 1):
                seeds.setdefault(index, set()).add(samples.seed_of(folder))
    if any(len(found) != 1 for found in seeds.values()) or len(set.union(*seeds.values())) != count:
        sys.exit(f"mismatch: the decks under {out} do not give each sample one seed of its own")

    if count < 5:
        sys.exit(f"mismatch: {count} samples are too few to check that a sample's draw is the same at every corner")
    first = power[corners[0]]
    for corner in corners[1:]:
        found = statistics.correlation(first, power[corner])
        print(f"power of the samples at {corner} against {corners[0]}: correlation {found:.4f}")
        if found < PAIRED:
            sys.exit(f"mismatch: power at {corner} follows power at {corners[0]} with a correlation of "
                     f"{found:.3f}, under {PAIRED}, so sample n is not the same draw at both")
    return min(set.union(*seeds.values())), max(set.union(*seeds.values()))


def table(rows, corners, values, count, note):
    lines = []
    for row in rows:
        sense, _ = samples.bound(row)
        for corner in corners:
            figures = samples.spread(values[(row["name"], corner)])
            lines.append([f"{ROWS[row['name']]} ({row['unit']})", corner,
                          f"{samples.worst(values[(row['name'], corner)], sense):.2f}",
                          f"{figures['mean']:.2f}", f"{figures['sigma']:.3f}"])
    return comment(note) + list_table(
        f"S-parameters and supply power over {count} mismatch samples; the worst sample has the least "
        "S21 or the greatest S11 or power", ["figure", "corner", "worst sample", "mean", "sigma"], lines)


def plot(path, gain, power, title):
    figure, axis = plt.subplots(figsize=(4.8, 3.4))
    axis.scatter(power, gain, s=12, color="C0")
    axis.axhline(8, color="k", linewidth=0.8, linestyle="--")
    axis.axvline(30, color="k", linewidth=0.8, linestyle="--")
    axis.set_xlabel(f"supply power at {PLOT_X[1]} (mW)")
    axis.set_ylabel(f"S21, least over 800 to 1000 MHz,\nat {PLOT_Y[1]} (dB)", fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"wrote {path}")


def arguments():
    parser = samples.parser("mismatch")
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "mismatch_table.rst")
    parser.add_argument("--plot", type=Path, default=ROOT / "doc" / "img" / "mismatch.png")
    return parser.parse_args()


def main():
    options = arguments()
    check_corners()
    rows = samples.rows(list(ROWS))
    for row in rows:
        samples.check_limit(row)
    corners = rows[0]["corners"]
    counts = {options.samples or row["samples"] for row in rows}
    if any(row["corners"] != corners for row in rows) or len(counts) != 1:
        sys.exit("mismatch: the rows must share their corners and sample count")
    count = counts.pop()
    benches = list(dict.fromkeys(row["figure"].split(".")[0] for row in rows))

    if not options.no_sim:
        samples.simulate(samples.CONFIG, benches, corners, count, options.cores, options.runs)

    # a failed sample would leave the worst one unknown, so the table takes none
    values = {}
    for row in rows:
        bench, name = row["figure"].split(".")
        for corner in corners:
            found = samples.collect(options.runs, bench, corner, count, name)
            if None in found:
                sys.exit(f"mismatch: {found.count(None)} samples of {bench} at {corner} failed")
            values[(row["name"], corner)] = found
    power = {corner: values[("power_spread", corner)] for corner in corners}
    first, last = check_pairing(options.runs, benches, corners, count, power)

    where = samples.source(options.runs, list(ROWS))
    design = samples.run_revision(options.runs)
    runs = options.runs.relative_to(ROOT) if options.runs.is_relative_to(ROOT) else options.runs
    note = (f"generated by scripts/mismatch.py (make mismatch, outside CI) from the {', '.join(benches[:-1])} and {benches[-1]} benches "
            f"of signoff sim {samples.CONFIG}, runs in {runs}. Every corner ran {count} mismatch samples with the "
            f"seeds {first} to {last}, and sample n holds the same draw at each. Every value is simulated on the "
            f"{where} at commit {design}, and sigma is over n - 1.")
    options.table.write_text("\n".join(table(rows, corners, values, count, note)) + "\n")
    print(f"wrote {options.table}")
    plot(options.plot, values[PLOT_Y], values[PLOT_X],
         f"insband, {count} mismatch samples, {where}\nmake mismatch at commit {design}")


if __name__ == "__main__":
    main()
