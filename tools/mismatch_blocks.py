#!/usr/bin/env python3
# ============================================================================
# mismatch_blocks.py: zc mismatch with one block or device group varying
# ============================================================================
"""Write netlists in which only one block or device group carries mismatch.

The kit's models divide every mismatch term by sqrt(... * mult) and use
mult nowhere else, so a device with a huge mult keeps its size and loses
its mismatch. In the schematic mode each variant folder gets every netlist
of build/netlist with mult=1e12 on every device outside the chosen block.
With --extracted each variant gets the core's extraction with mult=1e12 on
every device outside one device group. Every folder gets a configuration
that runs the zc bench with 20 samples at the chosen corner and condition.

An extracted device is placed by matching it to its device in the core's
LVS schematic: its block follows from the instance prefix of its nets, and
its role in the block from the block's own net names. Resistors that Magic
splits into segments are matched as one chain, and a device shorted across
one net goes with the other devices of its kind on that net. A device that
matches nothing, or whose matches fall in more than one group, stops the run.
A few parts of a group get variants of their own as well (DETAILS).
"""

import argparse
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

BLOCKS = {
    "latch":   ["wigmat_latch"],
    "gilbert": ["wigmat_gilbert"],
    "limiter": ["wigmat_limiter"],
    "split":   ["wigmat_split"],
    "bias":    ["wigmat_bias", "wigmat_core"],
}
CELLS = ["wigmat_split", "wigmat_limiter", "wigmat_gilbert", "wigmat_latch", "wigmat_bias", "wigmat_bank"]
FROZEN = re.compile(r"\bmult=1\b")

GROUPS = {
    "limiter_pairs": "input pairs of the three stages, both limiters",
    "limiter_loads": "load resistors, both limiters",
    "limiter_tails": "tails and their mirror diode, both limiters",
    "limiter_bias":  "gate resistors, coupling and decoupling capacitors, both limiters",
    "bias":          "bias cell: mirrors, resistors, start-up and READY",
    "gilbert_a":     "Gilbert half-cell A: quad on A, lower pair on B, TAILA",
    "gilbert_b":     "Gilbert half-cell B: quad on B, lower pair on A, TAILB",
    "gilbert_load":  "Gilbert loads and filter",
    "gilbert_bias":  "Gilbert mirror diode, gate resistors and coupling capacitors",
    "latch":         "StrongARM latch, SR latch and DEC driver",
    "split":         "terminations and RC-CR split",
    "decoupling":    "VDDA decoupling of the core",
}
ALL = "all"

# Parts of a group, run alone to find the devices to resize
DETAILS = {
    "limiter_diodes": ("limiter_tails", "mirror diodes of the limiter tails",
                       lambda part: part.kind == "mos" and part.local[0] == part.local[1]),
    "bias_outputs":   ("bias", "bias cell mirror outputs IB1, IB2 and IB3",
                       lambda part: part.kind == "mos" and part.local[0] in ("IB1", "IB2", "IB3")),
}

SCHEMATIC = "build/netlist/wigmat_core_lvs.spice"
EXTRACTED = "build/extracted/wigmat_core_merged.spice"
LIMITS    = "signoff/wigmat.limits.toml"


class GroupingError(Exception):
    pass


def freeze(text):
    """Every device of a netlist without mismatch; MIM lines carry no mult."""
    lines = []
    for line in FROZEN.sub("mult=1e12", text).splitlines():
        if "sky130_fd_pr__cap_mim_m3_1" in line and "mult=" not in line:
            line += " mult=1e12"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

@dataclass
class Device:
    name: str
    model: str
    nets: list
    width: float
    length: float
    cell: str = ""
    local: tuple = ()
    line: int = 0
    group: str = ""

    @property
    def kind(self):
        if "fet_" in self.model:
            return "mos"
        if "__res_" in self.model:
            return "res"
        if "__cap_mim" in self.model:
            return "cap"
        raise GroupingError(f"{self.name}: {self.model} is no MOS, resistor or MIM capacitor")

    def ends(self):
        """The terminals that carry signal: a resistor's body is left out."""
        return self.nets[:2] if self.kind == "res" else self.nets


