import numpy as np


def write(path, plots, binary=True):
    """Write plots as ngspice does: each a (name, [(vector, kind, values)]) pair."""
    with open(path, "wb") as handle:
        for plotname, vectors in plots:
            columns = [np.asarray(values) for _, _, values in vectors]
            complex_data = any(np.iscomplexobj(column) for column in columns)
            lines = [
                "Title: rawgen",
                "Date: none",
                f"Plotname: {plotname}",
                f"Flags: {'complex' if complex_data else 'real'}",
                f"No. Variables: {len(vectors)}",
                f"No. Points: {columns[0].size}",
                "Variables:",
            ]
            lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
            lines.append("Binary:" if binary else "Values:")
            handle.write(("\n".join(lines) + "\n").encode("ascii"))

            table = np.column_stack([column.astype(complex if complex_data else float)
                                     for column in columns])
            if binary:
                if complex_data:
                    table = np.stack([table.real, table.imag], axis=-1).reshape(table.shape[0], -1)
                handle.write(table.astype("<f8").tobytes())
            else:
                for point, row in enumerate(table):
                    cells = [f"{value.real:.15e},{value.imag:.15e}" if complex_data
                             else f"{value:.15e}" for value in row]
                    text = f" {point}\t{cells[0]}\n" + "".join(f"\t{cell}\n" for cell in cells[1:])
                    handle.write((text + "\n").encode("ascii"))
