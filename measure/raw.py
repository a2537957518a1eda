import numpy as np


HEADER_KEYS = {"Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points",
               "Dimensions", "Option", "Offset"}


class RawError(ValueError):
    pass


def _line(blob, pos):
    end = blob.find(b"\n", pos)
    if end < 0:
        end = len(blob)
    return blob[pos:end].decode("latin-1").rstrip("\r"), end + 1


def _count(value, field, path):
    try:
        number = int(value.split()[0])
    except (ValueError, IndexError):
        raise RawError(f"{path}: bad '{field}' line: {value!r}") from None
    if number < 0:
        raise RawError(f"{path}: negative '{field}': {number}")
    return number


def _plots(blob, path):
    pos = 0
    plots = []
    while pos < len(blob):
        line, pos = _line(blob, pos)
        if not line.strip():
            continue
        if not line.startswith("Title:"):
            raise RawError(f"{path}: expected 'Title:' at the start of a plot, found {line[:40]!r}")
        header = {}
        names = []
        while True:
            if pos >= len(blob):
                raise RawError(f"{path}: header ends before 'Binary:' or 'Values:'")
            line, pos = _line(blob, pos)
            key, colon, value = line.partition(":")
            key = key.strip()
            if key == "Variables":
                if "No. Variables" not in header:
                    raise RawError(f"{path}: 'Variables:' before 'No. Variables:'")
                count = _count(header["No. Variables"], "No. Variables", path)
                first = value.split()
                rows = [first] if first else []
                while len(rows) < count:
                    if pos >= len(blob):
                        raise RawError(f"{path}: variable list ends early")
                    line, pos = _line(blob, pos)
                    rows.append(line.split())
                for index, row in enumerate(rows):
                    if len(row) < 3 or row[0] != str(index):
                        raise RawError(f"{path}: bad variable line {' '.join(row)!r}")
                    names.append(row[1].lower())
            elif key in ("Binary", "Values"):
                break
            elif key in HEADER_KEYS and colon:
                header[key] = value.strip()
            else:
                raise RawError(f"{path}: unparsed header line {line[:60]!r}")

        for field in ("Plotname", "Flags", "No. Variables", "No. Points"):
            if field not in header:
                raise RawError(f"{path}: header has no '{field}:' line")
        if not names:
            raise RawError(f"{path}: header has no variables")
        if len(set(names)) != len(names):
            raise RawError(f"{path}: repeated variable names")
        flags = header["Flags"].lower().split()
        if "complex" in flags:
            raise RawError(f"{path}: complex data ({header['Plotname']}) is not supported")
        if "real" not in flags:
            raise RawError(f"{path}: unknown flags {header['Flags']!r}")
        points = _count(header["No. Points"], "No. Points", path)
        width = len(names)

        if key == "Binary":
            size = points * width * 8
            if pos + size > len(blob):
                raise RawError(f"{path}: binary data truncated ({len(blob) - pos} of {size} bytes)")
            table = np.frombuffer(blob, dtype="<f8", count=points * width, offset=pos)
            table = table.reshape(points, width).copy()
            pos += size
        else:
            values = []
            while len(values) < points * (width + 1):
                if pos >= len(blob):
                    raise RawError(f"{path}: ASCII data truncated after {len(values)} numbers")
                line, pos = _line(blob, pos)
                values.extend(line.split())
            if len(values) != points * (width + 1):
                raise RawError(f"{path}: ASCII point has extra numbers")
            try:
                table = np.array(values, dtype=float).reshape(points, width + 1)
            except ValueError:
                raise RawError(f"{path}: ASCII data holds a non-number") from None
            if not np.array_equal(table[:, 0], np.arange(points)):
                raise RawError(f"{path}: ASCII point indices out of order")
            table = table[:, 1:]

        plots.append((header["Plotname"], names, table))
    return plots


def read_raw(path):
    """Vectors of the last transient plot of an ngspice raw file, binary or ASCII, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    if not blob.strip():
        raise RawError(f"{path}: empty file")

    plots = [p for p in _plots(blob, path) if p[0].lower().startswith("transient")]
    if not plots:
        raise RawError(f"{path}: no transient analysis in the file")

    # a deck that runs tran twice leaves two plots; the last one is the result
    _, names, table = plots[-1]
    if names[0] != "time":
        raise RawError(f"{path}: first variable is {names[0]!r}, not 'time'")
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinity")
    if table.shape[0] < 2 or np.any(np.diff(table[:, 0]) < 0):
        raise RawError(f"{path}: time is not increasing")

    data = {name: table[:, k] for k, name in enumerate(names)}

    # older ngspice writes branch currents as 'vname#branch'
    for name in names:
        if name.endswith("#branch"):
            data.setdefault(f"i({name[:-7]})", data[name])
    return data


def signal(data, name):
    key = name.lower()
    if key not in data:
        known = sorted(data)
        listed = ", ".join(known[:12]) + (f" and {len(known) - 12} more" if len(known) > 12 else "")
        raise KeyError(f"no signal {name!r} in the raw data (it holds {listed})")
    return data[key]
