import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "insband_ctrl.sv"
BENCHES = {
    "check": (ROOT / "tb" / "insband_ctrl_tb.sv", ("checks", "failures")),
    "powerup": (ROOT / "tb" / "insband_ctrl_powerup_tb.sv", ("samples", "unknowns")),
}


class BenchError(Exception):
    pass


def summary(log_text, names):
    """Counts that a testbench prints as 'name = N' once each, before $finish."""
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is {value!r}, not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    if "$finish called" not in log_text:
        raise BenchError("the testbench did not reach $finish")
    return found


def run(command, log_path):
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    log_path.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited {done.returncode}, see {log_path}")
    return done.stdout


def bench(name, work, rtl=RTL):
    source, names = BENCHES[name]
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, source, rtl], work / f"{name}.compile.log")
    return summary(run(["vvp", "-n", image], work / f"{name}.log"), names)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    try:
        for tool in ("iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"{tool} not found")
        check = bench("check", work)
        powerup = bench("powerup", work)
        if check["checks"] == 0 or powerup["samples"] == 0:
            raise BenchError("a testbench checked nothing")
    except (BenchError, subprocess.TimeoutExpired) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"failures = {check['failures']}")
    print(f"unknowns = {powerup['unknowns']}")
    print(f"checks = {check['checks']}")
    print(f"samples = {powerup['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
