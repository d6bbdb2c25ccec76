import argparse
import sys
import tomllib
from pathlib import Path

import skrf

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from rfmeas import MeasureError, raw, sparams  # noqa: E402
from rfmeas.raw import RawError  # noqa: E402

BENCHES = {"sp_lb": "lb", "sp_hb": "hb"}
Z0 = 50.0


def corners(config):
    """Corner names of a configuration, with those of the files it includes."""
    names, pending, seen = [], [ROOT / config], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            sys.exit(f"touchstone: {path} is missing")
        text = tomllib.loads(path.read_text())
        names += [corner["name"] for corner in text.get("corner", [])]
        pending += [ROOT / text["include"]] if "include" in text else []
    if not names:
        sys.exit(f"touchstone: {config} names no corner")
    return names


def network(folder, name):
    first = sparams.sweep(raw.plots_in(folder, "sp_port1.raw"), f"{folder} port 1")
    second = sparams.sweep(raw.plots_in(folder, "sp_port2.raw"), f"{folder} port 2")
    frequency, s = sparams.two_port(first, second, Z0)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=Z0, name=name)


def arguments():
    parser = argparse.ArgumentParser(description="Touchstone files of each band and corner from "
                                                 "the sp benches of one signoff run.")
    parser.add_argument("--config", default="signoff/insband.toml",
                        help="configuration whose corners are written")
    parser.add_argument("--run", type=Path, default=None,
                        help="run folder that holds spec/ (default build/signoff/NAME of the configuration)")
    parser.add_argument("--corner", action="append", default=None,
                        help="only this corner (repeatable)")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "touchstone")
    return parser.parse_args()


def main():
    options = arguments()
    run = options.run or ROOT / "build" / "signoff" / Path(options.config).stem
    wanted = options.corner or corners(options.config)
    networks = []
    for bench, band in BENCHES.items():
        for corner in wanted:
            folder = run / "spec" / bench / corner
            if not folder.is_dir():
                sys.exit(f"touchstone: {folder} is missing; run signoff run on {options.config} first")
            try:
                found = network(folder, f"insband_{band}_{corner}")
            except (MeasureError, RawError) as error:
                sys.exit(f"touchstone: {bench} at {corner}: {error}")
            found.comments = f"insband, band = {0 if band == 'lb' else 1}, corner {corner}, from {folder}"
            networks.append(found)

    # files of an earlier run go, so the folder holds one run's corners
    options.out.mkdir(parents=True, exist_ok=True)
    for old in options.out.glob("insband_*.s2p"):
        old.unlink()
    for found in networks:
        found.write_touchstone(filename=found.name, dir=options.out, skrf_comment=False)
        print(f"wrote {options.out / (found.name + '.s2p')} ({found.frequency.npoints} points, "
              f"{found.f[0] / 1e6:.6g} to {found.f[-1] / 1e6:.6g} MHz)")


if __name__ == "__main__":
    main()
