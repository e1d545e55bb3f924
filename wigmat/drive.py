# ============================================================================
# drive.py: Gilbert null against its drive, from the drive bench
# ============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

AMPLITUDES = (0.45, 0.35, 0.30, 0.25, 0.20, 0.15)
REFERENCE = (3.1, 0.40)
CELLS = ("both", "aq", "bq")
DRIFT_LIMIT_DEG = 0.05
REFERENCE_AGREE_DEG = 0.02
WITHIN_DEG = 1.0

DRIVE_FIELDS = ("cell", "rsrc", "sharp", "amp", "null_deg", "drift_deg", "vb_pk", "rise_ps", "h3_ratio")
WAVE_FIELDS = ("side", "freq", "gamma", "vpk", "rise_ps", "h3_ratio")


class DriveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Half-cell netlists
# ----------------------------------------------------------------------------

def halves(netlist, folder):
    """Write the Gilbert netlist twice, each with one tail's gate on VSS.

    The A-quad half runs on tail M2, so its copy turns off M3, and the other
    way round. The subcircuit keeps its name, so a configuration can swap
    either copy in for the cell.
    """
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise DriveError(f"cannot read {netlist}: {error.strerror}")
    written = []
    for name, tail in (("aq", "XM3"), ("bq", "XM2")):
        copy, count = re.subn(rf"(?im)^({tail}\s+\S+\s+)IBIAS(\s)", r"\1VSS\2", text)
        if count != 1:
            raise DriveError(f"{netlist}: expected one {tail} gated by IBIAS, found {count}")
        path = Path(folder) / f"wigmat_gilbert_{name}.spice"
        path.write_text(copy)
        written.append(path)
    return written


# ----------------------------------------------------------------------------
# Reading the logs
# ----------------------------------------------------------------------------

def parse_line(line, prefix, fields):
    """Fields of one 'prefix key value ...' line, in a fixed order."""
    words = line.split()
    if len(words) != 1 + 2 * len(fields) or words[0] != prefix or tuple(words[1::2]) != fields:
        raise DriveError(f"garbled line: {line.strip()[:100]}")
    record = {}
    for key, word in zip(fields, words[2::2]):
        if key in ("cell", "side"):
            record[key] = word
            continue
        try:
            record[key] = float(word)
        except ValueError:
            raise DriveError(f"{key} is not a number: {line.strip()[:100]}")
        if not math.isfinite(record[key]):
            raise DriveError(f"{key} is not finite: {line.strip()[:100]}")
    return record


def log_lines(path, prefix, fields):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise DriveError(f"cannot read {path}: {error.strerror}")
    records = [parse_line(line, prefix, fields) for line in text.splitlines() if line.split()[:1] == [prefix]]
    if not records:
        raise DriveError(f"{path} holds no {prefix} line")
    return records


def read_run(path):
    """One run of the drive bench: its reference null and its null at each of its amplitudes."""
    records = log_lines(path, "drive", DRIVE_FIELDS)
    first, rest = records[0], records[1:]
    if (first["sharp"], first["amp"]) != REFERENCE:
        raise DriveError(f"{path}: the first line is not the reference segment")
    amplitudes = [record["amp"] for record in rest]
    if not amplitudes or len(set(amplitudes)) != len(amplitudes) or not set(amplitudes) <= set(AMPLITUDES):
        raise DriveError(f"{path}: amplitudes {amplitudes}, expected some of {list(AMPLITUDES)} once each")
    for key, group in (("cell", records), ("rsrc", records), ("sharp", rest)):
        if len({record[key] for record in group}) != 1:
            raise DriveError(f"{path}: the lines disagree on {key}")
    if first["cell"] not in CELLS:
        raise DriveError(f"{path}: cell {first['cell']}, so the tails did not run as a known netlist")
    for record in records:
        if record["drift_deg"] > DRIFT_LIMIT_DEG:
            raise DriveError(f"{path}: null at {record['amp']} V moved {record['drift_deg']} deg between its last two 20 ns windows")
    return {"cell": first["cell"], "rsrc": first["rsrc"], "sharp": rest[0]["sharp"], "reference": first,
            "points": {record["amp"]: record for record in rest}}


