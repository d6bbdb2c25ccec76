import argparse
import csv
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = [("insband", ["tt", "ss_hot", "ss_cold", "ff_cold"]), ("insband_crossings", ["ff_cold_caplow", "ff_hot_caplow", "ss_hot_caplow", "ff_hot_caphigh"])]
ROWS = [
    ("s21_tt_lb", "S21 at 900 MHz, low band", "dB"), ("s21_tt_hb", "S21 at 2 GHz, high band", "dB"),
    ("s21_lb", "S21, least over 800 to 1000 MHz", "dB"), ("s21_hb", "S21, least over 1800 to 2200 MHz", "dB"),
    ("s11_lb", "S11, greatest over 800 to 1000 MHz", "dB"), ("s11_hb", "S11, greatest over 1800 to 2200 MHz", "dB"),
    ("peak_lb", "S21 peak, low band", "MHz"), ("peak_hb", "S21 peak, high band", "MHz"),
    ("nf_lb", "noise figure at 900 MHz", "dB"), ("nf_hb", "noise figure at 2 GHz", "dB"),
    ("iip3_lb", "IIP3 about 900 MHz", "dBm"), ("iip3_hb", "IIP3 about 2 GHz", "dBm"),
    ("k_lb", "Rollett k, least, low band", ""), ("k_hb", "Rollett k, least, high band", ""),
    ("power", "supply power, greater band", "mW"),
    ("s21_lft", "S21, least over 729 to 803 MHz, low ft mode", "dB"),
    ("s21_hft", "S21, least over 1427 to 1518 MHz, high ft mode", "dB"),
    ("s11_lft", "S11, greatest over 729 to 803 MHz, low ft mode", "dB"),
    ("s11_hft", "S11, greatest over 1427 to 1518 MHz, high ft mode", "dB"),
    ("peak_lft", "S21 peak, low ft mode", "MHz"), ("peak_hft", "S21 peak, high ft mode", "MHz"),
    ("nf_lft", "noise figure at 766 MHz, low ft mode", "dB"), ("nf_hft", "noise figure at 1472 MHz, high ft mode", "dB"),
    ("iip3_lft", "IIP3 about 770 MHz, low ft mode", "dBm"), ("iip3_hft", "IIP3 about 1480 MHz, high ft mode", "dBm"),
    ("k_lft", "Rollett k, least, low ft mode", ""), ("k_hft", "Rollett k, least, high ft mode", ""),
    ("power_ft", "supply power, greater ft mode", "mW"),
]
MODES = [("lb", "low band", 0, 0), ("hb", "high band", 1, 0), ("lft", "low ft mode", 0, 1), ("hft", "high ft mode", 1, 1)]
LAST_RUN = "the last signoff run of signoff/insband.toml"
# make model-full leaves build/model_full/spec/model_full/CORNER
MODEL_FULL = ROOT / "build"
SOURCES = {"schematic": "schematic", "layout": "extracted layout", "macro": "extracted macro",
           "configured": "band logic's RTL and routed netlist"}


def macro_drawn(name):
    """signoff writes 'configured' for a run whose only cell is the drawn macro, as it does for the
    band logic's own commands."""
    config = ROOT / "signoff" / f"{name}.toml"
    if not config.is_file():
        return False
    cells = tomllib.loads(config.read_text()).get("cell", [])
    return any(cell.get("name") == "insband_macro" and cell.get("layout") for cell in cells)


def configuration(name):
    """Corners and rows of one configuration, with its included files."""
    path = ROOT / "signoff" / f"{name}.toml"
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing")
    config = tomllib.loads(path.read_text())
    included = config.get("include", [])
    if isinstance(included, str):
        included = [included]
    corners, rows = [], []
    for part in [config] + [tomllib.loads((ROOT / include).read_text()) for include in included]:
        corners += [corner["name"] for corner in part.get("corner", [])]
        rows += part.get("spec", [])
    return corners, rows


def scheduled(name):
    """Corners at which the configuration runs each row, leaving out the mismatch rows."""
    corners, rows = configuration(name)
    return {row["name"]: row.get("corners", corners) for row in rows if "samples" not in row}


