# ============================================================================
# test_waves.py: phasors, crossings and table reading
# ============================================================================

import math

import numpy as np
import pytest

from wigmat.waves import WaveError, crossings, phasor, read_table

FREQ = 900e6


def uneven_time(stop, points=20000, seed=3):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps) / np.sum(steps) * stop])


def test_phasor_amplitude_and_phase():
    time = uneven_time(40 / FREQ)
    wave = 0.3 * np.cos(2 * math.pi * FREQ * time + math.radians(30))
    value = phasor(time, wave, FREQ, 10 / FREQ, 30 / FREQ)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(30, abs=0.2)


def test_phasor_sign_of_phase():
    time = uneven_time(40 / FREQ)
    wave = np.cos(2 * math.pi * FREQ * time - math.radians(45))
    value = phasor(time, wave, FREQ, 0, 20 / FREQ)
    assert math.degrees(np.angle(value)) == pytest.approx(-45, abs=0.2)


def test_phasor_rejects_window_outside_run():
    time = uneven_time(10 / FREQ)
    with pytest.raises(WaveError):
        phasor(time, np.zeros_like(time), FREQ, 5 / FREQ, 15 / FREQ)


def test_phasor_rejects_partial_cycle():
    time = uneven_time(10 / FREQ)
    with pytest.raises(WaveError):
        phasor(time, np.zeros_like(time), FREQ, 0, 2.5 / FREQ)


def test_crossings_rising_and_falling():
    time = np.linspace(0, 1, 1001)
    wave = np.where((time > 0.25) & (time < 0.75), 1.0, 0.0)
    rising = crossings(time, wave, 0.5, rising=True)
    falling = crossings(time, wave, 0.5, rising=False)
    assert rising == pytest.approx([0.2505], abs=1e-3)
    assert falling == pytest.approx([0.7505], abs=1e-3)


def test_read_table(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    table = read_table(path)
    assert list(table) == ["time", "v(a)", "v(b)"]
    assert table["v(b)"][1] == 4


def test_read_table_missing_file(tmp_path):
    with pytest.raises(WaveError):
        read_table(tmp_path / "none.dat")


def test_read_table_garbled_line(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(WaveError):
        read_table(path)


def test_read_table_short_line(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n")
    with pytest.raises(WaveError):
        read_table(path)


def test_read_table_empty(tmp_path):
    path = tmp_path / "t.dat"
    path.write_text("")
    with pytest.raises(WaveError):
        read_table(path)