def logical_lines(text):
    lines = []
    for place, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise GroupingError(f"line {place}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((place, line))
    return lines


def number(text, what):
    try:
        return float(text.strip("'\""))
    except ValueError:
        raise GroupingError(f"{what} is not a number: {text}") from None


def size(line, key, what):
    found = re.search(rf"(?i)(?<!\S){key}=(\S+)", line)
    return number(found.group(1), what) if found else 0.0


def device(line, where, known=()):
    """A kit device or an instance line; None for a line that is neither."""
    tokens = line.split()
    model = next((index for index, token in enumerate(tokens[1:], 1)
                  if token.startswith("sky130_fd_pr__") or token.lower() in known), None)
    if model is None or tokens[0][0] not in "Xx":
        return None
    return Device(tokens[0], tokens[model], tokens[1:model], size(line, "w", f"{where}: w"), size(line, "l", f"{where}: l"))


# ----------------------------------------------------------------------------
# The core's schematic, flat, with each device's own cell and nets
# ----------------------------------------------------------------------------

def schematic_devices(text, top="wigmat_core"):
    cells, current = {}, None
    for place, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            cells[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            cells[current][1].append((place, line))
    if top not in cells:
        raise GroupingError(f"the schematic holds no .subckt {top}")

    found = []

    # x1/n is x1_n in the extraction
    def flatten(name, nets, path):
        ports, lines = cells[name]
        mapping = {port.lower(): net for port, net in zip(ports, nets)}
        prefix = "".join(f"{step.lower()}_" for step in path)
        for place, line in lines:
            part = device(line, f"schematic line {place}", cells)
            if part is None:
                raise GroupingError(f"schematic line {place} is no device or instance: {line[:60]}")
            flat = [mapping.get(net.lower(), f"{prefix}{net.lower()}") for net in part.nets]
            if part.model.lower() in cells:
                flatten(part.model.lower(), flat, (*path, part.name))
                continue
            part.cell, part.local = name, tuple(net.upper() for net in part.nets)
            part.name, part.nets = ".".join((*path, part.name)), flat
            found.append(part)

    flatten(top, [port.lower() for port in cells[top][0]], ())
    return found


# ----------------------------------------------------------------------------
# Roles: a schematic device's group, from its cell and its own nets
# ----------------------------------------------------------------------------

def group_of(part):
    nets, kind = part.local, part.kind
    if part.cell == "wigmat_limiter":
        if kind == "mos":
            return "limiter_tails" if nets[1] == "IBIAS" else "limiter_pairs"
        return "limiter_loads" if kind == "res" and "VDDA" in nets else "limiter_bias"
    if part.cell == "wigmat_gilbert":
        if kind == "mos":
            if nets[0] == nets[1]:
                return "gilbert_bias"
            if {"TAILA", "SAP", "SAN"} & set(nets):
                return "gilbert_a"
            if {"TAILB", "SBP", "SBN"} & set(nets):
                return "gilbert_b"
            raise GroupingError(f"{part.name}: a Gilbert MOS on neither half-cell")
        return "gilbert_load" if {"XP", "XN", "OUTP", "OUTN"} & set(nets) else "gilbert_bias"
    if part.cell in ("wigmat_bias", "wigmat_latch", "wigmat_split"):
        return part.cell.removeprefix("wigmat_")
    if part.cell == "wigmat_core" and set(nets) <= {"VDDA", "VSS", "DEC_MID"}:
        return "decoupling"
    raise GroupingError(f"{part.name}: no group for a {kind} of {part.cell} on {' '.join(nets)}")


# ----------------------------------------------------------------------------
# The extraction, matched to the schematic
# ----------------------------------------------------------------------------

def read_extraction(text):
    """The extraction's lines, and its devices with their line index."""
    lines, parts, inside = text.splitlines(), [], False
    for index, raw in enumerate(lines):
        line = raw.strip()
        words = line.split()
        if not line or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and re.fullmatch(r"[CcRr]\S*\s+\S+\s+\S+\s+[-+]?[\d.]+(?:[eE][-+]?\d+)?[a-zA-Z]*", line):
            continue
        elif inside and (part := device(line, where := f"extraction line {index + 1}")) \
                and re.fullmatch(r"(?:\s+\w+=[-+\d.eE]+)*", line.split(part.model, 1)[1]):
            count = {"mos": 4, "res": 3, "cap": 2}[part.kind]
            if len(part.nets) != count:
                raise GroupingError(f"{where}: {part.name} has {len(part.nets)} nets, not {count}")
            part.nets, part.line = [net.lower() for net in part.nets], index + 1
            parts.append(part)
        else:
            raise GroupingError(f"extraction line {index + 1} can't be read: {line[:60]}")
    if not parts:
        raise GroupingError("the extraction holds no device")
    names = [part.name for part in parts]
    if len(set(names)) != len(names):
        raise GroupingError(f"the extraction names {len(names) - len(set(names))} devices twice")
    return lines, parts


def res_width(model):
    found = re.search(r"_(\d+)p(\d+)$", model)
    return float(f"{found.group(1)}.{found.group(2)}") if found else None


def chains(parts, named):
    """Resistor segments joined through nets that the schematic does not name, each as one resistor."""
    ends = defaultdict(list)
    for part in parts:
        for net in part.ends():
            ends[net].append(part)
    inner = {net for net, on in ends.items()
             if net not in named and len(on) == 2 and all(part.kind == "res" for part in on)}
    joined, seen = [], set()
    for part in parts:
        if id(part) in seen:
            continue
        members, todo = [], [part]
        while todo:
            segment = todo.pop()
            if id(segment) in seen:
                continue
            seen.add(id(segment))
            members.append(segment)
            if segment.kind == "res":
                todo += [other for net in segment.ends() if net in inner for other in ends[net]]
        outer = [net for segment in members for net in segment.ends() if net not in inner]
        joined.append((members, outer))
    return joined


def key(kind, model, nets, width):
    if kind == "mos":
        return (model.lower(), nets[1], frozenset((nets[0], nets[2])), nets[3])
    if kind == "res":
        return ("res", re.sub(r"_\d+p\d+$", "", model.lower()), round(width, 2), frozenset(nets[:2]))
    return ("cap", frozenset(nets))


def close(a, b, tolerance=0.02):
    return abs(a - b) <= tolerance * max(abs(a), abs(b), 1e-9)


def assign(extracted, schematic):
    """Each extracted device's group, and how it was placed, by device name."""
    named = {net for part in schematic for net in part.nets}
    index = defaultdict(list)
    for part in schematic:
        part.group = group_of(part)
        index[key(part.kind, part.model, part.nets, part.width)].append(part)

    placed, unplaced = {}, []
    for members, outer in chains(extracted, named):
        first = members[0]
        models = {segment.model for segment in members}
        if len(models) > 1 or len(outer) != len(first.ends()):
            unplaced.append(f"{' '.join(segment.name for segment in members)}: resistor chain with ends {' '.join(outer)}")
            continue
        width = res_width(first.model) or first.width if first.kind == "res" else first.width
        length = sum(segment.length for segment in members)
        nets = outer + first.nets[len(first.ends()):]
        how = f"chain of {len(members)}, l={length:g}" if len(members) > 1 else ""

        candidates = index.get(key(first.kind, first.model, nets, width), [])
        if len(set(outer)) == 1:
            candidates = [part for part in schematic if part.kind == first.kind and outer[0] in part.ends()]
            how = "shorted across one net"
        groups = {part.group for part in candidates}
        if len(groups) > 1:
            candidates = [part for part in candidates
                          if close(part.length, length) and (first.kind == "res" or close(part.width, width))]
            groups = {part.group for part in candidates}
        if len(groups) != 1:
            which = f"in {' and '.join(sorted(groups))}" if groups else "matches no schematic device"
            unplaced.append(f"{first.name} {first.model} {' '.join(first.nets)}: {which}")
            continue
        group = groups.pop()
        match = ", ".join(sorted({part.name for part in candidates}))
        details = {name for name, (parent, _, chosen) in DETAILS.items()
                   if parent == group and all(chosen(part) for part in candidates)}
        for segment in members:
            placed[segment.name] = (group, match, how, details)
    if unplaced:
        raise GroupingError("devices in no group:\n  " + "\n  ".join(unplaced))
    return placed


def varies(found, group):
    return group == ALL or found[0] == group or group in found[3]


def freeze_extraction(lines, parts, placed, group):
    """The extraction with every device outside the group at mult=1e12."""
    lines = list(lines)
    for part in parts:
        if not varies(placed[part.name], group):
            line = re.sub(r"\s+mult=\S+", "", lines[part.line - 1])
            lines[part.line - 1] = f"{line} mult=1e12"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

CONFIG = """\
kind = "models"
kit  = "sky130"

[models]
no_liberty = "scratch run of the zc bench"

[spice]
options = "klu"

[library]
{library}
{corner}
[[bench]]
name = "zc"
deck = "{deck}"

[[spec]]
name      = "zc_mismatch"
figure    = "zc.error_deg"
min       = -8
max       = 8
unit      = "deg"
samples   = 20
statistic = "3sigma"
at        = {{freq = {freq}, gamma = {gamma}}}
"""

# The kit buffer on DEC is simulated as in the sign-off, with its layout's
# capacitance; its devices keep their mismatch in every variant.
EXTRACTED_LIBRARY = """\
cells     = ["wigmat_core"]
schematic = "{folder}/{{cell}}.spice"

[[cell]]
name       = "sky130_fd_sc_hd__buf_2"
schematic  = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
parasitics = "c"
"""


def corner_table(name, limits=LIMITS):
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text()).get("corner", [])}
    if name not in corners:
        raise GroupingError(f"{limits} has no corner {name}: {' '.join(corners)}")
    rows = []
    for field, value in corners[name].items():
        if isinstance(value, dict):
            value = "{" + ", ".join(f"{inner} = {item}" for inner, item in value.items()) + "}"
        elif isinstance(value, str):
            value = f'"{value}"'
        rows.append(f"{field:<7} = {value}")
    return "[[corner]]\n" + "\n".join(rows) + "\n"


