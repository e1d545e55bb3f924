# ============================================================================
# bank.py: bank Q and capacitance from its pins' waves
# ============================================================================

import math

import numpy as np

from wigmat.loopfig import codes_at
from wigmat.waves import WaveError, column, phasor

CODES = 16

# pin voltage and the current into the pin, as the bench saves them
PINS = (
    ("v(bank_a)", "vsense_a#branch", 1),
    ("v(bank_b)", "vsense_b#branch", -1),
    ("v(vddd)", "vsense_vddd#branch", 1),
    ("v(vss)", "vsense_vss#branch", -1),
)


def pin_phasors(table, freq, start, stop):
    """Voltage and current into the bank at freq, pin by pin in PINS order."""
    time = column(table, "time")
    return [(phasor(time, column(table, voltage), freq, start, stop),
             sign * phasor(time, column(table, current), freq, start, stop))
            for voltage, current, sign in PINS]


def power_of(pins):
    """Complex power into the bank, summed over its pins."""
    return sum(0.5 * volts * np.conj(amps) for volts, amps in pins)


def pin_power(table, freq, start, stop):
    return power_of(pin_phasors(table, freq, start, stop))


def q_of(power):
    """Reactive over real power; a bank that gives out power is no reading."""
    if power.real <= 0:
        raise WaveError(f"real power {power.real:.3g} W into the bank is not positive")
    return abs(power.imag) / power.real


def series_cap_pf(pins, freq):
    """Capacitance of the voltage across the bank over its through current."""
    (bank_a, into_a), (bank_b, into_b) = pins[0], pins[1]
    reactance = ((bank_a - bank_b) / ((into_a - into_b) / 2)).imag
    if reactance >= 0:
        raise WaveError(f"the bank reads {reactance:.3g} ohm, not capacitive")
    return 1e12 / (2 * math.pi * freq * -reactance)


def bank_figures(table, freq, high, step, read_end, cycles=32):
    """Q and capacitance at every code held in the sweep.

    Each code is read over the last cycles that end read_end after its step.
    A code held twice (on the way up and on the way down) keeps its lower Q
    and the mean of its capacitances.
    """
    time = column(table, "time")
    stops = np.arange(read_end, time[-1] + 1e-15, step)
    starts = stops - cycles / freq
    readings = {}
    for code, start, stop in zip(codes_at(table, (starts + stops) / 2, high, net="b"), starts, stops):
        pins = pin_phasors(table, freq, start, stop)
        readings.setdefault(int(code), []).append((q_of(power_of(pins)), series_cap_pf(pins, freq)))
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