def check_complete(values, name, rows=ROWS):
    """Stop on a row of the table that the configuration runs at a corner but the run lacks."""
    plan = scheduled(name)
    missing = [f"{row} at {corner}" for row, _, _ in rows for corner in plan.get(row, [])
               if (row, corner) not in values]
    if missing:
        sys.exit(f"datasheet_table: signoff/{name}.toml runs {', '.join(missing)}, but its last run "
                 "holds no value there; run signoff run on it again")


def label(netlist, drawn):
    return "macro" if netlist == "configured" and drawn else netlist


def read(runs, name):
    """(value, netlist) of each row and corner of one run."""
    path = Path(runs) / name / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing; run signoff run on signoff/{name}.toml first")
    values, drawn = {}, macro_drawn(name)
    with path.open() as handle:
        for row in csv.DictReader(handle):
            netlist = row.get("netlist")
            if netlist not in ("schematic", "layout", "configured"):
                sys.exit(f"datasheet_table: {path}: {row['row']} at {row['where']} has netlist {netlist!r}, "
                         f"expected one of {', '.join(SOURCES)}")
            values[(row["row"], row["where"])] = (float(row["value"]), label(netlist, drawn))
    if not values:
        sys.exit(f"datasheet_table: {path} holds no values")
    return values


def cell(entry, marked):
    if entry is None:
        return ""
    value, netlist = entry
    return f"{value:.4g} ({SOURCES[netlist]})" if marked else f"{value:.4g}"


def printed(runs, bench, corner, log, wanted, hint="", run="insband",
            remedy="run signoff run on signoff/insband.toml first"):
    """Figures that one bench printed at one corner of a run, from its own log."""
    path = Path(runs) / run / "spec" / bench / corner / log
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing; {remedy}")
    found = {}
    for line in path.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals and name.strip() in wanted:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                sys.exit(f"datasheet_table: {path}: {name.strip()} = {value.strip()!r} is not a number")
    missing = [name for name in wanted if name not in found]
    if missing:
        sys.exit(f"datasheet_table: {path} has no {', '.join(missing)}{hint}")
    return found


def comment(text):
    return textwrap.wrap(text, 100, initial_indent=".. ", subsequent_indent="   ") + [""]


def list_table(caption, header, rows):
    lines = [f".. list-table:: {caption}", "   :header-rows: 1", ""]
    for cells in [header] + rows:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {text}".rstrip() for text in cells[1:]]
    return lines


def model_table(runs, values, corners, full_runs=MODEL_FULL):
    wanted = [f"{name}_{band}_db" for band in ("lb", "hb") for name in ("s21_model", "s21_lna", "s21_err")]
    wanted_full = [f"{name}_{band}_{unit}" for band in ("lb", "hb")
                   for name, unit in (("nf_model", "db"), ("iip3_model", "dbm"))]
    rows = []
    for corner in corners:
        model = printed(runs, "model", corner, "command.log", wanted)
        model |= printed(full_runs, "model_full", corner, "command.log", wanted_full, run="model_full",
                         remedy="run make model-full first")
        for band, centre in (("lb", "900 MHz"), ("hb", "2 GHz")):
            rows.append([corner, centre, f"{model[f's21_model_{band}_db']:.2f}", f"{model[f's21_lna_{band}_db']:.2f}",
                         f"{model[f's21_err_{band}_db']:.3f}", f"{model[f'nf_model_{band}_db']:.2f}",
                         f"{values[(f'nf_{band}', corner)][0]:.2f}", f"{model[f'iip3_model_{band}_dbm']:.1f}",
                         f"{values[(f'iip3_{band}', corner)][0]:.1f}"])
    header = ["corner", "centre", "S21, model (dB)", "S21, transistors (dB)", "error (dB)", "NF, model (dB)",
              "NF, nf bench (dB)", "IIP3, model (dBm)", "IIP3, ip3 bench (dBm)"]

    # the ft modes are compared on s21 alone, whatever else the model bench prints for them
    wanted = [f"{name}_{mode}_db" for mode in ("lft", "hft") for name in ("s21_model", "s21_lna", "s21_err")]
    hint = ("; the model bench must print the ft modes' S21 at 766 and 1472 MHz "
            "before the datasheet can compare them")
    ft_rows = []
    for corner in corners:
        model = printed(runs, "model", corner, "command.log", wanted, hint)
        for mode, centre in (("lft", "766 MHz"), ("hft", "1472 MHz")):
            ft_rows.append([corner, centre, f"{model[f's21_model_{mode}_db']:.2f}",
                            f"{model[f's21_lna_{mode}_db']:.2f}", f"{model[f's21_err_{mode}_db']:.3f}"])
    return [".. generated by scripts/datasheet_table.py from the model, nf and ip3 benches of the last signoff",
            "   run of signoff/insband.toml and the model_full bench of the last make model-full. The model is",
            "   fitted at each corner to block runs on the extracted macro, and the transistor figures are from",
            "   the same netlist.", ""] + \
        list_table("The Verilog-A model against the transistors", header, rows) + [""] + \
        list_table("The Verilog-A model against the transistors in the ft modes, S21 only",
                   ["corner", "centre", "S21, model (dB)", "S21, transistors (dB)", "error (dB)"], ft_rows)


