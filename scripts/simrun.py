import csv
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
PROBES = "benches/probes.toml"


def run_benches(work, config, wanted, corners, options=()):
    """Figures of one signoff sim run of several benches at several corners, keyed by (bench,
    corner); wanted maps each bench to the figures it must print. A missed row is expected in a
    sweep, a missing figure is not. JOBS in the environment caps the cores, all of them by default."""
    # a folder of its own, since signoff sim empties its out folder and the default one is the last
    # signoff run's, which the datasheet and the touchstone files read
    out = Path(work) / "build" / "sweeps" / f"{Path(config).stem}_{'_'.join(wanted)}_{'_'.join(corners)}"
    cores = os.environ.get("JOBS", str(os.cpu_count()))
    result = subprocess.run(["signoff", "sim", config, *wanted, "--corner", ",".join(corners),
                             "--samples", "0", "-j", cores, "--out", str(out), *options],
                            cwd=work, capture_output=True, text=True)
    printed = result.stdout.splitlines()
    found = {}
    for bench, names in wanted.items():
        for corner in corners:
            line = next((row for row in printed if row.startswith(f"{bench} {corner}:")), "")
            values = dict(FIGURE.findall(line))
            missing = [name for name in names if name not in values]
            if missing:
                sys.exit(f"{bench} at {corner} in {work} gave no {', '.join(missing)}\n{result.stdout}{result.stderr}")
            found[(bench, corner)] = {name: float(values[name]) for name in names}
    return found


def figures(work, config, bench, corner, wanted, options=()):
    """Figures of one bench at one corner."""
    return run_benches(work, config, {bench: wanted}, [corner], options)[(bench, corner)]


def probes(work, config, corner, wanted):
    """Operating point probes of the schematic at a corner of config."""
    return figures(work, PROBES, "probes", corner, wanted, ["--schematic", "-D", f"config={config}"])


def write_csv(path, note, rows):
    with path.open("w", newline="") as handle:
        handle.write(f"# {note}\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote {path}")
