# ============================================================================
# mismatch.py: zc mismatch table over corners, band and loads
# ============================================================================

import argparse
import csv
import math
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/wigmat.toml"
ROW = "zc_mismatch"
STRETCH_ROW = "zc_mismatch_stretch"

# The zc bench adds 100 deg to its figure when the latch was undecided, and
# its seven steps (8 deg down to 0.125 deg) end at 15.875 deg at most, where
# the crossing may lie further out.
UNDECIDED_DEG = 50
SEARCH_END_DEG = 15.875

FIGURE = re.compile(r"^error_deg\s*=\s*(\S+)\s*$")
TROUBLE = re.compile(r"(?i)^\s*error\b|failed!|undecided|aborted|singular matrix|timestep too small")
WHERE = re.compile(r"^(\S+) freq=(\S+) gamma=(\S+), 3sigma of (\d+) samples$")
FOLDER = re.compile(r"^(.+?)_freq_([^_]+)_gamma_([^_]+)_sample_(\d+)$")


class MismatchError(Exception):
    pass


# ============================================================================
# Configuration
# ============================================================================

def read_config(path):
    """Corner names and rows by name of a configuration and its includes."""
    corners, rows = [], {}
    pending = [Path(path)]
    while pending:
        name = pending.pop(0)
        try:
            data = tomllib.loads((ROOT / name).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise MismatchError(f"cannot read {name}: {error}")
        included = data.get("include", [])
        pending += [Path(item) for item in ([included] if isinstance(included, str) else included)]
        corners += [corner["name"] for corner in data.get("corner", [])]
        rows.update({spec["name"]: spec for spec in data.get("spec", [])})
    for name in (ROW, STRETCH_ROW):
        if name not in rows or "min" not in rows[name] or "max" not in rows[name]:
            raise MismatchError(f"{path} has no row {name} with a min and a max")
    return corners, rows


def number_list(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise MismatchError(f"{text!r} is not a list of numbers")


def grid(corners, freqs, gammas):
    return [(corner, freq, gamma) for corner in corners for freq in freqs for gamma in gammas]


def point_text(point):
    corner, freq, gamma = point
    return f"{corner}, {freq / 1e6:g} MHz, gamma {gamma:g}"


# ============================================================================
# Simulation
# ============================================================================

def run_signoff(config, corners, freqs, gammas, samples, jobs, folder):
    command = ["signoff", "sim", str(config), "zc",
               "--corner", ",".join(corners),
               "--samples", str(samples),
               "--at", "freq=" + ",".join(f"{freq:.10g}" for freq in freqs),
               "--at", "gamma=" + ",".join(f"{gamma:.10g}" for gamma in gammas),
               "-j", str(jobs), "--out", str(folder)]
    print(" ".join(command), flush=True)
    try:
        code = subprocess.run(command, cwd=ROOT).returncode
    except OSError as error:
        raise MismatchError(f"cannot start signoff: {error}")

    # exit 1 is a missed row, which the table records
    if code not in (0, 1):
        raise MismatchError(f"signoff sim ended with exit {code}")


# ============================================================================
# Results
# ============================================================================

def read_figure(log):
    """error_deg of one run's log; anything unclear fails."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MismatchError(f"cannot read {log}: {error}")
    values = [FIGURE.match(line) for line in lines]
    values = [match.group(1) for match in values if match]
    if len(values) != 1:
        raise MismatchError(f"{log} has {len(values)} error_deg lines, not one")
    trouble = [line.strip() for line in lines if TROUBLE.search(line) and not FIGURE.match(line)]
    if trouble:
        raise MismatchError(f"{log} says {trouble[0]!r}")
    try:
        value = float(values[0])
    except ValueError:
        raise MismatchError(f"{log}: error_deg {values[0]!r} is not a number")
    if not math.isfinite(value):
        raise MismatchError(f"{log}: error_deg is {value}")
    if abs(value) > UNDECIDED_DEG:
        raise MismatchError(f"{log}: error_deg {value:g} marks an undecided search")
    if abs(value) >= SEARCH_END_DEG:
        raise MismatchError(f"{log}: error_deg {value:g} is the end of the search range")
    return value


def read_samples(folder, corners, points, count):
    """Sample figures of every point, from the zc run folders."""
    runs = Path(folder, "spec", "zc")
    if not runs.is_dir():
        raise MismatchError(f"{runs} does not exist")
    found = {point: {} for point in points}
    problems = []
    for run in sorted(runs.iterdir()):
        match = FOLDER.match(run.name)
        if not match:
            continue
        corner, freq, gamma, sample = match.groups()
        point = (corner, float(freq), float(gamma))
        if corner not in corners or point not in found or not 1 <= int(sample) <= count:
            problems.append(f"{run.name} is not in the grid")
            continue
        try:
            found[point][int(sample)] = read_figure(run / "run.log")
        except MismatchError as error:
            problems.append(str(error))
    for point, values in found.items():
        missing = [sample for sample in range(1, count + 1) if sample not in values]
        if missing and len(missing) == count:
            problems.append(f"no sample runs at {point_text(point)}")
        elif missing:
            problems.append(f"samples {missing} missing at {point_text(point)}")
    if problems:
        raise MismatchError("\n".join(problems))
    return {point: [values[sample] for sample in sorted(values)] for point, values in found.items()}


def read_bounds(folder):
    """signoff's 3 sigma bounds, its sample count and netlist, by point."""
    path = Path(folder, "spec", "values.csv")
    try:
        text = path.read_text()
    except OSError as error:
        raise MismatchError(f"cannot read {path}: {error}")
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise MismatchError(f"{path} has no row, where, value and netlist columns")
    bounds = {}
    for line in reader:
        if line["row"] != ROW:
            continue
        match = WHERE.match(line["where"] or "")
        if not match:
            raise MismatchError(f"{path}: cannot read the point {line['where']!r}")
        corner, freq, gamma, count = match.groups()
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise MismatchError(f"{path}: value {line['value']!r} is not a number")
        entry = bounds.setdefault((corner, float(freq), float(gamma)), {"count": int(count), "netlist": line["netlist"], "values": []})
        entry["values"].append(value)
    return bounds


def summary(values):
    """Figures of one point; 3 sigma about the mean with the sample sigma, as the row's statistic."""
    if len(values) < 2:
        raise MismatchError(f"{len(values)} samples give no sigma")
    mean = statistics.mean(values)
    sigma = statistics.stdev(values)
    low, high = mean - 3 * sigma, mean + 3 * sigma
    return {"mean": mean, "sigma": sigma, "low": low, "high": high,
            "worst": max(abs(low), abs(high)), "least": min(values), "greatest": max(values)}


def check_bounds(points, figures, bounds, count):
    """Every point's bounds must be signoff's own, from all its samples."""
    if not bounds:
        raise MismatchError(f"values.csv holds no {ROW} figure: signoff gave the row no value, "
                            "and its output names the run that failed")
    problems = []
    for point in points:
        entry = bounds.get(point)
        if entry is None:
            problems.append(f"values.csv has no {ROW} figure at {point_text(point)}")
            continue
        if entry["count"] != count or len(entry["values"]) != 2:
            problems.append(f"values.csv holds {len(entry['values'])} figures of {entry['count']} samples at {point_text(point)}")
            continue
        ours = (figures[point]["low"], figures[point]["high"])
        if any(abs(a - b) > 1e-6 * max(1.0, abs(a)) for a, b in zip(ours, sorted(entry["values"]))):
            problems.append(f"3 sigma bounds {ours} at {point_text(point)} differ from signoff's {sorted(entry['values'])}")
    if problems:
        raise MismatchError("\n".join(problems))


# ============================================================================
# Tables
# ============================================================================

def within(figure, spec):
    return spec["min"] <= figure["low"] and figure["high"] <= spec["max"]


def limit_text(spec):
    if spec["min"] == -spec["max"]:
        return f"within {spec['max']:g} deg"
    return f"{spec['min']:g} to {spec['max']:g} deg"


def markdown(points, figures, limit, stretch):
    lines = ["| Corner | Freq (MHz) | Gamma | Mean (deg) | Sigma (deg) | 3 sigma worst (deg) "
             f"| Min (deg) | Max (deg) | {limit_text(limit)} | {limit_text(stretch)} (stretch) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        corner, freq, gamma = point
        figure = figures[point]
        marks = ["met" if within(figure, spec) else "missed" for spec in (limit, stretch)]
        lines.append(f"| {corner} | {freq / 1e6:g} | {gamma:g} | {figure['mean']:.2f} | {figure['sigma']:.2f} "
                     f"| {figure['worst']:.2f} | {figure['least']:.3f} | {figure['greatest']:.3f} | {marks[0]} | {marks[1]} |")
    return "\n".join(lines)


def worst_line(points, figures, limit, stretch):
    worst = max(points, key=lambda point: figures[point]["worst"])
    missed = [sum(not within(figures[point], spec) for point in points) for spec in (limit, stretch)]
    return (f"Worst 3 sigma error {figures[worst]['worst']:.2f} deg at {point_text(worst)}. "
            f"Missed at {missed[0]} of {len(points)} points against the limit "
            f"({limit_text(limit)}) and at {missed[1]} against the stretch ({limit_text(stretch)}).")


def csv_text(points, figures, bounds, limit, stretch, count):
    columns = ["corner", "freq_mhz", "gamma", "samples", "mean_deg", "sigma_deg", "worst_3sigma_deg",
               "min_deg", "max_deg", f"within_{limit['max']:g}_deg", f"within_{stretch['max']:g}_deg", "netlist"]
    lines = [f"# generated by python3 -m wigmat.mismatch from signoff sim of bench zc, {count} samples a point; not edited by hand",
             ",".join(columns)]
    for point in points:
        corner, freq, gamma = point
        figure = figures[point]
        marks = ["met" if within(figure, spec) else "missed" for spec in (limit, stretch)]
        lines.append(",".join([corner, f"{freq / 1e6:g}", f"{gamma:g}", str(count),
                               *(f"{figure[key]:.4f}" for key in ("mean", "sigma", "worst", "least", "greatest")),
                               *marks, bounds[point]["netlist"]]))
    return "\n".join(lines) + "\n"


# ============================================================================
# Command
# ============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.mismatch")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--corners", help="commas between them; default: every corner of the configuration")
    parser.add_argument("--freqs", help=f"Hz, commas between them; default: the {ROW} row's")
    parser.add_argument("--gammas", help="commas between them, as --gammas=-0.6,0.6; default: the zc_corners row's")
    parser.add_argument("--samples", type=int, help=f"default: the {ROW} row's")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--out", required=True, help="folder of the table; signoff's runs go in OUT/sim")
    parser.add_argument("--csv", help="default: OUT/zc_mismatch.csv")
    parser.add_argument("--given", action="store_true", help="read OUT/sim from an earlier run, without simulating")
    args = parser.parse_args(argv)

    try:
        known, rows = read_config(args.config)
        corners = args.corners.split(",") if args.corners else known
        unknown = [corner for corner in corners if corner not in known]
        if unknown:
            raise MismatchError(f"corners {unknown} are not in {args.config}")
        freqs = number_list(args.freqs) if args.freqs else [float(item) for item in rows[ROW]["at"]["freq"]]
        gammas = number_list(args.gammas) if args.gammas else [float(item) for item in rows["zc_corners"]["at"]["gamma"]]
        count = args.samples if args.samples is not None else rows[ROW]["samples"]
        if count < 2:
            raise MismatchError("at least two samples are needed for a sigma")
        points = grid(corners, freqs, gammas)

        out = Path(args.out)
        folder = out / "sim"
        if not args.given:
            out.mkdir(parents=True, exist_ok=True)
            run_signoff(args.config, corners, freqs, gammas, count, args.jobs, folder.resolve())
        samples = read_samples(folder, corners, points, count)
        figures = {point: summary(values) for point, values in samples.items()}
        bounds = read_bounds(folder)
        check_bounds(points, figures, bounds, count)
    except MismatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    limit, stretch = rows[ROW], rows[STRETCH_ROW]
    text = (f"The zero-crossing error of {count} mismatch samples at each point, from signoff sim of bench zc "
            f"on the netlists of {args.config}, is given in the following table.\n\n"
            + markdown(points, figures, limit, stretch) + "\n\n" + worst_line(points, figures, limit, stretch))
    print(text)
    (out / "zc_mismatch.md").write_text(text + "\n")
    Path(args.csv or out / "zc_mismatch.csv").write_text(csv_text(points, figures, bounds, limit, stretch, count))
    return 0


if __name__ == "__main__":
    sys.exit(main())