def mode_table(runs, corners):
    wanted = ["t_powerup_us"] + [f"{name}_{mode}_{unit}" for mode, _, _, _ in MODES
                                 for name, unit in (("t_settle", "ns"), ("s21", "switch_db"), ("s21", "settled_db"), ("ds21", "db"))]
    powerup, rows = [], []
    for corner in corners:
        mode = printed(runs, "mode", corner, "post.log", wanted)
        powerup.append([corner, f"{mode['t_powerup_us']:.2f}"])
        rows += [[corner, words, f"{mode[f't_settle_{name}_ns']:.0f}", f"{mode[f's21_{name}_switch_db']:.2f}",
                  f"{mode[f's21_{name}_settled_db']:.2f}", f"{mode[f'ds21_{name}_db']:.3f}"]
                 for name, words, _, _ in MODES]
    header = ["corner", "toggle into", "settling (ns)", "S21 at 200 ns (dB)", "S21 settled (dB)", "change (dB)"]
    return [".. generated by scripts/datasheet_table.py from the mode bench of the last signoff run of",
            "   signoff/insband.toml, on the extracted macro.", ""] + \
        list_table("Power-up from the supply ramp, into the low band", ["corner", "power-up (us)"], powerup) + [""] + \
        list_table("Toggles into each mode, S21 at the mode's centre", header, rows)


def mode_power_table(runs, values, corner="tt", run=LAST_RUN):
    """Supply power in each of the four modes: the power bench holds ft low, power_ft holds it high."""
    missing = [row for row in ("power", "power_ft") if (row, corner) not in values]
    if missing:
        sys.exit(f"datasheet_table: the insband run has no {' or '.join(missing)} at {corner}")
    netlists = {values[(row, corner)][1] for row in ("power", "power_ft")}
    if len(netlists) > 1:
        sys.exit(f"datasheet_table: the power rows mix {' and '.join(sorted(netlists))}")
    found = {ft: printed(runs, bench, corner, "post.log", ["p_lb_mw", "p_hb_mw"])
             for ft, bench in ((0, "power"), (1, "power_ft"))}
    rows = [[words, f"{band}", f"{ft}", f"{found[ft]['p_hb_mw' if band else 'p_lb_mw']:.2f}"]
            for _, words, band, ft in MODES]
    return comment(f"generated by scripts/datasheet_table.py from p_lb_mw and p_hb_mw, which the power bench "
                   f"(ft low) and the power_ft bench (ft high) printed at {corner} in {run}. Every value is "
                   f"simulated on the {SOURCES[netlists.pop()]}.") + \
        list_table(f"Supply power in each mode at {corner}", ["mode", "band", "ft", "power (mW)"], rows)


def sp_source(values, corners, rows=("s11",), caller="datasheet_table", modes=("lb", "hb")):
    """Netlist of the S-parameter rows at these corners, which must be one for all."""
    wanted = [(f"{row}_{mode}", corner) for row in rows for mode in modes for corner in corners]
    missing = [f"{row} at {corner}" for row, corner in wanted if (row, corner) not in values]
    if missing:
        sys.exit(f"{caller}: the insband run has no {', '.join(missing)}")
    netlists = {values[key][1] for key in wanted}
    if len(netlists) > 1:
        sys.exit(f"{caller}: the S-parameter rows mix {' and '.join(sorted(netlists))}")
    return SOURCES[netlists.pop()]