def logs_under(folders):
    logs = []
    for folder in folders:
        found = sorted(Path(folder).rglob("run.log"))
        if not found:
            raise DriveError(f"no run.log under {folder}")
        logs += found
    return logs


def read_corner(folders):
    """Every drive under the folders of one corner's signoff sim, by source, shape and cell.

    The amplitudes of one drive may come from several runs, whose reference
    segments must then agree.
    """
    runs = {}
    for log in logs_under(folders):
        run = read_run(log)
        key = (run["rsrc"], run["sharp"], run["cell"])
        if key not in runs:
            runs[key] = run
            continue
        known = runs[key]
        if twice := sorted(set(known["points"]) & set(run["points"])):
            raise DriveError(f"{log}: a second run of source {key[0]:g}, shape {key[1]:g}, cell {key[2]} at {twice}")
        if abs(known["reference"]["null_deg"] - run["reference"]["null_deg"]) > REFERENCE_AGREE_DEG:
            raise DriveError(f"{log}: reference null {run['reference']['null_deg']} deg, "
                             f"another run of the same drive gave {known['reference']['null_deg']} deg")
        known["points"] |= run["points"]
    for (rsrc, sharp, cell), run in runs.items():
        if missing := sorted(set(AMPLITUDES) - set(run["points"]), reverse=True):
            raise DriveError(f"source {rsrc:g}, shape {sharp:g}, cell {cell}: no null at {missing} V")
    drives = {(rsrc, sharp) for rsrc, sharp, _ in runs}
    if missing := [(rsrc, sharp, cell) for rsrc, sharp in drives for cell in CELLS if (rsrc, sharp, cell) not in runs]:
        raise DriveError("no run of " + ", ".join(f"{r:g} ohm shape {s:g} cell {c}" for r, s, c in missing))
    return runs


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def movement(run):
    """Largest minus smallest null over the amplitudes."""
    nulls = [point["null_deg"] for point in run["points"].values()]
    return max(nulls) - min(nulls)


def needed_amplitude(run, within=WITHIN_DEG):
    """Least amplitude from which every larger one holds the null within a band of the reference.

    None where even the largest amplitude is outside.
    """
    reference = run["reference"]["null_deg"]
    needed = None
    for amp in sorted(run["points"], reverse=True):
        if abs(run["points"][amp]["null_deg"] - reference) > within:
            break
        needed = amp
    return needed


def closest(runs, vpk, h3_ratio, rsrc):
    """Entry of the drive table nearest a waveform at the cell's pins.

    The shape is the one whose third harmonic is nearer, then the amplitude
    whose pin swing is nearer, among the runs of the given source.
    """
    shapes = {}
    for (run_rsrc, sharp, cell), run in runs.items():
        if cell == "both" and run_rsrc == rsrc:
            shapes[sharp] = run
    if not shapes:
        raise DriveError(f"no run of source {rsrc:g} ohm")

    def shape_distance(sharp):
        points = shapes[sharp]["points"].values()
        return min(abs(point["h3_ratio"] - h3_ratio) for point in points)

    sharp = min(sorted(shapes), key=shape_distance)
    points = shapes[sharp]["points"]
    amp = min(sorted(points), key=lambda key: abs(points[key]["vb_pk"] - vpk))
    return rsrc, sharp, amp, points[amp]


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def labelled(pairs):
    """Folders by corner, from CORNER=FOLDER arguments; a corner may hold several."""
    found = {}
    for pair in pairs:
        corner, separator, folder = pair.partition("=")
        if not separator or not corner or not folder:
            raise DriveError(f"expected CORNER=FOLDER, got {pair!r}")
        found.setdefault(corner, []).append(folder)
    return found


