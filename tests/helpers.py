import numpy as np


def write_raw(path, columns, ascii=False, plotname="Transient Analysis", flags="real"):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[n], dtype=float) for n in names])
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    lines = [
        "Title: synthetic test data",
        "Date: none",
        f"Plotname: {plotname}",
        f"Flags: {flags}",
        f"No. Variables: {len(names)}",
        f"No. Points: {table.shape[0]}",
        "Variables:",
    ]
    lines += [f"\t{k}\t{n}\t{kinds.get(n[0], 'voltage')}" for k, n in enumerate(names)]
    with open(path, "ab") as handle:
        if ascii:
            lines.append("Values:")
            for k, row in enumerate(table):
                lines.append(f" {k}\t{row[0]:.15e}")
                lines += [f"\t{value:.15e}" for value in row[1:]]
                lines.append("")
            handle.write(("\n".join(lines) + "\n").encode())
        else:
            lines.append("Binary:")
            handle.write(("\n".join(lines) + "\n").encode())
            handle.write(table.astype("<f8").tobytes())
    return path


def square(t, period, delay, high=1.2, rise=50e-12):
    phase = np.mod(t - delay, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - period / 2) / rise, 0, 1)
    return high * (up - down) * (t >= delay)
