# ============================================================================
# post.py: figures of the loop, tester and bank benches from tables
# ============================================================================

import argparse
import os
import sys
from pathlib import Path

from wigmat import loopfig
from wigmat.bank import bank_figures
from wigmat.waves import WaveError, read_table


def loop_figures(table, freq, high, after=0.0):
    edges = loopfig.decision_times(table, high)
    edges = edges[edges > after]
    codes = loopfig.codes_at(table, edges - 1e-9, high)
    decisions = loopfig.decisions_at(table, edges + 20e-9, high)
    gammas = loopfig.gamma_before(table, edges - 1e-9, freq)
    settle = loopfig.settle_periods(codes, decisions)
    dither_codes, dither_gamma = loopfig.dither(codes, gammas)
    lines = [f"code_{period + 1} = {code}" for period, code in enumerate(codes)]
    lines += [f"dec_{period + 1} = {decision}" for period, decision in enumerate(decisions)]
    lines += [f"gamma_{period + 1} = {gamma:.4f}" for period, gamma in enumerate(gammas)]
    lines += [f"dither_low = {dither_codes[0]}", f"dither_high = {dither_codes[-1]}"]
    lines += [f"settle_periods = {settle}", f"dither_gamma = {dither_gamma:.4f}"]
    return lines


def tester_figures(table, high):
    edges = loopfig.decision_times(table, high)
    codes = list(loopfig.codes_at(table, edges - 1e-9, high))
    decisions = loopfig.decisions_at(table, edges + 20e-9, high, "v(dec_out)")

    # the sweep is the first run of codes 0 to 15, then the jumps to 0 and 15
    sweep = list(range(16))
    starts = [index for index in range(len(codes) - 15) if codes[index:index + 16] == sweep]
    if not starts:
        raise WaveError(f"codes at the decisions run {codes}, with no sweep from 0 to 15")
    first = starts[0]
    if codes[first + 16:first + 18] != [0, 15]:
        raise WaveError(f"codes after the sweep run {codes[first + 16:]}, not 0 then 15")
    swept = decisions[first:first + 16]
    lines = [f"dec_{code} = {decision}" for code, decision in zip(sweep, swept)]
    lines.append(f"flips = {loopfig.flips(swept)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m wigmat.post")
    parser.add_argument("bench", choices=["loop", "tester", "bank"])
    parser.add_argument("--freq", type=float, help="carrier in Hz; default: $SIGNOFF_FREQ")
    parser.add_argument("--table", help="default: BENCH.dat; a relative path is in $SIGNOFF_DIR")
    parser.add_argument("--vddd", type=float, help="default: $SIGNOFF_VDDD")
    parser.add_argument("--after", type=float, default=0.0, help="count decisions after this time (s)")
    parser.add_argument("--step", type=float, default=100e-9, help="bank: time each code is held (s)")
    parser.add_argument("--read-end", type=float, default=96e-9, help="bank: end of each reading after its step (s)")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = Path(folder, args.table or f"{args.bench}.dat")
    try:
        if args.vddd is None and "SIGNOFF_VDDD" not in os.environ:
            raise WaveError("no digital supply level: give --vddd or set SIGNOFF_VDDD")
        high = args.vddd if args.vddd is not None else float(os.environ["SIGNOFF_VDDD"])
        freq = args.freq
        if args.bench in ("loop", "bank") and freq is None:
            if "SIGNOFF_FREQ" not in os.environ:
                raise WaveError("no carrier frequency: give --freq or set SIGNOFF_FREQ")
            freq = float(os.environ["SIGNOFF_FREQ"])
        table = read_table(path)
        if args.bench == "loop":
            lines = loop_figures(table, freq, high, args.after)
        elif args.bench == "bank":
            lines = bank_figures(table, freq, high, args.step, args.read_end)
        else:
            lines = tester_figures(table, high)
    except WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