def write_schematic(root, corner, freq, gamma):
    for name, varying in BLOCKS.items():
        folder = root / name
        folder.mkdir(parents=True, exist_ok=True)
        for netlist in Path("build/netlist").glob("*.spice"):
            text = netlist.read_text()
            if netlist.stem not in varying:
                text = freeze(text)
            (folder / netlist.name).write_text(text)
        deck = Path("benches/zc.sp").read_text()
        (folder / "zc.sp").write_text(deck.replace("$ROOT/build/netlist/", f"$ROOT/{folder}/"))
        library = f'cells     = {str(CELLS).replace(chr(39), chr(34))}\nschematic = "{folder}/{{cell}}.spice"\n'
        (folder / "zc.toml").write_text(CONFIG.format(library=library, corner=corner, deck=f"{folder}/zc.sp",
                                                      freq=freq, gamma=gamma))
        print(folder / "zc.toml")


def write_extracted(root, corner, freq, gamma, extraction, schematic):
    lines, parts = read_extraction(Path(extraction).read_text())
    placed = assign(parts, schematic_devices(Path(schematic).read_text()))

    root.mkdir(parents=True, exist_ok=True)
    rows = [f"{'device':<8} {'group':<14} {'schematic':<40} note"]
    for part in parts:
        group, match, how, details = placed[part.name]
        note = ", ".join(filter(None, [how, *sorted(details)]))
        rows.append(f"{part.name:<8} {group:<14} {match:<40} {note}".rstrip())
    (root / "groups.txt").write_text("\n".join(rows) + "\n")

    for group in [*GROUPS, *DETAILS, ALL]:
        folder = root / group
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "wigmat_core.spice").write_text(freeze_extraction(lines, parts, placed, group))
        (folder / "zc.toml").write_text(CONFIG.format(library=EXTRACTED_LIBRARY.format(folder=folder), corner=corner,
                                                      deck="benches/zc.sp", freq=freq, gamma=gamma))
        count = sum(varies(placed[part.name], group) for part in parts)
        print(f"{folder / 'zc.toml'}  {count} devices varying")


