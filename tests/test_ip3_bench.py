import os
import subprocess
import sys

import pytest

import decks
from conftest import ROOT, Result


def ip3(folder, deck, header, netlist, *options):
    """python3 -m ip3 as a command bench runs it, in a run folder of its own beside its inputs."""
    run = folder / "run"
    run.mkdir(exist_ok=True)
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    environment.update(SIGNOFF_DIR=str(run), SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    done = subprocess.run([sys.executable, "-m", "ip3", deck, "--centre", "900", *options],
                          cwd=ROOT, capture_output=True, text=True, env=environment, timeout=300)
    return Result(done)


@pytest.mark.parametrize("a3, expected", [(-533.3333333333, -10.0), (-1066.6666666667, -13.01)])
def test_levels_side_by_side_known(tmp_path, a3, expected):
    # twice the cubic term halves the intercept's power
    result = ip3(tmp_path, *decks.levels(tmp_path, a3=a3))
    assert result.code == 0, result.err
    assert result.figures["iip3_dbm"] == pytest.approx(expected, abs=0.2)
    assert result.figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert result.figures["fund_slope"] == pytest.approx(1.0, abs=0.02)
    assert "level ip3_low.raw: pin -45.00 dBm" in result.out
    assert "level ip3_high.raw: pin -35.00 dBm" in result.out
    for level in ("low", "high"):
        assert (tmp_path / "run" / f"levels_{level}.log").is_file()
    assert ".subckt insband " in (tmp_path / "run" / "top.spice").read_text()


@pytest.mark.parametrize("fail", ["low", "high"])
def test_failed_level_fails(tmp_path, fail):
    result = ip3(tmp_path, *decks.levels(tmp_path, fail=fail))
    assert result.code != 0
    assert f"levels_{fail}.log" in result.err
    assert " = " not in result.out


def test_measurement_options_reach_rfmeas(tmp_path):
    # a 90 ns window does not hold whole cycles of the tones, which rfmeas refuses
    result = ip3(tmp_path, *decks.levels(tmp_path), "--window", "90")
    assert result.code != 0
    assert "whole cycles" in result.err
    assert " = " not in result.out


def test_missing_inputs_fail(tmp_path):
    deck, header, netlist = decks.levels(tmp_path)
    os.remove(header)
    result = ip3(tmp_path, deck, header, netlist)
    assert result.code != 0
    assert "no header" in result.err

    garbled = tmp_path / "garbled"
    garbled.mkdir()
    deck, header, netlist = decks.levels(garbled)
    with open(netlist, "w") as handle:
        handle.write("* no macro here\n")
    result = ip3(garbled, deck, header, netlist)
    assert result.code != 0
    assert "defines neither insband_macro" in result.err
