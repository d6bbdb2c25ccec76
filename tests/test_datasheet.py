import csv
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CORNERS = ["tt", "ss_hot"]
SAMPLES = 28.0 + 0.1 * np.arange(30)


def write_run(runs, samples=SAMPLES, bounds=None):
    spec = runs / "insband" / "spec"
    spec.mkdir(parents=True)
    mean, sigma = np.mean(samples), np.std(samples, ddof=1)
    bounds = bounds if bounds is not None else [mean - 3 * sigma, mean + 3 * sigma]
    with (spec / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for band in ("lb", "hb"):
            for corner in CORNERS:
                writer.writerow([f"s11_{band}", corner, -7.0, "dB", "schematic"])
        for value in bounds:
            writer.writerow(["power_mm", "tt, 3sigma of 30 samples", value, "mW", "schematic"])
    for bench, s22 in (("sp_lb", -4.5), ("sp_hb", -4.25)):
        for offset, corner in enumerate(CORNERS):
            folder = spec / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(f"s22_max_db = {s22 - offset}\ns12_max_db = {10 * s22 - offset}\n")
    for index, value in enumerate(samples, 1):
        folder = spec / "power" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"p_lb_mw = {value}\np_mw = {value}\n")
    return spec


def table(lines):
    """Rows of a generated list-table as lists of cells."""
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     -"):
            rows[-1].append(line[7:])
    return rows


def test_reverse_table_columns(tmp_path):
    write_run(tmp_path)
    values = datasheet_table.read(tmp_path, "insband")
    rows = table(datasheet_table.reverse_table(tmp_path, values, CORNERS))
    assert rows[1] == ["tt", "-4.50", "-45.00", "-4.25", "-42.50"]
    assert rows[2] == ["ss_hot", "-5.50", "-46.00", "-5.25", "-43.50"]


@pytest.mark.parametrize("samples", [SAMPLES, SAMPLES[::-1]])
def test_spread_known(tmp_path, samples):
    write_run(tmp_path, samples)
    found = dict(table(datasheet_table.spread_table(tmp_path))[1:])
    assert found["mean"] == "29.45 mW"
    assert found["sigma"].startswith(f"{np.std(SAMPLES, ddof=1):.2f} mW")
    assert found["least"] == "28.00 mW" and found["greatest"] == "30.90 mW"
    assert found["samples above 30 mW"] == "9 of 30"


def test_spread_refuses(tmp_path):
    spec = write_run(tmp_path / "short")
    (spec / "power" / "tt_sample_30" / "post.log").unlink()
    with pytest.raises(SystemExit, match="is missing"):
        datasheet_table.spread_table(tmp_path / "short")

    spec = write_run(tmp_path / "garbled")
    (spec / "power" / "tt_sample_7" / "post.log").write_text("p_mw = 2x.5\n")
    with pytest.raises(SystemExit, match="not a number"):
        datasheet_table.spread_table(tmp_path / "garbled")

    write_run(tmp_path / "one", bounds=[33.0])
    with pytest.raises(SystemExit, match="two 3sigma bounds"):
        datasheet_table.spread_table(tmp_path / "one")

    spec = write_run(tmp_path / "extra")
    (spec / "power" / "tt_sample_31").mkdir()
    with pytest.raises(SystemExit, match="31 samples"):
        datasheet_table.spread_table(tmp_path / "extra")


def test_reverse_table_refuses_missing_figure(tmp_path):
    spec = write_run(tmp_path)
    (spec / "sp_hb" / "ss_hot" / "post.log").write_text("s22_max_db = -4.0\n")
    values = datasheet_table.read(tmp_path, "insband")
    with pytest.raises(SystemExit, match="has no s12_max_db"):
        datasheet_table.reverse_table(tmp_path, values, CORNERS)


