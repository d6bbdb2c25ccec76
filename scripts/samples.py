import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from datasheet_table import SOURCES, label, macro_drawn

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/yield.toml"
LIMITS = "signoff/insband.limits.toml"
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")
FAILED = re.compile(r"^(\w+) (\w+) mismatch: (\d+) of \d+ runs failed", re.MULTILINE)
SEED = re.compile(r"^\.option\s+seed=(\d+)\s*$", re.MULTILINE)
LOG = "signoff.log"
REVISION = "revision"


def parser(runs):
    """Options that both records take; runs names their folder under build/."""
    found = argparse.ArgumentParser()
    found.add_argument("--samples", type=int, help="samples of every row (default: the rows' own)")
    found.add_argument("-j", "--cores", type=int, default=3)
    found.add_argument("--runs", type=Path, default=ROOT / "build" / runs)
    found.add_argument("--no-sim", action="store_true", help="read the runs left in --runs")
    return found


def rows(names, config=ROOT / CONFIG):
    """Rows of the configuration by name; each needs a sample count, its corners and one bound."""
    found = {row["name"]: row for row in tomllib.loads(Path(config).read_text()).get("spec", [])}
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit(f"samples: {config} has no row {', '.join(missing)}")
    for name in names:
        row = found[name]
        if not row.get("samples") or not row.get("corners") or ("min" in row) == ("max" in row):
            sys.exit(f"samples: row {name} of {config} needs samples, corners and exactly one of min and max")
    return [found[name] for name in names]


def bound(row):
    return ("min", row["min"]) if "min" in row else ("max", row["max"])


def check_limit(row, limits=ROOT / LIMITS):
    """The row must hold its figure to the specification's own limit."""
    locked = [spec for spec in tomllib.loads(Path(limits).read_text()).get("spec", [])
              if spec["figure"] == row["figure"] and not spec.get("stretch")]
    found = {(key, spec[key]) for spec in locked for key in ("min", "max") if key in spec}
    if len(found) != 1:
        sys.exit(f"samples: {limits} holds {row['figure']} to {len(found)} limits, not one")
    if found.pop() != bound(row):
        sys.exit(f"samples: row {row['name']} holds {row['figure']} to another limit than {limits}")


def simulate(config, benches, corners, count, cores, out):
    """One signoff sim call. Its output is kept beside the runs, because it alone counts the runs that failed."""
    command = ["signoff", "sim", str(config), *benches, "--corner", ",".join(corners),
               "--samples", str(count), "-j", str(cores), "--out", str(out)]
    print(" ".join(command), flush=True)
    design = revision()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / LOG).write_text(done.stdout + done.stderr)
    (Path(out) / REVISION).write_text(design + "\n")
    print(done.stdout + done.stderr, end="", flush=True)
    # a missed row also exits non-zero, so the folders decide what ran
    return done.returncode


def figure_in(path, name):
    """One figure of a post.log, or None where the post printed no figure at all (a failed run)."""
    if not path.is_file():
        sys.exit(f"samples: {path} is missing")
    printed = [match.groups() for match in map(FIGURE_LINE.fullmatch, path.read_text().splitlines()) if match]
    values = [text for key, text in printed if key == name]
    if len(values) > 1:
        sys.exit(f"samples: {path} gives {name} {len(values)} times")
    if not values:
        if printed:
            sys.exit(f"samples: {path} has figures but no {name}")
        return None
    try:
        value = float(values[0])
    except ValueError:
        sys.exit(f"samples: {path}: {name} = {values[0]!r} is not a number")
    if not math.isfinite(value):
        sys.exit(f"samples: {path}: {name} is {value}")
    return value


def failed_runs(out, bench, corner):
    """How many runs of a bench at a corner signoff counted as failed."""
    path = Path(out) / LOG
    if not path.is_file():
        sys.exit(f"samples: {path} is missing, so failed runs can't be told from unparsed ones")
    return sum(int(count) for name, where, count in FAILED.findall(path.read_text())
               if (name, where) == (bench, corner))


def sample_folders(out, bench, corner, count):
    folder = Path(out) / "spec" / bench
    expected = [f"{corner}_sample_{index}" for index in range(1, count + 1)]
    present = sorted(path.name for path in folder.glob(f"{corner}_sample_*"))
    if present != sorted(expected):
        sys.exit(f"samples: {folder} holds {len(present)} samples of {corner}, "
                 f"not {corner}_sample_1 to {corner}_sample_{count}")
    return [folder / name for name in expected]


def collect(out, bench, corner, count, name):
    """The figure of every sample in order, None for a run that failed."""
    logs = [run_files(folder)[0] for folder in sample_folders(out, bench, corner, count)]
    values = [figure_in(log, name) for log in logs]
    failed = values.count(None)
    counted = failed_runs(out, bench, corner)
    if failed != counted:
        sys.exit(f"samples: {failed} samples of {bench} at {corner} printed no figure, "
                 f"but signoff counted {counted} failed runs ({Path(out) / LOG})")
    for index, (value, log) in enumerate(zip(values, logs), 1):
        if value is None:
            print(f"{bench} {corner} sample {index} failed: see {log}")
    return values


def run_files(folder):
    """The log that holds a sample's figures and the file that sets its seed. A deck bench leaves
    run.sp with post.log; a command bench (the two-tone command) prints its figures to command.log,
    and its decks include the header.spice that signoff writes beside them."""
    folder = Path(folder)
    if (folder / "run.sp").is_file():
        return folder / "post.log", folder / "run.sp"
    return folder / "command.log", folder / "header.spice"


def seed_of(folder):
    """The one seed of a sample's run."""
    deck = run_files(folder)[1]
    found = SEED.findall(deck.read_text()) if deck.is_file() else []
    if len(found) != 1:
        sys.exit(f"samples: {deck} sets no single seed")
    return int(found[0])


def spread(values):
    """Least, mean, sigma (n - 1) and greatest of the samples that ran."""
    measured = [value for value in values if value is not None]
    if len(measured) < 2:
        sys.exit(f"samples: {len(measured)} of {len(values)} samples gave a figure, too few for a sigma")
    return {"min": min(measured), "mean": statistics.fmean(measured),
            "sigma": statistics.stdev(measured), "max": max(measured)}


def worst(values, sense):
    """Least sample of a figure held to a minimum, greatest of one held to a maximum."""
    measured = [value for value in values if value is not None]
    return min(measured) if sense == "min" else max(measured)


def misses(values, sense, limit):
    """Samples outside the limit; a failed run is one of them."""
    return sum(value is None or (value < limit if sense == "min" else value > limit) for value in values)


def source(out, names):
    """Netlist that the rows were simulated on, from signoff's values.csv; it must be one for all."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"samples: {path} is missing")
    with path.open() as handle:
        netlists = {record["netlist"] for record in csv.DictReader(handle) if record["row"] in names}
    if len(netlists) != 1 or not netlists <= {"schematic", "layout", "configured"}:
        sys.exit(f"samples: {path} gives the rows the netlists {sorted(netlists)}, not one of schematic, layout and configured")
    return SOURCES[label(netlists.pop(), macro_drawn("insband"))]


def run_revision(out):
    path = Path(out) / REVISION
    if not path.is_file():
        sys.exit(f"samples: {path} is missing, so the simulated commit is unknown")
    return path.read_text().strip()


def revision():
    """Commit of the design that is simulated, marked where files outside doc/ have changed."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        sys.exit(f"samples: git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")
