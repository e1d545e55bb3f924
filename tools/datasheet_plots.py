#!/usr/bin/env python3
# ============================================================================
# datasheet_plots.py: typical-performance curves for the datasheet
# ============================================================================
"""Draw the datasheet's curves from a sign-off folder and the model's table.

    python3 tools/datasheet_plots.py --signoff build/signoff/wigmat --model doc/model_error.csv --out doc
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import matplotlib
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np
from matplotlib.lines import Line2D

matplotlib.use("Agg")

TYPICAL      = "tt"
CODES        = 16
FREQS_MHZ    = (850, 900, 950)
MEASURED_MHZ = (850, 950)
MEASURED_G   = (0.2, 0.6)
LOOP_LOAD    = "63 + j83 ohm"
BANK_SIGNAL  = "900 MHz, 0 dBm"

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
MODEL_COLUMNS = ["freq_mhz", "gamma", "error_deg", "split_deg", "delay_deg", "gilbert_deg", "latch_deg",
                 "noise_deg"]
NETLISTS      = {"schematic": "schematic", "layout": "extracted core", "configured": "extracted core"}

SIZE   = (6.4, 4.0)
DPI    = 100
COLOUR = {850: "tab:blue", 900: "tab:orange", 950: "tab:green"}
LIMIT  = "tab:red"


class PlotError(Exception):
    pass


# ============================================================================
# Parsers
# ============================================================================

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a finite number")
    return value


# ----------------------------------------------------------------------------
# values.csv of the sign-off
# ----------------------------------------------------------------------------

def read_values(path):
    """Lines of values.csv as dicts, with their line numbers under 'line'."""
    lines = read_text(path).splitlines()
    table = csv.reader(lines)
    header = next(table, None)
    if header != VALUE_COLUMNS:
        raise PlotError(f"{path}: header {header} is not {','.join(VALUE_COLUMNS)}")
    records = []
    for line, fields in enumerate(table, start=2):
        if len(fields) != len(VALUE_COLUMNS):
            raise PlotError(f"{path} line {line}: {len(fields)} fields, {len(VALUE_COLUMNS)} expected")
        records.append(dict(zip(VALUE_COLUMNS, fields), line=line, path=str(path)))
    return records


def parse_where(where, place="where"):
    """'tt freq=850000000.0 gamma=-0.6, 3sigma of 20 samples' -> ('tt', {freq, gamma}, note)."""
    point, _, note = where.partition(",")
    words = point.split()
    if not words:
        raise PlotError(f"{place}: no corner in '{where}'")
    conditions = {}
    for word in words[1:]:
        key, equals, text = word.partition("=")
        if not key or not equals:
            raise PlotError(f"{place}: '{word}' in '{where}' is not key=value")
        conditions[key] = number(text, place)
    return words[0], conditions, note.strip()


def pick(records, row, corner, **conditions):
    """Every (value, netlist) of a row at one corner and exactly these conditions."""
    lines = [record for record in records if record["row"] == row]
    if not lines:
        raise PlotError(f"values have no {row} row")
    found = []
    for record in lines:
        place = f"{record['path']} line {record['line']}"
        where_corner, where_conditions, _ = parse_where(record["where"], place)
        if where_corner != corner or where_conditions.keys() != conditions.keys():
            continue
        if all(math.isclose(where_conditions[key], value, rel_tol=1e-9, abs_tol=1e-12)
               for key, value in conditions.items()):
            found.append((number(record["value"], place), record["netlist"]))
    if not found:
        wanted = " ".join([corner] + [f"{key}={value:g}" for key, value in conditions.items()])
        raise PlotError(f"values have no {row} line at {wanted}")
    return found


def pick_one(records, row, corner, **conditions):
    found = pick(records, row, corner, **conditions)
    if len(found) != 1:
        raise PlotError(f"values have {len(found)} {row} lines at {corner} {conditions}, one expected")
    return found[0]


# ----------------------------------------------------------------------------
# Logs: name = value lines
# ----------------------------------------------------------------------------

def read_series(path, prefix, first):
    """Values of prefix<N> lines in index order; the indices must run from first without a gap."""
    pattern = re.compile(rf"^\s*{re.escape(prefix)}(\d+)\s*=(.*)$")
    values = {}
    for line, text in enumerate(read_text(path).splitlines(), start=1):
        match = pattern.match(text)
        if not match:
            continue
        index = int(match.group(1))
        if index in values:
            raise PlotError(f"{path} line {line}: {prefix}{index} is printed twice")
        values[index] = number(match.group(2).strip(), f"{path} line {line}")
    if not values:
        raise PlotError(f"{path}: no {prefix}N lines")
    indices = list(range(first, first + len(values)))
    if sorted(values) != indices:
        missing = sorted(set(range(first, max(values) + 1)) - set(values))
        extra = sorted(index for index in values if index < first)
        raise PlotError(f"{path}: {prefix}N lines miss N = {missing or extra}")
    return [values[index] for index in indices]


def read_codes(path):
    codes = read_series(path, "code_", 1)
    for period, code in enumerate(codes, start=1):
        if code != int(code) or not 0 <= code < CODES:
            raise PlotError(f"{path}: code_{period} = {code:g} is no bank code")
    return [int(code) for code in codes]


def read_bank(path):
    """Q and capacitance in pF of codes 0 to 15."""
    q = read_series(path, "q", 0)
    cap_pf = read_series(path, "cap_pf_", 0)
    for name, values in (("q", q), ("cap_pf_", cap_pf)):
        if len(values) != CODES:
            raise PlotError(f"{path}: {len(values)} {name}N values, {CODES} codes expected")
    return np.array(q), np.array(cap_pf)


# ----------------------------------------------------------------------------
# Model table and limits
# ----------------------------------------------------------------------------

def read_model_table(path):
    """Columns of the model's sweep as arrays."""
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise PlotError(f"{path}: the first line is not a '# generated by' comment")
    table = csv.reader(line for line in lines[1:] if line.strip())
    header = next(table, None) or []
    missing = [name for name in MODEL_COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for row, fields in enumerate(table, start=1):
        if len(fields) != len(header):
            raise PlotError(f"{path} row {row}: {len(fields)} fields, {len(header)} expected")
        for name, text in zip(header, fields):
            columns[name].append(number(text, f"{path} row {row}, {name}"))
    if not columns["freq_mhz"]:
        raise PlotError(f"{path}: no rows")
    return {name: np.array(values) for name, values in columns.items()}


def model_curve(table, freq_mhz, side):
    """|G| and error_deg at one frequency, on the side of gamma's sign."""
    chosen = np.isclose(table["freq_mhz"], freq_mhz) & (np.sign(table["gamma"]) == side)
    magnitude = np.abs(table["gamma"][chosen])
    error = table["error_deg"][chosen]
    if len(magnitude) < 2:
        raise PlotError(f"model table has {len(magnitude)} rows at {freq_mhz} MHz, gamma {side:+.0f}")
    if len(np.unique(magnitude)) != len(magnitude):
        raise PlotError(f"model table repeats a gamma at {freq_mhz} MHz")
    order = np.argsort(magnitude)
    return magnitude[order], error[order]


def read_limits(path):
    """min and max of each [[spec]] row of a limits file."""
    try:
        data = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    return {spec["name"]: (spec.get("min"), spec.get("max")) for spec in data.get("spec", []) if "name" in spec}


def limit(limits, row, side):
    value = limits.get(row, (None, None))[0 if side == "min" else 1]
    if not isinstance(value, (int, float)):
        raise PlotError(f"limits have no {side} for {row}")
    return float(value)


# ============================================================================
# Plots
# ============================================================================

def figure_and_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def core_netlist(signoff, bench, folder, netlist):
    """The kind of core a run simulated, from the cells that signoff gave it.

    signoff's own column says "schematic" whenever any cell of a run lacks a
    layout (the kit buffer here), so the core's extraction is read from the
    run's cells.spice, where signoff heads an extracted cell with a comment.
    """
    path = signoff / "spec" / bench / folder / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None
    if ".subckt wigmat_core " not in text:
        raise PlotError(f"{path} holds no wigmat_core")
    return "layout" if "* wigmat_core, extracted" in text else netlist


def netlist_words(netlists):
    kinds = set(netlists)
    if len(kinds) != 1 or not kinds <= NETLISTS.keys():
        raise PlotError(f"transistor points come from netlists {sorted(kinds)}, not one known kind")
    return NETLISTS[kinds.pop()]


def zc_error(signoff, model, limits_path):
    values_path = signoff / "spec" / "values.csv"
    records = read_values(values_path)
    table = read_model_table(model)
    limits = read_limits(limits_path)
    low, high = limit(limits, "zc_corners", "min"), limit(limits, "zc_corners", "max")

    # model curves
    curves = {(freq, side): model_curve(table, freq, side) for freq in FREQS_MHZ for side in (1, -1)}

    # transistor points
    points, netlists = [], []
    for freq in MEASURED_MHZ:
        for magnitude in MEASURED_G:
            for side in (1, -1):
                gamma = side * magnitude
                error, netlist = pick_one(records, "zc_corners", TYPICAL, freq=freq * 1e6, gamma=gamma)
                folder = f"{TYPICAL}_freq_{freq * 1e6:.1f}_gamma_{gamma}"
                points.append((freq, side, magnitude, error))
                netlists.append(core_netlist(signoff, "zc", folder, netlist))
    measured = f"transistors, {netlist_words(netlists)}, {TYPICAL}"

    figure, axes = figure_and_axes()
    for (freq, side), (magnitude, error) in curves.items():
        axes.plot(magnitude, error, color=COLOUR[freq], linestyle="-" if side > 0 else "--", linewidth=1.4)
    # Equal points at the two frequencies would hide each other, so the later ones are drawn smaller.
    for freq, side, magnitude, error in points:
        axes.plot(magnitude, error, "o", markersize=9 if freq == MEASURED_MHZ[0] else 5.5, color=COLOUR[freq],
                  markerfacecolor=COLOUR[freq] if side > 0 else "white", markeredgewidth=1.4)
    for value in (low, high):
        axes.axhline(value, color=LIMIT, linewidth=1.2, linestyle="-.")

    # extent
    largest = max([abs(low), abs(high)] + [abs(error) for *_, error in points]
                  + [float(np.max(np.abs(error))) for _, error in curves.values()])
    axes.set_ylim(-1.15 * largest, 1.15 * largest)
    axes.set_xlim(0.08, 0.62)
    axes.set_xticks(np.arange(0.1, 0.61, 0.1))
    axes.yaxis.set_major_locator(matplotlib.ticker.MultipleLocator(2))

    # legend
    limit_text = f"limit ±{high:g} deg" if low == -high else f"limits {low:g} and {high:g} deg"
    handles = [Line2D([], [], color=COLOUR[freq], linewidth=2, label=f"{freq} MHz") for freq in FREQS_MHZ]
    handles += [Line2D([], [], color="0.2", linestyle="-", label="model, G > 0"),
                Line2D([], [], color="0.2", linestyle="--", label="model, G < 0"),
                Line2D([], [], color="0.2", marker="o", linestyle="", label=f"{measured}, G > 0"),
                Line2D([], [], color="0.2", marker="o", linestyle="", markerfacecolor="white",
                       label=f"{measured}, G < 0"),
                Line2D([], [], color=LIMIT, linestyle="-.", label=limit_text)]
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0), borderaxespad=0)

    axes.set_title("Zero-crossing error at resistive loads", fontsize=10)
    axes.set_xlabel("|G| of the load")
    axes.set_ylabel("Zero-crossing error (deg)")
    figure.tight_layout()
    return figure, [values_path, model, limits_path]


