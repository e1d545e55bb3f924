#!/usr/bin/env python3
# ============================================================================
# mismatch_blocks.py: zc mismatch with one block varying at a time
# ============================================================================
"""Write netlists in which only one block's devices carry mismatch.

The kit's models divide every mismatch term by sqrt(... * mult) and use
mult nowhere else, so a device with a huge mult keeps its size and loses
its mismatch. Each variant folder gets every netlist of build/netlist with
mult=1e12 on every device outside the chosen block, and a configuration that
runs the zc bench with 20 samples at the corner of the worst zc_mismatch
figure.
"""

import re
import sys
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


def freeze(text):
    """Every device of a netlist without mismatch; MIM lines carry no mult."""
    lines = []
    for line in FROZEN.sub("mult=1e12", text).splitlines():
        if "sky130_fd_pr__cap_mim_m3_1" in line and "mult=" not in line:
            line += " mult=1e12"
        lines.append(line)
    return "\n".join(lines) + "\n"

CONFIG = """\
kind = "models"
kit  = "sky130"

[models]
no_liberty = "scratch run of the zc bench"

[spice]
options = "klu"

[library]
cells     = {cells}
schematic = "{folder}/{{cell}}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27
params  = {{vddd = 1.80}}

[[bench]]
name = "zc"
deck = "{folder}/zc.sp"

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


def main(freq, gamma):
    root = Path("build/mismatch")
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
        (folder / "zc.toml").write_text(CONFIG.format(cells=str(CELLS).replace("'", '"'),
                                                      folder=folder, freq=freq, gamma=gamma))
        print(folder / "zc.toml")
    return 0


if __name__ == "__main__":
    sys.exit(main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("850e6", "-0.2"))))
