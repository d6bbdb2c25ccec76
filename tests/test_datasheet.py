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
        elif line.startswith("     - "):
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