def loop_codes(signoff, model, limits_path):
    spec = signoff / "spec"
    paths = {850: spec / "loop_band" / f"{TYPICAL}_freq_{850e6:.1f}" / "post.log",
             900: spec / "loop" / TYPICAL / "post.log",
             950: spec / "loop_band" / f"{TYPICAL}_freq_{950e6:.1f}" / "post.log"}
    codes = {freq: read_codes(path) for freq, path in paths.items()}

    # Wider lines go under narrower ones, so that equal codes at two frequencies stay visible.
    figure, axes = figure_and_axes()
    for width, freq in zip((4.5, 2.8, 1.3), FREQS_MHZ):
        periods = np.arange(0.5, len(codes[freq]) + 1)
        axes.stairs(codes[freq], periods, color=COLOUR[freq], linewidth=width, baseline=None,
                    label=f"{freq} MHz")

    longest = max(len(values) for values in codes.values())
    highest = max(max(values) for values in codes.values())
    axes.set_xlim(0.5, longest + 0.5)
    axes.set_ylim(-0.5, highest + 1.5)
    axes.yaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.legend(fontsize=8, loc="lower right")

    axes.set_title(f"Loop settling from code 0, {TYPICAL}, load {LOOP_LOAD}", fontsize=10)
    axes.set_xlabel("EN period")
    axes.set_ylabel("Bank code")
    figure.tight_layout()
    return figure, [paths[freq] for freq in FREQS_MHZ]