# ----------------------------------------------------------------------------
# Results: sigma of each group against the run with every group varying
# ----------------------------------------------------------------------------

ERROR = re.compile(r"(?m)^\s*error_deg\s*=(.*)$")
SAMPLES = 20


def samples(run, count=SAMPLES):
    """The zc errors of one signoff sim folder, one from each sample's log."""
    logs = sorted(Path(run).glob("spec/zc/*_sample_*/run.log"))
    if len(logs) != count:
        raise GroupingError(f"{run}: {len(logs)} sample logs, not {count}")
    values = []
    for log in logs:
        found = ERROR.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise GroupingError(f"{log}: {len(found)} error_deg lines, not one")
        value = number(found[0].strip(), f"{log}: error_deg")
        # the bench adds 100 deg for an undecided latch
        if abs(value) >= 50:
            raise GroupingError(f"{log}: undecided search, error_deg = {value:g}")
        values.append(value)
    return values


def statistics(values):
    mean = sum(values) / len(values)
    return mean, (sum((value - mean) ** 2 for value in values) / (len(values) - 1)) ** 0.5


def table(root, groups):
    whole = statistics(samples(Path(root) / ALL / "run"))[1]
    if whole == 0:
        raise GroupingError("every sample of the run with all groups varying gave the same error")
    rows = ["| Group | Sigma, deg | 3 sigma, deg | Mean, deg | Share of variance |",
            "|---|---|---|---|---|"]
    shares = 0.0
    for group in [*groups, ALL]:
        mean, sigma = statistics(samples(Path(root) / group / "run"))
        share = (sigma / whole) ** 2
        shares += share * (group in GROUPS)
        name = f"{group} (part of {DETAILS[group][0]})" if group in DETAILS else group
        # equal samples say only that the spread is under the search's step
        if sigma == 0:
            rows.append(f"| {name} | all {SAMPLES} samples equal | | {mean:+.2f} | |")
            continue
        rows.append(f"| {name} | {sigma:.2f} | {3 * sigma:.2f} | {mean:+.2f} | {100 * share:.1f} % |")
    rows.append(f"| sum of the groups | | | | {100 * shares:.1f} % |")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="zc mismatch with one block or device group varying")
    parser.add_argument("freq", nargs="?", default="850e6")
    parser.add_argument("gamma", nargs="?", default="-0.2")
    parser.add_argument("--corner", default="tt", help="a corner of the specification (default tt)")
    parser.add_argument("--out", help="folder for the variants (default build/mismatch)")
    parser.add_argument("--extracted", nargs="?", const=EXTRACTED,
                        help=f"vary device groups of this extraction (default {EXTRACTED})")
    parser.add_argument("--schematic", default=SCHEMATIC, help="the core's LVS schematic, for --extracted")
    parser.add_argument("--table", nargs="*", metavar="GROUP",
                        help="print sigma and share of the runs in OUT/GROUP/run (default every group, no part)")
    args = parser.parse_args(argv)
    try:
        if args.table is not None:
            if unknown := set(args.table) - set(GROUPS) - set(DETAILS):
                raise GroupingError(f"no group {' '.join(sorted(unknown))}")
            print(table(Path(args.out or "build/mismatch"), args.table or list(GROUPS)))
            return 0
        number(args.freq, "freq")
        number(args.gamma, "gamma")
        corner = corner_table(args.corner)
        root = Path(args.out or "build/mismatch")
        if args.extracted:
            write_extracted(root, corner, args.freq, args.gamma, args.extracted, args.schematic)
        else:
            write_schematic(root, corner, args.freq, args.gamma)
    except (OSError, GroupingError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
