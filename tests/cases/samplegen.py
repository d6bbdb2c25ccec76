import csv
from pathlib import Path


def write(out, bench, corner, name, values, seeds=None, row=None):
    """Sample folders as signoff sim leaves them, each with its post.log and deck. A value of None is a
    run that rfmeas refused, which leaves a note and no figure, and signoff's log counts it."""
    folder = Path(out) / "spec" / bench
    for index, value in enumerate(values, 1):
        run = folder / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        figure = f"{name} = {value}\n" if value is not None else "refused: IM3 slope 2.41, expected 2.7 to 3.3\n"
        (run / "post.log").write_text(f"two tones at {corner}, lower intercept reported\n{figure}")
        seed = index if seeds is None else seeds[index - 1]
        (run / "run.sp").write_text(f"* run at {corner}\n.option seed={seed} \n.temp 27\n")

    failed = values.count(None)
    summary = f"{failed} of {len(values)} runs failed: the post of bench {bench} exited with 1" if failed \
        else f"{name}=0..1(sigma 0.1)"
    with (Path(out) / "signoff.log").open("a") as handle:
        handle.write(f"{bench} {corner} mismatch: {summary}\n")

    if row is not None:
        values_csv = Path(out) / "spec" / "values.csv"
        fresh = not values_csv.is_file()
        with values_csv.open("a", newline="") as handle:
            writer = csv.writer(handle)
            if fresh:
                writer.writerow(["row", "where", "value", "unit", "netlist"])
            for index, value in enumerate(values, 1):
                if value is not None:
                    writer.writerow([row, f"{corner} sample {index}", value, "dB", "configured"])
    (Path(out) / "revision").write_text("abc1234\n")
