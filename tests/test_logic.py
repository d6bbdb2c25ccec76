import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("run_logic", os.path.join(ROOT, "tb", "run_logic.py"))
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

FINISH = "tb.sv:76: $finish called at 300000 (1ps)\n"

DECODE = {
    "msw_on": "!band | ft",
    "bk_on": "!band",
    "lft_on": "!band & ft",
    "hft_on": "band & ft",
}


def rtl(tmp_path, **changes):
    """The decode with some outputs' assignments replaced, e.g. hft_on="#2.5 hft_on = ft"."""
    lines = [changes.get(name, f"{name} = {value}") for name, value in DECODE.items()]
    path = tmp_path / "insband_ctrl.sv"
    path.write_text("module insband_ctrl (input logic band, input logic ft, output logic msw_on,\n"
                    "  output logic bk_on, output logic lft_on, output logic hft_on);\n"
                    + "".join(f"  assign {line};\n" for line in lines) + "endmodule\n")
    return path


def test_summary_counts():
    log = "FAIL at 5 ns\nchecks = 50\nfailures = 3\n" + FINISH
    assert run_logic.summary(log, ("checks", "failures")) == {"checks": 50, "failures": 3}


@pytest.mark.parametrize("log", [
    "checks = 50\n" + FINISH,
    "checks = 50\nfailures = 0\nfailures = 0\n" + FINISH,
    "checks = 50\nfailures = x\n" + FINISH,
    "checks = 50\nfailures = -1\n" + FINISH,
    "checks = 50\nfailures = 0\n",
    "",
])
def test_summary_refuses_missing_or_garbled(log):
    with pytest.raises(run_logic.BenchError):
        run_logic.summary(log, ("checks", "failures"))


def test_design_passes(tmp_path):
    assert run_logic.bench("check", tmp_path) == {"checks": 240, "failures": 0}
    assert run_logic.bench("powerup", tmp_path) == {"samples": 2020, "unknowns": 0}


def test_reference_copy_passes(tmp_path):
    assert run_logic.bench("check", tmp_path, rtl(tmp_path)) == {"checks": 240, "failures": 0}


def test_inverted_bank_polarity_fails_every_mode(tmp_path):
    result = run_logic.bench("check", tmp_path, rtl(tmp_path, bk_on="bk_on = band"))
    assert result == {"checks": 240, "failures": 60}


@pytest.mark.parametrize("output, line", [
    ("hft_on", "hft_on = ft"),
    ("lft_on", "lft_on = ft"),
    ("msw_on", "msw_on = !band"),
    ("msw_on", "msw_on = !band & ft"),
    ("hft_on", "hft_on = band"),
    ("bk_on", "bk_on = !band & !ft"),
])
def test_missing_term_fails(tmp_path, output, line):
    result = run_logic.bench("check", tmp_path, rtl(tmp_path, **{output: line}))
    assert result["failures"] > 0


def test_swapped_ft_banks_fail(tmp_path):
    swapped = rtl(tmp_path, lft_on="lft_on = band & ft", hft_on="hft_on = !band & ft")
    result = run_logic.bench("check", tmp_path, swapped)
    assert result["failures"] > 0


def test_undriven_outputs_are_unknown_at_every_sample(tmp_path):
    floating = {name: f"{name} = 1'bz" for name in DECODE}
    result = run_logic.bench("powerup", tmp_path, rtl(tmp_path, **floating))
    assert result == {"samples": 2020, "unknowns": 2020}


@pytest.mark.parametrize("output", DECODE)
def test_one_undriven_output_is_caught(tmp_path, output):
    result = run_logic.bench("powerup", tmp_path, rtl(tmp_path, **{output: f"{output} = 1'bz"}))
    assert result == {"samples": 2020, "unknowns": 505}


def test_output_late_after_power_up_is_caught(tmp_path):
    late = {name: f"#2.5 {name} = {value}" for name, value in DECODE.items()}
    result = run_logic.bench("powerup", tmp_path, rtl(tmp_path, **late))
    assert result["unknowns"] == 60


def test_compile_error_fails(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.bench("check", tmp_path, rtl(tmp_path, lft_on="lft_on = "))


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run_logic.py")],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "failures" not in done.stdout
