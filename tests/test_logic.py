import importlib.util
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("run_logic", os.path.join(ROOT, "tb", "run_logic.py"))
run_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run_logic)

FINISH = "tb.sv:52: $finish called at 250000 (1ps)\n"


def rtl(tmp_path, body):
    path = tmp_path / "insband_ctrl.sv"
    path.write_text("module insband_ctrl (input logic band, output logic lb_on);\n"
                    f"  {body}\nendmodule\n")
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
    assert run_logic.bench("check", tmp_path) == {"checks": 50, "failures": 0}
    assert run_logic.bench("powerup", tmp_path) == {"samples": 303, "unknowns": 0}


def test_inverted_polarity_fails_every_check(tmp_path):
    result = run_logic.bench("check", tmp_path, rtl(tmp_path, "assign lb_on = band;"))
    assert result == {"checks": 50, "failures": 50}


def test_undriven_output_is_unknown_at_every_sample(tmp_path):
    result = run_logic.bench("powerup", tmp_path, rtl(tmp_path, "assign lb_on = 1'bz;"))
    assert result == {"samples": 303, "unknowns": 303}


def test_output_late_after_power_up_is_caught(tmp_path):
    result = run_logic.bench("powerup", tmp_path, rtl(tmp_path, "assign #2.5 lb_on = !band;"))
    assert result["unknowns"] == 9


def test_compile_error_fails(tmp_path):
    with pytest.raises(run_logic.BenchError):
        run_logic.bench("check", tmp_path, rtl(tmp_path, "assign lb_on = ;"))


def test_missing_simulator_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, os.path.join(ROOT, "tb", "run_logic.py")],
                          capture_output=True, text=True, env=environment, timeout=60)
    assert done.returncode != 0
    assert "failures" not in done.stdout