def bank(signoff, model, limits_path):
    folder = signoff / "spec" / "bank"
    q_min = limit(read_limits(limits_path), "bank_q", "min")
    corners = sorted(path.name for path in folder.glob("*") if path.is_dir() and path.name != TYPICAL)
    q, cap_pf = read_bank(folder / TYPICAL / "post.log")
    others = {corner: read_bank(folder / corner / "post.log")[0] for corner in corners}

    figure, axes = figure_and_axes()
    codes = np.arange(CODES)
    shades = plt.cm.Greys(np.linspace(0.45, 0.8, max(len(corners), 1)))
    dashes = [(0, (1, 1.5)), (0, (5, 2)), "-", (0, (5, 1.5, 1, 1.5))]
    for index, corner in enumerate(corners):
        axes.plot(codes, others[corner], color=shades[index], linestyle=dashes[index % len(dashes)],
                  linewidth=1.0, label=f"Q, {corner}")
    axes.plot(codes, q, "o-", color="tab:blue", markersize=4, linewidth=1.8, label=f"Q, {TYPICAL}")
    axes.axhline(q_min, color=LIMIT, linewidth=1.2, linestyle="-.", label=f"limit, Q at least {q_min:g}")
    axes.set_ylim(0, 1.15 * max([q_min, q.max()] + [values.max() for values in others.values()]))

    capacitance = axes.twinx()
    capacitance.plot(codes, cap_pf, "s--", color="tab:orange", markersize=4, linewidth=1.4,
                     label=f"capacitance, {TYPICAL}")
    capacitance.set_ylim(0, 1.15 * cap_pf.max())

    lines = axes.get_legend_handles_labels()
    more = capacitance.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], fontsize=7, loc="lower left", ncol=2)

    axes.set_xticks(codes)
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_title(f"Series bank Q and capacitance, {BANK_SIGNAL}", fontsize=10)
    axes.set_xlabel("Bank code")
    axes.set_ylabel("Q")
    capacitance.set_ylabel("Capacitance (pF)")
    figure.tight_layout()
    return figure, [folder / corner / "post.log" for corner in [TYPICAL] + corners] + [limits_path]


