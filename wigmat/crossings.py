# ============================================================================
# crossings.py: table of the block rows at the crossing corners
# ============================================================================

import argparse
import csv
import sys
import tomllib
from pathlib import Path


class TableError(Exception):
    pass


def read_rows(config):
    """Limits of each row of a configuration, by row name."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {config}: {error}")
    corners = [corner["name"] for corner in data.get("corner", [])]
    rows = {}
    for spec in data.get("spec", []):
        if "min" not in spec and "max" not in spec:
            raise TableError(f"row {spec['name']} has no limit")
        rows[spec["name"]] = spec
    if not corners or not rows:
        raise TableError(f"{config} has no corners or no rows")
    return corners, rows


def read_values(path, rows, corners):
    """Figures by row and corner from signoff's values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise TableError(f"{path} has no row, where and value columns")
    values = {}
    for line in reader:
        if line["row"] not in rows:
            raise TableError(f"{path}: row {line['row']} is not in the configuration")
        if line["where"] not in corners:
            raise TableError(f"{path}: corner {line['where']} is not in the configuration")
        try:
            values[line["row"], line["where"]] = float(line["value"])
        except (TypeError, ValueError):
            raise TableError(f"{path}: value {line['value']!r} of {line['row']} is not a number")
    return values


def within(value, spec):
    return ("min" not in spec or value >= spec["min"]) and ("max" not in spec or value <= spec["max"])


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    return f"at most {spec['max']:g}{unit}"


def table(corners, rows, values):
    """Markdown table, one line a row; a missing figure counts as a miss."""
    lines = ["| Row | Limit | " + " | ".join(corners) + " | Status |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    misses = 0
    for name, spec in rows.items():
        cells, missed = [], []
        for corner in corners:
            value = values.get((name, corner))
            if value is None:
                cells.append("none")
                missed.append(corner)
            else:
                cells.append(f"{value:.3g}")
                if not within(value, spec):
                    missed.append(corner)
        status = "met" if not missed else "missed at " + ", ".join(missed)
        misses += bool(missed)
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines), misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.crossings")
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--out", help="write the table here as well")
    args = parser.parse_args(argv)
    try:
        corners, rows = read_rows(args.config)
        text, misses = table(corners, rows, read_values(args.values, rows, corners))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    print(f"rows missed somewhere: {misses} of {len(rows)}")
    if args.out:
        Path(args.out).write_text(text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
