import os
import sys

from blocker_record import RecordError, measure
from rfmeas import MeasureError
from rfmeas.raw import RawError, read

CASES = [("lb", 900e6, 780e6), ("hb", 2000e6, 2220e6)]
LEVEL = -20
SETTLE = 50e-9


def figures(plots):
    """Gain drop at each band centre from a blocker 20 MHz outside the band, on transistors."""
    if len(plots) != 2 * len(CASES):
        raise MeasureError(f"blocker_check.raw holds {len(plots)} runs, not {2 * len(CASES)}")
    found = []
    for number, (band, frequency, blocker) in enumerate(CASES):
        clear = measure(plots[2 * number], frequency, None, None, settle=SETTLE)
        blocked = measure(plots[2 * number + 1], frequency, blocker, LEVEL, settle=SETTLE)
        name = f"{band}_{blocker / 1e6:.0f}_m{-LEVEL}"
        found += [(f"gain_{band}_db", clear), (f"gain_{name}_db", blocked), (f"drop_{name}_db", clear - blocked)]
    return found


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit("blocker_check: SIGNOFF_DIR is not set")
    try:
        for name, value in figures(read(os.path.join(directory, "blocker_check.raw"))):
            print(f"{name} = {value:.4f}")
    except (MeasureError, RawError, RecordError, OSError) as error:
        sys.exit(f"blocker_check: {error}")


if __name__ == "__main__":
    main()
