import csv
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")
PROBES = "benches/probes.toml"


def figures(work, config, bench, corner, wanted, options=()):
    """Figures of one signoff sim run; a missed row is expected in a sweep, a missing figure is not."""
    # a folder of its own, since signoff sim empties its out folder and the default one is the last
    # signoff run's, which the datasheet and the touchstone files read
    out = Path(work) / "build" / "sweeps" / f"{Path(config).stem}_{bench}_{corner}"
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0",
                             "--out", str(out), *options], cwd=work, capture_output=True, text=True)
    line = next((row for row in result.stdout.splitlines() if row.startswith(f"{bench} {corner}:")), "")
    values = dict(FIGURE.findall(line))
    missing = [name for name in wanted if name not in values]
    if missing:
        sys.exit(f"{bench} at {corner} in {work} gave no {', '.join(missing)}\n{result.stdout}{result.stderr}")
    return {name: float(values[name]) for name in wanted}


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
