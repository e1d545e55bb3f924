# ============================================================================
# test_bank.py: bank Q from pin powers, on known tables and ideal parts
# ============================================================================

import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wigmat.bank import bank_figures, pin_power, q_of
from wigmat.post import main
from wigmat.waves import WaveError, read_table

ROOT = Path(__file__).resolve().parents[1]
FREQ = 900e6
OMEGA = 2 * math.pi * FREQ
HIGH = 1.8
STEP = 100e-9
SWEEP = list(range(16)) + list(range(14, -1, -1))
AMPS = 10e-3
BOND = 0.5 + 1j * OMEGA * 1e-9


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def uneven_time(stop, per_cycle=48, seed=5):
    points = int(stop * FREQ * per_cycle)
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


def wave(time, phasors):
    """Real wave of one phasor per held code."""
    index = np.minimum((time // STEP).astype(int), len(phasors) - 1)
    return np.real(np.asarray(phasors)[index] * np.exp(1j * OMEGA * time))


def series_table(cap_pf, resistance, shunt=None, to="bank_b", held=None):
    """Pin waves of a series R and C from BANK_A, one pair of values per held code.

    held, where given, sets the resistance of each held period in place of
    its code's.

    The part returns through BANK_B into a 50 ohm antenna, or through the
    VSS or VDDD pin and its bond wire. shunt adds a resistor from BANK_A
    to VSS beside a part that returns through BANK_B.
    """
    time = uneven_time(len(SWEEP) * STEP)
    held = held or [resistance[code] for code in SWEEP]
    impedance = np.array([held[period] + 1 / (1j * OMEGA * cap_pf[code] * 1e-12)
                          for period, code in enumerate(SWEEP)])
    through = np.full(len(SWEEP), AMPS, dtype=complex)
    zero = np.zeros(len(SWEEP), dtype=complex)
    bank_b, vddd, vss, shunt_current = zero, zero, zero, zero
    if to == "bank_b":
        bank_b = 50 * through
        bank_a = bank_b + through * impedance
        if shunt:
            shunt_current = bank_a / (shunt + BOND)
            vss = BOND * shunt_current
    elif to == "vss":
        vss = BOND * through
        bank_a = vss + through * impedance
    else:
        vddd = BOND * through
        bank_a = vddd + through * impedance
    table = {
        "time": time,
        "v(bank_a)": wave(time, bank_a),
        "v(bank_b)": wave(time, bank_b),
        "v(vddd)": HIGH + wave(time, vddd),
        "v(vss)": wave(time, vss),
        "vsense_a#branch": wave(time, through + shunt_current),
        "vsense_b#branch": wave(time, through if to == "bank_b" else zero),
        "vsense_vddd#branch": wave(time, -through if to == "vddd" else zero),
        "vsense_vss#branch": wave(time, shunt_current + (through if to == "vss" else zero)),
    }
    index = np.minimum((time // STEP).astype(int), len(SWEEP) - 1)
    codes = np.array(SWEEP)[index]
    for bit in range(4):
        table[f"v(b{bit})"] = HIGH * ((codes >> bit) & 1)
    return table


def q_for(cap_pf, q):
    return 1 / (OMEGA * cap_pf * 1e-12 * q)


def test_series_part_gives_its_own_q():
    cap = [1.0] * 16
    table = series_table(cap, [10.0] * 16)
    result = figures(bank_figures(table, FREQ, HIGH, STEP, 96e-9))
    assert result["q_min"] == pytest.approx(17.68, rel=2e-3)
    assert result["cap_pf_max"] == pytest.approx(1.0, rel=2e-3)
    assert result["readings"] == 31


@pytest.mark.parametrize("to", ["vss", "vddd"])
def test_return_through_a_supply_pin_counts(to):
    table = series_table([1.0] * 16, [10.0] * 16, to=to)
    start, stop = 60e-9, 60e-9 + 32 / FREQ
    assert q_of(pin_power(table, FREQ, start, stop)) == pytest.approx(17.68, rel=2e-3)


def test_shunt_loss_to_vss_lowers_q():
    resistance = q_for(1.0, 20.0)
    table = series_table([1.0] * 16, [resistance] * 16, shunt=2000.0)
    start, stop = 60e-9, 60e-9 + 32 / FREQ
    power = pin_power(table, FREQ, start, stop)

    # series part and shunt resistor, each with its own loss
    reactance = 1 / (OMEGA * 1e-12)
    bank_a = AMPS * (50 + resistance - 1j * reactance)
    shunt_current = bank_a / (2000.0 + BOND)
    lost = 0.5 * AMPS ** 2 * resistance + 0.5 * abs(shunt_current) ** 2 * 2000.0
    expected = 0.5 * AMPS ** 2 * reactance / lost
    assert q_of(power) == pytest.approx(expected, rel=2e-3)
    assert q_of(power) < 0.7 * 20.0


def test_lowest_code_and_value():
    cap = [0.5 + 0.1 * code for code in range(16)]
    target = [20 - 0.5 * code for code in range(16)]
    table = series_table(cap, [q_for(c, q) for c, q in zip(cap, target)])
    result = figures(bank_figures(table, FREQ, HIGH, STEP, 96e-9))
    for code in range(16):
        assert result[f"q{code}"] == pytest.approx(target[code], rel=2e-3)
        assert result[f"cap_pf_{code}"] == pytest.approx(cap[code], rel=2e-3)
    assert result["q_min"] == pytest.approx(12.5, rel=2e-3)
    assert result["q_min_code"] == 15


@pytest.mark.parametrize("low_pass", ["up", "down"])
def test_code_keeps_lower_of_its_two_readings(low_pass):
    high_r, low_r = q_for(1.0, 20.0), q_for(1.0, 11.0)
    held = [high_r] * len(SWEEP)
    held[SWEEP.index(7) if low_pass == "up" else SWEEP.index(7, 8)] = low_r
    table = series_table([1.0] * 16, [high_r] * 16, held=held)
    result = figures(bank_figures(table, FREQ, HIGH, STEP, 96e-9))
    assert result["q7"] == pytest.approx(11.0, rel=2e-3)
    assert result["q8"] == pytest.approx(20.0, rel=2e-3)
    assert result["q_min"] == pytest.approx(11.0, rel=2e-3)
    assert result["q_min_code"] == 7


def test_missing_code_fails():
    table = series_table([1.0] * 16, [10.0] * 16)
    table["v(b3)"] = np.zeros_like(table["time"])
    with pytest.raises(WaveError, match="never held"):
        bank_figures(table, FREQ, HIGH, STEP, 96e-9)


def test_missing_pin_fails():
    table = series_table([1.0] * 16, [10.0] * 16)
    del table["vsense_vss#branch"]
    with pytest.raises(WaveError, match="no column"):
        bank_figures(table, FREQ, HIGH, STEP, 96e-9)


def test_bit_between_levels_fails():
    table = series_table([1.0] * 16, [10.0] * 16)
    table["v(b1)"] = np.full_like(table["time"], 0.5 * HIGH)
    with pytest.raises(WaveError, match="between the rails"):
        bank_figures(table, FREQ, HIGH, STEP, 96e-9)


def test_power_out_of_the_bank_fails():
    table = series_table([1.0] * 16, [10.0] * 16)
    table["vsense_a#branch"] = -table["vsense_a#branch"]
    table["vsense_b#branch"] = -table["vsense_b#branch"]
    with pytest.raises(WaveError, match="not positive"):
        bank_figures(table, FREQ, HIGH, STEP, 96e-9)


def test_post_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert main(["bank", "--freq", "900e6", "--vddd", "1.8"]) == 1


def test_post_with_garbled_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "bank.dat").write_text(" time v(bank_a)\n 0 0.1\n 1e-9 nan?\n")
    assert main(["bank", "--freq", "900e6", "--vddd", "1.8"]) == 1


# ----------------------------------------------------------------------------
# The bench's own network and pin senses, with an ideal part for the bank
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("to", ["bank_b", "vss", "vddd"])
def test_bench_network_with_ideal_part(tmp_path, to):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    values = {"bank_b": (10, 1e9, 1e9), "vss": (1e9, 10, 1e9), "vddd": (1e9, 1e9, 10)}[to]
    deck = (ROOT / "tests/cases/bank_ideal.sp").read_text()
    deck = deck.replace("$ROOT", str(ROOT))
    deck = deck.replace(".param rb=10 rs=1e9 rd=1e9", ".param rb={} rs={} rd={}".format(*values))
    (tmp_path / "run.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=120, env=dict(os.environ, HOME=str(tmp_path)))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    result = figures(bank_figures(read_table(tmp_path / "bank.dat"), FREQ, HIGH, STEP, 96e-9))
    assert result["q_min"] == pytest.approx(17.68, rel=5e-3)
    assert result["q0"] == pytest.approx(17.68, rel=5e-3)