def drive_table(corners):
    names = list(corners)
    grids = {name: sorted({(rsrc, sharp) for rsrc, sharp, _ in runs}, key=lambda key: (-key[0], -key[1]))
             for name, runs in corners.items()}
    if any(grid != grids[names[0]] for grid in grids.values()):
        raise DriveError("the corners hold different sources or shapes")
    header = ["Source ohm", "Shape", "B V"] + [f"{name} {cell}" for name in names for cell in CELLS]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for rsrc, sharp in grids[names[0]]:
        rows = [("0.40 ref", lambda run: run["reference"])] if sharp == REFERENCE[0] else []
        rows += [(f"{amp:.2f}", lambda run, amp=amp: run["points"][amp]) for amp in AMPLITUDES]
        for label, pick in rows:
            cells = [f"{pick(corners[name][rsrc, sharp, cell])['null_deg']:+.2f}" for name in names for cell in CELLS]
            lines.append(f"| {rsrc:g} | {sharp:g} | {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def summary_table(corners):
    lines = ["| Corner | Source ohm | Shape | Movement deg | A-quad movement deg | B-quad movement deg "
             "| Within 1 deg from V | Pin swing at 0.15 V | Pin swing at 0.45 V |",
             "|---" * 9 + "|"]
    for name, runs in corners.items():
        for rsrc, sharp in sorted({key[:2] for key in runs}, key=lambda key: (-key[0], -key[1])):
            both = runs[rsrc, sharp, "both"]
            needed = needed_amplitude(both)
            lines.append(f"| {name} | {rsrc:g} | {sharp:g} | {movement(both):.2f} | {movement(runs[rsrc, sharp, 'aq']):.2f} | "
                         f"{movement(runs[rsrc, sharp, 'bq']):.2f} | "
                         + (f"{needed:.2f}" if needed is not None else "above 0.45")
                         + f" | {both['points'][0.15]['vb_pk']:.3f} | {both['points'][0.45]['vb_pk']:.3f} |")
    return "\n".join(lines)


def wave_table(corners, waves, rsrc):
    lines = ["| Corner | Limiter | MHz | \\|G\\| | Peak V | Rise ps | H3/H1 | Closest entry | Entry peak V | Entry H3/H1 |",
             "|---" * 10 + "|"]
    for name, records in waves.items():
        if name not in corners:
            raise DriveError(f"waveforms at {name}, but no drive table there")
        for record in records:
            _, sharp, amp, point = closest(corners[name], record["vpk"], record["h3_ratio"], rsrc)
            side = {"i": "incident", "r": "reflected"}.get(record["side"])
            if side is None:
                raise DriveError(f"unknown limiter side {record['side']!r}")
            lines.append(f"| {name} | {side} | {record['freq'] / 1e6:g} | {record['gamma']:g} | {record['vpk']:.3f} | "
                         f"{record['rise_ps']:.0f} | {record['h3_ratio']:.3f} | {rsrc:g} ohm, shape {sharp:g}, {amp:.2f} V | "
                         f"{point['vb_pk']:.3f} | {point['h3_ratio']:.3f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.drive")
    commands = parser.add_subparsers(dest="command", required=True)
    split = commands.add_parser("halves", help="write the two half-cell netlists")
    split.add_argument("netlist")
    split.add_argument("folder")
    table = commands.add_parser("table", help="drive table from runs of gilbert_drive")
    table.add_argument("runs", nargs="+", metavar="CORNER=FOLDER")
    table.add_argument("--waves", nargs="*", default=[], metavar="CORNER=FOLDER")
    table.add_argument("--rsrc", type=float, default=1290, help="source of the limiter as built, ohm")
    args = parser.parse_args(argv)
    try:
        if args.command == "halves":
            for path in halves(args.netlist, args.folder):
                print(path)
            return 0
        corners = {name: read_corner(folders) for name, folders in labelled(args.runs).items()}
        print(drive_table(corners))
        print()
        print(summary_table(corners))
        if args.waves:
            waves = {}
            for name, folders in labelled(args.waves).items():
                waves[name] = [record for log in logs_under(folders) for record in log_lines(log, "wave", WAVE_FIELDS)]
            print()
            print(wave_table(corners, waves, args.rsrc))
    except DriveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
