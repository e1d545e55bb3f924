# ============================================================================
# loop.py: closed loop at typical on a chosen load and frequency
# ============================================================================

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

from wigmat.post import loop_figures
from wigmat.waves import WaveError, read_table

BAND = (850e6, 950e6)
DECK = Path("benches/loop.sp")
PARAMS = re.compile(r"^\.param freq=\S+ rload=\S+ xload=\S+$", re.MULTILINE)
NETLISTS = "signoff/wigmat.netlists.toml"
TT_SUPPLY = 1.8


class LoadError(ValueError):
    pass


def check(resistance, reactance, freq):
    if not all(math.isfinite(value) for value in (resistance, reactance, freq)):
        raise LoadError("resistance, reactance and frequency must be finite numbers")
    if not BAND[0] <= freq <= BAND[1]:
        raise LoadError(f"frequency {freq / 1e6:g} MHz lies outside the band of 850 to 950 MHz")
    if resistance <= 0:
        raise LoadError(f"load resistance {resistance:g} ohm must be positive")


def deck_for(text, resistance, reactance, freq):
    if len(PARAMS.findall(text)) != 1:
        raise LoadError(f"{DECK} has no single '.param freq= rload= xload=' line")
    return PARAMS.sub(f".param freq={freq:g} rload={resistance:g} xload={reactance:g}", text)


def configuration(deck):
    """The sign-off's netlists with the one loop bench on the given deck."""
    return (
        f'include = ["signoff/wigmat.limits.toml", "{NETLISTS}"]\n\n'
        "[[bench]]\n"
        'name    = "loop"\n'
        f'deck    = "{deck}"\n'
        "minutes = 20\n"
    )


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make loop", description="WIGMAT closed loop at typical")
    parser.add_argument("--resistance", type=float, default=63.0, help="antenna resistance, ohm")
    parser.add_argument("--reactance", type=float, default=83.0, help="antenna reactance, ohm")
    parser.add_argument("--freq", type=float, default=900e6, help="carrier, Hz")
    args = parser.parse_args(argv)
    try:
        check(args.resistance, args.reactance, args.freq)
        folder = Path("build/loop")
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "loop.sp"
        deck.write_text(deck_for(DECK.read_text(), args.resistance, args.reactance, args.freq))
        config = folder / "loop.toml"
        config.write_text(configuration(deck))
    except (LoadError, OSError) as error:
        print(f"make loop: {error}", file=sys.stderr)
        return 2

    print(f"loop at tt: {args.resistance:g}{args.reactance:+g}j ohm at {args.freq / 1e6:g} MHz")
    table_path = Path("build/signoff/loop.sim.loop/spec/loop/tt/loop.dat")
    table_path.unlink(missing_ok=True)

    # The rows that signoff prints belong to 63+j83 ohm at 900 MHz, so its
    # verdict is not used; the table is written only by a finished run.
    run = subprocess.run(["signoff", "sim", str(config), "loop", "--corner", "tt"], capture_output=True, text=True)
    if not table_path.exists():
        print(run.stdout + run.stderr, file=sys.stderr)
        print("make loop: the simulation failed", file=sys.stderr)
        return 1
    try:
        lines = loop_figures(read_table(table_path), args.freq, TT_SUPPLY)
    except WaveError as error:
        print(f"make loop: {error}", file=sys.stderr)
        return 1

    figures = dict(line.split(" = ") for line in lines)
    print("period  code  |G|")
    period = 1
    while f"code_{period}" in figures:
        print(f"{period:6d}  {figures[f'code_{period}']:>4}  {float(figures[f'gamma_{period}']):.3f}")
        period += 1
    print(f"dither codes {figures['dither_low']} and {figures['dither_high']}, "
          f"worst |G| {float(figures['dither_gamma']):.3f}, settled after {figures['settle_periods']} periods")
    return 0


if __name__ == "__main__":
    sys.exit(main())
