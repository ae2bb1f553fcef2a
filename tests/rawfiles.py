import numpy as np


def write_raw(path, names, columns, binary=True, plot="Transient Analysis"):
    points = len(columns[0])
    lines = [
        "Title: test record",
        f"Plotname: {plot}",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    if binary:
        body = np.column_stack(columns).astype("<f8").tobytes()
        path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + body)
    else:
        rows = []
        for point in range(points):
            rows.append(f" {point}\t{columns[0][point]:.15e}")
            rows += [f"\t{column[point]:.15e}" for column in columns[1:]]
        path.write_text("\n".join(lines) + "\nValues:\n" + "\n".join(rows) + "\n")
