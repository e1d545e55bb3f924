# ============================================================================
# bank.py: bank Q and capacitance from its pins' waves
# ============================================================================

import math

import numpy as np

from wigmat.waves import WaveError, column, phasor, sample

CODES = 16

# pin voltage and the current into the pin, as the bench saves them
PINS = (
    ("v(bank_a)", "vsense_a#branch", 1),
    ("v(bank_b)", "vsense_b#branch", -1),
    ("v(vddd)", "vsense_vddd#branch", 1),
    ("v(vss)", "vsense_vss#branch", -1),
)
BITS = ("v(b0)", "v(b1)", "v(b2)", "v(b3)")


def pin_power(table, freq, start, stop):
    """Complex power into the bank at freq, summed over its pins."""
    time = column(table, "time")
    power = 0
    for voltage, current, sign in PINS:
        volts = phasor(time, column(table, voltage), freq, start, stop)
        amps = sign * phasor(time, column(table, current), freq, start, stop)
        power += 0.5 * volts * np.conj(amps)
    return power


def q_of(power):
    """Reactive over real power; a bank that gives out power is no reading."""
    if power.real <= 0:
        raise WaveError(f"real power {power.real:.3g} W into the bank is not positive")
    return abs(power.imag) / power.real


def series_cap_pf(table, freq, start, stop):
    """Capacitance of the voltage across the bank over its through current."""
    time = column(table, "time")
    across = phasor(time, column(table, "v(bank_a)") - column(table, "v(bank_b)"), freq, start, stop)
    through = (phasor(time, column(table, "vsense_a#branch"), freq, start, stop)
               + phasor(time, column(table, "vsense_b#branch"), freq, start, stop)) / 2
    reactance = (across / through).imag
    if reactance >= 0:
        raise WaveError(f"the bank reads {reactance:.3g} ohm, not capacitive")
    return 1e12 / (2 * math.pi * freq * -reactance)


def code_at(table, at, high):
    time = column(table, "time")
    code = 0
    for bit, name in enumerate(BITS):
        level = sample(time, column(table, name), at) / high
        if 0.2 < level < 0.8:
            raise WaveError(f"{name} is at {level:.2f} of the supply at {at:.4g} s")
        code |= int(level >= 0.8) << bit
    return code


def bank_figures(table, freq, high, step, read_end, cycles=32):
    """Q and capacitance at every code held in the sweep.

    Each code is read over the last cycles that end read_end after its step.
    A code held twice (on the way up and on the way down) keeps its lower Q
    and the mean of its capacitances.
    """
    time = column(table, "time")
    readings = {}
    stop = read_end
    while stop <= time[-1]:
        start = stop - cycles / freq
        code = code_at(table, (start + stop) / 2, high)
        power = pin_power(table, freq, start, stop)
        readings.setdefault(code, []).append((q_of(power), series_cap_pf(table, freq, start, stop)))
        stop += step
    missing = sorted(set(range(CODES)) - set(readings))
    if missing:
        raise WaveError(f"codes {missing} are never held in the run")

    q = [min(reading[0] for reading in readings[code]) for code in range(CODES)]
    cap_pf = [float(np.mean([reading[1] for reading in readings[code]])) for code in range(CODES)]
    lines = [f"q{code} = {q[code]:.4f}" for code in range(CODES)]
    lines += [f"cap_pf_{code} = {cap_pf[code]:.4f}" for code in range(CODES)]
    lines += [f"readings = {sum(len(values) for values in readings.values())}"]
    lines += [f"q_min = {min(q):.4f}", f"q_min_code = {q.index(min(q))}"]
    lines += [f"cap_pf_min = {cap_pf[0]:.4f}", f"cap_pf_max = {cap_pf[CODES - 1]:.4f}"]
    return lines
