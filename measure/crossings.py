import math
import re
import tomllib
from pathlib import Path

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")


def read_figures(text):
    """Every "name = value" line of a bench log, as name -> list of values in the order printed.

    A value that is not a finite number is kept as nan, so that a row on it reads as garbled
    instead of vanishing.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            value = math.nan
        figures.setdefault(name, []).append(value)
    return figures


def read_rows(paths, bench):
    """The [[spec]] rows of the configuration and limits files whose figure is BENCH.NAME."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            owner, _, figure = row["figure"].partition(".")
            if owner != bench:
                continue
            if "min" not in row and "max" not in row:
                raise ValueError(f"row {row['name']} in {path} has no limit")
            rows.append({"name": row["name"], "figure": figure, "min": row.get("min"), "max": row.get("max"),
                         "unit": row.get("unit", ""), "stretch": row.get("stretch", False),
                         "corners": row.get("corners")})
    if not rows:
        raise ValueError(f"no row names a figure of bench {bench}")
    return rows


def limit_text(row):
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}"
    if row["max"] is not None:
        return f"at most {row['max']:g}"
    return f"at least {row['min']:g}"


def margin(row, value):
    """Distance inside the row's nearer bound; negative outside it."""
    margins = []
    if row["min"] is not None:
        margins.append(value - row["min"])
    if row["max"] is not None:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, values):
    """The printed value nearest to failing the row, or furthest past its limit."""
    if not values:
        raise ValueError(f"no value for {row['figure']}")
    if any(not math.isfinite(value) for value in values):
        raise ValueError(f"{row['figure']} printed a value that is not a number")
    return min(values, key=lambda value: margin(row, value))


def judge(rows, figures, corner):
    """One result a row: pass, miss, missing or garbled, with the worst value printed under its figure."""
    results = []
    for row in rows:
        if row["corners"] is not None and corner not in row["corners"]:
            continue
        result = {"row": row["name"], "figure": row["figure"], "limit": limit_text(row), "unit": row["unit"],
                  "value": None, "status": None, "stretch": row["stretch"]}
        values = figures.get(row["figure"], [])
        if not values:
            result["status"] = "missing"
        elif any(not math.isfinite(value) for value in values):
            result["status"] = "garbled"
        else:
            result["value"] = worst(row, values)
            result["status"] = "pass" if margin(row, result["value"]) >= 0 else "miss"
        results.append(result)
    return results


def format_value(value):
    return "" if value is None else f"{value:.6g}"


def broken(results):
    """Results that void a run: a figure not printed, or printed as something other than a number."""
    return [result for result in results if result["status"] in ("missing", "garbled")]


def read_log(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no bench log at {path}")
    return path.read_text(errors="replace")
