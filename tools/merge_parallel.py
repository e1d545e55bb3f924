#!/usr/bin/env python3
# ============================================================================
# merge_parallel.py: parallel device units of an extraction as one device
# ============================================================================
"""Merge the parallel units of every MOS in an extracted netlist.

The core is drawn from one-finger and few-finger units for its
common-centroid pairs, so Magic extracts four to five times as many MOS
instances as the schematic holds. Units that share drain, gate, source,
body, model and length become one instance with their widths, junction
areas and perimeters summed and nf set to the finger count, which is what
the kit's model takes for a multi-finger device. Devices and resistors whose
terminals are all one net (shorted dummies) are dropped. Capacitors and
every other line pass unchanged.
"""

import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)\s+(.*)$")
RES = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_\S+)\s+(.*)$")
SUMMED = ("w", "ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class NetlistError(Exception):
    pass


def parameters(text):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise NetlistError(f"parameter without a value: {item}")
        name, value = item.split("=", 1)
        number = NUMBER.match(value)
        if not number:
            raise NetlistError(f"parameter {name} is not a number: {value}")
        suffix = number.group(2).lower() if number.group(2) else None
        values[name.lower()] = float(number.group(1)) * SCALE[suffix]
    return values


def merge(lines):
    """Lines of a flat extracted subcircuit, with parallel MOS units merged."""
    groups = OrderedDict()
    out = []
    for line in lines:
        mos = MOS.match(line)
        if mos:
            name, drain, gate, source, body, model, rest = mos.groups()
            values = parameters(rest)
            for needed in ("w", "l"):
                if needed not in values:
                    raise NetlistError(f"{name} has no {needed}")
            if drain == gate == source == body:
                continue
            if source < drain:
                drain, source = source, drain
                values["ad"], values["as"] = values.get("as", 0.0), values.get("ad", 0.0)
                values["pd"], values["ps"] = values.get("ps", 0.0), values.get("pd", 0.0)
            key = (drain, gate, source, body, model, values["l"])
            if key not in groups:
                groups[key] = {"name": name, "nf": 0.0, **{field: 0.0 for field in SUMMED}}
                out.append(key)
            group = groups[key]
            group["nf"] += values.get("nf", 1.0)
            for field in SUMMED:
                group[field] += values.get(field, 0.0)
            continue
        res = RES.match(line)
        if res and res.group(2) == res.group(3) == res.group(4):
            continue
        out.append(line)
    text = []
    for item in out:
        if isinstance(item, tuple):
            drain, gate, source, body, model, length = item
            group = groups[item]
            text.append(f"{group['name']} {drain} {gate} {source} {body} {model} "
                        f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} "
                        f"ps={group['ps']:.6g} w={group['w']:.6g} l={length:g} nf={group['nf']:g}")
        else:
            text.append(item)
    return text


def main(argv):
    if len(argv) != 3:
        print("usage: merge_parallel.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
