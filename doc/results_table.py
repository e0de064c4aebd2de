"""Markdown table of a sign-off run's figures, for the README.

    python3 doc/results_table.py build/signoff/kumsel/spec/values.csv signoff/kumsel.toml

Reads the run's values.csv (row, where, value, unit) and the rows' limits from
the configuration and the files it includes, and prints one line a row: its
figure at tt, slow and fast (or the sample statistic), its limits, and its
margin, the distance from the worst figure to the nearest limit, negative
where the row is missed. A row with no figure is printed as not measured.
"""

import csv
import os
import sys
import tomllib

CORNERS = ("tt", "slow", "fast")


class TableError(RuntimeError):
    pass


def rows_of(config):
    """[(name, min, max, unit)] of the configuration and its includes, in order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}") from error
    rows = []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows += rows_of(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(config))), name)
                        if not os.path.isabs(name) else name)
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                     bool(spec.get("stretch"))))
    return rows


def values_of(path):
    """{row: {where: value}} from a run's values.csv; a garbled value fails."""
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path} has no row, where and value columns")
            found = {}
            for line in reader:
                try:
                    found.setdefault(line["row"], {})[line["where"]] = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise TableError(f"{path}: {line['row']} at {line['where']}: '{line['value']}' is not a number") from error
            return found
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error


def margin(values, low, high):
    """Distance of the worst value to the nearest limit; negative where a value is outside."""
    if not values:
        return None
    distances = []
    for value in values:
        if low is not None:
            distances.append(value - low)
        if high is not None:
            distances.append(high - value)
    if not distances:
        raise TableError("a row with neither min nor max")
    return min(distances)


def limit_text(low, high):
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def table(rows, values):
    lines = ["| row | tt | slow | fast | limit | margin |", "|---|---|---|---|---|---|"]
    for name, low, high, unit, stretch in rows:
        found = values.get(name, {})
        cells = []
        for corner in CORNERS:
            picked = [value for where, value in found.items() if where == corner or where.startswith(corner + ",")]
            extra = next((where[len(corner) + 2:] for where in found if where.startswith(corner + ",")), "")
            cells.append(f"{picked[0]:.4g} {unit}".strip() + (f" ({extra})" if extra else "") if picked else "-")
        left = margin(list(found.values()), low, high)
        note = " (stretch)" if stretch else ""
        lines.append(f"| {name}{note} | " + " | ".join(cells) + f" | {limit_text(low, high)} {unit}".rstrip()
                     + " | " + (f"{left:+.4g} {unit}".strip() if left is not None else "not measured") + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 doc/results_table.py VALUES_CSV CONFIG", file=sys.stderr)
        return 2
    try:
        print(table(rows_of(argv[1]), values_of(argv[0])))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