def reverse_table(runs, values, corners, run=LAST_RUN):
    """Greatest S22 and S12 over each band at each corner, as the sp benches print them."""
    wanted = ["s22_max_db", "s12_max_db"]
    rows = []
    for corner in corners:
        found = [printed(runs, bench, corner, "post.log", wanted) for bench in ("sp_lb", "sp_hb")]
        rows.append([corner] + [f"{figures[name]:.2f}" for figures in found for name in wanted])
    header = ["corner", "S22, 800 to 1000 MHz (dB)", "S12, 800 to 1000 MHz (dB)",
              "S22, 1800 to 2200 MHz (dB)", "S12, 1800 to 2200 MHz (dB)"]
    return comment(f"generated by scripts/datasheet_table.py from s22_max_db and s12_max_db, which the sp_lb "
                   f"and sp_hb benches printed in {run}. Every value is simulated on the "
                   f"{sp_source(values, corners)}.") + \
        list_table("Output match and reverse isolation, greatest over each band", header, rows)


def power_table(path):
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing; run make power-corners first")
    with path.open() as handle:
        note = handle.readline()
        records = list(csv.DictReader(handle))
    if not note.startswith("# generated") or not records:
        sys.exit(f"datasheet_table: {path} is not the table that make power-corners writes")
    rows = [[record["corner"], f"{float(record['p_lb_mw']):.1f}", f"{float(record['p_hb_mw']):.1f}"] for record in records]
    return [".. generated by scripts/datasheet_table.py from doc/power.csv (make power-corners), the power bench",
            "   on the extracted macro.", ""] + \
        list_table("Supply power at every corner", ["corner", "low band (mW)", "high band (mW)"], rows)


def spread_row(name):
    config = tomllib.loads((ROOT / "signoff" / "insband.toml").read_text())
    found = [row for row in config.get("spec", []) if row.get("name") == name]
    if len(found) != 1 or "samples" not in found[0] or found[0].get("statistic") != "3sigma":
        sys.exit(f"datasheet_table: signoff/insband.toml has no 3sigma row {name} with samples")
    return found[0]


def spread_table(runs, name="power_mm", run=LAST_RUN):
    """Power over the mismatch samples of one run: mean and sigma from the row's two recorded
    bounds, least and greatest from the samples' own logs."""
    row = spread_row(name)
    bench, figure = row["figure"].split(".", 1)
    corner, count, limit = row["corners"][0], row["samples"], row["max"]
    path = Path(runs) / "insband" / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing; run signoff run on signoff/insband.toml first")
    with path.open() as handle:
        records = [record for record in csv.DictReader(handle) if record["row"] == name]
    netlists = {record.get("netlist") for record in records}
    if len(records) != 2 or len(netlists) != 1 or not netlists <= {"schematic", "layout", "configured"}:
        sys.exit(f"datasheet_table: {path} does not hold the two 3sigma bounds of {name} on one netlist")
    netlist = netlists.pop()
    source = SOURCES[label(netlist, macro_drawn("insband"))]
    low, high = sorted(float(record["value"]) for record in records)
    mean, sigma = (low + high) / 2, (high - low) / 6

    folder = Path(runs) / "insband" / "spec" / bench
    present = sorted(sample.name for sample in folder.glob(f"{corner}_sample_*"))
    expected = sorted(f"{corner}_sample_{index}" for index in range(1, count + 1))
    if present != expected:
        sys.exit(f"datasheet_table: {folder} holds {len(present)} samples of {corner}, "
                 f"not {corner}_sample_1 to {corner}_sample_{count}")
    samples = [printed(runs, bench, sample, "post.log", [figure])[figure] for sample in expected]
    over = sum(value > limit for value in samples)

    rows = [["samples", f"{count}"], ["mean", f"{mean:.2f} mW"],
            ["sigma", f"{sigma:.2f} mW ({100 * sigma / mean:.1f} % of the mean)"],
            ["least", f"{min(samples):.2f} mW"], ["greatest", f"{max(samples):.2f} mW"],
            ["mean + 3 sigma", f"{high:.2f} mW, against {limit:g} mW"],
            [f"samples above {limit:g} mW", f"{over} of {count}"]]
    return comment(f"generated by scripts/datasheet_table.py from the {name} row of {run}. The mean and sigma "
                   "are from the row's two 3 sigma bounds in spec/values.csv, and the least, the greatest and "
                   f"the count above {limit:g} mW from {figure} in each sample's post.log. Every value is "
                   f"simulated on the {source}.") + \
        list_table(f"Supply power, greater band, over {count} mismatch samples at {corner}", ["figure", "value"], rows)


