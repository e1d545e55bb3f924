#!/usr/bin/env python3
# ============================================================================
# split_trim.py: RR length that balances the zc_corners errors
# ============================================================================
"""Interpolate each zc_corners condition between two runs that differ only in
the length of the split's RR, and give the worst error against RR.

    python3 tools/split_trim.py 22.0 RUN_A/spec/values.csv 25.2 RUN_B/spec/values.csv

Each values.csv is the one that `signoff sim signoff/wigmat.toml zc
--samples 0` leaves; both must hold the same conditions.
"""

import csv
import sys

ROW = "zc_corners"


class TrimError(Exception):
    pass


def read_errors(path):
    """zc_corners error by condition from a signoff values.csv."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise TrimError(f"cannot read {path}: {error}")
    errors = {}
    for row in rows:
        if row.get("row") != ROW:
            continue
        try:
            value = float(row["value"])
        except (KeyError, TypeError, ValueError):
            raise TrimError(f"{path}: unparsed value in {row}")
        if row["where"] in errors:
            raise TrimError(f"{path}: {row['where']} appears twice")
        errors[row["where"]] = value
    if not errors:
        raise TrimError(f"{path} holds no {ROW} figure")
    return errors


def sweep(length_a, errors_a, length_b, errors_b, lengths):
    """Worst error, lowest and highest error at each length, interpolated
    per condition."""
    if set(errors_a) != set(errors_b):
        raise TrimError("the two runs hold different conditions")
    if length_a == length_b:
        raise TrimError("the two runs have the same RR length")
    table = []
    for length in lengths:
        share = (length - length_a) / (length_b - length_a)
        values = [errors_a[key] + (errors_b[key] - errors_a[key]) * share for key in errors_a]
        table.append((length, max(abs(value) for value in values), min(values), max(values)))
    return table


def best(table):
    """The row of the smallest worst error; the shorter RR on a tie."""
    return min(table, key=lambda row: (row[1], row[0]))


def main(argv):
    if len(argv) != 4:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        length_a, length_b = float(argv[0]), float(argv[2])
        errors_a, errors_b = read_errors(argv[1]), read_errors(argv[3])
        low, high = sorted((length_a, length_b))
        steps = 40
        lengths = [round(low - 0.25 * (high - low) + 1.5 * (high - low) * k / steps, 3) for k in range(steps + 1)]
        table = sweep(length_a, errors_a, length_b, errors_b, lengths)
    except (TrimError, ValueError) as error:
        print(f"split_trim: {error}", file=sys.stderr)
        return 1
    print("| RR um | Worst deg | Lowest deg | Highest deg |")
    print("|---|---|---|---|")
    for length, worst, lowest, highest in table:
        print(f"| {length:.2f} | {worst:.3f} | {lowest:.3f} | {highest:.3f} |")
    length, worst, _, _ = best(table)
    print(f"best RR {length:.2f} um, worst {worst:.3f} deg")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
