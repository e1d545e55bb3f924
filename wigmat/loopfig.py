# ============================================================================
# loopfig.py: loop and tester figures from the decision tables
# ============================================================================

import numpy as np

from wigmat.waves import WaveError, column, crossings, phasor, sample

GAMMA_CYCLES = 20
TAIL_PERIODS = 8


def codes_at(table, times, high, net="code"):
    """Bank code held at each time, from four bit nets (CODE0 to CODE3 by default)."""
    time = column(table, "time")
    code = np.zeros(len(times), dtype=int)
    for bit in range(4):
        level = sample(time, column(table, f"v({net}{bit})"), times)
        if np.any((level > 0.2 * high) & (level < 0.8 * high)):
            raise WaveError(f"{net.upper()}{bit} sits between the rails at a reading")
        code += (level > 0.5 * high).astype(int) << bit
    return code


def decisions_at(table, times, high, name=None):
    """Latch decision just before each time (DEC high: inductive)."""
    time = column(table, "time")
    if name is None:
        name = "v(xtop.dec)" if "v(xtop.dec)" in table else "v(dec)"
    level = sample(time, column(table, name), times)
    if np.any((level > 0.2 * high) & (level < 0.8 * high)):
        raise WaveError(f"{name} sits between the rails at a decision")
    return (level > 0.5 * high).astype(int)


def decision_times(table, high):
    """Rising edges of EN, where the latch decides, with 30 ns of record after each."""
    time = column(table, "time")
    edges = crossings(time, column(table, "v(en)"), 0.5 * high, rising=True)
    edges = edges[edges + 30e-9 <= time[-1]]
    if len(edges) < 2:
        raise WaveError("fewer than two EN edges")
    return edges


def gamma_before(table, times, freq, cycles=GAMMA_CYCLES):
    """|G| from the coupler's waves over the last cycles before each time."""
    time = column(table, "time")
    forward = column(table, "v(wave_fwd)")
    reverse = column(table, "v(wave_rev)")
    result = []
    for stop in times:
        start = stop - cycles / freq
        incident = phasor(time, forward, freq, start, stop)
        if abs(incident) == 0:
            raise WaveError("no incident wave")
        result.append(abs(phasor(time, reverse, freq, start, stop)) / abs(incident))
    return np.array(result)


def settle_periods(codes, decisions, tail=TAIL_PERIODS):
    """EN periods until the code stays within one LSB of its final value.

    The final value is the mean of the codes that the last periods dither
    between, so a dither pair is its own band. A code that stays put counts
    as settled only at a rail that the decisions push against (code 0 with
    every decision inductive, code 15 with every one capacitive), because a
    working sign loop always moves otherwise. A loop still walking or stuck
    gives one period more than the run.
    """
    codes = list(codes)
    decisions = list(decisions)
    if len(codes) <= tail:
        raise WaveError("too few periods to judge settling")
    if len(decisions) != len(codes):
        raise WaveError(f"{len(decisions)} decisions for {len(codes)} codes")
    final = sorted(set(codes[-tail:]))
    if final[-1] - final[0] > 1:
        return len(codes) + 1
    if len(final) == 1:
        pushed = set(decisions[-tail:])
        if not ((final[0] == 0 and pushed == {1}) or (final[0] == 15 and pushed == {0})):
            return len(codes) + 1
    centre = (final[0] + final[-1]) / 2
    for period in range(len(codes)):
        if all(abs(code - centre) <= 1 for code in codes[period:]):
            return period + 1
    return len(codes) + 1


def dither(codes, gammas, tail=TAIL_PERIODS):
    """Dither codes of the last periods and the worst |G| among them."""
    codes = list(codes)[-tail:]
    gammas = list(gammas)[-tail:]
    return sorted(set(codes)), max(gammas)


def flips(decisions):
    """Number of changes of the decision between successive codes."""
    decisions = list(decisions)
    if len(decisions) < 2:
        raise WaveError("fewer than two decisions")
    return sum(1 for before, after in zip(decisions, decisions[1:]) if before != after)