def blocker_table(path):
    """Gain change at each band centre against the blocker's level, from the blocker record."""
    if not path.is_file():
        sys.exit(f"datasheet_table: {path} is missing; run make blocker-record first")
    with path.open() as handle:
        text = [line for line in handle if not line.startswith("#")]
    changes, levels = {}, []
    for record in csv.DictReader(text):
        if record["blocker_mhz"] == "none" or float(record["f_mhz"]) not in (900.0, 2000.0):
            continue
        key = (record["band"], record["blocker_mhz"])
        changes.setdefault(key, {})[record["blocker_dbm"]] = float(record["dgain_db"])
        if record["blocker_dbm"] not in levels:
            levels.append(record["blocker_dbm"])
    if not changes:
        sys.exit(f"datasheet_table: {path} holds no band-centre rows")
    rows = []
    for (band, blocker), found in changes.items():
        missing = [level for level in levels if level not in found]
        if missing:
            sys.exit(f"datasheet_table: {path} has no {band} row for the {blocker} MHz blocker at {', '.join(missing)} dBm")
        centre = "900 MHz" if band == "lb" else "2 GHz"
        rows.append([f"{centre}, blocker at {blocker} MHz"] + [f"{found[level]:.2f}".replace("-0.00", "0.00") for level in levels])
    return [".. generated by scripts/datasheet_table.py from doc/blocker.csv (make blocker-record), through the",
            "   Verilog-A model fitted at tt.", ""] + \
        list_table("Gain change at the band centre beside a blocker (dB)",
                   ["tone, blocker"] + [f"{level} dBm" for level in levels], rows)


def characteristics(values, corners, runs):
    """The characteristics table. A cell stays empty where no run holds the row at that corner."""
    shown = {values[(row, corner)][1] for row, _, _ in ROWS for corner in corners if (row, corner) in values}
    if not shown:
        sys.exit(f"datasheet_table: no row of the table is in the runs under {runs}")

    marked = len(shown) > 1
    if marked:
        note = "The runs mix netlists, so each value is followed by the one it was simulated on."
        caption = "Simulated on the netlist given beside each value"
    else:
        source = SOURCES[next(iter(shown))]
        note = f"Every value is simulated on the {source}."
        caption = f"Simulated on the {source}"

    rows = [[about, unit] + [cell(values.get((row, corner)), marked) for corner in corners]
            for row, about, unit in ROWS]
    lines = [".. generated by scripts/datasheet_table.py from spec/values.csv of the last signoff runs of",
             "   signoff/insband.toml and signoff/insband_crossings.toml. " + note, ""] + \
        list_table(caption, ["figure", "unit"] + corners, rows)
    return lines


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder that holds the signoff runs")
    parser.add_argument("--model-full", type=Path, default=MODEL_FULL,
                        help="folder that holds make model-full's run, model_full")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "characteristics.rst")
    return parser.parse_args()


def main():
    options = arguments()
    values, corners = {}, []
    for name, wanted in RUNS:
        found = read(options.runs, name)
        check_complete(found, name)
        values.update(found)
        corners += wanted
    lines = characteristics(values, corners, options.runs)
    options.out.write_text("\n".join(lines) + "\n")
    print(f"wrote {options.out}")

    main_corners = RUNS[0][1]
    for name, lines in (("model_table.rst", model_table(options.runs, values, main_corners, options.model_full)),
                        ("reverse_table.rst", reverse_table(options.runs, values, main_corners)),
                        ("spread_table.rst", spread_table(options.runs)),
                        ("mode_table.rst", mode_table(options.runs, main_corners)),
                        ("mode_power_table.rst", mode_power_table(options.runs, values)),
                        ("power_table.rst", power_table(ROOT / "doc" / "power.csv")),
                        ("blocker_table.rst", blocker_table(ROOT / "doc" / "blocker.csv"))):
        path = options.out.parent / name
        path.write_text("\n".join(lines) + "\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