PLOTS = {"zc_error.png": zc_error, "loop_codes.png": loop_codes, "bank.png": bank}


# ============================================================================
# Output
# ============================================================================

def save(figure, target, sources):
    comment = f"Generated by tools/datasheet_plots.py from {', '.join(map(str, sources))}; do not edit."

    # Write beside the target and rename, so that a failed save leaves no partial PNG.
    part = target.with_name(target.name + ".part")
    try:
        figure.savefig(part, format="png", dpi=DPI, metadata={"Comment": comment})
        os.replace(part, target)
    finally:
        plt.close(figure)
        part.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="datasheet_plots.py", description="Datasheet curves as PNGs.")
    parser.add_argument("--signoff", type=Path, default=Path("build/signoff/wigmat"), help="sign-off output folder")
    parser.add_argument("--model", type=Path, default=Path("doc/model_error.csv"), help="table of model sweep")
    parser.add_argument("--limits", type=Path, default=Path("signoff/wigmat.limits.toml"), help="limits file")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="folder for the PNGs")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    failed = []
    for name, draw in PLOTS.items():
        target = args.out / name
        try:
            figure, sources = draw(args.signoff, args.model, args.limits)
            save(figure, target, sources)
        except PlotError as error:
            # A stale PNG from an earlier run would pass for this one, so it goes too.
            target.unlink(missing_ok=True)
            print(f"error: {name}: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"error: {len(failed)} of {len(PLOTS)} plots not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