def write_values(runs, name, drop=()):
    """values.csv of one run with every row of the table at each corner that its configuration runs."""
    spec = runs / name / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    plan = datasheet_table.scheduled(name)
    with (spec / "values.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for index, (row, _, _) in enumerate(datasheet_table.ROWS):
            for corner in plan.get(row, []):
                if (row, corner) not in drop:
                    writer.writerow([row, corner, 10.0 + index, "", "configured"])
    return spec


def read_runs(runs):
    values = {}
    for name, _ in datasheet_table.RUNS:
        found = datasheet_table.read(runs, name)
        datasheet_table.check_complete(found, name)
        values.update(found)
    return values


def test_ft_rows_scheduled():
    main = datasheet_table.scheduled("insband")
    crossings = datasheet_table.scheduled("insband_crossings")
    for mode in ("lft", "hft"):
        for row in ("s21", "s11", "peak", "k", "nf", "iip3"):
            assert main[f"{row}_{mode}"] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
        for row in ("s21", "s11", "peak", "k"):
            assert len(crossings[f"{row}_{mode}"]) == 4
        assert f"nf_{mode}" not in crossings and f"iip3_{mode}" not in crossings
    assert main["power_ft"] == ["tt"]


def test_ft_rows_in_table(tmp_path):
    for name, _ in datasheet_table.RUNS:
        write_values(tmp_path, name)
    values = read_runs(tmp_path)
    corners = [corner for _, wanted in datasheet_table.RUNS for corner in wanted]
    names = [row for row, _, _ in datasheet_table.ROWS]
    for row in ("s21_lft", "s11_hft", "peak_lft", "k_hft"):
        assert all((row, corner) in values for corner in corners)
    for row in ("nf_lft", "iip3_hft"):
        assert [corner for corner in corners if (row, corner) in values] == corners[:4]
    assert [corner for corner in corners if ("power_ft", corner) in values] == ["tt"]
    assert len(names) == len(set(names))

    rows = {row[0]: row[2:] for row in table(datasheet_table.characteristics(values, corners, tmp_path))}
    about = {row: text for row, text, _ in datasheet_table.ROWS}
    assert rows[about["nf_lft"]][4:] == ["", "", "", ""]
    assert all(rows[about["s11_hft"]])
    assert rows[about["power_ft"]][1:] == [""] * 7


@pytest.mark.parametrize("name, row, corner", [("insband", "nf_hft", "ss_hot"), ("insband", "power_ft", "tt"),
                                               ("insband_crossings", "s11_lft", "ff_cold_caplow")])
def test_missing_ft_row_stops(tmp_path, name, row, corner):
    for run, _ in datasheet_table.RUNS:
        write_values(tmp_path, run, drop=[(row, corner)] if run == name else [])
    with pytest.raises(SystemExit, match=f"runs {row} at {corner}, but"):
        read_runs(tmp_path)


MODE_FIGURES = {"lb": (29.0, 15.58, 15.57), "hb": (99.0, 16.05, 16.0), "lft": (41.0, 14.2, 14.1),
                "hft": (63.0, 15.3, 15.1)}


def write_mode(runs, skip=()):
    for offset, corner in enumerate(CORNERS):
        folder = runs / "insband" / "spec" / "mode" / corner
        folder.mkdir(parents=True)
        lines = [f"t_powerup_us = {7.0 + offset}"]
        for mode, (settle, switch, settled) in MODE_FIGURES.items():
            lines += [f"t_settle_{mode}_ns = {settle + offset}", f"t_switch_{mode}_ns = 200.5",
                      f"s21_{mode}_switch_db = {switch - offset}", f"s21_{mode}_settled_db = {settled - offset}",
                      f"ds21_{mode}_db = {abs(switch - settled)}"]
        lines = [line for line in lines if line.split(" = ")[0] not in skip]
        (folder / "post.log").write_text("\n".join(lines) + "\n")


def test_mode_table_four_toggles(tmp_path):
    write_mode(tmp_path)
    lines = datasheet_table.mode_table(tmp_path, CORNERS)
    rows = table(lines)
    assert rows[1:3] == [["tt", "7.00"], ["ss_hot", "8.00"]]
    toggles = rows[4:]
    assert [row[:2] for row in toggles[:4]] == [["tt", "low band"], ["tt", "high band"],
                                                ["tt", "low ft mode"], ["tt", "high ft mode"]]
    assert toggles[2] == ["tt", "low ft mode", "41", "14.20", "14.10", "0.100"]
    assert toggles[7] == ["ss_hot", "high ft mode", "64", "14.30", "14.10", "0.200"]


def test_mode_table_refuses_missing_toggle(tmp_path):
    write_mode(tmp_path, skip=("ds21_hft_db",))
    with pytest.raises(SystemExit, match="has no ds21_hft_db"):
        datasheet_table.mode_table(tmp_path, CORNERS)


def write_model(runs, ft=True, full=True):
    for offset, corner in enumerate(CORNERS):
        folder = runs / "insband" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        lines = []
        for band in ("lb", "hb"):
            lines += [f"s21_model_{band}_db = {15.5 - offset}", f"s21_lna_{band}_db = {15.49 - offset}",
                      f"s21_err_{band}_db = 0.01"]
        if ft:
            for mode, gain in (("lft", 14.0), ("hft", 15.0)):
                lines += [f"s21_model_{mode}_db = {gain - offset}", f"s21_lna_{mode}_db = {gain - offset - 0.02}",
                          f"s21_err_{mode}_db = 0.02"]
        (folder / "command.log").write_text("\n".join(lines) + "\n")
        if full:
            folder = runs / "model_full" / "spec" / "model_full" / corner
            folder.mkdir(parents=True)
            (folder / "command.log").write_text("".join(
                f"nf_model_{band}_db = {3.1 + offset + (band == 'hb')}\niip3_model_{band}_dbm = {-9.0 - offset}\n"
                for band in ("lb", "hb")))
    values = {}
    for index, corner in enumerate(CORNERS):
        for band in ("lb", "hb"):
            values[(f"nf_{band}", corner)] = (3.0 + index, "layout")
            values[(f"iip3_{band}", corner)] = (-8.0 - index, "layout")
    return values


def test_model_table_ft_part(tmp_path):
    values = write_model(tmp_path)
    lines = datasheet_table.model_table(tmp_path, values, CORNERS, tmp_path)
    rows = table(lines)
    ft = rows[rows.index(["corner", "centre", "S21, model (dB)", "S21, transistors (dB)", "error (dB)"]):]
    assert ft[1:] == [["tt", "766 MHz", "14.00", "13.98", "0.020"], ["tt", "1472 MHz", "15.00", "14.98", "0.020"],
                      ["ss_hot", "766 MHz", "13.00", "12.98", "0.020"],
                      ["ss_hot", "1472 MHz", "14.00", "13.98", "0.020"]]
    assert rows[1][:5] == ["tt", "900 MHz", "15.50", "15.49", "0.010"]


def test_model_table_reads_both_benches(tmp_path):
    values = write_model(tmp_path)
    rows = table(datasheet_table.model_table(tmp_path, values, CORNERS, tmp_path))
    # noise figure and iip3 of the model from model_full, those of the benches from the rows
    assert rows[1][5:] == ["3.10", "3.00", "-9.0", "-8.0"]
    assert rows[2][5:] == ["4.10", "3.00", "-9.0", "-8.0"]
    assert rows[4][5:] == ["5.10", "4.00", "-10.0", "-9.0"]


def test_model_table_refuses_without_model_full(tmp_path):
    values = write_model(tmp_path, full=False)
    with pytest.raises(SystemExit, match="run make model-full first"):
        datasheet_table.model_table(tmp_path, values, CORNERS, tmp_path)


def test_model_table_refuses_without_ft(tmp_path):
    values = write_model(tmp_path, ft=False)
    with pytest.raises(SystemExit, match="must print the ft modes' S21"):
        datasheet_table.model_table(tmp_path, values, CORNERS, tmp_path)


def write_power(runs, ft_log="p_lb_mw = 27.61\np_hb_mw = 27.02\np_mw = 27.61\n"):
    for bench, text in (("power", "p_lb_mw = 29.35\np_hb_mw = 29.31\np_mw = 29.35\n"), ("power_ft", ft_log)):
        folder = runs / "insband" / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    return {("power", "tt"): (29.35, "layout"), ("power_ft", "tt"): (27.61, "layout")}


def test_mode_power_table(tmp_path):
    values = write_power(tmp_path)
    lines = datasheet_table.mode_power_table(tmp_path, values)
    assert table(lines)[1:] == [["low band", "0", "0", "29.35"], ["high band", "1", "0", "29.31"],
                                ["low ft mode", "0", "1", "27.61"], ["high ft mode", "1", "1", "27.02"]]
    assert "extracted layout" in " ".join(lines)


def test_mode_power_table_refuses(tmp_path):
    values = write_power(tmp_path / "short", ft_log="p_lb_mw = 27.61\n")
    with pytest.raises(SystemExit, match="has no p_hb_mw"):
        datasheet_table.mode_power_table(tmp_path / "short", values)

    values = write_power(tmp_path / "norow")
    del values[("power_ft", "tt")]
    with pytest.raises(SystemExit, match="no power_ft at tt"):
        datasheet_table.mode_power_table(tmp_path / "norow", values)
